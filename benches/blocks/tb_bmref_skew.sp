* por_bmref skew current, held supply after a ramp: the terms of I_x and its share of the PB diode's current
Vdd VDD 0 pwl(0 0 100u {vdd})
X1 VDD 0 PB NB REFOK por_bmref
Cpb PB 0 5f
Cnb NB 0 5f
Crefok REFOK 0 5f
* one unit copy into a diode, measured
XU1 U1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vunit U1 L1 0
XL1 L1 L1 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.option method=gear
.tran 1u 600u
.save v(VDD) v(PB) i(Vunit) v(x1.xg) v(x1.xs) v(x1.xy) i(Vdd)
+ @m.x1.xmqc.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xmqn.msky130_fd_pr__nfet_01v8[id] @m.x1.xmqb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
.control
run
* settled figures: mean over the last 100 us
let n = length(time)
let win = time gt 500u
let nw = mean(win) * n
let unit_na = (mean(win * i(Vunit)) * n) / nw * 1e9
let diode_na = (mean(win * abs(@m.x1.xm3b.msky130_fd_pr__pfet_01v8_lvt[id])) * n) / nw * 1e9
let ix_na = (mean(win * @m.x1.xmqc.msky130_fd_pr__nfet_01v8_lvt[id]) * n) / nw * 1e9
let irx_na = (mean(win * @m.x1.xmqn.msky130_fd_pr__nfet_01v8[id]) * n) / nw * 1e9
let ib_na = (mean(win * abs(@m.x1.xmqb.msky130_fd_pr__pfet_01v8_lvt[id])) * n) / nw * 1e9
let vsgp = (mean(win * v(x1.xg)) * n) / nw
let vrx = (mean(win * (v(x1.xs) - v(x1.xy))) * n) / nw
let vgsd = (mean(win * v(x1.xy)) * n) / nw
let vgsf = vsgp - vrx - vgsd
let share_pct = ix_na / diode_na * 100
let cell_na = (mean(win * abs(i(Vdd))) * n) / nw * 1e9
echo "unit_na = $&unit_na"
echo "diode_na = $&diode_na"
echo "ix_na = $&ix_na"
echo "ix_share_pct = $&share_pct"
echo "irx_na = $&irx_na"
echo "ibias_na = $&ib_na"
echo "vsg_p_v = $&vsgp"
echo "vgs_follower_v = $&vgsf"
echo "vgs_diode_v = $&vgsd"
echo "v_rx_v = $&vrx"
echo "total_na = $&cell_na"
.endc
.end
