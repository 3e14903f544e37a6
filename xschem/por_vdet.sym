v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 120 -110 120 110 {}
L 4 120 110 -120 110 {}
L 4 -120 110 -120 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 120 -90 140 -90 {}
L 4 120 -70 140 -70 {}
L 4 120 -50 140 -50 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -142.5 -92.5 -137.5 -87.5 {name=NB dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=REFOK dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=TRIM3 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=TRIM2 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=TRIM1 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=TRIM0 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=REARM dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=HYS dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=YB dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=AB dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=TB3 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=TB2 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=TB1 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=TB0 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=HB dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -130 0 0 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.15 0.15 {}
T {VSS} 5 90 0 0 0.15 0.15 {}
T {NB} -115 -97 0 0 0.15 0.15 {}
T {REFOK} -115 -77 0 0 0.15 0.15 {}
T {TRIM3} -115 -57 0 0 0.15 0.15 {}
T {TRIM2} -115 -37 0 0 0.15 0.15 {}
T {TRIM1} -115 -17 0 0 0.15 0.15 {}
T {TRIM0} -115 3 0 0 0.15 0.15 {}
T {REARM} -115 23 0 0 0.15 0.15 {}
T {HYS} -115 43 0 0 0.15 0.15 {}
T {YB} -115 63 0 0 0.15 0.15 {}
T {AB} 99 -97 0 0 0.15 0.15 {}
T {TB3} 91 -77 0 0 0.15 0.15 {}
T {TB2} 91 -57 0 0 0.15 0.15 {}
T {TB1} 91 -37 0 0 0.15 0.15 {}
T {TB0} 91 -17 0 0 0.15 0.15 {}
T {HB} 99 3 0 0 0.15 0.15 {}
