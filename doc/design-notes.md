# Design notes

Failures met while the macro was designed, each with its cause and the fix that was made. Figures come
from schematic simulations in ngspice with the sky130A models; the run that made each one is named.

## Detector (por_vdet)

**Trim step 1.5 times the string's own step.** The first string, with 118 µm units sized for 23 mV of
I_t·R per unit, gave a threshold step near 35 mV at tt 27 C (DC sweep of the detector with a bench
current). The string sits under the two-device stack, so each unit also raises the source voltage of
M1 and M2; body effect adds about half again to every step. The unit was cut to 78 µm, which gives
23.7 mV a code in the same sweep.

**pfet_01v8 cannot serve as a low-supply pull-up.** At 100 nA and tt 27 C, pfet_01v8 (W = 1, L = 4) needs
|V_GS| = 1.04 V, so logic built from it does not follow a supply below about 1.1 V. Every pull-up that
must work from VDD = 0.9 V (the NOR that forms `ab`, and the comparator load) uses pfet_01v8_lvt, which
needs 0.54 V at tt and 0.67 V at ss 0 C.

**Hysteresis and trim switches starved above the stack.** A trim string above the stack leaves its taps
near 1.0 to 1.2 V, where a pfet or a transmission gate has almost no overdrive. The string was placed
below the stack, with nfet switches gated from VDD, so that every tap is below 0.5 V and each switch
has at least 1.1 V of gate drive at the lowest supply.

**The comparator output cannot fall below n2, so the NOR drew 5.3 µA at ff_hot.** The stack copy's source
is n2, the top of the trim string, so the low level of `out` is the string voltage, 0.66 V at 1.98 V.
The NOR's nfet on `out` sat half on against its lvt pull-ups (powerup, ff_hot, 1 ms: iq_ua = 6.1). `out` now
drives an lvt pfet against an NB copy (node `yb`), and an inverter gives the NOR a full-swing `outr`;
the same run then gave iq_ua = 0.77.

**A restoring stage that fed the string latched "above" through REARM.** The first restoring stage put its
nfet's source on n2, so its current raised n2 while the detector read "below" and vanished after the trip.
That second hysteresis is not reset by REARM, so the trim search read "above" at codes whose threshold
on a ramp was 22 mV higher. The stage now draws nothing from the string.

**A glitch of `ab` during start-up on a 1 µs ramp.** REFOK rose about 60 ns after the start-up kick, while
`yb` was still being discharged by a small NB copy, so `ab` read "above" for 80 ns at VDD = 1.22 V and
det_early counted it (powerup, tt, 1 µs). The `yb` pull-down is now a whole NB unit, and the REFOK
inverter's pull-down is limited by a 0.2-unit NB copy, so `rb` falls after `yb` whenever the reference
has just started.

**The highest code missed the trim reach by 70 mV at ff_hot.** In 30 mismatch samples the lowest and
highest codes moved together (correlation 1.00) with σ of 27 and 52 mV at tt, so nearly all of the
spread was a relative error of the stack current of about 10 %, scaled by the string. The comparator's
PB copies and the reference's mirror pair were single W = 2, L = 8 lvt devices and the stack devices
16 µm² each (trimreach, ff_hot: mean − 3σ = 1.405 V). The PB pairs are now two W = 4, L = 8 devices in
series, and the stack devices W = 16, L = 4, four times the area each, which brought σ of the highest
code to about 20 mV. The mean then sat 60 mV low against the reach, so three more base units were
added (trimreach, ff_hot: 1.545 V; ss_cold reach down: 1.416 V).

## Reference (por_bmref)

**lvt nfets at L = 32 µm would not simulate.** The kit's nfet_01v8_lvt models end at L = 20 µm, so the
long devices are two L = 20 µm devices in series.

**REFOK latched high with VDD near 0.** Below about 0.3 V no node has a logic level; REFOK switched its
judge current off while the leakage of the PB copy pulled the sense node up. An hvt series pfet now
limits that node's pull-up at low VDD, and a re-arm pfet discharges it into a falling supply.

**Inverter leakage of 48 nA each at ff_hot.** lvt pfets of W = 1, L = 0.5 with their input 10 mV below
VDD leaked that much at 70 C, and the reference drew 251 nA. They are now W = 0.42, L = 4.

**Regular-Vt pfets in the start-up inverters stopped the start-up.** They do not conduct at low VDD: at
ff_hot REFOK latched during power-up, and at ss_cold the kick never fired and the loop stayed off. The
long lvt pfets above replaced them.

**REFOK rose at 47 % of the current at ss_cold.** The loop switches on abruptly there while the judge
current fed from VDD is still weak at 1 V. A 50 fF MIM on the sense node delays REFOK, which now rises
at 0.93 V with 89 % of the settled current (tb_bmref, ss_cold).

**The start-up kick never fired on a 1 ms ramp at ff 27 C.** The sense node r is pulled up by a PB copy
and down by a smaller NB copy, a ratio that holds at every current, so with the loop at its leakage
level r followed VDD and the kick stayed off until the ramp had ended (trim, ff_hot at 27 C: vrise_v
read 1.98). A copy of the REFOK judge current now holds r low while REFOK = 0, with 5 nA that only the
running PB copy can beat (startup, ff_hot 27 C, 1 ms: late_us = 0).

## Timing chain (por_schmitt, por_timer, por_outbuf)

**Kit bins.** pfet_01v8_lvt has no L = 0.15 µm (its least length is 0.35 µm) and no bin above 8 µm, so the
weak keeper of the timer is four L = 8 µm devices in series.

**Off lvt pfets leak.** At L = 0.35 µm pfet_01v8_lvt leaks 3.4 nA/µm at tt and 278 nA/µm at ff_hot. Every
lvt pfet that sits off has L ≥ 1 µm; the RST pull-up went from W = 4, L = 0.5 (52 nA at ff_hot) to
W = 8, L = 1 (4.8 nA).

**A VDD-gated pull-down on the re-arm gate could not re-arm a 1.0 V dip.** With `lo` held at 0 the gate
of the draining nfet decayed as soon as the re-arm pfet turned off, and `cap` stalled near 1.0 V, above
the timer Schmitt's upper threshold. A half latch (an inverter and a keeper) now holds the gate high.

**Keeper sourced from VDD held the latch after recovery.** The gate stayed near 0.6 V at 1.8 V and the
timer never released after a dip. The keeper's source and well are on `cap`, so it loses its supply once
`cap` is drained.

**Clean-up nfet on the re-arm gate fought the trigger.** It was removed.

**The latch inverter missed the trigger at ff_hot 1.0 V and ss_cold 0.75 V.** Its nfet is now lvt,
W = 4 µm, so it trips above the gate's floor.

**0 V dip at ss_cold left 0.34 V on `cap`.** With no supply the re-arm pfets tie the gate to `cap`, so the
draining nfet is diode-connected and stops near its threshold. It is now W = 4, L = 0.5, which with the
keeper on `cap` leaves 44 mV (tb_rearm, ss_cold, vdip = 0).

**The wide RST pfet slowed its driver.** Its 72 fF gate made the 1 µs ramp following fall to 93 % at
ss_cold. The driver's pull-down is now an lvt nfet of W = 4 µm.

**Release 19.9 µs after the crossing on a 10 ms ramp at ff_hot.** The crossing is taken at the threshold
that the 1 ms ramp measures, about 7 mV above the trip on a 10 ms ramp, which takes 35 µs off the delay
at ff_hot. The timer's charge copy went from 31 nA to 21 nA, and again to 16 nA once the larger stack
devices of the matching fix had added latency (powerup: 30.4 µs at ff_hot, 10 ms; 166 µs at ss_cold,
1 µs).

**Not fixed: a 1.0 V dip at ss_cold with `lo` forced to 0 does not re-arm the timer alone.** From 1.62 V
to 1.0 V the re-arm pfets see at most 0.62 V, about their threshold at ss 0 C. In the macro `lo` follows
the detector, which works at 1.0 V, and the same dip re-arms (tb_rearm, ss_cold, vdip = 1.0).

