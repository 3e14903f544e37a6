* por_bmref start-up with its loads
.param tramp=1m

* supply through its source impedance
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply VDD 1
Cdecouple VDD 0 100n

* the whole macro, so that PB, NB and REFOK carry their own loads
.include $ROOT/spice/andonreset.spice
Xmacro VDD 0 TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST andonreset
Crst RST 0 1p
Cdet DET 0 50f
Rtrim3 TRIM3 VDD 1k
Rtrim2 TRIM2 0 1k
Rtrim1 TRIM1 0 1k
Rtrim0 TRIM0 0 1k
Rrearm REARM 0 1k

* one unit copy of the reference into a diode load, measured
XU1 U1 xmacro.pb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vunit U1 L1 0
XL1 L1 L1 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* gear: trapezoidal integration rings on the diode load's gate current and corrupts i(Vunit)
.option method=gear
.tran 20n {tramp+200u}
.save v(VDD) i(Vunit) v(xmacro.REFOK)
.control
run

* on an even 20 ns grid, the unit current as a 100 ns running mean: a switching edge elsewhere in the macro
* pushes a displacement current of tens of per cent through the diode load's gate for a fraction of a ns
linearize v(VDD) i(Vunit) v(xmacro.REFOK)
let n = length(time)
let u = i(Vunit)
let unit = (u[0,n-5] + u[1,n-4] + u[2,n-3] + u[3,n-2] + u[4,n-1]) / 5
let t = time[2,n-3]
let vd = v(VDD)[2,n-3]
let rok = v(xmacro.REFOK)[2,n-3]
let m = length(t)

* settled value at the end; last time outside 10 %
let settled = unit[m-1]
let outside = abs(unit - settled) gt (0.1 * abs(settled))
let above = vd gt 1.2
let tcross = vecmin(t + (1 - above) * 1)
let tlast = vecmax(t * outside)
* a reference that never starts, or a supply that never passes 1.2 V, reads as late as the whole run
let late = (t[m-1] - 0) * 1e6
if (settled gt 1e-9) & (tcross lt 0.5)
  let late = (tlast - tcross) * 1e6
  if late lt 0
    let late = 0
  end
end
echo "late_us = $&late"
let settled_na = settled * 1e9
echo "unit_na = $&settled_na"

* time with refok high while the unit is below 70 % of settled, from 0 V; as long as the run if it never started
let dt = t[1,m-1] - t[0,m-2]
let ok = rok gt (0.5 * vd)
let early = ok & (unit lt (0.7 * settled))
let et = (t[m-1] - 0) * 1e6
if (settled gt 1e-9)
  let et = (mean(dt * early[1,m-1]) * (m - 1)) * 1e6
end
echo "refok_early_us = $&et"

.endc
.end
