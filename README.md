# andonreset

andonreset is a trimmed power-on reset and brown-out detector, a hard macro for the 1.8 V domain of a
battery-powered ECG patch, in SKY130 (sky130A). It holds an active-high reset while the supply is below
a rising threshold that one trim at 27 C places inside 1.35 to 1.60 V from 0 to 70 C, and releases it
once, 20 to 200 µs after the supply crosses that threshold, for ramps from 1 µs to 10 ms. Release is
decided by a diode-connected nfet_01v8 stack in series with a 4-bit res_high_po trim string that carries
a PTAT current, not by the supply's ramp rate; the first decision after any start-up waits until the
reference has settled. The supply range is 1.62 to 1.98 V.

## Block diagram

```
 VDD ─┬───────────────┬──────────────────┬──────────────┬───────────────┬─────────────────┬───────────────┐
      │               │                  │              │               │                 │               │
 ┌────┴─────┐ PB NB ┌─┴────────────┐ YB ┌┴───────────┐ ab ┌┴──────────┐ lo ┌┴──────────┐ tc  ┌┴──────────┐ wt ┌┴───────────┐
 │por_bmref ├──────►│ por_vstack   ├───►│ por_vdet   ├───►│por_schmitt├─┬─►│ por_timer ├────►│por_schmitt├─┬─►│ por_outbuf ├─► RST
 │reference │       │ stack, trim, │◄───┤ restore,   │◄───┤ decide    │ │  │ 1.6 pF MIM│     │ wait      │ │  │            ├─► DET
 │+ start-up│       │ comparator   │TB,HB│ gating     │ lo └───────────┘ │  └───────────┘     └───────────┘ │  └─────▲──────┘
 └────┬─────┘       └──────▲───────┘    └──▲───▲─────┘                  │ lo                           wt │        │ lo
      │ REFOK, PB, NB       │ FRC          FRC │   │ TRIM[3:0]            │                                 │
      │             ┌───────┴──────────────────┴┐                        │                                 │
      └────────────►│ por_settle + por_schmitt  │◄───────────────────────┴─────────────────────────────────┘
           REARM ──►│ settle hold, REARM stretch│
                    └───────────────────────────┘
```

| block | contents |
|---|---|
| por_bmref | subthreshold beta multiplier of lvt devices (K = 8, 24 res_high_po units); a skew current, a pfet_01v8 V_GS less two nfet V_GS across 40 units, a quarter of it added to the trip current, so the untrimmed threshold follows the n/p skew less; a start-up kick that senses the loop on the NB side against a mirrored leakage, whatever REFOK reads; REFOK judged against a resistor current from VDD, low while the loop is off |
| por_settle | the settle hold: a 100 fF MIM charged by a 1/8-unit PB copy once REFOK = 1 and VDD is up, read by a Schmitt trigger; drained while REFOK = 0, by `lo` after a release and by a re-arm pfet into a falling VDD; FRC = hold or REARM, with REARM stretched by 5 to 12 µs, drives the REARM force of the detector |
| por_vstack | the drawn core: two nfet_01v8 diodes (two W = 8 fingers each), a 30-unit res_high_po string (80 µm units) below them with five nfet segment switches, the stack copy with its cascode against two PB copies, the first restore stage, and MR, which turns the copy off under FRC |
| por_vdet | bit and hysteresis inverters for the switches, second restore stage, FRC and REFOK gating of `ab` |
| por_schmitt | 6-transistor inverting Schmitt trigger, used for the decision, after the timer's comparator and for the settle hold |
| por_timer | 1.6 pF of cap_mim_m3_1 in seven equal units, charged while `lo` = 0 by a PB copy (five lvt pfets in series); a comparator ends the wait when the capacitor passes V_th, two PB unit copies through 40 res_high_po units of the reference's type, so the delay follows R·C and neither the supply nor the temperature; both are off once released, the V_th copies switched at their gates so that PB is not kicked; a floor that needs no bias holds the wait while the capacitor is drained, coupled to VDD by one MIM unit so that it holds on a 1 µs ramp too; lvt discharge, re-arm pfets and a latch that drain the capacitor in a dip down to 0 V |
| por_outbuf | RST from `wt`, DET from `lo` |

