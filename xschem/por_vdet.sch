v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -640 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -810 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -780 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -600 -750 0 0 {name=p4 lab=REFOK}
C {devices/ipin.sym} -600 -720 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -600 -690 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -600 -660 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -600 -630 0 0 {name=p8 lab=TRIM0}
C {devices/ipin.sym} -600 -600 0 0 {name=p9 lab=REARM}
C {devices/ipin.sym} -600 -570 0 0 {name=p10 lab=HYS}
C {devices/ipin.sym} -600 -540 0 0 {name=p11 lab=YB}
C {devices/opin.sym} -600 -510 0 0 {name=p12 lab=AB}
C {devices/opin.sym} -600 -480 0 0 {name=p13 lab=TB3}
C {devices/opin.sym} -600 -450 0 0 {name=p14 lab=TB2}
C {devices/opin.sym} -600 -420 0 0 {name=p15 lab=TB1}
C {devices/opin.sym} -600 -390 0 0 {name=p16 lab=TB0}
C {devices/opin.sym} -600 -360 0 0 {name=p17 lab=HB}
T {second restore stage: outr from YB} 1840 0 0 0 0.3 0.3 {}
T {bit and control inverters, leakage only} 1340 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=IP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l320 lab=VDD}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l321 lab=TRIM3}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l322 lab=TB3}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l323 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=IN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l324 lab=TB3}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l325 lab=TRIM3}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -350 0 0 {name=IP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l329 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l330 lab=TB2}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l331 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=IN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l332 lab=TB2}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l333 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l335 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=IP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l336 lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l337 lab=TRIM1}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l338 lab=TB1}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l339 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=IN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l340 lab=TB1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l341 lab=TRIM1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l342 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l343 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=IP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l344 lab=VDD}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l345 lab=TRIM0}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l346 lab=TB0}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l347 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=IN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l348 lab=TB0}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l349 lab=TRIM0}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l350 lab=VSS}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l351 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=IP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l352 lab=VDD}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l353 lab=HYS}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l354 lab=HB}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l355 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=IN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l356 lab=HB}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l357 lab=HYS}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l359 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 650 0 0 {name=IP5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l360 lab=VDD}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l361 lab=REFOK}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l362 lab=rb}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l363 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=IN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l364 lab=rb}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l365 lab=REFOK}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l366 lab=rs}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l367 lab=VSS}
T {pfet_01v8 source on top: pin S at -30} 1460 -620 0 0 0.15 0.15 {}
T {ab = !(outr | !REFOK | REARM)} 1840 -680 0 0 0.3 0.3 {}
T {lvt series pull-up: ab rises at 1.3 V at ss} 1960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=NP1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l368 lab=VDD}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l369 lab=outr}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l370 lab=a1}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l371 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -500 0 0 {name=NP2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l372 lab=a1}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l373 lab=rb}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l374 lab=a2}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l375 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=NP3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l376 lab=a2}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l377 lab=REARM}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l378 lab=AB}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l379 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -250 0 0 {name=NN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l380 lab=AB}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l381 lab=outr}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l382 lab=VSS}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l383 lab=VSS}
T {lvt, L = 1: 0.1 uA at VDD = 0.5 V, ss 0 C; ab falls in the dip} 1840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=NN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l384 lab=AB}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l385 lab=rb}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l386 lab=VSS}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l387 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=NN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l388 lab=AB}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l389 lab=REARM}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l390 lab=VSS}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l391 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=PR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l908 lab=VDD}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l909 lab=YB}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l910 lab=outr}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l911 lab=VDD}
T {lvt: outr follows VDD from 0.9 V} 2260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=NR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l912 lab=outr}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l913 lab=YB}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l914 lab=VSS}
C {devices/lab_pin.sym} 2220 250 0 1 {name=l915 lab=VSS}
T {estimated wire load, 2 fF each internal net} 2560 -680 0 0 0.3 0.3 {}
C {devices/capa.sym} 2720 -500 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l418 lab=rb}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l419 lab=VSS}
C {devices/capa.sym} 2720 -400 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l420 lab=a1}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l421 lab=VSS}
C {devices/capa.sym} 2720 -300 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l422 lab=a2}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l423 lab=VSS}
C {devices/capa.sym} 2960 -400 0 0 {name=Cw39 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -430 0 1 {name=l998 lab=outr}
C {devices/lab_pin.sym} 2960 -370 0 1 {name=l999 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 870 0 0 {name=NS5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l930 lab=rs}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l931 lab=NB}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l932 lab=VSS}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l933 lab=VSS}
T {NB copy, 0.2 unit: rb falls after yb, so a reference that has just started cannot release ab} 1460 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 -300 0 0 {name=Cw40 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2960 -330 0 1 {name=l934 lab=rs}
C {devices/lab_pin.sym} 2960 -270 0 1 {name=l935 lab=VSS}