## Fail-safe 5: `lo` in the 0.5 V dip

**`lo` stayed at 0 through the 0.5 V dip at ss_cold.** At the end of the dip `lo` read 0.067 V (dips,
ss_cold: lo_0v5_v = 0.067; 0.50 at tt), so DET showed "above" through the dip and the hysteresis segment
stayed shorted; RST was right only because `cap` re-arms on its own. `outr` reached VDD 3 µs into the
dip, but the NOR's nfet on `outr` (nfet_01v8, W = 0.42, L = 0.15) passes 0.23 nA at 0.5 V, ss 0 C (device
currents here from single-device operating points), so `ab` fell only to 0.18 V in the 60 µs and `lo`
read 0.05 V (tb_dip05, ss_cold, code 6). REFOK stayed at VDD through the dip, so `rb` gave no second
path. That nfet is now nfet_01v8_lvt, W = 1, L = 1 (0.1 µA at 0.5 V, ss 0 C; 15 pA off at 1.98 V,
ff_hot): `ab` is below 50 mV 3 µs into the dip and `lo` at VDD 4 µs into it (tb_dip05). dips: lo_0v5_v =
0.4999 at ss_cold, 0.4999 at tt, 0.5005 at ff_hot, with the same edges and the delays within 0.3 µs of
the old ones; powerup, tt, 1 ms: iq_ua = 0.510 as before; det_early = 0 (powerup: tt and ff_hot at 1 ms,
ff_hot at 10 ms, ss_cold at 1 µs).

**The decide Schmitt's inner pfet node left below VSS.** With the benches' 0.5 µs step, node `p` (between
the two lvt pfets) reads −1.5 V after the release, as `lo` falls, and −1.2 V in the dip; with a 5 ns
step it stays at 0.68 V after the release and is pulled to −0.14 V by the dip (tb_dip05, ss_cold, a
copy at 5 ns). Only the upper pfet, gated by `ab`, brings `p` back, so with `ab` held at 0.18 V `lo`
rose only near the end of the dip. With `ab` at 0 that pfet passes 66 nA at 0.5 V, ss 0 C, and `p` is
back above VSS within 1 µs at either step. por_schmitt is unchanged.

**Not fixed: `lo` does not re-arm in a 0.25 V dip.** lo_low_v = −0.026 V (deepdip, ss_cold, vdip = 0.25),
the same before and after the change above: at 0.25 V the restore inverter's lvt pull-up cannot lift
`outr` (0.03 V at the end of the dip, tb_dip05, ss_cold, vdip = 0.25), so `ab` stays at VDD. RST is
right through `cap`: deepdip, ss_cold, vdip = 0.25: reasserts 2, rst_edges 5, delay_low_us 165.7;
vdip = 0: 2, 5, 166.1.

## Measurements and simulation

**A sample exactly at the level read as a crossing.** A synthetic waveform that starts at 0 V gave a
false falling threshold at 0 V. A sample equal to the level now counts as low, so only a real change
of side is a crossing.

**libngspice refuses every command after a fatal error.** Once the shared library has reported an error
that ends its simulator, it must be unloaded and loaded again before the next deck, so a session that
sees one is closed.

**`ngSpice_nospiceinit` crashed the library.** The settings of `.spiceinit` are sent as commands after
the library starts instead.

**`quit` corrupted the heap with two kit-model circuits loaded.** A trim bench loads its search deck and
then its threshold deck into one session; `quit` then aborted the process with a corrupted heap. Each
loaded circuit is now removed (`remcirc`) before `quit`.

**DET rising at VDD = 8 mV counted as an early release.** On a 1 ms power-up DET crossed VDD/2 a few
microseconds into the ramp, where no node has a logic level. det_early now counts releases only while
VDD is at or above 0.9 V, as the edge counts do.

**`wrdata code_$code.txt` wrote a file named `code_`.** ngspice read the variable name as `code.txt`.
The decks write `code_{$code}.txt`, and name columns in lower case, since wrdata keeps the case given.

**A `.param` in a deck's body overrides the one given on the command line.** The block benches' body
comes after the header and its parameters, so a swept parameter has no default in the body.

**`temper` is undefined in a `.param` used inside a subcircuit's B-source.** The PTAT bench current writes
the expression inline.

**A block share of −2.4 pA stopped the power-up bench at ss_cold.** The share of each block came through
the supply-current average, which refuses a negative mean to catch a reversed ammeter; a block that only
leaks can read a few pA either way. Shares now use the signed average, and only the total supply
current keeps the sign check.

**Internal nets of the matched pairs and the added base units had no wire load.** The split pfets' mid
nodes and the three new string nodes were drawn without the 2 fF estimate that every internal net
carries. They were added; the whole sign-off run moved by under 4 µs in delay and 1 mV in threshold.

**Two time points read as one stopped the ff_hot yield run.** wrdata prints 9 digits by default; at the
end of a 0.42 ms lag deck ngspice adds points 0.3 ps apart, which printed as the same time, and the
reader refuses a time that does not increase (`make yield`, ff_hot sample 0, code 12). Every deck the
project runs itself, and the trimstep and trimreach benches, now set `numdgt=15`; the same deck then
reads 4189 increasing points.

## Corner crossings

Figures from the first `make crossings` run (circuits at commit d9286d7, schematic netlists), recorded in
`doc/crossings.md`, unless another run is named.

**The release delay misses 20 µs at ff, 70 C, 1.62 V on a 10 ms ramp.** powerup at ff_hot_lowv with a
10 ms ramp: delay_us = 19.04 (code 8, vrise_v = 1.4336). The same case as row por_delay_lowv_hot
(`signoff sim signoff/andonreset.toml powerup`, ff_hot, vdd = 1.62) gives 19.04 too; the 1 ms ramp at the
same crossing gives 61.6 µs and the 10 ms ramp at 1.98 V 28.0 µs, so the loss is the slow edge's and
grows as the supply falls. The cause is the comparator's lag on a 1 ms ramp (see "Release delay on slow
edges" below). After the timer's charge copy was rebuilt and centred, the same row gives 40.2 µs
(`signoff sim signoff/andonreset.toml powerup --corner ff_hot --at vdd=1.62 --at tramp=10m`, extracted core).

**REFOK follows VDD from 0 V at fs.** tb_bmref at fs (27 C, 1.8 V, 10 ms ramp): refok_rise_v = 0.9 mV,
refok_rise_pct = 0.002 %. The same deck with its waveform written out shows REFOK within 1 mV of VDD
from 0.05 V up, while the unit current is 0.06 nA at 0.3 V and 0.77 nA at 0.4 V (settled 57 nA); at tt
REFOK rises at 0.835 V with 87 % of the current. No row fails at fs (det_early = 0, every powerup and
dips row met). Cause not found yet; fix open.

**`lo` is low at the end of the 0.5 V dip at three crossings.** dips: lo_0v5_v = 0.0005 V at fs, 0.041 V
at ss_cold_highv and 0.069 V at ss_rclow (VDD 0.5 V), where fail-safe 5 asks for `lo` = 1; `cap` is drained
(0.12 V at fs, under 0.5 mV at the other two) and both dips re-assert. The same shortfall as at ss_cold.
Fix open.

**tb_timer printed four ngspice errors, and signoff voids such a run.** `$&{0.9*vd}` in a `meas` line is
no ngspice expression: each use printed "Error: &: no such variable", which `tools/block.sh` hid. The
levels are now the vectors `v10` and `v90`; tb_timer at tt gives the same figures before and after
(`tools/block.sh`), and `signoff sim` at tt gives them too.

## Drawn core (por_vstack)

