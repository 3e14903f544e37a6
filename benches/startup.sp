* por_bmref start-up with its loads
.param tramp=1m

* supply through its source impedance
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply VDD 1
Cdecouple VDD 0 100n

X1 VDD 0 PB NB REFOK por_bmref

* three unit copies into diode loads, the first one measured
XU1 U1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vunit U1 L1 0
XL1 L1 L1 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XU2 L2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL2 L2 L2 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XU3 L3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL3 L3 L3 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* top-level wire load
Cpb PB 0 5f
Cnb NB 0 5f
Crefok REFOK 0 5f

* refok into an inverter
XIP REFOKB REFOK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XIN REFOKB REFOK 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.tran 20n {tramp+200u}
.save v(VDD) i(Vunit) v(REFOK)
.control
run

* settled value at the end; last time outside 10 %
let unit = i(Vunit)
let settled = unit[length(unit)-1]
let outside = abs(unit - settled) gt (0.1 * abs(settled))
let above = v(VDD) gt 1.2
let tcross = vecmin(time + (1 - above) * 1)
let tlast = vecmax(time * outside)
if (settled gt 1e-9) & (tcross lt 0.5)
  let late = (tlast - tcross) * 1e6
  if late lt 0
    let late = 0
  end
  echo "late_us = $&late"
  let settled_na = settled * 1e9
  echo "unit_na = $&settled_na"
end
.endc
.end
