v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 -80 140 -80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PB dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=NB dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=REARM dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TB3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TB2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TB1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TB0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=HB dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=YB dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 80 0 0 0.15 0.15 {}
T {PB} -115 -87 0 0 0.15 0.15 {}
T {NB} -115 -67 0 0 0.15 0.15 {}
T {REARM} -115 -47 0 0 0.15 0.15 {}
T {TB3} -115 -27 0 0 0.15 0.15 {}
T {TB2} -115 -7 0 0 0.15 0.15 {}
T {TB1} -115 13 0 0 0.15 0.15 {}
T {TB0} -115 33 0 0 0.15 0.15 {}
T {HB} -115 53 0 0 0.15 0.15 {}
T {YB} 99 -87 0 0 0.15 0.15 {}
