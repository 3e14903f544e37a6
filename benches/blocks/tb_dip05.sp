* the decide schmitt through a dip to vdip: ab, outr, rb, REFOK and lo at its end (params code, vdip; 0.5 us steps as in dips)
.include $ROOT/spice/andonreset.spice

.param tdip=700u

Vsupply supply 0 pwl(0 0 100u {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+61u} {vdip} {tdip+62u} {vdd} {tdip+400u} {vdd})
Rsupply supply VDD 1
Cdecouple VDD 0 100n
Xmacro VDD 0 TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST andonreset
Crst RST 0 1p
Cdet DET 0 50f
* fuse ties, 1 kohm
.param b3='floor(code/8)' b2='floor(code/4) - 2*floor(code/8)'
.param b1='floor(code/2) - 2*floor(code/4)' b0='code - 2*floor(code/2)'
Rt3_high TRIM3 VDD {1k + (1 - b3) * 1e12}
Rt3_low TRIM3 0 {1k + b3 * 1e12}
Rt2_high TRIM2 VDD {1k + (1 - b2) * 1e12}
Rt2_low TRIM2 0 {1k + b2 * 1e12}
Rt1_high TRIM1 VDD {1k + (1 - b1) * 1e12}
Rt1_low TRIM1 0 {1k + b1 * 1e12}
Rt0_high TRIM0 VDD {1k + (1 - b0) * 1e12}
Rt0_low TRIM0 0 {1k + b0 * 1e12}
Rrearm REARM 0 1k

.tran 0.5u {tdip+400u} 0 0.5u
.save v(VDD) v(RST) v(DET) v(xmacro.ab) v(xmacro.lo) v(xmacro.yb) v(xmacro.cap) v(xmacro.REFOK)
+ v(xmacro.xdetect.outr) v(xmacro.xdetect.rb) v(xmacro.xdetect.rs) v(xmacro.xdecide.p) v(xmacro.xdecide.n)
+ v(xmacro.PB) v(xmacro.NB) v(xmacro.wt) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
.control
run
let tend = 760u
let tmid = 730u
meas tran ab_mid_v find v(xmacro.ab) at=$&tmid
meas tran ab_end_v find v(xmacro.ab) at=$&tend
meas tran outr_end_v find v(xmacro.xdetect.outr) at=$&tend
meas tran yb_end_v find v(xmacro.yb) at=$&tend
meas tran rb_end_v find v(xmacro.xdetect.rb) at=$&tend
meas tran rs_end_v find v(xmacro.xdetect.rs) at=$&tend
meas tran refok_end_v find v(xmacro.REFOK) at=$&tend
meas tran lo_mid_v find v(xmacro.lo) at=$&tmid
meas tran lo_end_v find v(xmacro.lo) at=$&tend
meas tran p_end_v find v(xmacro.xdecide.p) at=$&tend
meas tran n_end_v find v(xmacro.xdecide.n) at=$&tend
meas tran cap_end_v find v(xmacro.cap) at=$&tend
meas tran trim3_v find v(TRIM3) at=690u
meas tran trim2_v find v(TRIM2) at=690u
meas tran trim1_v find v(TRIM1) at=690u
meas tran trim0_v find v(TRIM0) at=690u
meas tran lo_before_v find v(xmacro.lo) at=690u
meas tran rst_before_v find v(RST) at=690u
wrdata dip05.txt v(VDD) v(xmacro.ab) v(xmacro.lo) v(xmacro.xdetect.outr) v(xmacro.xdetect.rb) v(xmacro.REFOK) v(xmacro.cap) v(RST) v(xmacro.yb) v(xmacro.xdecide.p) v(xmacro.xdecide.n)
.endc
.end
