v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -640 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -780 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -560 -750 0 0 {name=p4 lab=OUT}
T {pull-up stack, lvt} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l2 lab=p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {lvt: OUT follows VDD from 0.9 V} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MP2 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=p}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDD}
T {L=1: 0.1 nA off at tt} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3 L=0.25 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=p}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {feedback: sets V_T- near 0.39 VDD} 460 -420 0 0 0.2 0.2 {}
T {pull-down stack} -60 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l14 lab=n}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l16 lab=VSS}
T {L=0.5 for low leakage} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l19 lab=IN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}
T {equal to MN2} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 420 130 0 1 {name=l22 lab=n}
C {devices/lab_pin.sym} 380 100 0 0 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
T {feedback: sets V_T+ near 0.57 VDD} 460 80 0 0 0.2 0.2 {}
T {estimated wire load, 2 fF each internal net} 860 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l25 lab=p}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 900 -300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l27 lab=n}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l28 lab=VSS}
