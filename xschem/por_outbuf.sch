v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -640 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -780 0 0 {name=p3 lab=WT}
C {devices/ipin.sym} -600 -750 0 0 {name=p4 lab=LO}
C {devices/opin.sym} -560 -720 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -560 -690 0 0 {name=p6 lab=DET}
T {RST = WT, two inverters} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 lab=wb}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=WT}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {rises only at the release} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=wb}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 lab=WT}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
T {lvt, wide: wb falls early on a ramp} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l10 lab=RST}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 lab=wb}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {lvt, wide: follows VDD from 0.9 V at ss 0 C; L=1 for leakage} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=RST}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l15 lab=wb}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
T {1 pF edge in 7 ns at 1.62 V ss} 460 -270 0 0 0.2 0.2 {}
T {DET = !LO} -60 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l18 lab=DET}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l19 lab=LO}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l20 lab=VDD}
T {50 fF in 1 ns} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l21 lab=DET}
C {devices/lab_pin.sym} 20 130 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l23 lab=LO}
C {devices/lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
T {minimum} 60 80 0 0 0.2 0.2 {}
T {estimated wire load, 2 fF each internal net} 860 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l25 lab=wb}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l26 lab=VSS}