**The drawn core trips 35 to 105 mV higher than its schematic.** `signoff run signoff/por_vstack.toml`
(extracted) against `signoff sim ... vstack_step --schematic` (bench current 100 nA, VDD swept), over the three corners; at tt
the codes span 1.396 to 1.764 V against 1.348 to 1.680 V, and the largest step is 24.95 mV against
22.61 mV; at ff_hot 26.23 mV against 23.30 mV. The cause is the split into fingers, not the wiring:
at one bias (tt, operating point) nfet_01v8 with L = 4 carries 10.5 % less current per µm at W = 8 than
at W = 16, and pfet_01v8_lvt with L = 8 carries 11 % more per µm at W = 2 than at W = 4, so the stack
needs more V_GS and the PB copies give more current. A copy of the schematic with the drawn fingers
(plain ngspice, tt) moved by as much: lowest code +56 mV, step +2.3 mV. In the macro with the extracted
core the trim step at tt went from 22.43 to 25.17 mV, the search picked code 5 instead of 7 (powerup,
tt, 1 ms), and the lowest code at ss_cold from 1.370 to 1.408 V (trimreach, no mismatch). The schematic
now holds the fingers as drawn (M1, M2 and MC each two W = 8 devices, each PB copy two W = 2 devices),
which LVS merges either way. The codes then sat about 75 mV high (trimreach, no mismatch, tt: 1.368 to
1.741 V; the search picked code 4), so the base of the string went from 11 units back to 8: tt 1.295 to
1.666 V, ss_cold 1.345 to 1.679 V, ff_hot 1.231 to 1.654 V, and the search picks code 7 at tt.

**Unused gate contacts of the 0.15 µm switches were below metal1's least area.** Magic's full rules on
the first build gave 15 met1.6 errors, all on the generator's 0.29 × 0.23 µm gate pads that no wire
met. Every small device now gets 0.40 × 0.26 µm of metal1 on both gate contacts.

**Extraction put 17.5 fF on `out`,** against the 2 fF that the schematic estimated (signoff extract, c
only); 5 fF there moves the 1 ms-ramp threshold by about 0.6 mV. The PB rows had `out` drains at both
ends of each row, joined by a 36 µm track and a column to the comparator's channel. The rows were
reordered (P1 P1B P2B P2, mirrored in the second row), which puts one shared `out` drain in the middle
of each row, next to the comparator's channel: 12.3 fF, of which 3.3 fF to n1, mostly MC's gate beside
its drain strips.

## Review repairs

**A trial inherited the decision of the one before.** The production search of the first landing ramped
VDD from 0 for every trial. Run as the tester runs it (VDD held at 1.475 V, TRIM changed through the ties,
REARM 10 µs, DET read 40 µs later), the landed netlists gave code 8 with a 10 µs REARM and 7 with a
100 µs one, and code 8 read "below" right after reading "above" (`trim`, tt, 27 C, schematic). REARM
forced only `ab`; the comparator node kept its state. REARM now also drives MR, which shorts the gate
of the stack copy to its source, so the copy is off and `out` is pulled to "below" by the PB copies; MR
sits with its gate below its source in use, so it puts no leakage on `out`. With the cascode on the
copy the same bench gives 7 and 7 and reads above, below, above, above, below for k, k + 1, k, 0, k + 1
at every corner. The search of every bench now runs that sequence on one loaded deck.

**One loaded deck for a sample's trials, and the same die in the next deck.** The search runs on one
deck with `stop` and `resume` between trials and `alter` on the ties, so a mismatch sample keeps its draw
through all its trials. The threshold and power-up decks of the same sample are new loads; with the
same `.option seed` every load drew the same devices (por_vstack at 1.5 V, operating point: n1, n2 and
out equal to 1e-11 V over two loads and two decks, and different for another seed).

**Release delay on slow edges.** On a 1 ms ramp the decision lands about 9.5 mV above the held-supply
decision at tt, 2.3 mV on a 10 ms ramp (lag bench of bmref, the detector and the decide Schmitt, code 8,
schematic), so a slow edge releases early against the 1 ms threshold: 19.0 µs at ff, 70 C, 1.62 V on a
10 ms ramp. The comparator node `out` carried 19.5 fF at 123 MΩ (τ = 2.4 µs, small-signal at the trip).
Attempts, each on the same bench at tt (V_rise,1ms − V_rise,10ms):
1. A cascode between the stack copy and `out` took 20 fF to 9 fF but raised the node's resistance to
   470 MΩ: 7.2 mV to 6.1 mV. Kept.
2. A diode-connected lvt pfet on `out`, with PY as a 19:1 mirror of it into a weaker NY: 6.4 mV; the
   second node then took the lag.
