* the stack's two diodes alone: v_gs sum at a forced current and source voltage
* ist and vs have no default here: a body .param would override the command line
Vs n2 0 {vs}
Ist 0 top {ist}
XM1_1 top top n1 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM1_2 top top n1 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2_1 n1 n1 n2 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XM2_2 n1 n1 n2 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
Cn1 n1 0 2f
.control
op
let s = v(top) - v(n2)
echo "stack_v = $&s"
.endc
.end
