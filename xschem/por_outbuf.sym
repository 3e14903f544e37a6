v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WT dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LO dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=RST dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=DET dir=out}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
T {VDD} 5 -35 0 0 0.15 0.15 {}
T {VSS} 5 20 0 0 0.15 0.15 {}
T {WT} -75 -27 0 0 0.15 0.15 {}
T {LO} -75 -7 0 0 0.15 0.15 {}
T {RST} 55 -27 0 0 0.15 0.15 {}
T {DET} 55 -7 0 0 0.15 0.15 {}
