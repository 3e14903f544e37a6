v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -10 100 -10 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=out}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 85 -50 0 0 0.2 0.2 {}
T {VDD} 5 -25 0 0 0.15 0.15 {}
T {VSS} 5 10 0 0 0.15 0.15 {}
T {IN} -75 -17 0 0 0.15 0.15 {}
T {OUT} 55 -17 0 0 0.15 0.15 {}
