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
C {devices/ipin.sym} -600 -720 0 0 {name=p5 lab=LO}
C {devices/ipin.sym} -600 -690 0 0 {name=p6 lab=WT}
C {devices/iopin.sym} -600 -660 0 0 {name=p7 lab=CAP}
T {charge path, open while LO = 1} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 -400 0 0 {name=MC1 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2180 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -2180 -370 0 1 {name=l2 lab=q1}
C {devices/lab_pin.sym} -2220 -400 0 0 {name=l3 lab=PB}
C {devices/lab_pin.sym} -2180 -400 0 1 {name=l4 lab=VDD}
T {PB copy: 3 in series, W = 2.03, L = 8, wells on VDD} -2140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2020 -400 0 0 {name=MC2 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2000 -430 0 1 {name=l5 lab=q1}
C {devices/lab_pin.sym} -2000 -370 0 1 {name=l6 lab=q2}
C {devices/lab_pin.sym} -2040 -400 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} -2000 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -400 0 0 {name=MC3 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1820 -430 0 1 {name=l9 lab=q2}
C {devices/lab_pin.sym} -1820 -370 0 1 {name=l10 lab=m}
C {devices/lab_pin.sym} -1860 -400 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} -1820 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l13 lab=m}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l14 lab=CAP}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l15 lab=LO}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l16 lab=VDD}
T {switch, off while LO = 1} 60 -270 0 0 0.2 0.2 {}
T {C1: 4 equal units of 10.5 x 10.5 um} -60 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 -50 0 0 {name=C1 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 -80 0 1 {name=l17 lab=CAP}
C {devices/lab_pin.sym} -2200 -20 0 1 {name=l18 lab=VSS}
T {C V_T+ / (I_copy - I_MSK): about 118 us at tt} -2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2020 -50 0 0 {name=C2 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2020 -80 0 1 {name=l19 lab=CAP}
C {devices/lab_pin.sym} -2020 -20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1840 -50 0 0 {name=C3 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1840 -80 0 1 {name=l21 lab=CAP}
C {devices/lab_pin.sym} -1840 -20 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1660 -50 0 0 {name=C4 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1660 -80 0 1 {name=l23 lab=CAP}
C {devices/lab_pin.sym} -1660 -20 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 150 0 0 {name=MSK L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 120 0 1 {name=l25 lab=CAP}
C {devices/lab_pin.sym} -780 180 0 1 {name=l26 lab=ks}
C {devices/lab_pin.sym} -820 150 0 0 {name=l27 lab=NB}
C {devices/lab_pin.sym} -780 150 0 1 {name=l28 lab=VSS}
T {regular-Vt NB copy: takes a larger share hot and fast,} -740 130 0 0 0.2 0.2 {}
T {so the delay spreads less over corners} -740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=MSW L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 270 0 1 {name=l29 lab=ks}
C {devices/lab_pin.sym} -780 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -820 300 0 0 {name=l31 lab=WT}
C {devices/lab_pin.sym} -780 300 0 1 {name=l32 lab=VSS}
T {off once released: no current after the release} -740 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l33 lab=CAP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l35 lab=LO}
C {devices/lab_pin.sym} 20 150 0 1 {name=l36 lab=VSS}
T {discharge while LO = 1} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MU L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l37 lab=m}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l39 lab=LO}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l40 lab=VSS}
T {dump while LO = 1: the copy stays saturated, no step on PB} 360 -270 0 0 0.2 0.2 {}
T {re-arm: cap drained when VDD falls} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MRA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l41 lab=CAP}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l42 lab=r}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l44 lab=CAP}
T {on once CAP > VDD + |Vtp|; well on CAP} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=MRB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l45 lab=r}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l46 lab=g}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l48 lab=CAP}
T {stacked: less leakage into g} 560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=MX L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l49 lab=CAP}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l51 lab=g}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l52 lab=VSS}
T {drains CAP; sized for the 0 V dip} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MG1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l53 lab=g}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l54 lab=x}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l56 lab=VSS}
T {long: weak below 1.2 V, releases g above} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MG2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l59 lab=x}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l60 lab=VSS}
T {wide diode: g floor near 0.1 V} 960 -270 0 0 0.2 0.2 {}
T {latch: g held while VDD is low} 900 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MH1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l62 lab=h}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l63 lab=g}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l64 lab=VDD}
T {h = !g} 960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MH2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l65 lab=h}
C {devices/lab_pin.sym} 920 130 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l67 lab=g}
C {devices/lab_pin.sym} 920 100 0 1 {name=l68 lab=VSS}
T {lvt: sets at g near 0.35 V} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MK1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l69 lab=CAP}
C {devices/lab_pin.sym} 920 280 0 1 {name=l70 lab=k1}
C {devices/lab_pin.sym} 880 250 0 0 {name=l71 lab=h}
C {devices/lab_pin.sym} 920 250 0 1 {name=l72 lab=CAP}
T {keeper from CAP, 4 in series:} 960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MK2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l73 lab=k1}
C {devices/lab_pin.sym} 920 430 0 1 {name=l74 lab=k2}
C {devices/lab_pin.sym} 880 400 0 0 {name=l75 lab=h}
C {devices/lab_pin.sym} 920 400 0 1 {name=l76 lab=CAP}
T {no supply left once CAP is drained} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 550 0 0 {name=MK3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l77 lab=k2}
C {devices/lab_pin.sym} 920 580 0 1 {name=l78 lab=k3}
C {devices/lab_pin.sym} 880 550 0 0 {name=l79 lab=h}
C {devices/lab_pin.sym} 920 550 0 1 {name=l80 lab=CAP}
T {L = 32 in all} 960 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=MK4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l81 lab=k3}
C {devices/lab_pin.sym} 920 730 0 1 {name=l82 lab=g}
C {devices/lab_pin.sym} 880 700 0 0 {name=l83 lab=h}
C {devices/lab_pin.sym} 920 700 0 1 {name=l84 lab=CAP}
T {L = 8 is the longest bin} 960 680 0 0 0.2 0.2 {}
T {estimated wire load, 2 fF each internal net} 1360 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l85 lab=m}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 1400 -300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l87 lab=ks}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 1400 -200 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l89 lab=r}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l91 lab=g}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 1400 0 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l93 lab=x}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l94 lab=VSS}
C {devices/capa.sym} 1400 100 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l95 lab=h}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l96 lab=VSS}
C {devices/capa.sym} 1400 200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l97 lab=k1}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l98 lab=VSS}
C {devices/capa.sym} 1400 300 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l99 lab=k2}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l100 lab=VSS}
C {devices/capa.sym} 1400 400 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l101 lab=k3}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l102 lab=VSS}
C {devices/capa.sym} 1400 500 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l103 lab=q1}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l104 lab=VSS}
C {devices/capa.sym} 1400 600 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l105 lab=q2}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l106 lab=VSS}
