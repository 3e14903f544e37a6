rc step, 1 k and 1 nF, batch
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 10n 5u
wrdata rc.txt v(out) v(in)
meas tran t50 when v(out)=0.5 rise=1
echo "t50_s = $&t50"
let threads = $num_threads
echo "threads = $&threads"
.endc
.end
