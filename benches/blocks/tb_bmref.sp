* por_bmref block bench: settled current, start-up branch, refok from 0 V on a ramp of tramp, dips, start from off
.param tramp=10m
* print step, and so the largest time step: a hundredth of the ramp, at most 1 us
.param tstep={min(1u, tramp/100)}

* supply through its source impedance: ramp, hold, then dips to 1.0, 0.5 and 0 V
.param td1={tramp+1m}
.param td2={td1+400u}
.param td3={td2+400u}
.param tend={td3+400u}
Vsupply supply 0 pwl(0 0 {tramp} {vdd}
+ {td1} {vdd} {td1+1u} 1.0 {td1+61u} 1.0 {td1+62u} {vdd}
+ {td2} {vdd} {td2+1u} 0.5 {td2+61u} 0.5 {td2+62u} {vdd}
+ {td3} {vdd} {td3+1u} 0 {td3+61u} 0 {td3+62u} {vdd})
Rsupply supply VDD 1
Cdecouple VDD 0 100n

* the timing parameters as vectors for the control block
Vpt1 pt1 0 {td1}
Vpt2 pt2 0 {td2}
Vpt3 pt3 0 {td3}
Vptr ptr 0 {tramp}

* the cell's own supply current through vcell
Vcell VDD VDDC 0
X1 VDDC 0 PB NB REFOK por_bmref

* loads: three unit copies into diodes, the first one measured
XU1 U1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vunit U1 L1 0
XL1 L1 L1 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XU2 L2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL2 L2 L2 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XU3 L3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XL3 L3 L3 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* one nb unit copy, measured
XN1 N1 NB 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vnunit VDD N1 0

* a second cell held in the off state at full supply, every current zero: the kick must start it
Vsupply2 supply2 0 {vdd}
Rsupply2 supply2 VDD2 1
Cdecouple2 VDD2 0 100n
X2 VDD2 0 PB2 NB2 REFOK2 por_bmref
XU4 U4 PB2 VDD2 VDD2 sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Vunit2 U4 L4 0
XL4 L4 L4 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
Cpb2 PB2 0 5f
Cnb2 NB2 0 5f
Crefok2 REFOK2 0 5f
.ic v(VDD2)={vdd} v(supply2)={vdd} v(PB2)={vdd} v(NB2)=0 v(x2.nd)={vdd} v(x2.r)=0 v(x2.c)=0 v(U4)={vdd} v(L4)=0

* top-level wire load and the refok reader
Cpb PB 0 5f
Cnb NB 0 5f
Crefok REFOK 0 5f
XIP REFOKB REFOK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XIN REFOKB REFOK 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* gear: trapezoidal integration rings on the diode loads' gate current and corrupts i(Vunit)
.option method=gear
.tran {tstep} {tend} uic
.save v(VDD) v(REFOK) i(Vunit2) v(REFOK2) v(VDD2) v(pt1) v(pt2) v(pt3) v(ptr) i(Vunit) i(Vnunit) i(Vcell)
+ @m.x1.xmnd.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xmlk.msky130_fd_pr__pfet_01v8_lvt[id] @m.x1.xmxp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xmk.msky130_fd_pr__nfet_01v8_lvt[id]
.control
run
let tr = v(ptr)[0]
let t1 = v(pt1)[0]
let t2 = v(pt2)[0]
let t3 = v(pt3)[0]
let n = length(time)
let unit = i(Vunit)
let vd = v(VDD)
let ok = v(REFOK) gt (0.5 * vd)
let dt = time[1,n-1] - time[0,n-2]

* settled figures: mean over the last 200 us before the first dip
let win = (time gt (t1 - 200u)) & (time lt t1)
let nwin = (mean(win) * n)
let usettled = (mean(win * unit) * n) / nwin
* a reference that never started: every figure below reads as failed
if (usettled lt 1e-9)
  echo "unit_na = 0"
  echo "refok_early_us = 1e6"
  echo "refok_rise_pct = 0"
  echo "kick_us = 1e6"
end
if (usettled ge 1e-9)
  let nsettled = (mean(win * i(Vnunit)) * n) / nwin
  let itotal = (mean(win * i(Vcell)) * n) / nwin
