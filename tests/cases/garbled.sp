rc step with an undefined parameter
v1 in 0 pwl(0 0 1n 1)
r1 in out {nosuch}
c1 out 0 1n
.end
