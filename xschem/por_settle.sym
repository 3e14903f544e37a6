v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=PB dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=NB dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=REFOK dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=REARM dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=LO dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=WT dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=HOLD dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=SC dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=FRC dir=out}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 85 -180 0 0 0.2 0.2 {}
T {VDD} 5 -155 0 0 0.15 0.15 {}
T {VSS} 5 140 0 0 0.15 0.15 {}
T {PB} -75 -147 0 0 0.15 0.15 {}
T {NB} -75 -127 0 0 0.15 0.15 {}
T {REFOK} -75 -107 0 0 0.15 0.15 {}
T {REARM} -75 -87 0 0 0.15 0.15 {}
T {LO} -75 -67 0 0 0.15 0.15 {}
T {WT} -75 -47 0 0 0.15 0.15 {}
T {HOLD} -75 -27 0 0 0.15 0.15 {}
T {SC} 45 -147 0 0 0.15 0.15 {}
T {FRC} 45 -127 0 0 0.15 0.15 {}