The leaf cells are xschem schematics in `xschem/`; the top level `spice/andonreset.spice` is
hand-written SPICE. `por_vstack` is drawn by the Magic script `layout/por_vstack.tcl` (99.2 × 94.2 µm,
9340 µm²): the stack and its copy common-centroid in one row of W = 8 fingers, the PB copies and
their cascodes in one row, centred on the shared `out` drain, the string as equal units in one orientation, each row with a dummy at both ends.
Every bench simulates its extracted netlist.

![por_vstack layout](doc/por_vstack.png)

The picture is written by `tools/layout_png.py` (`make doc/por_vstack.png`). Design failures met on the
way are in `doc/design-notes.md`, the design review with the status of every finding in
`doc/design_review.rst`, and the corner crossings in `doc/crossings.md`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | the supervised 1.8 V domain, which also powers the macro |
| TRIM3..TRIM0 | in | static trim code from fuses; 0 gives the lowest threshold, 15 the highest |
| REARM | in | active high, test only: forces the detector to "below" for the production trim; tie low |
| DET | out | detector state, high while VDD is above the threshold; read by the trim controller |
| RST | out | active-high reset, push-pull, drives 1 pF |

## Results

The full datasheet, with the production trim, the yield estimate, the curves and the application notes,
is `doc/datasheet.md`. The tables below are the datasheet's, written from the reports of the CI run
named in them (`.ci/run`: `signoff run` on `signoff/andonreset.toml`, `signoff/por_vstack.toml`,
`signoff/andonreset_skew.toml`, `signoff/andonreset_passives.toml` and `signoff/andonreset_delay.toml`), with
ngspice and the sky130A
models. `por_vstack` is simulated from its extracted layout (Magic, capacitance only); the other six
leaves from their schematics, with junction areas and estimated wire loads. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low); the
skew configuration adds sf_rchigh (sf, resistors and capacitors high) and fs_rclow (fs, low), both at
1.8 V and 27 C, the passives configuration ss_rclow and ff_rchigh, and the delay configuration slow and
typical transistors at 70 C and fast ones at 0 C (below). In sky130A's corner files sf is a
fast nfet with slow pfets, and fs the reverse.

Rows of the specification:

