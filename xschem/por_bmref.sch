v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -640 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -810 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -560 -780 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -560 -750 0 0 {name=p4 lab=NB}
C {devices/opin.sym} -560 -720 0 0 {name=p5 lab=REFOK}
T {beta multiplier: I = n Vt ln(8) / R, PTAT} -60 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -780 0 0 {name=M3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l2 lab=m3m}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l3 lab=PB}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l4 lab=VDD}
T {pfet unit: diode, sets PB} 60 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=M4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l6 lab=m4m}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l8 lab=VDD}
T {pfet unit: mirror into M1} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=M1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l11 lab=NB}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l12 lab=VSS}
T {nfet unit: diode, sets NB} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=M2_1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l14 lab=s}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -500 0 0 {name=M2_2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l18 lab=s}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l19 lab=NB}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -500 0 0 {name=M2_3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l21 lab=PB}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l22 lab=s}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l23 lab=NB}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -500 0 0 {name=M2_4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l26 lab=s}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l27 lab=NB}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -500 0 0 {name=M2_5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l30 lab=s}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l31 lab=NB}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -500 0 0 {name=M2_6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l34 lab=s}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l35 lab=NB}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -500 0 0 {name=M2_7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l37 lab=PB}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l38 lab=s}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l39 lab=NB}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=M2_8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l41 lab=PB}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l42 lab=s}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l44 lab=VSS}
T {K = 8 units, drawn apart: weak inversion, ln K sets dV} 300 -580 0 0 0.2 0.2 {}
T {R: 20 res_high_po units of the trim string, 1.57 Mohm, 50 nA} 300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R1 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l45 lab=s}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l46 lab=s1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -300 0 0 {name=R2 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l48 lab=s1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l49 lab=s2}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -300 0 0 {name=R3 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l51 lab=s2}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l52 lab=s3}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -300 0 0 {name=R4 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l54 lab=s3}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l55 lab=s4}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -300 0 0 {name=R5 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l57 lab=s4}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l58 lab=s5}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R6 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l60 lab=s5}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l61 lab=s6}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -300 0 0 {name=R7 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l63 lab=s6}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l64 lab=s7}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 -300 0 0 {name=R8 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l66 lab=s7}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l67 lab=s8}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -300 0 0 {name=R9 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l69 lab=s8}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l70 lab=s9}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 -300 0 0 {name=R10 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l72 lab=s9}
C {devices/lab_pin.sym} 1380 -270 0 1 {name=l73 lab=s10}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -180 0 0 {name=R11 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l75 lab=s10}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l76 lab=s11}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -180 0 0 {name=R12 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l78 lab=s11}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l79 lab=s12}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -180 0 0 {name=R13 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l81 lab=s12}
C {devices/lab_pin.sym} 540 -150 0 1 {name=l82 lab=s13}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -180 0 0 {name=R14 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l84 lab=s13}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l85 lab=s14}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -180 0 0 {name=R15 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l87 lab=s14}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l88 lab=s15}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -180 0 0 {name=R16 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l90 lab=s15}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l91 lab=s16}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -180 0 0 {name=R17 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=l93 lab=s16}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l94 lab=s17}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 -180 0 0 {name=R18 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -210 0 1 {name=l96 lab=s17}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l97 lab=s18}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -180 0 0 {name=R19 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -210 0 1 {name=l99 lab=s18}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l100 lab=s19}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 -180 0 0 {name=R20 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -210 0 1 {name=l102 lab=s19}
C {devices/lab_pin.sym} 1380 -150 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l104 lab=VSS}
T {start-up: kick PB low while r is low; r: the NB side against a judge copy and a leak copy} -60 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MSP L=8 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 20 110 0 1 {name=l106 lab=r}
C {devices/lab_pin.sym} -20 80 0 0 {name=l107 lab=nd}
C {devices/lab_pin.sym} 20 80 0 1 {name=l108 lab=VDD}
T {4x MND: pulls r up with 1/6 of the M1 current} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MSN1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l109 lab=nd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l110 lab=rm}
C {devices/lab_pin.sym} -20 220 0 0 {name=l111 lab=NB}
C {devices/lab_pin.sym} 20 220 0 1 {name=l112 lab=VSS}
T {NB copy, 1/24 unit in two: senses M1, not PB; on a ramp PB's charging current reads as loop current} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MSN2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l113 lab=rm}
C {devices/lab_pin.sym} 20 390 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} -20 360 0 0 {name=l115 lab=NB}
C {devices/lab_pin.sym} 20 360 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MSA L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l117 lab=r}
C {devices/lab_pin.sym} 20 530 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 1 {name=l120 lab=VDD}
T {re-arm: discharges r into a falling VDD; long: its leak counts against MLK} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MSJ L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l901 lab=r}
C {devices/lab_pin.sym} 20 670 0 1 {name=l902 lab=VSS}
C {devices/lab_pin.sym} -20 640 0 0 {name=l903 lab=jd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l904 lab=VSS}
T {judge copy, 5 nA while REFOK = 0: the kick holds until M1 is about half its settled value} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 80 0 0 {name=MXP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 520 110 0 1 {name=l122 lab=x}
C {devices/lab_pin.sym} 480 80 0 0 {name=l123 lab=r}
C {devices/lab_pin.sym} 520 80 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 80 0 0 {name=MND L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 50 0 1 {name=lnd1 lab=VDD}
C {devices/lab_pin.sym} 270 110 0 1 {name=lnd2 lab=nd}
C {devices/lab_pin.sym} 230 80 0 0 {name=lnd3 lab=nd}
C {devices/lab_pin.sym} 270 80 0 1 {name=lnd4 lab=VDD}
T {pfet diode of the NB sense} 310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 220 0 0 {name=MLK L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 190 0 1 {name=llk1 lab=VDD}
C {devices/lab_pin.sym} 270 250 0 1 {name=llk2 lab=kd}
C {devices/lab_pin.sym} 230 220 0 0 {name=llk3 lab=VDD}
C {devices/lab_pin.sym} 270 220 0 1 {name=llk4 lab=VDD}
T {off lvt pfet: its leak tracks the pull-ups on r, ten times theirs} 310 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 360 0 0 {name=MKD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 1 {name=lkd1 lab=kd}
C {devices/lab_pin.sym} 270 390 0 1 {name=lkd2 lab=VSS}
C {devices/lab_pin.sym} 230 360 0 0 {name=lkd3 lab=kd}
C {devices/lab_pin.sym} 270 360 0 1 {name=lkd4 lab=VSS}
T {leak diode} 310 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 500 0 0 {name=MKC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 470 0 1 {name=lkc1 lab=r}
C {devices/lab_pin.sym} 270 530 0 1 {name=lkc2 lab=VSS}
C {devices/lab_pin.sym} 230 500 0 0 {name=lkc3 lab=kd}
C {devices/lab_pin.sym} 270 500 0 1 {name=lkc4 lab=VSS}
T {leak copy: holds r low with the loop off, whatever REFOK} 310 480 0 0 0.2 0.2 {}
T {x = !r; long lvt: conducts at low VDD, leaks little} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 220 0 0 {name=MXN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 1 {name=l125 lab=x}
C {devices/lab_pin.sym} 520 250 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 480 220 0 0 {name=l127 lab=r}
C {devices/lab_pin.sym} 520 220 0 1 {name=l128 lab=VSS}
T {weak nfet: x stays high until r is near VDD} 560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 360 0 0 {name=MK L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 1 {name=l129 lab=PB}
C {devices/lab_pin.sym} 520 390 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 480 360 0 0 {name=l131 lab=x}
C {devices/lab_pin.sym} 520 360 0 1 {name=l132 lab=VSS}
T {kick: pulls PB low while x is high; L = 4 limits the surge} 560 340 0 0 0.2 0.2 {}
T {refok: PB copy against a judge from VDD through R} 1000 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 80 0 0 {name=MJS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l134 lab=jt}
C {devices/lab_pin.sym} 980 80 0 0 {name=l135 lab=REFOK}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l136 lab=VDD}
T {judge on only while REFOK = 0; lvt: the judge runs from low VDD; L = 2: leaks little once REFOK = 1} 1060 60 0 0 0.2 0.2 {}
T {judge R: 18 units, same type as R: corners cancel} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 120 0 0 {name=RJ1 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l137 lab=jt}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l138 lab=j1}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 120 0 0 {name=RJ2 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l140 lab=j1}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l141 lab=j2}
C {devices/lab_pin.sym} 1500 120 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 120 0 0 {name=RJ3 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l143 lab=j2}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l144 lab=j3}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 120 0 0 {name=RJ4 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l146 lab=j3}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l147 lab=j4}
C {devices/lab_pin.sym} 1740 120 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 120 0 0 {name=RJ5 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 90 0 1 {name=l149 lab=j4}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l150 lab=j5}
C {devices/lab_pin.sym} 1860 120 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 120 0 0 {name=RJ6 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 90 0 1 {name=l152 lab=j5}
C {devices/lab_pin.sym} 2000 150 0 1 {name=l153 lab=j6}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2120 120 0 0 {name=RJ7 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l155 lab=j6}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l156 lab=j7}
C {devices/lab_pin.sym} 2100 120 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 120 0 0 {name=RJ8 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 90 0 1 {name=l158 lab=j7}
C {devices/lab_pin.sym} 2240 150 0 1 {name=l159 lab=j8}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 120 0 0 {name=RJ9 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 90 0 1 {name=l161 lab=j8}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l162 lab=j9}
C {devices/lab_pin.sym} 2340 120 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 240 0 0 {name=RJ10 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 210 0 1 {name=l164 lab=j9}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l165 lab=j10}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1520 240 0 0 {name=RJ11 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l167 lab=j10}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l168 lab=j11}
C {devices/lab_pin.sym} 1500 240 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 240 0 0 {name=RJ12 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 210 0 1 {name=l170 lab=j11}
C {devices/lab_pin.sym} 1640 270 0 1 {name=l171 lab=j12}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 240 0 0 {name=RJ13 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 210 0 1 {name=l173 lab=j12}
C {devices/lab_pin.sym} 1760 270 0 1 {name=l174 lab=j13}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 240 0 0 {name=RJ14 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 210 0 1 {name=l176 lab=j13}
C {devices/lab_pin.sym} 1880 270 0 1 {name=l177 lab=j14}
C {devices/lab_pin.sym} 1860 240 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=RJ15 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 210 0 1 {name=l179 lab=j14}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l180 lab=j15}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2120 240 0 0 {name=RJ16 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l182 lab=j15}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l183 lab=j16}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 240 0 0 {name=RJ17 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 210 0 1 {name=l185 lab=j16}
C {devices/lab_pin.sym} 2240 270 0 1 {name=l186 lab=j17}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2360 240 0 0 {name=RJ18 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 210 0 1 {name=l188 lab=j17}
C {devices/lab_pin.sym} 2360 270 0 1 {name=l189 lab=jd}
C {devices/lab_pin.sym} 2340 240 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 220 0 0 {name=MJD L=8 W=42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l191 lab=jd}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 0 {name=l193 lab=jd}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l194 lab=VSS}
T {judge diode, 21 units: (VDD - Vgs)/R / 21} 1060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 360 0 0 {name=MJO L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l195 lab=c}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 980 360 0 0 {name=l197 lab=jd}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l198 lab=VSS}
T {judge copy, unit: 0.7-0.8 of I_u at 1.6-2 V} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 500 0 0 {name=MCS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l200 lab=cp}
C {devices/lab_pin.sym} 980 500 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l202 lab=VDD}
T {hvt series: no pull-up on c at low VDD} 1060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 640 0 0 {name=MCP L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l203 lab=cp}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l204 lab=c}
C {devices/lab_pin.sym} 980 640 0 0 {name=l205 lab=PB}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l206 lab=VDD}
T {PB unit copy: c rises once I_u beats the judge} 1060 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 780 0 0 {name=MCA L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l207 lab=c}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 980 780 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1020 780 0 1 {name=l210 lab=VDD}
T {re-arm: discharges c into a falling VDD; long: leaks little onto c} 1060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 920 0 0 {name=MXR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l211 lab=c}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 980 920 0 0 {name=l213 lab=x}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l214 lab=VSS}
T {kick clears c: REFOK = 0 while starting} 1060 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l215 lab=c}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l216 lab=VSS}
T {50 fF: c rises after the loop has settled} 1440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 920 0 0 {name=CR model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 890 0 1 {name=lcr1 lab=REFOK}
C {devices/lab_pin.sym} 2200 950 0 1 {name=lcr2 lab=VSS}
T {32 fF: REFOK stays low on a fast edge, where its drivers and readers would split it at VDD/2} 2240 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MB1P L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l218 lab=cb}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l219 lab=c}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l220 lab=VDD}
T {long lvt: cb high at low VDD, leaks little} 1860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MB1N L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l221 lab=cb}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l223 lab=c}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l224 lab=VSS}
T {weak nfet: high trip on slow c} 1860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=MB2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l226 lab=REFOK}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l227 lab=cb}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l228 lab=VDD}
T {output: long narrow regular pfet, lvt nfet: at fs below 0.4 V an off pfet out-leaks an on nfet} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 920 0 0 {name=MB2N L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l229 lab=REFOK}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l231 lab=cb}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l232 lab=VSS}
T {estimated wire load, 2 fF each internal net} 2560 -880 0 0 0.3 0.3 {}
C {devices/capa.sym} 2600 -800 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -830 0 1 {name=l233 lab=s}
C {devices/lab_pin.sym} 2600 -770 0 1 {name=l234 lab=VSS}
C {devices/capa.sym} 2600 -700 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -730 0 1 {name=l235 lab=s1}
C {devices/lab_pin.sym} 2600 -670 0 1 {name=l236 lab=VSS}
C {devices/capa.sym} 2600 -600 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -630 0 1 {name=l237 lab=s2}
C {devices/lab_pin.sym} 2600 -570 0 1 {name=l238 lab=VSS}
C {devices/capa.sym} 2600 -500 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -530 0 1 {name=l239 lab=s3}
C {devices/lab_pin.sym} 2600 -470 0 1 {name=l240 lab=VSS}
C {devices/capa.sym} 2600 -400 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -430 0 1 {name=l241 lab=s4}
C {devices/lab_pin.sym} 2600 -370 0 1 {name=l242 lab=VSS}
C {devices/capa.sym} 2600 -300 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l243 lab=s5}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l244 lab=VSS}
C {devices/capa.sym} 2600 -200 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -230 0 1 {name=l245 lab=s6}
C {devices/lab_pin.sym} 2600 -170 0 1 {name=l246 lab=VSS}
C {devices/capa.sym} 2600 -100 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l247 lab=s7}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l248 lab=VSS}
C {devices/capa.sym} 2600 0 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l249 lab=s8}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l250 lab=VSS}
C {devices/capa.sym} 2600 100 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 70 0 1 {name=l251 lab=s9}
C {devices/lab_pin.sym} 2600 130 0 1 {name=l252 lab=VSS}
C {devices/capa.sym} 2600 200 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l253 lab=s10}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l254 lab=VSS}
C {devices/capa.sym} 2600 300 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 270 0 1 {name=l255 lab=s11}
C {devices/lab_pin.sym} 2600 330 0 1 {name=l256 lab=VSS}
C {devices/capa.sym} 2720 -800 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l257 lab=s12}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l258 lab=VSS}
C {devices/capa.sym} 2720 -700 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l259 lab=s13}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l260 lab=VSS}
C {devices/capa.sym} 2720 -600 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l261 lab=s14}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l262 lab=VSS}
C {devices/capa.sym} 2720 -500 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l263 lab=s15}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l264 lab=VSS}
C {devices/capa.sym} 2720 -400 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l265 lab=s16}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l266 lab=VSS}
C {devices/capa.sym} 2720 -300 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l267 lab=s17}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l268 lab=VSS}
C {devices/capa.sym} 2720 -200 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l269 lab=s18}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l270 lab=VSS}
C {devices/capa.sym} 2720 -100 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l271 lab=s19}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l272 lab=VSS}
C {devices/capa.sym} 2720 0 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l273 lab=r}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l274 lab=VSS}
C {devices/capa.sym} 2720 100 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l275 lab=rm}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l276 lab=VSS}
C {devices/capa.sym} 2720 200 0 0 {name=Cw23 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l277 lab=x}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l278 lab=VSS}
C {devices/capa.sym} 2720 300 0 0 {name=Cw24 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l279 lab=jt}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l280 lab=VSS}
C {devices/capa.sym} 2840 -800 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -830 0 1 {name=l281 lab=j1}
C {devices/lab_pin.sym} 2840 -770 0 1 {name=l282 lab=VSS}
C {devices/capa.sym} 2840 -700 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -730 0 1 {name=l283 lab=j2}
C {devices/lab_pin.sym} 2840 -670 0 1 {name=l284 lab=VSS}
C {devices/capa.sym} 2840 -600 0 0 {name=Cw27 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -630 0 1 {name=l285 lab=j3}
C {devices/lab_pin.sym} 2840 -570 0 1 {name=l286 lab=VSS}
C {devices/capa.sym} 2840 -500 0 0 {name=Cw28 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -530 0 1 {name=l287 lab=j4}
C {devices/lab_pin.sym} 2840 -470 0 1 {name=l288 lab=VSS}
C {devices/capa.sym} 2840 -400 0 0 {name=Cw29 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -430 0 1 {name=l289 lab=j5}
C {devices/lab_pin.sym} 2840 -370 0 1 {name=l290 lab=VSS}
C {devices/capa.sym} 2840 -300 0 0 {name=Cw30 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -330 0 1 {name=l291 lab=j6}
C {devices/lab_pin.sym} 2840 -270 0 1 {name=l292 lab=VSS}
C {devices/capa.sym} 2840 -200 0 0 {name=Cw31 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -230 0 1 {name=l293 lab=j7}
C {devices/lab_pin.sym} 2840 -170 0 1 {name=l294 lab=VSS}
C {devices/capa.sym} 2840 -100 0 0 {name=Cw32 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -130 0 1 {name=l295 lab=j8}
C {devices/lab_pin.sym} 2840 -70 0 1 {name=l296 lab=VSS}
C {devices/capa.sym} 2840 0 0 0 {name=Cw33 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 -30 0 1 {name=l297 lab=j9}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l298 lab=VSS}
C {devices/capa.sym} 2840 100 0 0 {name=Cw34 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 70 0 1 {name=l299 lab=j10}
C {devices/lab_pin.sym} 2840 130 0 1 {name=l300 lab=VSS}
C {devices/capa.sym} 2840 200 0 0 {name=Cw35 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l301 lab=j11}
C {devices/lab_pin.sym} 2840 230 0 1 {name=l302 lab=VSS}
C {devices/capa.sym} 2840 300 0 0 {name=Cw36 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2840 270 0 1 {name=l303 lab=j12}
C {devices/lab_pin.sym} 2840 330 0 1 {name=l304 lab=VSS}
C {devices/capa.sym} 2960 -800 0 0 {name=Cw37 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -830 0 1 {name=l305 lab=j13}
C {devices/lab_pin.sym} 2960 -770 0 1 {name=l306 lab=VSS}
C {devices/capa.sym} 2960 -700 0 0 {name=Cw38 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -730 0 1 {name=l307 lab=j14}
C {devices/lab_pin.sym} 2960 -670 0 1 {name=l308 lab=VSS}
C {devices/capa.sym} 2960 -600 0 0 {name=Cw39 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -630 0 1 {name=l309 lab=j15}
C {devices/lab_pin.sym} 2960 -570 0 1 {name=l310 lab=VSS}
C {devices/capa.sym} 2960 -500 0 0 {name=Cw40 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -530 0 1 {name=l311 lab=j16}
C {devices/lab_pin.sym} 2960 -470 0 1 {name=l312 lab=VSS}
C {devices/capa.sym} 2960 -400 0 0 {name=Cw41 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -430 0 1 {name=l313 lab=j17}
C {devices/lab_pin.sym} 2960 -370 0 1 {name=l314 lab=VSS}
C {devices/capa.sym} 2960 -300 0 0 {name=Cw42 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -330 0 1 {name=l315 lab=jd}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=l316 lab=VSS}
C {devices/capa.sym} 2960 -200 0 0 {name=Cw43 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l317 lab=c}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l318 lab=VSS}
C {devices/capa.sym} 2960 -100 0 0 {name=Cw44 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=l319 lab=cp}
C {devices/lab_pin.sym} 2960 -70 0 1 {name=l320 lab=VSS}
C {devices/capa.sym} 2960 0 0 0 {name=Cw45 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l321 lab=cb}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l322 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -800 0 0 {name=M3B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -830 0 1 {name=lsM31 lab=m3m}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=lsM32 lab=PB}
C {devices/lab_pin.sym} 3420 -770 0 1 {name=lsM33 lab=PB}
C {devices/lab_pin.sym} 3420 -800 0 1 {name=lsM34 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -800 0 0 {name=M4B L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -830 0 1 {name=lsM41 lab=m4m}
C {devices/lab_pin.sym} 3680 -800 0 0 {name=lsM42 lab=PB}
C {devices/lab_pin.sym} 3720 -770 0 1 {name=lsM43 lab=NB}
C {devices/lab_pin.sym} 3720 -800 0 1 {name=lsM44 lab=VDD}
T {lower halves of M3 and M4: 2 in series at W = 4, four times the area of one unit for matching} 3360 -900 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 -500 0 0 {name=Cw46 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3400 -530 0 1 {name=lw1 lab=m3m}
C {devices/lab_pin.sym} 3400 -470 0 1 {name=lw2 lab=VSS}
C {devices/capa.sym} 3400 -400 0 0 {name=Cw47 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3400 -430 0 1 {name=lw3 lab=m4m}
C {devices/lab_pin.sym} 3400 -370 0 1 {name=lw4 lab=VSS}
C {devices/capa.sym} 3400 -300 0 0 {name=Cw48 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3400 -330 0 1 {name=lw5 lab=nd}
C {devices/lab_pin.sym} 3400 -270 0 1 {name=lw6 lab=VSS}
C {devices/capa.sym} 3400 -200 0 0 {name=Cw49 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3400 -230 0 1 {name=lw7 lab=kd}
C {devices/lab_pin.sym} 3400 -170 0 1 {name=lw8 lab=VSS}
