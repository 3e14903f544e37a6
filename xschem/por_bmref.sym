v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=PB dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=NB dir=out}
B 5 137.5 37.5 142.5 42.5 {name=REFOK dir=out}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
T {PB} 95 -47 0 0 0.15 0.15 {}
T {NB} 95 -7 0 0 0.15 0.15 {}
T {REFOK} 75 33 0 0 0.15 0.15 {}