* start-up branch: every start-up device's own current, from VDD or from PB
  let istart = (mean(win * (abs(@m.x1.xmnd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x1.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x1.xmlk.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x1.xmxp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x1.xmk.msky130_fd_pr__nfet_01v8_lvt[id]))) * n) / nwin
  let okend = (mean(win * ok) * n) / nwin
  let u_na = usettled * 1e9
  let n_na = nsettled * 1e9
  let tot_na = itotal * 1e9
  let st_na = istart * 1e9
  echo "unit_na = $&u_na"
  echo "nb_unit_na = $&n_na"
  echo "total_na = $&tot_na"
  echo "startup_na = $&st_na"
  echo "refok_settled = $&okend"

* power-up, from 0 V until the first dip: time with refok high while the unit is below 70 % of settled
  let pwr = time lt t1
  let early = ok & (unit lt (0.7 * usettled)) & pwr
  let et = (mean(dt * early[1,n-1]) * (n - 1)) * 1e6
  echo "refok_early_us = $&et"
* the same from VDD above 0.8 V only, as before
  let bad = early & (vd gt 0.8)
  let badt = (mean(dt * bad[1,n-1]) * (n - 1)) * 1e6
  echo "refok_bad_us = $&badt"

* refok's last rise in the power-up: supply and unit-current fraction there
  let tlow = vecmax(time * (1 - ok) * pwr)
  let tok = vecmin(time + ((time le tlow) | (1 - pwr)) * 1)
  let at = time eq tok
  let vok = (mean(at * vd) * n)
  let fok = (mean(at * unit) * n) / usettled * 100
  if (tok lt t1)
    echo "refok_rise_v = $&vok"
    echo "refok_rise_pct = $&fok"
  else
    echo "refok_rise_pct = 0"
  end
* running point on the ramp: supply after which the unit stays within 10 %, and time after VDD passes 1.2 V
  let outr = (abs(unit - usettled) gt (0.1 * usettled)) & pwr
  let trun = vecmax(time * outr)
  let vrun = (mean((time eq trun) * vd) * n)
  echo "running_v = $&vrun"
  let t12 = vecmin(time + (vd lt 1.2) * 1)
  let lat = (trun - t12) * 1e6
  if lat lt 0
    let lat = 0
  end
  echo "running_us = $&lat"

* the cell started from the off state by its kick
  let outk = abs(i(Vunit2) - usettled) gt (0.1 * usettled)
  let tk = vecmax(time * outk) * 1e6
  echo "kick_us = $&tk"
  let ok2 = v(REFOK2) gt (0.5 * v(VDD2))
  let tok2 = vecmin(time + (1 - ok2) * 1) * 1e6
  echo "kick_refok_us = $&tok2"

* each dip: unit at the end of the low level, restart time, refok low time after it,
* and time with refok high while the unit is below 10 % (the loop off) from the dip's start, VDD above
* 0.1 V (with VDD gone refok floats at a residue of a few hundred mV that nothing reads)
  foreach d 1 2 3
    let td = t$d
    let trec = td + 62u
    let bot = (time gt (td + 55u)) & (time lt (td + 61u))
    let ubot = (mean(bot * unit) * n) / (mean(bot) * n) / usettled * 100
    let after = (time gt trec) & (time lt (td + 390u))
    let outd = after & (abs(unit - usettled) gt (0.1 * usettled))
    let tl = vecmax(time * outd)
    let rs = (tl - trec) * 1e6
    if rs lt 0
      let rs = 0
    end
    let lowv = (1 - ok) & after
    let lowt = (mean(dt * lowv[1,n-1]) * (n - 1)) * 1e6
    let okfin = (mean(((time gt (td + 380u)) & (time lt (td + 390u))) * ok) * n) / (mean((time gt (td + 380u)) & (time lt (td + 390u))) * n)
    let offv = ok & (vd gt 0.1) & (unit lt (0.1 * usettled)) & (time gt td) & (time lt (td + 390u))
    let offt = (mean(dt * offv[1,n-1]) * (n - 1)) * 1e6
    echo "dip{$d}_unit_pct = $&ubot"
    echo "dip{$d}_restart_us = $&rs"
    echo "dip{$d}_refok_low_us = $&lowt"
    echo "dip{$d}_refok_end = $&okfin"
    echo "dip{$d}_refok_off_us = $&offt"
  end
end
.endc
.end
