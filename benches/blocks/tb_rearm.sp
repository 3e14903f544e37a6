* por_timer re-arm: released state, VDD dip to vdip for 60 us, recovery (param vdip)
.param tdip=250u

* one chain with its own supply; stuck=1 holds LO at VSS through a resistor
.subckt chain VDD PB ab lo cap wt RST DET g stuck=0 refrun=0
Vsupply supply 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+61u} {vdip} {tdip+62u} {vdd})
Rsupply supply VDD 1
Cdecouple VDD 0 100n
* refrun=0: the reference stops with the detector through the dip
Bref PB 0 I='50n*(temper+273.15)/300.15*(refrun+(1-refrun)*v(abc))*(1-exp(-max(v(PB),0)/0.05))'
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* detector stand-in: above from 10 us, below through the dip, above 5 us after it
Vabc abc 0 pwl(0 0 10u 0 15u 1 {tdip} 1 {tdip+1u} 0 {tdip+66u} 0 {tdip+71u} 1)
Bab ab 0 V='v(VDD)*v(abc)'
Xdecide VDD 0 ab lod por_schmitt
* stuck: LO follows VDD until 10 us, then held at VSS
Vloc loc 0 pwl(0 1 10u 1 15u 0)
Blos los 0 V='v(VDD)*v(loc)'
Rlos los lo {stuck ? 10k : 1g}
Rlod lod lo {stuck ? 1g : 1}
Xtimer VDD 0 PB lo wt cap tc por_timer
Xwait VDD 0 tc wt por_schmitt
Xdrive VDD 0 wt lo RST DET por_outbuf
Cab ab 0 5f
Clo lo 0 5f
Ccap cap 0 5f
Ctc tc 0 5f
Cwt wt 0 5f
Crst RST 0 1p
Cdet DET 0 50f
Eg g 0 vol='v(xtimer.g)'
.ends

XA VA PBA abA loA capA wtA RSTA DETA gA chain stuck=1 refrun=0
XB VB PBB abB loB capB wtB RSTB DETB gB chain stuck=0 refrun=0
Vpd pdip 0 {vdip}

.tran 5n {tdip+450u} 0 20n
.save v(VA) v(loA) v(capA) v(wtA) v(RSTA) v(gA) v(VB) v(loB) v(capB) v(wtB) v(RSTB) v(gB) v(pdip)
.control
run
let vdv = v(pdip)[0]
echo vdip_v = $&vdv
* released before the dip
meas tran cap_before_stuck find v(capA) at=245u
meas tran rst_before_stuck find v(RSTA) at=245u
* end of the dip
meas tran cap_end_stuck find v(capA) at=310.5u
meas tran g_end_stuck find v(gA) at=310.5u
meas tran cap_end_follow find v(capB) at=310.5u
meas tran lo_end_follow find v(loB) at=310.5u
echo cap_end_stuck_v = $&cap_end_stuck
echo cap_end_follow_v = $&cap_end_follow
* the re-arm latch lets go once VDD is back
meas tran g_after_stuck find v(gA) at=334u
meas tran g_after_follow find v(gB) at=334u
echo g_after_stuck_v = $&g_after_stuck
echo g_after_follow_v = $&g_after_follow
* hold from VDD recovering past 0.9 V, 20 us
if vdv < 0.9
  meas tran t0a when v(VA)=0.9 rise=1 td=311u
  meas tran t0b when v(VB)=0.9 rise=1 td=311u
else
  let t0a = 311u
  let t0b = 311u
end
let t1a = t0a + 20u
let t1b = t0b + 20u
let ra = v(RSTA)/(v(VA)+1e-6)
let rb = v(RSTB)/(v(VB)+1e-6)
meas tran hmin_stuck min ra from=$&t0a to=$&t1a
meas tran hmin_follow min rb from=$&t0b to=$&t1b
let hold_stuck_pct = 100*hmin_stuck
let hold_follow_pct = 100*hmin_follow
echo hold_stuck_pct = $&hold_stuck_pct
echo hold_follow_pct = $&hold_follow_pct
* the new release, from the end of the recovery edge
let halfa = v(VA)[length(v(VA))-1]/2
meas tran trela when v(RSTA)=$&halfa fall=1 td=312u
meas tran trelb when v(RSTB)=$&halfa fall=1 td=312u
let release_stuck_us = (trela-312u)*1e6
let release_follow_us = (trelb-312u)*1e6
echo release_stuck_us = $&release_stuck_us
echo release_follow_us = $&release_follow_us
.endc
.end
