v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PB dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=LO dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WT dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=CAP dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=TC dir=out}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 80 0 0 0.15 0.15 {}
T {PB} -75 -87 0 0 0.15 0.15 {}
T {LO} -75 -67 0 0 0.15 0.15 {}
T {WT} -75 -47 0 0 0.15 0.15 {}
T {CAP} 45 -87 0 0 0.15 0.15 {}
T {TC} 55 -67 0 0 0.15 0.15 {}
