rc step whose output never reaches 2 V
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 5u
meas tran t2 when v(out)=2 rise=1
.endc
.end