<!-- results:locked -->
Generated by `tools/results.py` from the reports of the CI run of commit 4f38d9b (.ci/run on a clean clone, empty HOME, 30 min 3 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| vrise_trimmed | rising threshold on a 1 ms ramp, with the code that the production search picks at 27 C | at least 1.35, at most 1.6 V | 1.43266 V | ff_hot temp=70 | 1.4327 to 1.5044 (9 runs) | 0.08266 V | extracted core, other leaves schematic | pass |
| trim_step | largest threshold change between adjacent trim codes, 1 ms ramps | at most 30 mV | 27.7198 mV | ff_hot | 20.749 to 27.72 (3 runs) | 2.28 mV | extracted core, other leaves schematic | pass |
| trim_reach_down | threshold at the code that gives the lowest threshold, mean +- 3 sigma of mismatch, is at or below the 1.475 V trim target | at most 1.475 V | 1.414203 V | ss_cold, 3sigma of 30 samples | 1.2327 to 1.4142 (6 runs) | 0.0608 V | extracted core, other leaves schematic | pass |
| trim_reach_up | threshold at the code that gives the highest threshold, mean +- 3 sigma of mismatch, is at or above the 1.475 V trim target | at least 1.475 V | 1.584959 V | ss_cold, 3sigma of 30 samples | 1.585 to 1.7633 (6 runs) | 0.11 V | extracted core, other leaves schematic | pass |
| hysteresis | rising minus falling threshold, trimmed code, 1 ms ramps up and down | at least 60, at most 200 mV | 104.824 mV | ss_cold | 104.82 to 124.41 (3 runs) | 44.82 mV | extracted core, other leaves schematic | pass |
| por_hold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 98.5387 % | tt tramp=1u | 98.539 to 100 (9 runs) | 8.539 % | extracted core, other leaves schematic | pass |
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | tt tramp=1u | 1 to 1 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 158.972 us | ss_cold tramp=1u | 66.914 to 158.97 (9 runs) | 41.03 us | extracted core, other leaves schematic | pass |
| dip_reassert | dips after which RST stayed at or above 0.9 VDD until its release: from 10 us into the 1.0 V dip, from VDD recovering past 0.9 V after the 0.5 V dip | at least 2, at most 2  | 2  | tt | 2 to 2 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | tt | 5 to 5 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0 | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 146.758 us | ss_cold | 101.11 to 146.76 (3 runs) | 53.24 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5 | release after VDD recovers above the rising threshold, dip to 0.5 V | at least 20, at most 200 us | 180.229 us | ss_cold | 117.86 to 180.23 (3 runs) | 19.77 us | extracted core, other leaves schematic | pass |
| iq | supply current after the release, 1.8 V, 27 C | at most 1 uA | 0.561042 uA | tt | one run | 0.439 uA | extracted core, other leaves schematic | pass |
| function_typ | 1 ms ramp: RST held from 0.9 V, one release 20 to 200 us after the crossing (1 = yes) | at least 1  | 1  | tt | one run | 0  | extracted core, other leaves schematic | pass |
| function | the same, at every corner | at least 1  | 1  | tt | 1 to 1 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| ref_startup | time from VDD passing 1.2 V until the reference current is within 10 % of its settled value (0 if earlier) | at most 20 us | 14.22 us | ss_cold tramp=1u | 0 to 14.22 (9 runs) | 5.78 us | extracted core, other leaves schematic | pass |
| model_agreement | largest /model - transistors/ rising threshold on a 1 ms ramp, at the lowest, middle and highest codes | at most 15 mV | 1.09924 mV | ff_hot | 0.94989 to 1.0992 (3 runs) | 13.9 mV | model against the macro (extracted core) | pass |
| logic_bench | self-checking bench of the trim controller around the detector's model: failed checks | at most 0  | 0  | tt | one run | 0  | RTL in Icarus | pass |
| logic_cases | trim searches checked: every code as the answer | at least 16  | 29  | tt | one run | 13  | RTL in Icarus | pass |
| logic_reset | output bits unknown after reset | at most 0  | 0  | tt | one run | 0  | RTL in Icarus | pass |
| flow_violations | detailed-route violations in the stock OpenROAD flow | at most 0  | 0  | tt | one run | 0  | routed block, both corners | pass |
| flow_setup | worst setup slack over the slow and fast corners, 5 % derate | at least 0 ns | 797.302 ns | tt | one run | 797.3 ns | routed block, both corners | pass |
| flow_hold | worst hold slack over the slow and fast corners, 5 % derate | at least 0 ns | 0.1591 ns | tt | one run | 0.1591 ns | routed block, both corners | pass |
<!-- /results:locked -->

Stretch rows, which gate nothing:

<!-- results:stretch -->
Generated by `tools/results.py` from the reports of the CI run of commit 4f38d9b (.ci/run on a clean clone, empty HOME, 30 min 3 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| vrise_trimmed_tight | the same threshold, held to the tighter window | at least 1.45, at most 1.55 V | 1.43266 V | ff_hot temp=70 | 1.4327 to 1.5044 (9 runs) | -0.01734 V | extracted core, other leaves schematic | missed |
| iq_fast_hot | supply current after the release, 1.98 V, 70 C | at most 2 uA | 0.909955 uA | ff_hot | one run | 1.09 uA | extracted core, other leaves schematic | met |
<!-- /results:stretch -->

The project's own rows (supply crossings, mismatch, REARM, production trim with the controller):

<!-- results:project -->
Generated by `tools/results.py` from the reports of the CI run of commit 4f38d9b (.ci/run on a clean clone, empty HOME, 30 min 3 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| det_early | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold | at most 0  | 0  | tt tramp=1u | 0 to 0 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| det_early_ramps | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, ramps between the locked ones | at most 0  | 0  | tt tramp=10u | 0 to 0 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| det_early_mc | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, every sample | at most 0  | 0  | ff_hot tramp=1m sample 1 | 0 to 0 (20 runs) | 0  | extracted core, other leaves schematic | pass |
| ref_startup_fast | time from VDD passing 1.2 V until the reference current is within 10 % of its settled value, 1 us ramp | at most 20 us | 14.22 us | ss_cold tramp=1u | one run | 5.78 us | extracted core, other leaves schematic | pass |
| dip_deep_reassert | the 1.0 V dip, then a second dip to vdip: both re-assert RST from VDD back at 0.9 V | at least 2, at most 2  | 2  | tt vdip=0 | 2 to 2 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_deep_once | RST crossings of VDD/2 while VDD is at or above 0.9 V | at least 5, at most 5  | 5  | tt vdip=0 | 5 to 5 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_deep_delay | release after VDD recovers above the rising threshold, second dip to vdip | at least 20, at most 200 us | 176.19 us | ss_cold vdip=0.75 | 111.05 to 176.19 (9 runs) | 23.81 us | extracted core, other leaves schematic | pass |
| det_early_dips | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, power-up and both dips | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| det_early_deep | the same, with the second dip to vdip | at most 0  | 0  | tt vdip=0 | 0 to 0 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| por_hold_lowv_hot | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 99.9992 % | ff_hot tramp=1m vdd=1.62 | 99.999 to 100 (2 runs) | 9.999 % | extracted core, other leaves schematic | pass |
| por_once_lowv_hot | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ff_hot tramp=1m vdd=1.62 | 1 to 1 (2 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay_lowv_hot | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 59.6715 us | ff_hot tramp=10m vdd=1.62 | 59.672 to 94.872 (2 runs) | 39.67 us | extracted core, other leaves schematic | pass |
| por_hold_highv_cold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 99.9985 % | ss_cold tramp=1m vdd=1.98 | 99.999 to 100 (2 runs) | 9.999 % | extracted core, other leaves schematic | pass |
| por_once_highv_cold | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ss_cold tramp=1m vdd=1.98 | 1 to 1 (2 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay_highv_cold | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 142.631 us | ss_cold tramp=1m vdd=1.98 | 95.828 to 142.63 (2 runs) | 57.37 us | extracted core, other leaves schematic | pass |
| dip_reassert_lowv_hot | dips after which RST stayed at or above 0.9 VDD until its release: from 10 us into the 1.0 V dip, from VDD recovering past 0.9 V after the 0.5 V dip | at least 2, at most 2  | 2  | ff_hot vdd=1.62 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_once_lowv_hot | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | ff_hot vdd=1.62 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0_lowv_hot | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 100.412 us | ff_hot vdd=1.62 | one run | 80.41 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_lowv_hot | release after VDD recovers above the rising threshold, dip to 0.5 V | at least 20, at most 200 us | 112.924 us | ff_hot vdd=1.62 | one run | 87.08 us | extracted core, other leaves schematic | pass |
| dip_reassert_highv_cold | dips after which RST stayed at or above 0.9 VDD until its release: from 10 us into the 1.0 V dip, from VDD recovering past 0.9 V after the 0.5 V dip | at least 2, at most 2  | 2  | ss_cold vdd=1.98 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_once_highv_cold | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | ss_cold vdd=1.98 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0_highv_cold | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 149.483 us | ss_cold vdd=1.98 | one run | 50.52 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_highv_cold | release after VDD recovers above the rising threshold, dip to 0.5 V | at least 20, at most 200 us | 185.784 us | ss_cold vdd=1.98 | one run | 14.22 us | extracted core, other leaves schematic | pass |
| stall_hold | least RST as a share of VDD from 0.9 V, ramps of 3, 10, 30 and 100 us and 1 ms to V_rise - 15 mV, V_rise - 40 mV and V_fall + 20 mV, held 300 us | at least 90 % | 98.9723 % | ss_cold | 98.972 to 99.753 (3 runs) | 8.972 % | extracted core, other leaves schematic | pass |
| stall_det | DET crossings of VDD/2 in the same runs, from VDD = 0.9 V | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| stall_dip_hold | least RST as a share of VDD after a 0.5 V dip that recovers to V_rise - 15 mV and is held 300 us | at least 90 % | 99.2045 % | ss_cold | 99.204 to 99.54 (3 runs) | 9.204 % | extracted core, other leaves schematic | pass |
| stall_dip_det | DET crossings of VDD/2 after the same dip, from VDD back at 0.9 V | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| rearm_code | code found with a 10 us REARM less the code found with a 100 us REARM, VDD held at 1.475 V | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| rearm_sequence | codes k, k + 1, k, 0, k + 1 back to back under held VDD read above, below, above, above, below (1 = yes) | at least 1  | 1  | tt | 1 to 1 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| sar_code | code that por_trim_sar picks on the macro, VDD held at 1.475 V, less the code of the Python search | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | RTL in ngspice on the macro (extracted core) | pass |
| vrise_trimmed_mc | rising threshold on a 1 ms ramp with the code the search picks on that sample at 27 C, every sample | at least 1.35, at most 1.6 V | 1.42349 V | tt temp=70 sample 13 | 1.4235 to 1.5065 (60 runs) | 0.07349 V | extracted core, other leaves schematic | pass |
| por_delay_mc_hot | release after VDD first reaches the sample's own rising threshold, every sample | at least 20, at most 200 us | 60.7112 us | ff_hot tramp=10m sample 15 | 60.711 to 70.436 (20 runs) | 40.71 us | extracted core, other leaves schematic | pass |
| por_delay_mc_cold | release after VDD first reaches the sample's own rising threshold, every sample | at least 20, at most 200 us | 166.419 us | ss_cold tramp=1u sample 4 | 150.02 to 166.42 (20 runs) | 33.58 us | extracted core, other leaves schematic | pass |
| dip_reassert_slow | both dips re-assert RST, the second recovering over 10 ms | at least 2, at most 2  | 2  | ff_hot trec=10m | 2 to 2 (2 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_0v5_slow | release after VDD recovers above the rising threshold, 0.5 V dip recovering over 10 ms | at least 20, at most 200 us | 52.2195 us | ss_cold trec=10m | 52.219 to 55.393 (2 runs) | 32.22 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_slow_lowv | release after VDD recovers above the rising threshold, 0.5 V dip recovering over 10 ms to 1.62 V | at least 20, at most 200 us | 40.4896 us | ff_hot trec=10m vdd=1.62 | one run | 20.49 us | extracted core, other leaves schematic | pass |
| vstack_step | largest step of the core's trip voltage between adjacent codes, VDD swept, 100 nA ptat bench current | at most 30 mV | 24.139 mV | ff_hot | 23.267 to 24.139 (3 runs) | 5.861 mV | extracted core, other leaves schematic | pass |
<!-- /results:project -->

The project's rows at the skew corners (start-up, power-up, trim reach and the trimmed threshold, with
10 mismatch samples at fs_rclow on the start-up and power-up rows):

<!-- results:skew -->
Generated by `tools/results.py` from the reports of the CI run of commit 4f38d9b (.ci/run on a clean clone, empty HOME, 30 min 3 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| ref_startup | time from VDD passing 1.2 V until the reference current is within 10 % of its settled value (0 if earlier) | at most 20 us | 14.18 us | fs_rclow tramp=1u | 0 to 14.18 (4 runs) | 5.82 us | extracted core, other leaves schematic | pass |
| ref_startup_mc | the same, every sample | at most 20 us | 14.36 us | fs_rclow tramp=1u sample 6 | 0 to 14.36 (20 runs) | 5.64 us | extracted core, other leaves schematic | pass |
| por_hold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 95.0537 % | sf_rchigh tramp=1u | 95.054 to 99.999 (4 runs) | 5.054 % | extracted core, other leaves schematic | pass |
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | sf_rchigh tramp=1u | 1 to 1 (4 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 166.69 us | sf_rchigh tramp=1u | 88.812 to 166.69 (4 runs) | 33.31 us | extracted core, other leaves schematic | pass |
| det_early | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold | at most 0  | 0  | sf_rchigh tramp=1u | 0 to 0 (4 runs) | 0  | extracted core, other leaves schematic | pass |
| por_hold_mc | least RST as a share of VDD, from VDD = 0.9 V until the release, every sample | at least 90 % | 99.1611 % | fs_rclow tramp=1u sample 2 | 99.161 to 99.999 (20 runs) | 9.161 % | extracted core, other leaves schematic | pass |
| por_once_mc | one release, no chatter, every sample | at least 1, at most 1  | 1  | fs_rclow tramp=1u sample 1 | 1 to 1 (20 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay_mc | release after VDD first reaches the sample's own rising threshold, every sample | at least 20, at most 200 us | 87.4439 us | fs_rclow tramp=1m sample 3 | 87.444 to 107.87 (20 runs) | 67.44 us | extracted core, other leaves schematic | pass |
| det_early_mc | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, every sample | at most 0  | 0  | fs_rclow tramp=1u sample 1 | 0 to 0 (20 runs) | 0  | extracted core, other leaves schematic | pass |
| trim_reach_down | threshold at the code that gives the lowest threshold, mean +- 3 sigma of mismatch, is at or below the 1.475 V trim target | at most 1.475 V | 1.413425 V | fs_rclow, 3sigma of 30 samples | 1.2469 to 1.4134 (4 runs) | 0.06158 V | extracted core, other leaves schematic | pass |
| trim_reach_up | threshold at the code that gives the highest threshold, mean +- 3 sigma of mismatch, is at or above the 1.475 V trim target | at least 1.475 V | 1.589901 V | sf_rchigh, 3sigma of 30 samples | 1.5899 to 1.778 (4 runs) | 0.1149 V | extracted core, other leaves schematic | pass |
| vrise_untrimmed | middle of the trim range (codes 0 and 15) on a 1 ms ramp, within 60 mV of its value at tt | at least 1.44, at most 1.56 V | 1.52574 V | fs_rclow | 1.4856 to 1.5257 (2 runs) | 0.03426 V | extracted core, other leaves schematic | pass |
| vrise_trimmed | rising threshold on a 1 ms ramp, with the code that the production search picks at 27 C | at least 1.35, at most 1.6 V | 1.43448 V | fs_rclow temp=70 | 1.4345 to 1.4987 (6 runs) | 0.08448 V | extracted core, other leaves schematic | pass |
<!-- /results:skew -->

The release delay's rows at the crossings of passives against transistors, ss_rclow (ss, 0 C, 1.62 V,
resistors and capacitors low) and ff_rchigh (ff, 70 C, 1.98 V, high), `signoff/andonreset_passives.toml`:

<!-- results:passives -->
Generated by `tools/results.py` from the reports of the CI run of commit 4f38d9b (.ci/run on a clean clone, empty HOME, 30 min 3 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ss_rclow tramp=1u | 1 to 1 (6 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 40.3602 us | ss_rclow tramp=10m | 40.36 to 172.34 (6 runs) | 20.36 us | extracted core, other leaves schematic | pass |
| por_delay_mc | release after VDD first reaches the sample's own rising threshold, every sample, 1 us ramp | at least 20, at most 200 us | 179.185 us | ff_rchigh tramp=1u sample 4 | 169.13 to 179.19 (5 runs) | 20.81 us | extracted core, other leaves schematic | pass |
| dip_reassert | dips after which RST stayed at or above 0.9 VDD until its release, the second recovering in trec | at least 2, at most 2  | 2  | ss_rclow trec=1u | 2 to 2 (4 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0 | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 158.838 us | ff_rchigh | 92.827 to 158.84 (2 runs) | 41.16 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5 | release after VDD recovers above the rising threshold, dip to 0.5 V recovering in 1 us | at least 20, at most 200 us | 184.49 us | ff_rchigh | 116.49 to 184.49 (2 runs) | 15.51 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_slow | release after VDD recovers above the rising threshold, 0.5 V dip recovering over 10 ms | at least 20, at most 200 us | 14.4925 us | ss_rclow trec=10m | 14.492 to 105.31 (2 runs) | -5.508 us | extracted core, other leaves schematic | fail |
<!-- /results:passives -->

The release delay's rows where slow and typical transistors meet 70 C and the high supply, and fast ones
0 C and the low supply (ss_hot_lowv and ss_hot_highv: ss, 70 C, 1.62 and 1.98 V; tt_hot_highv: tt, 70 C,
1.98 V; ss_typ_highv: ss, 27 C, 1.98 V; ff_cold_lowv: ff, 0 C, 1.62 V; resistors and capacitors with
the transistors as in ss_cold and ff_hot), and the hold on 1 µs ramps read at the 0.9 V crossing at 2 ns
steps, on a first power-up and on a return after a 1 µs fall to 0 V and 60 µs there (collapse bench, the
fast_ rows, at these corners and at ss_cold_highv: ss, 0 C, 1.98 V, where it is least),
`signoff/andonreset_delay.toml`:

<!-- results:delay -->
Generated by `tools/results.py` from the reports of the CI run of commit 4f38d9b (.ci/run on a clean clone, empty HOME, 30 min 3 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| por_hold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 98.2459 % | ss_hot_highv tramp=1u | 98.246 to 100 (15 runs) | 8.246 % | extracted core, other leaves schematic | pass |
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ss_hot_lowv tramp=1u | 1 to 1 (15 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 51.4365 us | ff_cold_lowv tramp=10m | 51.437 to 166.54 (15 runs) | 31.44 us | extracted core, other leaves schematic | pass |
| dip_reassert | dips after which RST stayed at or above 0.9 VDD until its release, the second recovering in trec | at least 2, at most 2  | 2  | ss_hot_lowv trec=1u | 2 to 2 (10 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | ss_hot_lowv trec=1u | 5 to 5 (10 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0 | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 153.671 us | ss_hot_lowv trec=1u | 99.254 to 153.67 (10 runs) | 46.33 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5 | release after VDD recovers above the rising threshold, dip to 0.5 V recovering in trec | at least 20, at most 200 us | 27.6251 us | ff_cold_lowv trec=10m | 27.625 to 182.47 (10 runs) | 7.625 us | extracted core, other leaves schematic | pass |
| fast_hold_first | least RST as a share of VDD from VDD = 0.9 V, read at the crossing and at 2 ns steps, on a first 1 us power-up | at least 90 % | 97.2016 % | ss_cold_highv | 97.202 to 99.194 (6 runs) | 7.202 % | extracted core, other leaves schematic | pass |
| fast_hold_return | the same on a 1 us return after the release, a 1 us fall to 0 V and 60 us there | at least 90 % | 96.6845 % | ss_cold_highv | 96.684 to 99.194 (6 runs) | 6.684 % | extracted core, other leaves schematic | pass |
| fast_once_return | RST crossings of VDD/2 from the return on, while VDD is at or above 0.9 V: one release | at least 1, at most 1  | 1  | ss_hot_lowv | 1 to 1 (6 runs) | 0  | extracted core, other leaves schematic | pass |
| fast_delay_return | release after the returning VDD reaches the rising threshold | at least 20, at most 200 us | 166.536 us | ss_hot_highv | 107.08 to 166.54 (6 runs) | 33.46 us | extracted core, other leaves schematic | pass |
<!-- /results:delay -->

In the CI run of the tables above every row is met but one, which stands in `signoff/pending` and which
CI prints: the release delay after a 0.5 V dip recovering over 10 ms at ss_rclow (passives configuration,
14.5 µs, under the 20 µs minimum), where the timer runs about 90 µs and the comparator's lag on the slow
edge takes most of it (two recorded attempts in the design notes). The stretch window of 1.45 to 1.55 V
is missed at 70 C (recorded attempt in the design notes). The four planted faults (a doubled TRIM2 segment, the start-up kick on
the wrong mirror gate, a string unit left out of the layout, the controller keeping a bit on DET = 0)
are each caught. The trim controller `por_trim_sar` (`rtl/`) has a self-checking Icarus bench, goes
through the stock OpenROAD flow (`flow/`), and picks the Python search's code when it drives the macro
in ngspice (bench sartrim).

## Use

    make sim     # the whole macro at tt: 1 ms power-up, then the dips to 1.0 V and 0.5 V; build/sim.png
    make test    # the Python tests, then signoff run on every configuration in signoff/

Longer runs, outside CI, each writing its record into `doc/`:

    make crossings   # each block's shortest bench at the corner crossings: doc/crossings.md
    make plots       # the datasheet's curves at tt, ss_cold and ff_hot: doc/*.png, doc/curves.md
    make ramps       # 100 ms ramps on the model, one on the transistors: doc/ramps.md
    make yield       # 1000 dies a corner trimmed on the model: doc/yield.md
    make flow        # the trim controller through the stock OpenROAD flow: build/flow
    make sarbench    # the trim controller's self-checking bench alone

`tools/results.py` writes the results tables of this page and of the datasheet from a sign-off run's
reports.

`make netlist` writes the leaf netlists from the schematics into `build/xschem`, and `make layout` draws
`por_vstack` from its script into `build/layout`; `make sim` and `make test` make both first. Block benches in
`benches/blocks` run outside sign-off with `tools/block.sh DECK CORNER [TEMP] [name=value ...]`.

## Tools

| tool | used for |
|---|---|
| ngspice 45, with libngspice | every simulation; the trim search drives libngspice from Python |
| xschem 3.4 | the leaf schematics and their netlists |
| sky130A PDK under `$PDK_ROOT` | device models and xschem symbols |
| Python 3 with numpy, scipy, matplotlib and pytest | the trim search, the waveform measurements, the threshold model (`model/`), the plots and their tests; `tools/venv.sh` installs them into a virtual environment under `build/` |
| Icarus Verilog 13 (with ngspice's d_cosim) | the trim controller's self-checking bench, and the controller acting on the macro in the production trim bench |
| OpenROAD flow scripts, Yosys, OpenROAD (`$FLOW_HOME`) | the trim controller through the stock flow on sky130hd, timed at the slow and fast corners |
| Magic 8.3 and Netgen | the layout of `por_vstack` from its script; DRC, extraction and LVS through signoff |
| KLayout (Python module, `$PYTHON_EXE`) | the picture of the layout |
| GNU make | the commands above |
| signoff | the project's sign-off: it runs every bench at every corner and holds each figure to the specification |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows or parts stand in
`signoff/pending` the verdict is SIGNOFF OPEN.
