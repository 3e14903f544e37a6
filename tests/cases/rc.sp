rc step, 1 k and 1 nF
.param rval=1k
v1 in 0 pwl(0 0 1n 1)
r1 in out {rval}
c1 out 0 1n
.end
