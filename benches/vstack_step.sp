* por_vstack alone: VDD where YB rises at every trim code, held-supply sweep with a bench current
.param code=0
.param b3={floor(code / 8)} b2={floor(code / 4) - 2 * floor(code / 8)}
.param b1={floor(code / 2) - 2 * floor(code / 4)} b0={code - 2 * floor(code / 2)}

Vdd VDD 0 {vdd}
Xdut VDD 0 PB NB REARM TB3 TB2 TB1 TB0 HB YB por_vstack

* bench fixture: ptat current, 100 nA at 27 C, into diode-connected lvt copies
Bpb PB 0 I = 100n * (temper + 273.15) / 300.15
Bnb VDD NB I = 100n * (temper + 273.15) / 300.15
XDP PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XDN NB NB 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* code bit k = 1 opens switch k (TBk = 0); HB = 0 keeps the hysteresis segment in
Etb3 TB3 0 VDD 0 {1 - b3}
Etb2 TB2 0 VDD 0 {1 - b2}
Etb1 TB1 0 VDD 0 {1 - b1}
Etb0 TB0 0 VDD 0 {1 - b0}
Vhb HB 0 0
Vrearm REARM 0 0

.control
let trips = vector(16)
let failed = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  dc Vdd 1.0 1.98 0.5m
  let half = v(vdd) / 2
  let vt = 0
  meas dc vt when v(yb)=half rise=1
  if vt < 0.5
    echo "code $code: YB never rises up to 1.98 V"
    let failed = failed + 1
  end
  let trips[$code] = vt
  destroy all
end
if failed > 0
  quit 1
end
let steps = (trips[1,15] - trips[0,14]) * 1000
let smax = vecmax(steps)
let smin = vecmin(steps)
let vlow = trips[0]
let vhigh = trips[15]
echo "vtrip_lowest_v = $&vlow"
echo "vtrip_highest_v = $&vhigh"
echo "step_min_mv = $&smin"
echo "step_max_mv = $&smax"
.endc
.end
