v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 120 0 140 0 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=PB dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=NB dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=REFOK dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TRIM3 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=REARM dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=HYS dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=AB dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.15 0.15 {}
T {VSS} 5 120 0 0 0.15 0.15 {}
T {PB} -115 -127 0 0 0.15 0.15 {}
T {NB} -115 -107 0 0 0.15 0.15 {}
T {REFOK} -115 -87 0 0 0.15 0.15 {}
T {TRIM3} -115 -47 0 0 0.15 0.15 {}
T {TRIM2} -115 -27 0 0 0.15 0.15 {}
T {TRIM1} -115 -7 0 0 0.15 0.15 {}
T {TRIM0} -115 13 0 0 0.15 0.15 {}
T {REARM} -115 53 0 0 0.15 0.15 {}
T {HYS} -115 73 0 0 0.15 0.15 {}
T {AB} 95 -7 0 0 0.15 0.15 {}