3. The same with regular-Vt pfets (to keep PY's leakage off `yb` at ff_hot) and mirror ratios of 5 to
   20: 8.3 to 10.7 mV, and the threshold moved 50 mV up.
4. 0.2 to 0.8 pF from VDD to PB, to take current from the PB copies on a rising edge: 5.5 to 5.1 mV;
   the reference's loop undoes most of it.
5. A weaker NY (half an NB unit), so that PY trips with less swing on `out`: 5.2 mV; not kept, because
   NY is a whole unit to keep `yb` low during start-up.
The nA currents against some 10 fF leave the node a time constant of microseconds; a current-gain
stage of about 100 between `out` and the logic would be needed for 2 mV. The remaining loss is centred
by the timer (below); the slowest case, a 0.5 V dip recovering over 10 ms to 1.62 V at ff_hot, gives
18.9 µs and stands in `signoff/pending`.

**The timer's delay spread over the crossings.** The first charge copy (one lvt pfet, W = 0.64, L = 8)
gave 24.3 µs at ff, 70 C, 1.62 V on a 10 ms ramp and 180.5 µs at ss, 0 C, 1.98 V on a 1 µs ramp
(powerup, schematic). The copy is now three lvt pfets in series, W = 2.03, L = 8 each, ten times the
area for matching. The series stack also narrows the spread over corners, since the lower devices sit
above their wells' potential: the same two cases give 40.2 µs and 186.8 µs at the same charge at tt,
and the delay at tt moves by 4 % from 1.62 V to 1.98 V (powerup, extracted core). The 40 to 180 µs
target is missed at both ends by up to 7 µs; the 20 to 200 µs row holds in every case run.

**The start-up bench loaded PB lighter than the macro.** It loaded PB with three unit copies, 48 µm² of
gate. It now instantiates the whole macro with its ties and measures one added unit copy, so PB, NB
and REFOK carry their own loads. At ss_cold on a 1 µs ramp late_us went from 5.0 to 8.6 µs. A reference
that never starts now prints late_us as the length of the run, a failing figure, where it printed
nothing before.

**`lo` in the 0.5 V dip at ss_cold.** The NOR's pull-down on `outr` (nfet_01v8, W = 0.42, L = 0.15)
passed 0.23 nA at 0.5 V, ss 0 C, so `ab` fell to 0.18 V only and `lo` stayed at 0.05 V; REFOK stays high
in the dip, so `rb` gave no second path. NN1 is now nfet_01v8_lvt, W = 1, L = 1: lo_0v5_v = 0.4999 V at
ss_cold (dips, schematic), 15 pA off at ff_hot. In a 0.25 V dip `lo` still does not re-arm, since the
restore inverter cannot lift `outr` there; RST is right through `cap` (deepdip, vdip = 0.25).

**A hold figure of 92 % on a clean power-up.** powerup at tt on a 1 ms ramp printed hold_min_pct =
92.2 with the extracted core. The hold window ends where RST leaves 0.9·VDD for the release, and the
1 µs step put one sample on the falling edge just above that level; a run of the same deck at 0.2 µs
steps gives 99.999 %. The figure is what the definition gives, and it never reads below 90 % by that
edge alone.

**The trim step at ff_hot sat 1.3 mV under its limit.** With the drawn fingers the trip current rose
by about 11 %, and each 78 µm unit with it: trim step 28.7 mV at ff_hot, 25.7 mV at tt (CI run with
the extracted core). The units are now 72 µm long and the base has 9 of them: trimstep at ff_hot
26.7 mV; trimreach without mismatch, lowest and highest codes, tt 1.296 and 1.637 V, ss_cold 1.346 and
1.654 V, ff_hot 1.231 and 1.622 V (`signoff sim`, extracted core).

**The planted segment fault shorted VDD to VSS in the layout.** With the 72 µm units the patched
string of 32 units grew 3.3 µm wider, and its VSS and th columns ran into the device rows that the
script placed at a fixed x = 30 µm: the CI run's fault_trim_segment could not extract por_vstack ("the
ports VDD and VSS are shorted"), so the fault was not caught. The script now places every device a
fixed gap (4.45 µm) right of the string's end, so a longer or shorter string moves them; the product
layout is unchanged (the .mag files of both scripts differ only in their time stamps), and both
layout patches were made again against the new script.

## Trim controller flow (por_trim_sar)

**No worst slack for one corner in a two-corner session.** The first timing script loaded the slow and fast
Liberty in one OpenSTA session and asked for each corner's worst slack; the OpenROAD build here (26Q2) has no
such command (`sta::worst_slack_corner` is gone and `report_worst_slack` takes no corner), and the script
stopped (`flow/run.sh`, first try). `flow/sta.tcl` now runs once for each corner with that corner's Liberty
alone, as sign-off times. On the routed block (`make flow`, extracted parasitics of the final database), it
gives setup 797.30 ns at slow and hold 0.159 ns at fast; the flow's own two-corner report gives 797.30 ns and
0.157 ns.

**A clean route leaves an empty violation report.** The detailed router writes `5_route_drc.rpt` empty when no
violation is left, so an empty report alone cannot be told from a lost or cut one. `andonreset.sarflow` reads
the router's own count (`detailedroute__route__drc_errors` in `5_2_route.json`) and requires the report to list
the same number, each violation as three lines of the known form. The flow stopped after the first router
iteration (`DETAILED_ROUTE_END_ITERATION=1`, on the database of `make flow`) left two met1 spacing
violations, listed in both; that report is a test case beside the clean one.

## Trim controller (por_trim_sar)

**The detector's model would not compile.** Icarus 13 stopped on `sorry: Overriding the default
variable lifetime is not yet supported` (first `make sarbench`): the model kept each trial's number in
an automatic variable declared inside a static `always` block, to let only the latest REARM fall
settle. The wait is now an automatic task started with `fork ... join_none`, given the trial number
as an argument.

**No failure of the controller was found.** The RTL as committed passed the self-checking bench at
its first run (`signoff sim signoff/andonreset.toml sarbench`: failures 0, cases 29,
reset_unknown_bits 0), so it was not changed. To see that the bench can fail, eight edits of the RTL
were run through it by hand, outside CI: the inverted DET polarity (45 failures, the planted fault
fault_sar_polarity), a decision one cycle later or earlier (2 failures each, the two settling cases
on that side of the sampling edge), one synchroniser stage (2), a 9-cycle REARM (89), no REARM pulse
after the first trial (75, TRIM moving while REARM was low), done one trial early (45), and TRIM left
out of reset (69 failures, 321 unknown output bits).

## Threshold model (model/)

Figures from `signoff sim signoff/andonreset.toml model` (extracted por_vstack, the other leaves from
their schematics) unless another run is named.

**The model read 27 to 29 mV high at ss_cold.** vrise_err_mv = 29.2 at ss_cold against 1.1 at tt and
ff_hot, the same at codes 0, 8 and 15, and the V_GS fit left 3.7 mV against 0.44 mV at tt. The stack
block drove the comparator's PB copies with 0.6 V of gate drive, which at ss 0 C passes less than the
stack copy draws, so in that block the copy carried less than the stack, while at the trip it carries as
much: V_GS of M2 read 0.549 V in the block against 0.537 V at the trip, both at 170 nA of string current
(code 3). PB is now tied to VSS in the stack block, so the copies are fully on and the copy saturated as
below the trip: vrise_err_mv = 1.16 at ss_cold.

**DET was high before the slow ramp of the lag block at ff_hot.** `make ramps`, ff_hot, code 3, 6.6 V/s:
the detection path brought up in 100 µs to 1.221 V, 80 mV under its rising decision, read "above" by 100
µs and never rose again. At 1 µs steps the start-up was mis-solved (REFOK late, `out` left low); the
same deck at 0.1 µs and 0.02 µs steps starts right and DET stays low. The wrong state held because 1.221
V is above the falling decision of that code (1.198 V), where the hysteresis segment is shorted. The
slow ramp now starts 30 mV under the falling decision too, where a wrong start is undone, and a DET that
is high before the slow ramp fails the block.

**Drawn dies had no threshold.** The first `make yield` drew 952 of 1000 dies at tt (965 at ss_cold, 959
at ff_hot) with a negative trip current. Ohms (10^5) and amperes (10^-7) in one covariance let the
eigen-decomposition's rounding on the resistor directions move the current by several per cent, and the
free V_GS fit of each sample traded its five parameters against each other. The draw now works on
relative moves, and takes each sample's V_GS as the nominal curve moved by one offset (within 1.5 mV of
the sample's own fit over the operating range).

**The TRIM2 fault could not be shown on the extracted core.** With
`tests/faults/fault_trim_segment.patch` applied to a copy of the tree, `make netlist layout` and
`signoff extract signoff/andonreset.toml por_vstack` report VDD and VSS shorted, so the model bench
could not run on that layout. The longer string's right edge moves to about 28.8 µm, where its th and
VSS columns come within about 1 µm of the rows that start at 30.0 µm. That was the cause, and the
layout script now places the rows from the string's end (drawn core notes above). The fault was
shown on the schematics (`--schematic`, tt, on the copy and on this tree): R_TRIM2 580.7 kΩ
against 290.4 kΩ, and the model's held step from code 3 to 4 is 113.0 mV against 22.7 mV, and from 7 to
8 it falls by 67.7 mV (tests/cases/model_tt_*.json, tests/test_model.py).

**Not fixed: the falling decision's ramp term is not a square root.** Over 66 to 6600 V/s the falling
excess grows about as S^0.74 (tt, codes 3 and 12, extracted core), so the square-root form leaves 1.27
to 1.41 mV over the bench's three slopes at the three corners. V_fall serves only the hysteresis
figures; the rising term, which the agreement row judges, fits within 0.5 mV.

## Stretch window 1.45 to 1.55 V (one recorded attempt)

**More of the threshold from the PTAT term did not flatten it.** Baseline, `make plots` (tt, trimmed
at 27 C, code 8, schematic blocks with the extracted core): 1.5026 V at 0 C, 1.4767 V at 27 C and
1.4420 V at 70 C, −0.87 mV/K, so 70 C falls under 1.45 V. The attempt moved about 90 mV from the
stack to the string: the stack and copy fingers at L = 1 instead of 4 (W/L four times, about 50 mV
less V_GS each) and the nine base units 104 µm long instead of 72 µm (about 4 more units of I_t·R).
`signoff sim signoff/andonreset.toml trim --corner tt --schematic --samples 0 --at temp=0,27,70` on
that copy gave code 6 and 1.4947, 1.4661 and 1.4276 V, −0.96 mV/K: worse, not better. The cause is
that the stack's V_GS in weak inversion extrapolates to a fixed voltage V_G0 at 0 K, while I_t·R is
proportional to T, so the threshold's drift is (V_rise − N·V_G0)/T whatever the split between the
two terms; a lower current density only makes V_GS more negative in drift. From the baseline drift,
N·V_G0 ≈ 1.73 V for two nfet_01v8 devices, 0.26 V above the threshold at 27 C. Only the device type
or the number of devices moves that point, and the specification fixes the stack as nfet_01v8. With
−0.87 mV/K the threshold moves +23 mV and −37 mV from 27 C over 0 to 70 C, so the window would hold
only if the trimmed 1 ms threshold at 27 C lay within 1.487 to 1.527 V; the search leaves it within
one step (23 to 27 mV) below the held 1.475 V plus the comparator's lag. The stretch row stays
missed (worst 1.426 V at ff_hot, 70 C, last CI run) and the change was not kept.

## Skew corners (sf, fs)

Figures from block decks on the schematics (`tools/block.sh`) and from `signoff sim` with the extracted
core unless another run is named. In sky130A's corner files sf is a fast nfet with slow pfets
(nfet_01v8 vth0 −27 mV, u0 +5 %; pfet_01v8_lvt |Vth| larger, u0 −10 %) and fs the reverse.

**The untrimmed threshold moved 190 mV between the skew corners.** Code 8 read 1.374 V at sf with high
resistors and 1.56 V at fs with low ones, and trim_reach_up read 1.4678 V at sf with high resistors
(trimreach, 30 samples, `signoff run signoff/andonreset_skew.toml` on the landed tree). A budget of the
static trip at code 8 (`tb_vstack_budget.sp`: the core on the reference, held supply; `tb_stack_vgs.sp`:
the two diodes at tt's trip current and source voltage) split the −102 / +103 mV at sf_rchigh / fs_rclow
into the stack's V_GS (−59 / +59 mV), the reference's current (−14 / +14 mV), the PB copies' ratio to the
reference's diode (−14 / +10 mV), the comparator (under 0.5 mV) and the resistor corner acting through
the stack at a 1/R current (−15 / +21 mV).

**The PB copies carried 11.5 % more than the reference's diode, and the excess followed the pfet
corner.** Each half of a copy was two W = 2 fingers against the diode's one W = 4; the copy ratio read
2.230 at tt, 2.161 at sf_rchigh and 2.282 at fs_rclow. Each half is now one W = 4, L = 8 finger, the
diode's own geometry, at the same area; the term is under 1 mV at every corner. The layout puts the
copies in one row (dummy, P1, P1B, P2B, P2, dummy), which took `out` from 9.6 to 8.2 fF and PB from
37.3 to 20.3 fF (`signoff extract`).

**The codes fell 33 to 44 mV with the copy fix.** The trip current dropped by about 10 %, and the
highest code at sf_rchigh read 1.4719 V without mismatch. The string units are now 80 µm long and the
base has 11 of them: trimreach with 30 samples gave trim_reach_up 1.5237 V at sf_rchigh and
trim_reach_down 1.4292 V at ss_cold on the core alone with the old reference, and gives 1.4873 V at
sf_rchigh and 1.4629 V at fs_rclow with the whole changed macro (skew configuration; the samples draw
differently once devices are added, and 100 samples at sf_rchigh give σ of 28 to 29 mV on the highest
code with either reference). The search picks code 6 at tt, 5 at ss_cold, 7 at ff_hot, 10 at
sf_rchigh and 3 at fs_rclow, against 8, 8, 8, 13 and 3 before.

**Not reached at first: the ±60 mV skew target.** After the copy fix the untrimmed threshold (midpoint of codes 0
and 15, 1 ms ramp) moves −83 mV at sf_rchigh and +88 mV at fs_rclow from tt. The stack's own ±59 mV is
the kit's nfet corner, and the resistor corner adds −14 / +18 mV through the stack's V_GS, so even a
perfect reference leaves about −73 / +77 mV. Cutting it further needs a current that cancels part of
the stack's V_GS, of some 200 nA with about 40 more string units (estimate, not simulated). The trim
reach holds at all five corners, which is what the target protects.

**The skew target met with a skew current in the reference.** A current
I_x = (|V_GS,p| − V_GS,n − V_GS,n,lvt)/R_x, from a pfet_01v8 diode (W/L = 1/4, fed by a PB copy), an
nfet_01v8 follower and an nfet_01v8_lvt diode across 40 res_high_po units, is mirrored by 1/4 into the
reference's PB diode, so the trip current rises where nfets are fast and pfets slow. The voltage across
R_x is the small difference of three V_GS that all move the same way with the skew: 78 mV at tt, 133 mV
at sf_rchigh, 37 mV at fs_rclow, and I_x is 12.1 %, 19.1 % and 6.1 % of the diode's current there; the
two nfet terms' 0 K intercepts add up to about the pfet's, so the share stays at 12.0 to 12.25 % from 0
to 70 C at tt and I_x follows the PTAT current (`tb_bmref_skew.sp`, schematic). The reference string
went from 20 to 24 units to keep tt in place. The untrimmed threshold (trimreach, extracted core, no
mismatch) moves −8 mV at sf_rchigh and +32 mV at fs_rclow from tt (1.4939 V), against −83 and +88 mV;
ss_cold and ff_hot come in to +20 and −18 mV. It costs about 40 nA of iq at tt and 97 nA at ff_hot,
44 resistor units, and 1.8 mV of trim-step margin at ff_hot (27.65 mV); the trimmed drift at tt goes
from −0.89 to −0.80 mV/K, and REFOK now rises at 73 to 83 % of the settled current instead of 86 to
89 %, since the skew branch only runs once VDD passes about 1.1 V.

**A difference current drawn straight from PB took half of the reference's current and flattened it in
temperature.** A regular pfet diode less a regular nfet follower across 100 units, drawn from the PB
diode, was 46 % of its current and moved the current's ratio to tt from 0.854 to 0.937 at sf_rchigh,
but the diode current then fell 2 % from 0 to 70 C instead of rising 13 %, about 0.7 mV/K more drift,
because |V_GS,p| − V_GS,n of one regular pfet and one regular nfet extrapolates to about 0.77 V at 0 K,
mostly CTAT. The lvt nfet diode added as a second term cancels the intercepts, and as the input of the
1/4 mirror it lets R_x be 40 units instead of about 230 (block decks on a netlist copy, not kept).

**An lvt pfet diode cut the difference off at fs.** pfet_01v8_lvt's |V_GS| (W = 1, L = 4, 20 nA) moved
+143 / −139 mV at sf_rchigh / fs_rclow against about ±35 mV for pfet_01v8; less the nfet follower it
left 45 mV at tt, 17 nA of I_x at sf and 0.3 nA at fs, a one-sided correction. pfet_01v8_hvt gave about
the same ratio of skew to drift as pfet_01v8.

**A CTAT share, the other route tried, also meets the skew target and flattens the drift, but was not
taken.** A current V_GS,n/R_c (an nfet_01v8 at the stack's density held across a res_high_po string by
a follower) subtracted from the PB diode and given back to M1, with the loop resistor cut from 20 to 11
units and R_c of 93 units, makes the threshold about (2 − k)·V_GS,n plus a PTAT term. On the branch
`skewb` (not merged; trimreach and trim with the extracted core, no mismatch) the untrimmed threshold
moved −48.6 / +54.5 mV at sf_rchigh / fs_rclow and the trimmed threshold at tt drifted +0.64 mV/K
(1.4538 / 1.4680 / 1.4987 V at 0 / 27 / 70 C) against −0.89 mV/K. Failures met on the way: without a
cascode on M2, its drain-induced barrier lowering, multiplied by I_PTAT/I_net of about 2.3, left the
reference 13 % low at 1.2 V and ref_startup read 72.6 µs at tt on a 1 ms ramp (a cascode MCAS brought
the held-supply slope from 12.6 to 4.3 %/V and late_us to 0); a subtraction of about 1.1 times turned
the drift to +1.42 mV/K and nearly doubled σ of the highest code at sf_rchigh (48.6 against 28 to 29
mV), since the loop's offset is multiplied by the same ratio. It costs 0.13 µA of iq at tt (0.65 µA),
about 84 resistor units, and REFOK rising at up to 122 % of the settled current; its mismatch, dips,
passives corners and other benches were not run. The skew current above was taken for the skew
target; this route is the recorded candidate for the trimmed window.

**The release delay at ff with high passives leaves 200 µs over mismatch.** With the skew current the
nominal power-up delay at ff_rchigh on a 1 µs ramp came inside the window (195.4 µs, from 206.6), but 5
fixed-seed samples there read 162.9 to 223.8 µs, two of them over 200 µs (`signoff sim
signoff/andonreset_passives.toml powerup --corner ff_rchigh --samples 5 --at tramp=1u`, extracted core).
The timer's spread at that corner (σ 25 µs) is the cause; the passives configuration now carries the
row por_delay_mc, pending until the delay is centred.

## Start-up qualification (por_bmref, por_settle)

Block figures from `tb_bmref` on the schematic (`tools/block.sh`) at the seven corners tt, ss_cold,
ff_hot, sf_rchigh, sf_rclow, fs_rchigh and fs_rclow, on ramps of 1 µs to 10 ms; macro figures from
`signoff sim` with the extracted core. In sky130A's fs corner the nfets are the slow devices and the
pfets the fast ones.

**REFOK followed VDD from 0 V at fs, and the start-up kick stayed off.** Below about 0.4 V at fs an off
pfet out-conducts an on nfet: at 0.3 V, 27 C, pfet_01v8 W = 0.84, L = 0.15 leaks 75 pA at V_GS = 0
while nfet_01v8 W = 0.42, L = 0.15 passes 0.9 pA at V_GS = 0.3 V. The sense node, its inverter and
REFOK all sat at VDD (probe at 0.36 V: c 0.324, cb 0.337, REFOK 0.358 V), and the output inverter could
not pull REFOK low until VDD passed about 0.45 V. By then REFOK had switched the judge current off, and
the kick's sense node r was held up by the leakage of MSP and of the lvt re-arm pfet MSA (about 360 pA),
so the kick never fired: in the macro, 4 of 10 samples at fs_rclow released RST 394 to 438 µs after a
1 ms ramp, and at fs_rchigh 2 of 10 never started (`signoff run signoff/andonreset_skew.toml`, and a
copy with fs_rchigh). REFOK's pull-up is now a long, narrow regular-Vt pfet and its pull-down a wide
lvt nfet, and the re-arm pfets MSA and MCA are L = 8. tb_bmref at fs_rchigh, 10 ms: REFOK rises at
0.75 V with 86 % of the settled current, where it read 0.9 mV.

**The kick depended on REFOK.** Its sense node was pulled low by a copy of the judge current, which
flows only while REFOK = 0. The kick now senses M1 through the NB copy MSN, a pfet diode MND and its
copy MSP onto r, against a mirrored off-pfet leakage (MLK into MKD, copied by MKC) that is about ten
times the leakage of r's pull-ups at every corner. The kick fires whenever the loop current is low,
whatever REFOK reads: a cell held off at full supply starts in 2.5 to 5.0 µs at every corner.

**Sensing PB let the kick go at 7 % of the current on a 100 µs ramp at ff_hot.** PB's own charging
current read as loop current (M3 4.5 nA, M2 1.5 nA, M1 0.2 nA), and the loop then crawled while M4's
few nA charged about 1.3 pF on NB; REFOK rose at 0.88 V with 51 %. Sensing M1 on the NB side gives 87 %.
A pfet mirror of the judge current onto r was tried and not kept: its sub-nA current went into the
ramp's coupling on the mirror gate, and the kick fired only at 1.0 V with a 16-fold overshoot.

**A regular-Vt judge switch starved the judge at low VDD.** REFOK rose at 0.445 V with 51 % at ff_hot
on a 10 ms ramp. MJS is lvt with L = 2, which keeps the judge running from low VDD and cuts its leakage;
the cell's current at ff_hot went from 162 to 126 nA.

**REFOK sat at VDD/2 on a 1 µs edge between 0.18 and 0.44 V at sf, fs and ff_hot.** The capacitive split
between REFOK's drivers and its readers set it there. A 32 fF MIM on REFOK holds it at 0.16 VDD at most
(macro, fs_rclow, 1 µs).

**Trapezoidal ringing in the block bench.** At ss_cold on a 10 µs ramp the measured unit current swung
between 10 % and 250 % from step to step while PB moved smoothly. tb_bmref and the start-up bench use
`.option method=gear`.

**A sub-ns displacement current read as a late reference.** When the detector trips, its edges push a
fraction of a nanosecond of current through the measuring diode's gate: −12 % at ff_hot on a 1 ms ramp
(late_us 120.5 µs) and up to −32 % in fs samples, with the old cell as with the new. The start-up bench
takes the unit current as a 100 ns running mean, which leaves the reference's own settling, microseconds
long, as it was.

**Not fixed: REFOK does not fall in a 0.5 V dip at ss_cold, sf_rchigh and sf_rclow,** where the loop
runs at 5 to 6 % and the only always-on sense is a leakage copy of femtoamps; a defined current at 0.5 V
would cost a resistor current from VDD. The settle hold re-arms in dips on its own (below).

**A decision taken while the reference started was kept by the hysteresis.** Ramps of 10 and 30 µs that
stopped 15 mV under V_rise or 20 mV over V_fall released RST and raised DET at tt, ss_cold and ff_hot,
a 0.5 V dip that recovered 15 mV under V_rise did at ss_cold, and DET rose below V_fall on a 100 µs ramp
at ff_hot (`signoff run signoff/andonreset.toml`, rows stall_* and det_early_ramps, on the landed tree).
REFOK rises at 85 to 92 % of the settled current on slow ramps and during the start-up overshoot on
1 µs and 10 µs ramps, so it cannot qualify the current to the few per cent that 15 mV needs. The new
leaf por_settle holds the comparator in "below" through the REARM force (MR in por_vstack, the `ab`
force in por_vdet) from power-up until a capacitor SC of about 100 fF, charged by a PB copy of 1/8
unit once REFOK = 1 and VDD is above a detector level, crosses a Schmitt trigger: about 20 µs after
REFOK at ff_hot on a 10 µs ramp. The same force is FRC = HOLD or REARM.

**The hold lifting kicked the reference, and ref_startup read 29.7 µs at ss_cold on a 1 µs ramp.** When
MR lets go, the PB copies of por_vstack go from triode to saturation and pull PB up by about 20 %, and
the timer's copy turning on added 30 % more. The timer now dumps its copy's current to VSS through MU
while `lo` = 1, so the copy is saturated before `lo` falls, and the hold is shorter on fast ramps:
16.8 µs with the old reference, 10.4 µs with the new one (startup, ss_cold, 1 µs).

**SC was not drained in the 0.5 V dip at ss_cold.** MS's drain junction clamped SC to VDD + 0.6 V, so
the re-arm pfets never turned on, and the detector's NB sink ran at 6 % of its current; SC read 0.63 V at
the end of the dip and the release came 205 µs after it. SC is now drained also by `lo` = 1 after a
release (WT = 0), unless the force is already on, besides REFOK = 0, a supply below the detector level,
and a copy of the timer's re-arm into a falling VDD for dips down to 0 V.

**The 1.0 V dip at ss_cold with 1.98 V gave 198.7 µs.** The supply detector switched at 1.06 V, so SC was
held drained through the whole dip. MP1 is one PB unit in W/L, which puts the level at 0.54 V (ff_hot)
to 0.89 V (ss_cold).

**A regular-Vt sink on SC lengthened the hold at ss_cold on 1 µs ramps by 28 µs** (ref_startup
27.6 µs). It was removed. Large NB and PB gate loads in the hold slowed REFOK at ff_hot on a 10 µs ramp
from 12.5 to 18.7 µs (block probe), so its copies are small.

**The hold's time came on top of the release delay.** ss_cold with 1.98 V on a 1 µs ramp went from 187
to 209.7 µs, and a uniformly shorter timer would have shortened the slow cases at ff_hot. The timer's
spread between those ends was 2.28 times. A deeper body-effect charge stack gave 2.11; a capacitor
kicked by the inverse of `lo` gave 1.37 but let C1 follow VDD where `lo` stays 0 in a deep dip
(tb_rearm, `lo` held at 0: hold 0 %), so it was dropped. Kept: a regular-Vt NB copy MSK that takes a
larger share of the charge current at fast and hot corners, 1.5 times, switched off by WT after the
release (it drew 9 nA at tt until then). C1 is now four equal 10.5 × 10.5 µm units, about 0.9 pF, which
the kit's generator can draw.

**Not fixed: after a 0 V or 0.25 V dip at ss_cold and tt SC is left at 0.27 to 0.51 V,** so the hold
lasts 11.5 to 13.8 µs after the recovery, with the reference 4 to 8 % above its settled value when it
lifts (a higher current raises the threshold, so the decision errs towards "below"). Wider re-arm
devices left SC at 0.14 to 0.22 V but lengthened the delay after a 0.25 V dip at ss_cold to about
190 µs. Dips that stay between the detector level and V_fall get no hold at the recovery, since the hold
recharges in the dip while the reference keeps running there.

**A 10 µs REARM read a trial differently from a 100 µs one at ss_cold.** With the new reference and the
re-centred codes, code 6 at ss_cold sits at the held 1.475 V within the comparator's decision time:
the search picked 6 with a 10 µs REARM and 5 with a 100 µs one, and code 6 read "above" after code 4 and
"below" after code 7 (`signoff run signoff/andonreset.toml`, rows rearm_code and rearm_sequence). The
force swings `out` to VDD, the PB copies and their cascodes go into triode, and their channel charge
kicks PB by +6 to +8 mV when the force starts and −6 mV when it ends; PB settles with a time constant of
about 3.5 µs at ss_cold, so 10 µs after the force starts PB is still 0.7 mV high, which moves the
comparator's start by enough to change the answer at that overdrive (held-supply probe, ss_cold, with
REARM widths of 10, 15, 20, 30 and 100 µs: only 10 µs read "above"). The force now lasts past REARM by
a stretch of 12 µs at ss_cold, 7.6 µs at tt and 4.8 µs at ff_hot (rmx in por_settle: a 55 fF MIM charged
while REARM = 1 and drained by a 1/5-unit NB copy, so the stretch follows the reference's current as PB's
settling does). Both widths then pick code 5 at ss_cold, and every corner reads k, k + 1, k, 0, k + 1 as
above, below, above, above, below. The tester's read window after the force is 28 µs or more.

## Corner crossings of the changed circuit

Figures from `make crossings` (`doc/crossings.md`) and from `signoff run signoff/andonreset_passives.toml`,
extracted core, other leaves schematic.

**The release delay leaves the window at the crossings of passives against transistors.** At ff, 70 C,
1.98 V with high resistors and capacitors (ff_rchigh) the delay is 206.6 µs on a 1 µs ramp and 207.2
and 224.4 µs after the 1.0 V and 0.5 V dips; at ss, 0 C, 1.62 V with low ones (ss_rclow) a 0.5 V dip
recovering over 10 ms releases 1.5 µs after the 1 ms threshold's crossing. The timer's regular-Vt NB
share MSK, which takes more of the charge at fast and hot corners, evens ss_cold against ff_hot, where
process, temperature and the passives move together, but at these two crossings the passives move
against the transistors and the share widens the spread: the timer alone (the 1.0 V dip) gives 207 µs
at ff_rchigh and 81 µs at ss_rclow, against 160 and 99 µs before it. One recorded attempt: MSK of
W = 1.5, 2.0 and 2.5 µm (dips at ff_rchigh and ss_rclow, and the CI cases at ss_cold with 1.98 V and
ff_hot with 1.62 V) gives a ratio of the two crossings' timer delays of 2.07, 2.18 and 2.57, and the slow
recoveries lose 73 to 79 µs to the comparator's lag on a 10 ms edge. With that lag and the hold's 17 to
34 µs on fast edges, the 20 to 200 µs window needs a ratio under about 1.9 and the timer at ss_rclow
above about 98 µs, which no width meets with the CI cases held; W = 2.0 already puts ff_hot's slow
recovery at 7.1 µs. The rows stand in `signoff/pending` until the comparator's lag is cut.

**tb_rearm ran out of time at ff_rchigh.** The release after the dip came 249 µs after it, past the
deck's 300 µs window, so a measure failed; the deck now runs 450 µs past the dip.

## Release delay at slow and typical transistors, 70 C (por_timer)

Figures from `signoff run signoff/andonreset_delay.toml` and the other configurations (extracted core,
other leaves schematic) and from a block deck of por_bmref, por_vstack, por_timer, the wait Schmitt and
por_outbuf with VDD held, `lo` stepped low at 150 µs (schematic).

**The release came 311 µs after a 1 µs ramp and 333 µs after a 0.5 V dip at ss, 70 C, 1.98 V.** The
same configuration read 252.6 to 305.9 µs on the other power-up and 1.0 V dip rows at ss, 70 C, 210.4
and 211.4 µs after the 0.5 V dip at tt, 70 C and at ss, 27 C, both 1.98 V, and 0.5 µs after a 0.5 V dip
recovering over 10 ms at ff, 0 C, 1.62 V. The charge current was the PB copy less MSK, a regular-Vt
nfet on NB. MSK's share of the copy doubled from 0 to 70 C at every process (0.26 to 0.35 at 0 C, 0.58
to 0.67 at 70 C, block deck), so at ss, 70 C a third of the copy was left. The corners that CI ran pair
ss with 0 C and ff with 70 C, where the share evened the two ends out, and none put slow or typical
transistors at 70 C. The wait Schmitt added a supply term: V_T+ = 0.55 VDD, so the timer ran 15 % longer
at 1.98 V than at 1.62 V, and on a slow edge it ran while VDD was still near the threshold. Over the
three processes, 0 to 70 C and 1.62 to 1.98 V the timer alone went from 68 µs (ff, 0 C, 1.62 V) to 304 µs
(ss, 70 C, 1.98 V).

**First attempt: a narrower share (MSK W = 0.84 µm, L = 4 µm).** The timer was flat over temperature
within 5 %, but ss against ff at one supply and temperature was still 1.80 and 2.14 over the supply range
(block deck: 51.9 µs at ff, 70 C, 1.62 V to 111.1 µs at ss, 0 C, 1.98 V). The slow edges lose the
comparator's lag and run the timer at the lower supply, the fast dips add the settle hold's 25 to 32 µs,
and no charge current put both ends inside 20 to 200 µs. Not kept.

**Fix: the timer trips at a PB copy through a resistor of the reference's type.** Two PB unit copies
drive 40 res_high_po units, which sets V_th (0.61 V at tt), and a comparator (lvt pfet pair, nfet
mirror, an lvt second stage for full swing) ends the wait when the capacitor passes it; the wait Schmitt
now reads the comparator. Both the threshold current and the charge copy are n·V_T·ln 8/R, so
t = C·R_th·I_x/I_copy, set by R and C alone. The charge copy is five lvt pfets in series (11 nA at tt,
81 µm² for matching) into seven 10.5 µm MIM units. The threshold branch carries 190 nA and is on only
while WT = 1, so after the release TH falls to VSS. A first cut left the comparator's tail on (30 nA at
tt, past the plan's 10 nA for the timer after the release, iq 0.593 µA); the tail is now switched by WT
too, with o1 held low, and the timer draws under 5 nA after the release at every corner (iq 0.562 µA at
tt). MSK and its switch are gone, and with them the timer's NB port. The block deck, with the floor
below, gives 119.6 to 127.1 µs at tt, 146.2 to 155.0 µs at ss and 95.3 to 101.2 µs at ff over 0 to 70 C
and 1.62 to 1.98 V, and 92.6 to 98.2 µs at ss_rclow and 150.5 to 160.1 µs at ff_rchigh, where the
passives move against the transistors.

**The threshold copies' switch kicked the reference at the trip.** The macro configuration's CI run of
commit 9b45ec5 read ref_startup 1514.2 µs at ff_hot on a 10 ms ramp (at most 20 µs). At ff_hot a unit
PB copy at 1.2 V is already 9.8 % under its value at 1.98 V, and 6.1 % under at 1.5 V, where the timer
trips on that ramp. An nfet switch, MTS, opened the threshold copies' drains at the trip; their 64 µm²
of lvt channel went to Vds = 0 and took its charge from PB, so the unit copy fell another 4 % and stayed
down for several µs, to 0.898 of its settled value. Left on, the copies pass the row (0 µs, the
startup bench's deck run alone at ff_hot, 10 ms), but they carry 190 nA at tt, past the timer's 10 nA
after the release. Their gates now sit on a node of their own, tg: pass pfets join it to PB while WT
= 1 or LO = 1 and a long pfet pulls it to VDD once both are 0, so the channel's charge goes to VDD; the
unit copy dips 1 % for a few µs at the trip (the comparator's tail copy still switches there). A first
cut with an lvt pass leaked 6 nA from tg at VDD into PB at ff, 70 C, and the unit copy ended 13 % low
after the release; the passes are regular-Vt (13 fA). A pass on WT alone left tg at VDD until WT rose
at 0.9 V on the way up and then joined it to PB; on 1 ms ramps at ss_cold the code-0 threshold read 3.0
mV lower than before (2.2 mV with the second pass, on LO; model agreement 2.86 mV there, 0.98 mV
before). The same deck reads ref_startup 0 µs. With pfet passes alone, a 100 µs ramp that stops 15 mV
short of the rising threshold released RST at sf and ss_rclow (stall bench, `make crossings`): the weak
pfet left tg behind PB on the way up, so PB no longer carried the copies' 0.5 pF, it ended the ramp 3 mV
above its settled level (8 % less current) as the settle hold let go, and the detector read the supply as
above its threshold. An lvt nfet on LO makes the LO pass a transmission gate; tg follows PB as the gates
did when they sat on it, PB ends that ramp 2 mV below its settled level as it did before, and RST holds;
the model agrees with the macro within 1.44 mV at ss_cold again (`make ramps` at commit 04674d5).

**The comparator's load lifted TC during start-up.** The kick pulls PB low, so the load copy sourced
far more than its share while the pull-down on TC was a narrow regular-Vt device, and RST fell to 95.0 %
of VDD at 0.91 V on a 1 µs ramp at sf_rchigh (98.6 % before the change). The load now has a pfet switch
that is open while LO = 1, and the pull-down is lvt, W = 1, L = 0.5, as MD: 98.1 %.

**With `lo` held at 0, a drained capacitor released RST at once.** tb_rearm holds `lo` at VSS through a
0.5 V dip, where the old timer re-armed on its own. The re-arm pfets drained the capacitor, but the
threshold was still 0 V while the reference restarted, the comparator read the capacitor's few tens of
mV as above it, and the released state latched (hold 0 % at every corner). A floor now holds TC low
while CAP is under 0.32 to 0.44 V (a weak stack of four lvt pfets against a wide lvt nfet, DC sweep over
the corners and supplies), with no bias from the reference; V_th went from 32 to 40 units so it stays
100 mV or more above the floor's trip, and the copy and capacitor were resized to keep the delay. The
hold with `lo` held at 0 is 99.3 % at tt, ff_hot and fs_rclow.

**Not fixed: with `lo` held at 0, a 0.5 V dip 90 µs after the release at ss_cold_highv, sf and fs is
not re-armed** (tb_rearm in `make crossings` at commit 04674d5: RST's least level through the dip 0.0004 % of
VDD at sf and fs, and at ss_cold_highv no release follows, so the deck's measure fails). The capacitor has only charged to 0.96 V by then (11 nA into 1.6 pF, from the trip at 0.6
V), so the re-arm pfets, which need VDD + |V_tp|, stay off, and RST is not asserted. The old timer's
capacitor was near VDD by then. In the macro `lo` follows the detector and the settle hold's force, and
every dip row re-asserts; a faster charge after the release would give the capacitor a path back into a
falling VDD.

**Not fixed: a 0.5 V dip recovering over 10 ms at ss_rclow releases 15.0 µs after the crossing** (4.1
µs before; `make crossings` at commit 04674d5). The timer there runs about 90 µs (low resistors and capacitors), and the comparator decides
about 9 mV under the 1 ms threshold, which costs about 80 µs at that slope. A longer timer would push
the 0.5 V dip at ss, 0 C, 1.98 V (185.2 µs at ss_cold_highv in the same record) past 200 µs. The row stays pending until the comparator's lag
is cut.

## RST on 1 µs ramps from a collapsed supply (por_timer)

Figures from the collapse bench (`signoff sim signoff/andonreset_delay.toml collapse`, extracted core,
other leaves schematic): a 1 µs power-up, a 1 µs fall to 0 V after the release, 60 µs there (10 and
300 µs where named) and a 1 µs return, with supply points every 2 ns along each edge.

**RST was 83.6 % of VDD at VDD = 0.9 V on the return at ss, 0 C, 1.98 V (91.0 % on a first power-up).**
The wait Schmitt reads TC, a node of a few fF. On a fast ramp none of its pull-downs conducts below
VDD = 0.8 V: MF's gate LO is 0.25 V at VDD = 0.6 V, the floor's q is pulled up by four L = 8 µm pfets
and stays near 0 V, and o1 is low. The Schmitt's input pfets couple TC to VDD, so TC rose to 0.40 V at
VDD = 0.7 V; after a collapse TC also kept about 0.29 V through the 60 µs at 0 V (the drains' junctions
to the well clamp it, and nothing on TC conducts at VDD = 0), and reached 0.64 V. WT and RST stayed low
until LO rose near 0.8 V. The power-up bench read its hold at 50 ns steps from the first sample past
0.9 V, where RST had already risen; the hold is now also read at the crossing itself.

**First attempt: a capacitor from TC to VSS** (one 10.5 µm MIM unit, and a 7 µm one) with an nfet on the
re-arm latch's g that drains TC as VDD falls. TC stayed under 0.07 V on a first power-up (97.2 %), but
the nfet could not drain the larger node in the latch's short window, the return started at 0.37 V
(83.5 %), and the release came 12 µs later. Not kept.

**Second attempt: the floor follows VDD on a fast ramp, and TC is drained with CAP.** A MIM unit couples
q to VDD, and a regular-Vt nfet (MTX, W = 0.42 µm) on g drained TC while the re-arm drained CAP into
the falling VDD. The collapse bench passed everywhere, but in the delay configuration's CI run a 1.0 V
dip at ss_hot_highv chattered (dip_once 7, at most 5): the re-arm fired at VDD = 1.2 V, MTX pulled TC
low and RST rose, then g decayed with CAP drained, ML (PB sagging with VDD, LO still 0) pulled TC back
up, and RST fell for 30 ns until LO rose 2 µs later. MTX is gone.

**Fix, kept: the coupling alone.** A MIM unit of the array's size (about 0.2 pF against about 15 fF on
q) couples q to VDD, so MQ holds TC low from about VDD = 0.5 V on a fast ramp, and after a collapse
pulls TC down from the 0.29 V it kept. Once CAP is up MVN holds q at VSS and the coupling does nothing,
and on 1 ms and 10 ms ramps the pull-up is fast enough. With the fall simulated at 0.5 µs steps (a first
version of the bench) q's level after the fall, and so the return's figure, moved by several points
with the coupling's size; at 2 ns steps on every edge q settles near 0 V within the 60 µs at 0 V.
Collapse bench at ss_cold_highv: first 97.2 %, return 93.9, 95.8, 96.7 and 96.8 % after 2, 10, 60 and
300 µs at 0 V (83.6 % at 60 µs before); over tt, ss and ff at 0 and 70 C and 1.62, 1.8 and 1.98 V (14
corners, 60 µs) the least is that 96.7 %, release 108.5 to 167.0 µs. Power-up 1 µs at ss_cold_highv
96.2 %, and its dips re-assert once each; iq at ff_hot 0.910 µA, timer 5.0 nA, as before; the 0.5 V dip
recovering over 10 ms at ss_rclow 14.5 µs (15.0 µs before). In the CI run of commit 4f38d9b (30 min 3 s,
nproc 8) every configuration passes but the pending slow recovery; the 0.5 V dip recovering over 10 ms
at ff_cold_lowv reads 27.6 µs there (30.8 µs at commit 04674d5), and the collapse rows 97.2 % (first)
and 96.7 % (return) at ss_cold_highv. Off the signed-off corners (signoff sim of the collapse bench,
60 µs at 0 V): sf_rchigh 97.3 % first and 96.5 % return, fs_rclow 99.2 % both; 4 mismatch samples at
ss_cold_highv 97.1 to 97.5 % first and 96.3 to 97.0 % return, release 157.6 to 169.7 µs. Signoff sim of each bench on the circuit
with the coupling alone, extracted core, other leaves schematic.
