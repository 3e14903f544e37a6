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
C {devices/ipin.sym} -600 -720 0 0 {name=p5 lab=REARM}
C {devices/ipin.sym} -600 -690 0 0 {name=p6 lab=TB3}
C {devices/ipin.sym} -600 -660 0 0 {name=p7 lab=TB2}
C {devices/ipin.sym} -600 -630 0 0 {name=p8 lab=TB1}
C {devices/ipin.sym} -600 -600 0 0 {name=p9 lab=TB0}
C {devices/ipin.sym} -600 -570 0 0 {name=p10 lab=HB}
C {devices/opin.sym} -600 -540 0 0 {name=p11 lab=YB}
T {diode stack} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1_1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1_1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2_1 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3_1 lab=n1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M1_2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1_2 lab=VDD}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2_2 lab=VDD}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3_2 lab=n1}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4_2 lab=VSS}
T {weak inversion at 100 nA, 64 um2 for match, as the two W = 8 fingers drawn} -260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M2_1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5_1 lab=n1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6_1 lab=n1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7_1 lab=n2}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=M2_2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l5_2 lab=n1}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l6_2 lab=n1}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l7_2 lab=n2}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l8_2 lab=VSS}
T {equal to MC: 1:1 current copy} -260 -270 0 0 0.2 0.2 {}
T {comparator} 200 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=MC_1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l9_1 lab=outc}
C {devices/lab_pin.sym} 230 -250 0 0 {name=l10_1 lab=n1}
C {devices/lab_pin.sym} 270 -220 0 1 {name=l11_1 lab=n2}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l12_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -250 0 0 {name=MC_2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -280 0 1 {name=l9_2 lab=outc}
C {devices/lab_pin.sym} 330 -250 0 0 {name=l10_2 lab=n1}
C {devices/lab_pin.sym} 370 -220 0 1 {name=l11_2 lab=n2}
C {devices/lab_pin.sym} 370 -250 0 1 {name=l12_2 lab=VSS}
T {stack copy against 2 I_u} 300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -550 0 0 {name=P1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -580 0 1 {name=l13_1 lab=VDD}
C {devices/lab_pin.sym} 230 -550 0 0 {name=l14_1 lab=PB}
C {devices/lab_pin.sym} 270 -520 0 1 {name=l15_1 lab=p1m}
C {devices/lab_pin.sym} 270 -550 0 1 {name=l16_1 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -550 0 0 {name=P2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -580 0 1 {name=l17_1 lab=VDD}
C {devices/lab_pin.sym} 430 -550 0 0 {name=l18_1 lab=PB}
C {devices/lab_pin.sym} 470 -520 0 1 {name=l19_1 lab=p2m}
C {devices/lab_pin.sym} 470 -550 0 1 {name=l20_1 lab=VDD}
T {unit copies of the reference, drawn apart; one w = 4 finger a half, as the reference's diode is drawn, since w = 2 fingers gave 11 % more current at tt and 3 % less of that excess at sf} 250 -640 0 0 0.2 0.2 {}
T {trim string: equal 80 um units, 23 mV each at tt} 600 -520 0 0 0.3 0.3 {}
T {base, 11 units: the codes centred on the spread of corners, skew corners and mismatch} 760 -440 0 0 0.2 0.2 {}
T {TRIM3, 8 units} 760 200 0 0 0.2 0.2 {}
T {TRIM2, 4 units} 760 840 0 0 0.2 0.2 {}
T {TRIM1, 2 units} 760 1160 0 0 0.2 0.2 {}
T {TRIM0, 1 unit} 760 1320 0 0 0.2 0.2 {}
T {hysteresis, 4 units: 113 mV at tt on 1 ms ramps} 760 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -400 0 0 {name=R1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l100 lab=n2}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l101 lab=b1}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -320 0 0 {name=R2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l103 lab=b1}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l104 lab=b2}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -240 0 0 {name=R3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l106 lab=b2}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l107 lab=b3}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -160 0 0 {name=R4 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l109 lab=b3}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l110 lab=b4}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -80 0 0 {name=R5 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l112 lab=b4}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l113 lab=b5}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R6 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l115 lab=b5}
C {devices/lab_pin.sym} 700 30 0 1 {name=l116 lab=b6}
C {devices/lab_pin.sym} 680 0 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 80 0 0 {name=R7 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 50 0 1 {name=l118 lab=b6}
C {devices/lab_pin.sym} 700 110 0 1 {name=l119 lab=b7}
C {devices/lab_pin.sym} 680 80 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=R8 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l121 lab=b7}
C {devices/lab_pin.sym} 700 190 0 1 {name=l122 lab=b8}
C {devices/lab_pin.sym} 680 160 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 240 0 0 {name=R9 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 210 0 1 {name=l124 lab=t3}
C {devices/lab_pin.sym} 700 270 0 1 {name=l125 lab=c1}
C {devices/lab_pin.sym} 680 240 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R10 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 1 {name=l127 lab=c1}
C {devices/lab_pin.sym} 700 350 0 1 {name=l128 lab=c2}
C {devices/lab_pin.sym} 680 320 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R11 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 0 1 {name=l130 lab=c2}
C {devices/lab_pin.sym} 700 430 0 1 {name=l131 lab=c3}
C {devices/lab_pin.sym} 680 400 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=R12 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 1 {name=l133 lab=c3}
C {devices/lab_pin.sym} 700 510 0 1 {name=l134 lab=c4}
C {devices/lab_pin.sym} 680 480 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 560 0 0 {name=R13 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 530 0 1 {name=l136 lab=c4}
C {devices/lab_pin.sym} 700 590 0 1 {name=l137 lab=c5}
C {devices/lab_pin.sym} 680 560 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=R14 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 610 0 1 {name=l139 lab=c5}
C {devices/lab_pin.sym} 700 670 0 1 {name=l140 lab=c6}
C {devices/lab_pin.sym} 680 640 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 720 0 0 {name=R15 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 690 0 1 {name=l142 lab=c6}
C {devices/lab_pin.sym} 700 750 0 1 {name=l143 lab=c7}
C {devices/lab_pin.sym} 680 720 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=R16 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l145 lab=c7}
C {devices/lab_pin.sym} 700 830 0 1 {name=l146 lab=t2}
C {devices/lab_pin.sym} 680 800 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 880 0 0 {name=R17 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 850 0 1 {name=l148 lab=t2}
C {devices/lab_pin.sym} 700 910 0 1 {name=l149 lab=d1}
C {devices/lab_pin.sym} 680 880 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 960 0 0 {name=R18 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 930 0 1 {name=l151 lab=d1}
C {devices/lab_pin.sym} 700 990 0 1 {name=l152 lab=d2}
C {devices/lab_pin.sym} 680 960 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1040 0 0 {name=R19 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l154 lab=d2}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l155 lab=d3}
C {devices/lab_pin.sym} 680 1040 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1120 0 0 {name=R20 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1090 0 1 {name=l157 lab=d3}
C {devices/lab_pin.sym} 700 1150 0 1 {name=l158 lab=t1}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1200 0 0 {name=R21 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l160 lab=t1}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l161 lab=e1}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1280 0 0 {name=R22 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1250 0 1 {name=l163 lab=e1}
C {devices/lab_pin.sym} 700 1310 0 1 {name=l164 lab=t0}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1360 0 0 {name=R23 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l166 lab=t0}
C {devices/lab_pin.sym} 700 1390 0 1 {name=l167 lab=th}
C {devices/lab_pin.sym} 680 1360 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1440 0 0 {name=R24 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l169 lab=th}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l170 lab=h1}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1520 0 0 {name=R25 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1490 0 1 {name=l172 lab=h1}
C {devices/lab_pin.sym} 700 1550 0 1 {name=l173 lab=h2}
C {devices/lab_pin.sym} 680 1520 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1600 0 0 {name=R26 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l175 lab=h2}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l176 lab=h3}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1680 0 0 {name=R27 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1650 0 1 {name=l178 lab=h3}
C {devices/lab_pin.sym} 700 1710 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 680 1680 0 0 {name=l180 lab=VSS}
T {segment switches, gated from VDD: taps below 0.5 V} 960 -160 0 0 0.3 0.3 {}
T {R_on 0.7 kohm at ss 0 C, 1 % of a unit} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=S3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l300 lab=t3}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l301 lab=TB3}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l302 lab=t2}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=S2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l304 lab=t2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l305 lab=TB2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l306 lab=t1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=S1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l308 lab=t1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l309 lab=TB1}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l310 lab=t0}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=S0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l312 lab=t0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l313 lab=TB0}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l314 lab=th}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=SH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l316 lab=th}
C {devices/lab_pin.sym} 980 300 0 0 {name=l317 lab=HB}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l319 lab=VSS}
T {hysteresis switch: closed once released} 1060 320 0 0 0.2 0.2 {}
T {first restore stage: out cannot fall below n2, YB swings full} 1840 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=PY L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l901 lab=out}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l902 lab=YB}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l903 lab=VDD}
T {on once out falls to its low level near n2; L = 2 for leakage} 1960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 250 0 0 {name=NY L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l904 lab=YB}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l905 lab=NB}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l906 lab=VSS}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l907 lab=VSS}
T {NB unit copy: yb low while out is high, fast at start-up} 1960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -600 0 0 {name=P1B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=lsP11_1 lab=p1m}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=lsP12_1 lab=PB}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=lsP13_1 lab=out}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=lsP14_1 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -600 0 0 {name=P2B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -630 0 1 {name=lsP21_1 lab=p2m}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=lsP22_1 lab=PB}
C {devices/lab_pin.sym} 3720 -570 0 1 {name=lsP23_1 lab=out}
C {devices/lab_pin.sym} 3720 -600 0 1 {name=lsP24_1 lab=VDD}
T {lower halves of P1 and P2: each copy two w = 4 in series, four times the area of one unit for matching} 3360 -700 0 0 0.2 0.2 {}
T {REARM: the stack copy off, out pulled to "below"} -60 -120 0 0 0.3 0.3 {}
T {gate below its source when idle: no leakage onto the stack} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MR L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=lmr1 lab=n1}
C {devices/lab_pin.sym} -20 -20 0 0 {name=lmr2 lab=REARM}
C {devices/lab_pin.sym} 20 10 0 1 {name=lmr3 lab=n2}
C {devices/lab_pin.sym} 20 -20 0 1 {name=lmr4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=MCC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 1 {name=lcc1 lab=out}
C {devices/lab_pin.sym} 230 -400 0 0 {name=lcc2 lab=VDD}
C {devices/lab_pin.sym} 270 -370 0 1 {name=lcc3 lab=outc}
C {devices/lab_pin.sym} 270 -400 0 1 {name=lcc4 lab=VSS}
T {cascode: MC's drain capacitance off out} 300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 160 0 0 {name=R28 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 130 0 1 {name=lr28a lab=b8}
C {devices/lab_pin.sym} 900 190 0 1 {name=lr28b lab=b9}
C {devices/lab_pin.sym} 880 160 0 0 {name=lr28c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 240 0 0 {name=R29 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 210 0 1 {name=lr29a lab=b9}
C {devices/lab_pin.sym} 900 270 0 1 {name=lr29b lab=b10}
C {devices/lab_pin.sym} 880 240 0 0 {name=lr29c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 320 0 0 {name=R30 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 290 0 1 {name=lr30a lab=b10}
C {devices/lab_pin.sym} 900 350 0 1 {name=lr30b lab=t3}
C {devices/lab_pin.sym} 880 320 0 0 {name=lr30c lab=VSS}
