v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -640 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -780 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -600 -750 0 0 {name=p4 lab=NB}
C {devices/ipin.sym} -600 -720 0 0 {name=p5 lab=REFOK}
C {devices/ipin.sym} -600 -690 0 0 {name=p6 lab=REARM}
C {devices/ipin.sym} -600 -660 0 0 {name=p7 lab=LO}
C {devices/ipin.sym} -600 -630 0 0 {name=p8 lab=WT}
C {devices/ipin.sym} -600 -600 0 0 {name=p9 lab=HOLD}
C {devices/iopin.sym} -600 -570 0 0 {name=p10 lab=SC}
C {devices/opin.sym} -560 -540 0 0 {name=p11 lab=FRC}
T {settle capacitor: charged by a PB copy once REFOK = 1 and VDD is up} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=MC1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -680 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -680 -370 0 1 {name=l2 lab=c1}
C {devices/lab_pin.sym} -720 -400 0 0 {name=l3 lab=PB}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l4 lab=VDD}
T {PB copy: 4 in series, W = 1, L = 8, 1/8 unit} -640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 -400 0 0 {name=MC2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -430 0 1 {name=l5 lab=c1}
C {devices/lab_pin.sym} -520 -370 0 1 {name=l6 lab=c2}
C {devices/lab_pin.sym} -560 -400 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} -520 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -400 0 0 {name=MC3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -360 -430 0 1 {name=l9 lab=c2}
C {devices/lab_pin.sym} -360 -370 0 1 {name=l10 lab=c3}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} -360 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -400 0 0 {name=MC4 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -200 -430 0 1 {name=l13 lab=c3}
C {devices/lab_pin.sym} -200 -370 0 1 {name=l14 lab=cm}
C {devices/lab_pin.sym} -240 -400 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} -200 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l17 lab=cm}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l18 lab=SC}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l20 lab=VDD}
T {switch, off while enb = 1} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=CS model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l21 lab=SC}
C {devices/lab_pin.sym} 0 -20 0 1 {name=l22 lab=VSS}
T {about 100 fF: hold ends 20 us after REFOK, ff_hot, 10 us ramp} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MDR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l23 lab=SC}
C {devices/lab_pin.sym} 20 180 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l26 lab=VSS}
T {drain while enb = 1} 60 130 0 0 0.2 0.2 {}
T {supply up: vok = 1 once VDD > V_GS(NB) + V_SG(PB), 0.55 to 0.9 V} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MP1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l28 lab=vok}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l29 lab=NB}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l30 lab=VDD}
T {one PB unit in W/L, gate on NB} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -250 0 0 {name=MN1 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l31 lab=vok}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l32 lab=n1}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l33 lab=NB}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l34 lab=VSS}
T {NB sink, 1/20 unit: 3 nA} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MN2 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l37 lab=NB}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l38 lab=VSS}
T {enb = !(REFOK and vok)} 500 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 550 0 0 {name=MA1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 520 580 0 1 {name=l40 lab=enb}
C {devices/lab_pin.sym} 480 550 0 0 {name=l41 lab=REFOK}
C {devices/lab_pin.sym} 520 550 0 1 {name=l42 lab=VDD}
T {lvt: enb follows VDD at start} 560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 700 0 0 {name=MA2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 520 730 0 1 {name=l44 lab=enb}
C {devices/lab_pin.sym} 480 700 0 0 {name=l45 lab=vok}
C {devices/lab_pin.sym} 520 700 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 850 0 0 {name=MA3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l47 lab=enb}
C {devices/lab_pin.sym} 520 880 0 1 {name=l48 lab=a1}
C {devices/lab_pin.sym} 480 850 0 0 {name=l49 lab=REFOK}
C {devices/lab_pin.sym} 520 850 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=MA4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 1 {name=l51 lab=a1}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l53 lab=vok}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l54 lab=VSS}
T {re-arm to 0 V: SC drained when VDD falls} 1100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MRA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l55 lab=SC}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l56 lab=r}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l58 lab=SC}
T {on once SC > VDD + |Vtp|; well on SC} 1160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -250 0 0 {name=MRB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l59 lab=r}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l60 lab=g}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l62 lab=SC}
T {stacked: less leakage into g} 1160 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -50 0 0 {name=MX L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l63 lab=SC}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l65 lab=g}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l66 lab=VSS}
T {drains SC} 1160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MG1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l67 lab=g}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l68 lab=x}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l70 lab=VSS}
T {long: releases g once VDD is up} 1160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MG2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l71 lab=x}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l74 lab=VSS}
T {diode: g floor near 0.1 V} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MH1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l76 lab=h}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l77 lab=g}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l78 lab=VDD}
T {h = !g} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=MH2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l79 lab=h}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l81 lab=g}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 750 0 0 {name=MK1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l83 lab=SC}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l84 lab=k1}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l85 lab=h}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l86 lab=SC}
T {keeper from SC: lets go once SC is drained} 1160 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 900 0 0 {name=MK2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l87 lab=k1}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l88 lab=g}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l89 lab=h}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l90 lab=SC}
T {brown-out: SC drained while LO = 1 after a release (WT = 0), unless forced} 1100 1050 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1150 0 0 {name=MW1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1120 1180 0 1 {name=l92 lab=wtb}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l93 lab=WT}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l94 lab=VDD}
T {wtb = !WT} 1160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1300 0 0 {name=MW2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l95 lab=wtb}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l97 lab=WT}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1150 0 0 {name=MT1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l99 lab=SC}
C {devices/lab_pin.sym} 1520 1180 0 1 {name=l100 lab=t1}
C {devices/lab_pin.sym} 1480 1150 0 0 {name=l101 lab=LO}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l102 lab=VSS}
T {stops once HOLD is set: fb = !(HOLD or REARM or rmx)} 1560 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1300 0 0 {name=MT2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l103 lab=t1}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l104 lab=t2}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l105 lab=wtb}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1450 0 0 {name=MT3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l107 lab=t2}
C {devices/lab_pin.sym} 1520 1480 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1480 1450 0 0 {name=l109 lab=fb}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=l110 lab=VSS}
T {FRC = HOLD or REARM or rmx: MR in por_vstack and the ab force in por_vdet} 1700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=MO1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l112 lab=o1}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l113 lab=HOLD}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l114 lab=VDD}
T {lvt: FRC follows VDD at start} 1760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -250 0 0 {name=MO2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l115 lab=o1}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l116 lab=o2}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l117 lab=REARM}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=MO3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l119 lab=fb}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l121 lab=HOLD}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 50 0 0 {name=MO4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l123 lab=fb}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l125 lab=REARM}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=MO5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l128 lab=FRC}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l129 lab=fb}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l130 lab=VDD}
T {L = 1: off in use} 1760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 350 0 0 {name=MO6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l131 lab=FRC}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l133 lab=fb}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l134 lab=VSS}
T {estimated wire load, 2 fF each internal net} 2260 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 2300 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l135 lab=c1}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l136 lab=VSS}
C {devices/capa.sym} 2300 -300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l137 lab=c2}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l138 lab=VSS}
C {devices/capa.sym} 2300 -200 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l139 lab=c3}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 2300 -100 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l141 lab=cm}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 2300 0 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l143 lab=enb}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 2300 100 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 70 0 1 {name=l145 lab=vok}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 2300 200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l147 lab=n1}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 2300 300 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l149 lab=a1}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 2300 400 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l151 lab=wtb}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l152 lab=VSS}
C {devices/capa.sym} 2300 500 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 470 0 1 {name=l153 lab=t1}
C {devices/lab_pin.sym} 2300 530 0 1 {name=l154 lab=VSS}
C {devices/capa.sym} 2300 600 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l155 lab=t2}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 2300 700 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 670 0 1 {name=l157 lab=r}
C {devices/lab_pin.sym} 2300 730 0 1 {name=l158 lab=VSS}
C {devices/capa.sym} 2300 800 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l159 lab=g}
C {devices/lab_pin.sym} 2300 830 0 1 {name=l160 lab=VSS}
C {devices/capa.sym} 2300 900 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 870 0 1 {name=l161 lab=x}
C {devices/lab_pin.sym} 2300 930 0 1 {name=l162 lab=VSS}
C {devices/capa.sym} 2300 1000 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 970 0 1 {name=l163 lab=h}
C {devices/lab_pin.sym} 2300 1030 0 1 {name=l164 lab=VSS}
C {devices/capa.sym} 2300 1100 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1070 0 1 {name=l165 lab=k1}
C {devices/lab_pin.sym} 2300 1130 0 1 {name=l166 lab=VSS}
C {devices/capa.sym} 2300 1200 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l167 lab=o1}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l168 lab=VSS}
C {devices/capa.sym} 2300 1300 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1270 0 1 {name=l169 lab=fb}
C {devices/lab_pin.sym} 2300 1330 0 1 {name=l170 lab=VSS}
T {third NOR input: REARM stretched by 4 to 10 us} 1760 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 500 0 0 {name=MO7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=lx1 lab=o2}
C {devices/lab_pin.sym} 1720 530 0 1 {name=lx2 lab=fb}
C {devices/lab_pin.sym} 1680 500 0 0 {name=lx3 lab=rmx}
C {devices/lab_pin.sym} 1720 500 0 1 {name=lx4 lab=VDD}
T {L = 2: little crowbar while rmx falls} 1760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 650 0 0 {name=MO8 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 620 0 1 {name=lx5 lab=fb}
C {devices/lab_pin.sym} 1720 680 0 1 {name=lx6 lab=VSS}
C {devices/lab_pin.sym} 1680 650 0 0 {name=lx7 lab=rmx}
C {devices/lab_pin.sym} 1720 650 0 1 {name=lx8 lab=VSS}
T {stretch: the force lasts past REARM, so PB has settled from its kick when the comparator is let go, whatever the pulse width} 1760 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 800 0 0 {name=MXI1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=lx9 lab=VDD}
C {devices/lab_pin.sym} 1720 830 0 1 {name=lx10 lab=rmb}
C {devices/lab_pin.sym} 1680 800 0 0 {name=lx11 lab=REARM}
C {devices/lab_pin.sym} 1720 800 0 1 {name=lx12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 950 0 0 {name=MXI2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 920 0 1 {name=lx13 lab=rmb}
C {devices/lab_pin.sym} 1720 980 0 1 {name=lx14 lab=VSS}
C {devices/lab_pin.sym} 1680 950 0 0 {name=lx15 lab=REARM}
C {devices/lab_pin.sym} 1720 950 0 1 {name=lx16 lab=VSS}
T {rmb = !REARM} 1760 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1100 0 0 {name=MXA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=lx17 lab=VDD}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=lx18 lab=rmx}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=lx19 lab=rmb}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=lx20 lab=VDD}
T {charges rmx to VDD while REARM = 1} 1760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1250 0 0 {name=MXB L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=lx21 lab=rmx}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=lx22 lab=VSS}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=lx23 lab=NB}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=lx24 lab=VSS}
T {NB copy, 1/5 unit: 10 nA; the stretch follows 1/I, as PB's settling does} 1760 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1400 0 0 {name=CX model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=lx25 lab=rmx}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=lx26 lab=VSS}
T {about 55 fF: 10 us at ss_cold, 4 us at ff_hot} 1760 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1400 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1370 0 1 {name=lx27 lab=o2}
C {devices/lab_pin.sym} 2300 1430 0 1 {name=lx28 lab=VSS}
C {devices/capa.sym} 2300 1500 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=lx29 lab=rmb}
C {devices/lab_pin.sym} 2300 1530 0 1 {name=lx30 lab=VSS}
C {devices/capa.sym} 2300 1600 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 1570 0 1 {name=lx31 lab=rmx}
C {devices/lab_pin.sym} 2300 1630 0 1 {name=lx32 lab=VSS}
