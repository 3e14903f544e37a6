* por_vstack on por_bmref, held supply: the trip at one code and the terms of its voltage there
* code has no default here: a body .param would override the command line
.param b3={floor(code / 8)} b2={floor(code / 4) - 2 * floor(code / 8)}
.param b1={floor(code / 2) - 2 * floor(code / 4)} b0={code - 2 * floor(code / 2)}

Vdd VDD 0 {vdd}
Xbias VDD 0 PB NB REFOK por_bmref
Xdut VDD 0 PB NB REARM TB3 TB2 TB1 TB0 HB YB por_vstack
Cpb PB 0 5f
Cnb NB 0 5f

* code bit k = 1 opens switch k (TBk = 0); HB = 0 keeps the hysteresis segment in
Etb3 TB3 0 VDD 0 {1 - b3}
Etb2 TB2 0 VDD 0 {1 - b2}
Etb1 TB1 0 VDD 0 {1 - b1}
Etb0 TB0 0 VDD 0 {1 - b0}
Vhb HB 0 0
Vrearm REARM 0 0

.control
dc Vdd 1.0 1.98 0.5m
let half = v(vdd) / 2
meas dc vt when v(yb)=half rise=1
set vts = "$&vt"
destroy all
alter Vdd dc = $vts
op
let vt = v(vdd)
let istack = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2_2.msky130_fd_pr__nfet_01v8[id]
let imc = @m.xdut.xmc_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmc_2.msky130_fd_pr__nfet_01v8[id]
let icopy = abs(@m.xdut.xp1b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp2b.msky130_fd_pr__pfet_01v8_lvt[id])
let idiode = abs(@m.xbias.xm3b.msky130_fd_pr__pfet_01v8_lvt[id])
let vgs1 = v(vdd) - v(xdut.n1)
let vgs2 = v(xdut.n1) - v(xdut.n2)
let vn2 = v(xdut.n2)
let rstr = vn2 / (istack + imc) / 1e3
let istack_na = istack * 1e9
let imc_na = imc * 1e9
let icopy_na = icopy * 1e9
let idiode_na = idiode * 1e9
let vout = v(xdut.out)
let voutc = v(xdut.outc)
let vsgpb = v(vdd) - v(pb)
echo "vtrip_v = $&vt"
echo "vgs1_v = $&vgs1"
echo "vgs2_v = $&vgs2"
echo "vn2_v = $&vn2"
echo "istack_na = $&istack_na"
echo "imc_na = $&imc_na"
echo "icopy_na = $&icopy_na"
echo "idiode_na = $&idiode_na"
echo "rstring_kohm = $&rstr"
echo "vout_v = $&vout"
echo "voutc_v = $&voutc"
echo "vsg_pb_v = $&vsgpb"
.endc
.end
