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
C {devices/ipin.sym} -600 -720 0 0 {name=p5 lab=LO}
C {devices/ipin.sym} -600 -690 0 0 {name=p6 lab=WT}
C {devices/iopin.sym} -600 -660 0 0 {name=p7 lab=CAP}
C {devices/opin.sym} -560 -630 0 0 {name=p8 lab=TC}
T {charge path, open while LO = 1} -60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 -400 0 0 {name=MC1 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2180 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -2180 -370 0 1 {name=l2 lab=q1}
C {devices/lab_pin.sym} -2220 -400 0 0 {name=l3 lab=PB}
C {devices/lab_pin.sym} -2180 -400 0 1 {name=l4 lab=VDD}
T {PB copy: 5 in series, W = 2.03, L = 8, wells on VDD: about 11 nA at tt, 81 um2 of gate for matching} -2140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2020 -400 0 0 {name=MC2 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2000 -430 0 1 {name=l5 lab=q1}
C {devices/lab_pin.sym} -2000 -370 0 1 {name=l6 lab=q2}
C {devices/lab_pin.sym} -2040 -400 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} -2000 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1840 -400 0 0 {name=MC3 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1820 -430 0 1 {name=l9 lab=q2}
C {devices/lab_pin.sym} -1820 -370 0 1 {name=l10 lab=q3}
C {devices/lab_pin.sym} -1860 -400 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} -1820 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l13 lab=m}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l14 lab=CAP}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l15 lab=LO}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1660 -400 0 0 {name=MC4 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1640 -430 0 1 {name=l107 lab=q3}
C {devices/lab_pin.sym} -1640 -370 0 1 {name=l108 lab=q4}
C {devices/lab_pin.sym} -1680 -400 0 0 {name=l109 lab=PB}
C {devices/lab_pin.sym} -1640 -400 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1480 -400 0 0 {name=MC5 L=8 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1460 -430 0 1 {name=l111 lab=q4}
C {devices/lab_pin.sym} -1460 -370 0 1 {name=l112 lab=m}
C {devices/lab_pin.sym} -1500 -400 0 0 {name=l113 lab=PB}
C {devices/lab_pin.sym} -1460 -400 0 1 {name=l114 lab=VDD}
T {switch, off while LO = 1} 60 -270 0 0 0.2 0.2 {}
T {C1 to C7: 7 equal units of 10.5 x 10.5 um, about 1.5 pF} -60 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 -50 0 0 {name=C1 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 -80 0 1 {name=l17 lab=CAP}
C {devices/lab_pin.sym} -2200 -20 0 1 {name=l18 lab=VSS}
T {C V_th / I_copy: about 122 us at tt, with the comparator's and the floor's gates} -2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2020 -50 0 0 {name=C2 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2020 -80 0 1 {name=l19 lab=CAP}
C {devices/lab_pin.sym} -2020 -20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1840 -50 0 0 {name=C3 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1840 -80 0 1 {name=l21 lab=CAP}
C {devices/lab_pin.sym} -1840 -20 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1660 -50 0 0 {name=C4 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1660 -80 0 1 {name=l23 lab=CAP}
C {devices/lab_pin.sym} -1660 -20 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1480 -50 0 0 {name=C5 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -80 0 1 {name=l119 lab=CAP}
C {devices/lab_pin.sym} -1480 -20 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 -50 0 0 {name=C6 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 -80 0 1 {name=l121 lab=CAP}
C {devices/lab_pin.sym} -1300 -20 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 -50 0 0 {name=C7 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -80 0 1 {name=l123 lab=CAP}
C {devices/lab_pin.sym} -1120 -20 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MD L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l33 lab=CAP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 150 0 0 {name=l35 lab=LO}
C {devices/lab_pin.sym} 20 150 0 1 {name=l36 lab=VSS}
T {threshold: V_th = I_x R_th, about 0.61 V at tt} -2200 220 0 0 0.3 0.3 {}
T {two PB unit copies into 40 units of the reference's resistor: t = C R_th I_x / I_copy, so R and C alone set it} -2200 250 0 0 0.2 0.2 {}
T {gates on tg: PB while WT = 1 or LO = 1, VDD once released, so their channel charge goes to VDD, not onto PB} -2200 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2200 330 0 0 {name=MT1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2180 300 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} -2180 360 0 1 {name=l128 lab=TH}
C {devices/lab_pin.sym} -2220 330 0 0 {name=l129 lab=tg}
C {devices/lab_pin.sym} -2180 330 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2020 330 0 0 {name=MT2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2000 300 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} -2000 360 0 1 {name=l132 lab=TH}
C {devices/lab_pin.sym} -2040 330 0 0 {name=l133 lab=tg}
C {devices/lab_pin.sym} -2000 330 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -2200 480 0 0 {name=RT1 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2200 450 0 1 {name=l139 lab=TH}
C {devices/lab_pin.sym} -2200 510 0 1 {name=l140 lab=t1}
C {devices/lab_pin.sym} -2220 480 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -2080 480 0 0 {name=RT2 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2080 450 0 1 {name=l142 lab=t1}
C {devices/lab_pin.sym} -2080 510 0 1 {name=l143 lab=t2}
C {devices/lab_pin.sym} -2100 480 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1960 480 0 0 {name=RT3 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1960 450 0 1 {name=l145 lab=t2}
C {devices/lab_pin.sym} -1960 510 0 1 {name=l146 lab=t3}
C {devices/lab_pin.sym} -1980 480 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1840 480 0 0 {name=RT4 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1840 450 0 1 {name=l148 lab=t3}
C {devices/lab_pin.sym} -1840 510 0 1 {name=l149 lab=t4}
C {devices/lab_pin.sym} -1860 480 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1720 480 0 0 {name=RT5 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1720 450 0 1 {name=l151 lab=t4}
C {devices/lab_pin.sym} -1720 510 0 1 {name=l152 lab=t5}
C {devices/lab_pin.sym} -1740 480 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1600 480 0 0 {name=RT6 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1600 450 0 1 {name=l154 lab=t5}
C {devices/lab_pin.sym} -1600 510 0 1 {name=l155 lab=t6}
C {devices/lab_pin.sym} -1620 480 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1480 480 0 0 {name=RT7 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1480 450 0 1 {name=l157 lab=t6}
C {devices/lab_pin.sym} -1480 510 0 1 {name=l158 lab=t7}
C {devices/lab_pin.sym} -1500 480 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1360 480 0 0 {name=RT8 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1360 450 0 1 {name=l160 lab=t7}
C {devices/lab_pin.sym} -1360 510 0 1 {name=l161 lab=t8}
C {devices/lab_pin.sym} -1380 480 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1240 480 0 0 {name=RT9 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1240 450 0 1 {name=l163 lab=t8}
C {devices/lab_pin.sym} -1240 510 0 1 {name=l164 lab=t9}
C {devices/lab_pin.sym} -1260 480 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1120 480 0 0 {name=RT10 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1120 450 0 1 {name=l166 lab=t9}
C {devices/lab_pin.sym} -1120 510 0 1 {name=l167 lab=t10}
C {devices/lab_pin.sym} -1140 480 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1000 480 0 0 {name=RT11 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 450 0 1 {name=l169 lab=t10}
C {devices/lab_pin.sym} -1000 510 0 1 {name=l170 lab=t11}
C {devices/lab_pin.sym} -1020 480 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -880 480 0 0 {name=RT12 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -880 450 0 1 {name=l172 lab=t11}
C {devices/lab_pin.sym} -880 510 0 1 {name=l173 lab=t12}
C {devices/lab_pin.sym} -900 480 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -760 480 0 0 {name=RT13 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -760 450 0 1 {name=l175 lab=t12}
C {devices/lab_pin.sym} -760 510 0 1 {name=l176 lab=t13}
C {devices/lab_pin.sym} -780 480 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -640 480 0 0 {name=RT14 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -640 450 0 1 {name=l178 lab=t13}
C {devices/lab_pin.sym} -640 510 0 1 {name=l179 lab=t14}
C {devices/lab_pin.sym} -660 480 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -520 480 0 0 {name=RT15 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 450 0 1 {name=l181 lab=t14}
C {devices/lab_pin.sym} -520 510 0 1 {name=l182 lab=t15}
C {devices/lab_pin.sym} -540 480 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 480 0 0 {name=RT16 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 450 0 1 {name=l184 lab=t15}
C {devices/lab_pin.sym} -400 510 0 1 {name=l185 lab=t16}
C {devices/lab_pin.sym} -420 480 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -2200 600 0 0 {name=RT17 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2200 570 0 1 {name=l187 lab=t16}
C {devices/lab_pin.sym} -2200 630 0 1 {name=l188 lab=t17}
C {devices/lab_pin.sym} -2220 600 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -2080 600 0 0 {name=RT18 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2080 570 0 1 {name=l190 lab=t17}
C {devices/lab_pin.sym} -2080 630 0 1 {name=l191 lab=t18}
C {devices/lab_pin.sym} -2100 600 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1960 600 0 0 {name=RT19 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1960 570 0 1 {name=l193 lab=t18}
C {devices/lab_pin.sym} -1960 630 0 1 {name=l194 lab=t19}
C {devices/lab_pin.sym} -1980 600 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1840 600 0 0 {name=RT20 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1840 570 0 1 {name=l196 lab=t19}
C {devices/lab_pin.sym} -1840 630 0 1 {name=l197 lab=t20}
C {devices/lab_pin.sym} -1860 600 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1720 600 0 0 {name=RT21 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1720 570 0 1 {name=l199 lab=t20}
C {devices/lab_pin.sym} -1720 630 0 1 {name=l200 lab=t21}
C {devices/lab_pin.sym} -1740 600 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1600 600 0 0 {name=RT22 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1600 570 0 1 {name=l202 lab=t21}
C {devices/lab_pin.sym} -1600 630 0 1 {name=l203 lab=t22}
C {devices/lab_pin.sym} -1620 600 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1480 600 0 0 {name=RT23 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1480 570 0 1 {name=l205 lab=t22}
C {devices/lab_pin.sym} -1480 630 0 1 {name=l206 lab=t23}
C {devices/lab_pin.sym} -1500 600 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1360 600 0 0 {name=RT24 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1360 570 0 1 {name=l208 lab=t23}
C {devices/lab_pin.sym} -1360 630 0 1 {name=l209 lab=t24}
C {devices/lab_pin.sym} -1380 600 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1240 600 0 0 {name=RT25 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1240 570 0 1 {name=l211 lab=t24}
C {devices/lab_pin.sym} -1240 630 0 1 {name=l212 lab=t25}
C {devices/lab_pin.sym} -1260 600 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1120 600 0 0 {name=RT26 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1120 570 0 1 {name=l214 lab=t25}
C {devices/lab_pin.sym} -1120 630 0 1 {name=l215 lab=t26}
C {devices/lab_pin.sym} -1140 600 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1000 600 0 0 {name=RT27 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 570 0 1 {name=l217 lab=t26}
C {devices/lab_pin.sym} -1000 630 0 1 {name=l218 lab=t27}
C {devices/lab_pin.sym} -1020 600 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -880 600 0 0 {name=RT28 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -880 570 0 1 {name=l220 lab=t27}
C {devices/lab_pin.sym} -880 630 0 1 {name=l221 lab=t28}
C {devices/lab_pin.sym} -900 600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -760 600 0 0 {name=RT29 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -760 570 0 1 {name=l223 lab=t28}
C {devices/lab_pin.sym} -760 630 0 1 {name=l224 lab=t29}
C {devices/lab_pin.sym} -780 600 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -640 600 0 0 {name=RT30 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -640 570 0 1 {name=l226 lab=t29}
C {devices/lab_pin.sym} -640 630 0 1 {name=l227 lab=t30}
C {devices/lab_pin.sym} -660 600 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -520 600 0 0 {name=RT31 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 570 0 1 {name=l229 lab=t30}
C {devices/lab_pin.sym} -520 630 0 1 {name=l230 lab=t31}
C {devices/lab_pin.sym} -540 600 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 600 0 0 {name=RT32 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 570 0 1 {name=l232 lab=t31}
C {devices/lab_pin.sym} -400 630 0 1 {name=l233 lab=t32}
C {devices/lab_pin.sym} -420 600 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -2200 720 0 0 {name=RT33 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2200 690 0 1 {name=l307 lab=t32}
C {devices/lab_pin.sym} -2200 750 0 1 {name=l308 lab=t33}
C {devices/lab_pin.sym} -2220 720 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -2080 720 0 0 {name=RT34 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2080 690 0 1 {name=l310 lab=t33}
C {devices/lab_pin.sym} -2080 750 0 1 {name=l311 lab=t34}
C {devices/lab_pin.sym} -2100 720 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1960 720 0 0 {name=RT35 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1960 690 0 1 {name=l313 lab=t34}
C {devices/lab_pin.sym} -1960 750 0 1 {name=l314 lab=t35}
C {devices/lab_pin.sym} -1980 720 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1840 720 0 0 {name=RT36 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1840 690 0 1 {name=l316 lab=t35}
C {devices/lab_pin.sym} -1840 750 0 1 {name=l317 lab=t36}
C {devices/lab_pin.sym} -1860 720 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1720 720 0 0 {name=RT37 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1720 690 0 1 {name=l319 lab=t36}
C {devices/lab_pin.sym} -1720 750 0 1 {name=l320 lab=t37}
C {devices/lab_pin.sym} -1740 720 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1600 720 0 0 {name=RT38 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1600 690 0 1 {name=l322 lab=t37}
C {devices/lab_pin.sym} -1600 750 0 1 {name=l323 lab=t38}
C {devices/lab_pin.sym} -1620 720 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1480 720 0 0 {name=RT39 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1480 690 0 1 {name=l325 lab=t38}
C {devices/lab_pin.sym} -1480 750 0 1 {name=l326 lab=t39}
C {devices/lab_pin.sym} -1500 720 0 0 {name=l327 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1360 720 0 0 {name=RT40 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1360 690 0 1 {name=l328 lab=t39}
C {devices/lab_pin.sym} -1360 750 0 1 {name=l329 lab=VSS}
C {devices/lab_pin.sym} -1380 720 0 0 {name=l330 lab=VSS}
T {comparator: CAP against TH, then a second stage for full swing at TC} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 330 0 0 {name=MP L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 20 360 0 1 {name=l236 lab=cp}
C {devices/lab_pin.sym} -20 330 0 0 {name=l237 lab=PB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l238 lab=VDD}
T {tail: PB copy, about 30 nA at tt, through MPS} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 480 0 0 {name=MA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 450 0 1 {name=l239 lab=cs}
C {devices/lab_pin.sym} -80 510 0 1 {name=l240 lab=da}
C {devices/lab_pin.sym} -120 480 0 0 {name=l241 lab=TH}
C {devices/lab_pin.sym} -80 480 0 1 {name=l242 lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 480 0 0 {name=MB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l243 lab=cs}
C {devices/lab_pin.sym} 120 510 0 1 {name=l244 lab=o1}
C {devices/lab_pin.sym} 80 480 0 0 {name=l245 lab=CAP}
C {devices/lab_pin.sym} 120 480 0 1 {name=l246 lab=cs}
T {lvt pair, 16 um2 each, wells on cs: works from CAP = 0 V} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 630 0 0 {name=MNA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 600 0 1 {name=l247 lab=da}
C {devices/lab_pin.sym} -80 660 0 1 {name=l248 lab=VSS}
C {devices/lab_pin.sym} -120 630 0 0 {name=l249 lab=da}
C {devices/lab_pin.sym} -80 630 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 630 0 0 {name=MNB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 600 0 1 {name=l251 lab=o1}
C {devices/lab_pin.sym} 120 660 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 80 630 0 0 {name=l253 lab=da}
C {devices/lab_pin.sym} 120 630 0 1 {name=l254 lab=VSS}
T {mirror: o1 high while CAP < TH} 160 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=ML L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 420 510 0 1 {name=l256 lab=tl}
C {devices/lab_pin.sym} 380 480 0 0 {name=l257 lab=PB}
C {devices/lab_pin.sym} 420 480 0 1 {name=l258 lab=VDD}
T {load: PB copy; no current once TC is high} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 480 0 0 {name=MLS L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 450 0 1 {name=l281 lab=tl}
C {devices/lab_pin.sym} 670 510 0 1 {name=l282 lab=TC}
C {devices/lab_pin.sym} 630 480 0 0 {name=l283 lab=LO}
C {devices/lab_pin.sym} 670 480 0 1 {name=l284 lab=VDD}
T {open while LO = 1: the start-up kick pulls PB low, and the load must not lift TC then} 710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 630 0 0 {name=MN2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 600 0 1 {name=l259 lab=TC}
C {devices/lab_pin.sym} 420 660 0 1 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 380 630 0 0 {name=l261 lab=o1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l262 lab=VSS}
T {lvt: on at the o1 that CAP = 0 V leaves; L = 2 leaks little} 460 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 780 0 0 {name=MF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l263 lab=TC}
C {devices/lab_pin.sym} 420 810 0 1 {name=l264 lab=VSS}
C {devices/lab_pin.sym} 380 780 0 0 {name=l265 lab=LO}
C {devices/lab_pin.sym} 420 780 0 1 {name=l266 lab=VSS}
T {TC low while LO = 1, whatever the comparator reads; lvt, as MD: holds from low VDD} 460 760 0 0 0.2 0.2 {}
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
T {off once released: the tail through MPS and o1 held low by MO, so no current flows and TC stays high} 1160 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 330 0 0 {name=MPS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l287 lab=cp}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l288 lab=cs}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l289 lab=WB}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l290 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MO L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l291 lab=o1}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l292 lab=VSS}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l293 lab=WB}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 630 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l296 lab=WB}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l297 lab=WT}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l298 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l299 lab=WB}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l300 lab=VSS}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l301 lab=WT}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l302 lab=VSS}
T {WB = !WT} 1260 700 0 0 0.2 0.2 {}
T {floor: q high while CAP is under 0.32 to 0.44 V, below V_th at every corner; needs no reference,} 1860 220 0 0 0.3 0.3 {}
T {so a drained capacitor holds TC low, and RST asserted, while the reference restarts} 1860 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 330 0 0 {name=MV1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l332 lab=v1}
C {devices/lab_pin.sym} 1880 330 0 0 {name=l333 lab=CAP}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l334 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 480 0 0 {name=MV2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l335 lab=v1}
C {devices/lab_pin.sym} 1920 510 0 1 {name=l336 lab=v2}
C {devices/lab_pin.sym} 1880 480 0 0 {name=l337 lab=CAP}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l338 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 630 0 0 {name=MV3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l339 lab=v2}
C {devices/lab_pin.sym} 1920 660 0 1 {name=l340 lab=v3}
C {devices/lab_pin.sym} 1880 630 0 0 {name=l341 lab=CAP}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l342 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 780 0 0 {name=MV4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l343 lab=v3}
C {devices/lab_pin.sym} 1920 810 0 1 {name=l344 lab=q}
C {devices/lab_pin.sym} 1880 780 0 0 {name=l345 lab=CAP}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l346 lab=VDD}
T {weak pull-up, 4 in series, lvt: pulls q up from VDD = 0.5 V} 1960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 930 0 0 {name=MVN L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l347 lab=q}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l348 lab=VSS}
C {devices/lab_pin.sym} 1880 930 0 0 {name=l349 lab=CAP}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l350 lab=VSS}
T {wide: sets the trip low} 1960 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1080 0 0 {name=MQ L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1050 0 1 {name=l351 lab=TC}
C {devices/lab_pin.sym} 1920 1110 0 1 {name=l352 lab=VSS}
C {devices/lab_pin.sym} 1880 1080 0 0 {name=l353 lab=q}
C {devices/lab_pin.sym} 1920 1080 0 1 {name=l354 lab=VSS}
T {TC low while q is high; L = 1 leaks little against the load} 1960 1060 0 0 0.2 0.2 {}
T {estimated wire load, 2 fF each internal net} 1360 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l85 lab=m}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 1400 -300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l87 lab=q3}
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
C {devices/capa.sym} 1400 700 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l267 lab=q4}
C {devices/lab_pin.sym} 1400 730 0 1 {name=l268 lab=VSS}
C {devices/capa.sym} 1400 1000 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l273 lab=TH}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l274 lab=VSS}
C {devices/capa.sym} 1400 1100 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=l275 lab=cs}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l276 lab=VSS}
C {devices/capa.sym} 1400 1200 0 0 {name=Cw17 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l277 lab=da}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l278 lab=VSS}
C {devices/capa.sym} 1400 1300 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1270 0 1 {name=l279 lab=o1}
C {devices/lab_pin.sym} 1400 1330 0 1 {name=l280 lab=VSS}
C {devices/capa.sym} 1400 1400 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l285 lab=tl}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l286 lab=VSS}
C {devices/capa.sym} 1400 1500 0 0 {name=Cw20 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l303 lab=cp}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l304 lab=VSS}
C {devices/capa.sym} 1400 1600 0 0 {name=Cw21 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l305 lab=WB}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l306 lab=VSS}
C {devices/capa.sym} 1400 1700 0 0 {name=Cw22 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1670 0 1 {name=l355 lab=v1}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l356 lab=VSS}
C {devices/capa.sym} 1400 1800 0 0 {name=Cw23 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1770 0 1 {name=l357 lab=v2}
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l358 lab=VSS}
C {devices/capa.sym} 1400 1900 0 0 {name=Cw24 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1870 0 1 {name=l359 lab=v3}
C {devices/lab_pin.sym} 1400 1930 0 1 {name=l360 lab=VSS}
C {devices/capa.sym} 1400 2000 0 0 {name=Cw25 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 1970 0 1 {name=l361 lab=q}
C {devices/lab_pin.sym} 1400 2030 0 1 {name=l362 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1840 330 0 0 {name=MTG L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1820 300 0 1 {name=l363 lab=PB}
C {devices/lab_pin.sym} -1820 360 0 1 {name=l364 lab=tg}
C {devices/lab_pin.sym} -1860 330 0 0 {name=l365 lab=WB}
C {devices/lab_pin.sym} -1820 330 0 1 {name=l366 lab=VDD}
T {pass, on while WT = 1: 0.2 um2 of gate injects little; regular Vt, as an lvt pass leaks 6 nA from tg at VDD into PB at ff, 70 C} -1780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 400 0 0 {name=MTU L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1580 370 0 1 {name=l367 lab=VDD}
C {devices/lab_pin.sym} -1580 430 0 1 {name=l368 lab=tu}
C {devices/lab_pin.sym} -1620 400 0 0 {name=l369 lab=WT}
C {devices/lab_pin.sym} -1580 400 0 1 {name=l370 lab=VDD}
T {pull-up, on once WT = 0 and LO = 0; L = 8 so the one inverter delay it overlaps MTG draws a few fC from PB} -1540 370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2100 0 0 {name=Cw26 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 2070 0 1 {name=l371 lab=tg}
C {devices/lab_pin.sym} 1400 2130 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -2800 600 0 0 {name=MTV L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 570 0 1 {name=l373 lab=tu}
C {devices/lab_pin.sym} -2780 630 0 1 {name=l374 lab=tg}
C {devices/lab_pin.sym} -2820 600 0 0 {name=l375 lab=LO}
C {devices/lab_pin.sym} -2780 600 0 1 {name=l376 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -2800 300 0 0 {name=MTH L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 270 0 1 {name=l377 lab=PB}
C {devices/lab_pin.sym} -2780 330 0 1 {name=l378 lab=tg}
C {devices/lab_pin.sym} -2820 300 0 0 {name=l379 lab=lb}
C {devices/lab_pin.sym} -2780 300 0 1 {name=l380 lab=VDD}
T {second pass, a transmission gate on while LO = 1: tg follows PB from 0 V up, so their 64 um2 load PB on fast ramps as a direct gate would} -2740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MLP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l382 lab=lb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l383 lab=LO}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l384 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MLN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l385 lab=lb}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l387 lab=LO}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l388 lab=VSS}
T {lb = !LO} 1260 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2200 0 0 {name=Cw27 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l389 lab=tu}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l390 lab=VSS}
C {devices/capa.sym} 1400 2300 0 0 {name=Cw28 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 2270 0 1 {name=l391 lab=lb}
C {devices/lab_pin.sym} 1400 2330 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2800 450 0 0 {name=MTN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2780 420 0 1 {name=l393 lab=tg}
C {devices/lab_pin.sym} -2780 480 0 1 {name=l394 lab=PB}
C {devices/lab_pin.sym} -2820 450 0 0 {name=l395 lab=LO}
C {devices/lab_pin.sym} -2780 450 0 1 {name=l396 lab=VSS}
T {nfet half: strong while PB is low in the ramp, where the pfet half is weak; lvt, off at Vgs = -PB once LO = 0} -2740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1230 0 0 {name=CK model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l397 lab=q}
C {devices/lab_pin.sym} 1900 1260 0 1 {name=l398 lab=VDD}
T {kick: q follows VDD on a 1 us ramp, where the pull-up is too slow, so MQ holds TC low from VDD = 0.5 V;} 1960 1210 0 0 0.2 0.2 {}
T {one unit of the array, about 0.2 pF against about 15 fF on q; held at VSS by MVN once CAP is up} 1960 1230 0 0 0.2 0.2 {}
