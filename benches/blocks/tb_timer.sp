* por_timer with its schmitts and output buffer: delay, discharge, current, thresholds, edges

* supply: 1 us ramp, through 1 ohm with 100 nF
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply VDD 1
Cdecouple VDD 0 100n

* reference stand-in: ideal ptat current into the unit diode pfet
Bref PB 0 I='50n*(temper+273.15)/300.15*(1-exp(-max(v(PB),0)/0.05))'
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* detector stand-in: ab follows VDD when above, slow edges
Vabc abc 0 pwl(0 0 10u 0 15u 1 400u 1 405u 0)
Bab ab 0 V='v(VDD)*v(abc)'

* the chain as at the top
Xdecide VDD 0 ab lo por_schmitt
Vmt VDD vt 0
Xtimer vt 0 PB lo wt cap tc por_timer
Xwait VDD 0 tc wt por_schmitt
Vmd VDD vd 0
Xdrive vd 0 wt lo RST DET por_outbuf
Cab ab 0 5f
Clo lo 0 5f
Ccap cap 0 5f
Ctc tc 0 5f
Cwt wt 0 5f
Crst RST 0 1p
Cdet DET 0 50f

* a spare schmitt on a slow triangle for its thresholds
Vtric tric 0 pwl(0 0 20u 0 120u 1 220u 0)
Btri tri 0 V='v(VDD)*v(tric)'
Vms VDD vs 0
Xs vs 0 tri trio por_schmitt
Ctrio trio 0 5f

.tran 5n 420u 0 20n
.save v(VDD) v(ab) v(lo) v(cap) v(wt) v(RST) v(DET) v(tri) v(trio) i(Vmt) i(Vmd) i(Vms)
.control
run
let vd = v(VDD)[length(v(VDD))-1]
let half = vd/2
let v90 = 0.9*vd
let v10 = 0.1*vd

* 1 us ramp following, lo follows VDD (ab = 0)
meas tran t09 when v(VDD)=0.9 rise=1
let ratio = v(RST)/(v(VDD)+1e-6)
meas tran follow min ratio from=$&t09 to=9u
let follow_min_pct = 100*follow
echo follow_min_pct = $&follow_min_pct

* release: lo falling to RST falling
meas tran tlo when v(lo)=$&half fall=1
meas tran trel when v(RST)=$&half fall=1
let delay_us = (trel-tlo)*1e6
echo delay_us = $&delay_us
meas tran cap_at_release find v(cap) at=$&trel
let vtrip_v = cap_at_release
echo cap_at_release_v = $&vtrip_v

* rst fall at the release, 90 to 10 %
meas tran tf90 when v(RST)=$&v90 fall=1
meas tran tf10 when v(RST)=$&v10 fall=1
let rst_fall_ns = (tf10-tf90)*1e9
echo rst_fall_ns = $&rst_fall_ns

* timer current, settled after the release
meas tran itim avg i(Vmt) from=300u to=390u
let itimer_na = itim*1e9
echo itimer_na = $&itimer_na
meas tran idrv avg i(Vmd) from=300u to=390u
let ioutbuf_na = idrv*1e9
echo ioutbuf_na = $&ioutbuf_na
* spare schmitt with its input low, output high
meas tran isch avg i(Vms) from=5u to=18u
let ischmitt_na = isch*1e9
echo ischmitt_na = $&ischmitt_na

* discharge: lo rising to cap below 50 mV
meas tran tlor when v(lo)=$&half rise=1 td=390u
meas tran tdis when v(cap)=0.05 fall=1 td=390u
let discharge_ns = (tdis-tlor)*1e9
echo discharge_ns = $&discharge_ns

* rst rise at the re-assert, 10 to 90 %
meas tran tr10 when v(RST)=$&v10 rise=1 td=390u
meas tran tr90 when v(RST)=$&v90 rise=1 td=390u
let rst_rise_ns = (tr90-tr10)*1e9
echo rst_rise_ns = $&rst_rise_ns

* schmitt thresholds on the triangle
meas tran vtp find v(tri) when v(trio)=$&half fall=1
meas tran vtm find v(tri) when v(trio)=$&half rise=1 td=120u
let hyst = vtp-vtm
let hyst_pct = 100*hyst/vd
echo vt_plus_v = $&vtp
echo vt_minus_v = $&vtm
echo hyst_v = $&hyst
echo hyst_pct_vdd = $&hyst_pct
echo vdd_v = $&vd
.endc
.end
