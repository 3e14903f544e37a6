# andonreset datasheet

andonreset is a trimmed power-on reset and brown-out detector, delivered as a hard macro for the 1.8 V
domain of a battery-powered ECG patch in SKY130 (sky130A). It holds an active-high reset (RST) while
the supply is below a rising threshold and releases it once, 20 to 200 µs after the supply crosses
that threshold. The threshold is set by a stack of two diode-connected nfet_01v8 devices in series
with a 4-bit res_high_po trim string. The string carries a PTAT current from a beta-multiplier
reference, so the resistor term cancels the stack's negative drift to first order. The decision
compares levels and never a ramp rate, and the first decision after any start-up waits until the
reference has settled, so a supply that stops short of the threshold keeps RST asserted whether it
came up in 3 µs or in 1 ms. One trim at 27 C, made by the tester with the companion controller `por_trim_sar`,
places the threshold inside 1.35 to 1.60 V from 0 to 70 C.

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

The reference (`por_bmref`) sets a PTAT current of about 100 nA and reports REFOK once it runs; its
start-up kick acts whenever the loop current is low. A skew current, the V_GS of a regular pfet less
those of two nfets across a resistor, adds about 12 % to the trip current at tt, 19 % where nfets are
fast and pfets slow (sf) and 6 % at fs (block deck tb_bmref_skew, schematic), which cancels most of the
stack's move with the n/p skew. The settle hold (`por_settle`) keeps the
detector in its "below" state from power-up until a settle time after REFOK (about 20 µs at ff_hot on
a 10 µs ramp and 44 µs at ss_cold with 1.98 V after a restart, block runs on the schematic recorded in
the design notes), and again after any dip that stops the reference, so no decision taken while the reference
starts survives. The
detector core (`por_vstack`) carries a mirrored copy of that current through the stack and the trim
string and compares the stack's current against the reference. Its decision is restored in
`por_vdet`, cleaned by a Schmitt trigger and handed to the timer, which charges a 1.6 pF MIM capacitor
from the reference while the supply stays above the threshold. The wait ends when the capacitor passes a
threshold made by another copy of the reference's current in a resistor of the reference's own type, so
the delay is set by that resistor and the capacitor and hardly moves with the supply or the
temperature. A second Schmitt trigger cleans the comparator's output, and `por_outbuf` drives RST and DET. When the supply falls below the falling threshold the timer
capacitor is discharged, so every dip that crosses the threshold gives a full reset.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | the supervised 1.8 V domain, which also powers the macro |
| TRIM3..TRIM0 | in | trim code from fuses, VDD-level; code 0 gives the lowest threshold, 15 the highest; monotonic |
| REARM | in | active high, for production test only: forces the detector to "below" and asserts RST; tie low in use |
| DET | out | detector state, high while VDD is above the threshold; read by the trim controller |
| RST | out | active-high reset, push-pull, rated for 1 pF |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD (after release) | 1.62 | 1.80 | 1.98 | V |
| junction temperature | 0 | 27 | 70 | °C |
| supply ramp time, 0 to VDD | 1 µs | | 10 ms | |
| load on RST | | | 1 | pF |
| load on DET | | | 50 | fF |

## Electrical characteristics

The tables of the specification's rows, the stretch rows, the project rows and the skew corners are still
those of the CI run of commit c90efe0, before the R·C timer: their delay figures are the old timer's.
The passives and delay tables are from the sign-off runs of commit 04674d5, the circuit as it is now.

Rows of the specification:

<!-- results:locked -->
Generated by `tools/results.py` from the reports of the CI run of commit c90efe0 (.ci/run on a clean clone, empty HOME, 25 min 35 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| vrise_trimmed | rising threshold on a 1 ms ramp, with the code that the production search picks at 27 C | at least 1.35, at most 1.6 V | 1.43293 V | ff_hot temp=70 | 1.4329 to 1.5043 (9 runs) | 0.08293 V | extracted core, other leaves schematic | pass |
| trim_step | largest threshold change between adjacent trim codes, 1 ms ramps | at most 30 mV | 27.6458 mV | ff_hot | 20.89 to 27.646 (3 runs) | 2.354 mV | extracted core, other leaves schematic | pass |
| trim_reach_down | threshold at the code that gives the lowest threshold, mean +- 3 sigma of mismatch, is at or below the 1.475 V trim target | at most 1.475 V | 1.414622 V | ss_cold, 3sigma of 30 samples | 1.2325 to 1.4146 (6 runs) | 0.06038 V | extracted core, other leaves schematic | pass |
| trim_reach_up | threshold at the code that gives the highest threshold, mean +- 3 sigma of mismatch, is at or above the 1.475 V trim target | at least 1.475 V | 1.584995 V | ss_cold, 3sigma of 30 samples | 1.585 to 1.7637 (6 runs) | 0.11 V | extracted core, other leaves schematic | pass |
| hysteresis | rising minus falling threshold, trimmed code, 1 ms ramps up and down | at least 60, at most 200 mV | 104.674 mV | ss_cold | 104.67 to 124.77 (3 runs) | 44.67 mV | extracted core, other leaves schematic | pass |
| por_hold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 98.6667 % | tt tramp=1u | 98.667 to 100 (9 runs) | 8.667 % | extracted core, other leaves schematic | pass |
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | tt tramp=1u | 1 to 1 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 59.6215 us | tt tramp=10m | 59.621 to 147.72 (9 runs) | 39.62 us | extracted core, other leaves schematic | pass |
| dip_reassert | dips after which RST stayed at or above 0.9 VDD until its release: from 10 us into the 1.0 V dip, from VDD recovering past 0.9 V after the 0.5 V dip | at least 2, at most 2  | 2  | tt | 2 to 2 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | tt | 5 to 5 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0 | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 136.124 us | ss_cold | 120.82 to 136.12 (3 runs) | 63.88 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5 | release after VDD recovers above the rising threshold, dip to 0.5 V | at least 20, at most 200 us | 169.712 us | ss_cold | 136.23 to 169.71 (3 runs) | 30.29 us | extracted core, other leaves schematic | pass |
| iq | supply current after the release, 1.8 V, 27 C | at most 1 uA | 0.561007 uA | tt | one run | 0.439 uA | extracted core, other leaves schematic | pass |
| function_typ | 1 ms ramp: RST held from 0.9 V, one release 20 to 200 us after the crossing (1 = yes) | at least 1  | 1  | tt | one run | 0  | extracted core, other leaves schematic | pass |
| function | the same, at every corner | at least 1  | 1  | tt | 1 to 1 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| ref_startup | time from VDD passing 1.2 V until the reference current is within 10 % of its settled value (0 if earlier) | at most 20 us | 11.46 us | ss_cold tramp=1u | 0 to 11.46 (9 runs) | 8.54 us | extracted core, other leaves schematic | pass |
| model_agreement | largest /model - transistors/ rising threshold on a 1 ms ramp, at the lowest, middle and highest codes | at most 15 mV | 1.4158 mV | ff_hot | 0.88288 to 1.4158 (3 runs) | 13.58 mV | model against the macro (extracted core) | pass |
| logic_bench | self-checking bench of the trim controller around the detector's model: failed checks | at most 0  | 0  | tt | one run | 0  | RTL in Icarus | pass |
| logic_cases | trim searches checked: every code as the answer | at least 16  | 29  | tt | one run | 13  | RTL in Icarus | pass |
| logic_reset | output bits unknown after reset | at most 0  | 0  | tt | one run | 0  | RTL in Icarus | pass |
| flow_violations | detailed-route violations in the stock OpenROAD flow | at most 0  | 0  | tt | one run | 0  | routed block, both corners | pass |
| flow_setup | worst setup slack over the slow and fast corners, 5 % derate | at least 0 ns | 797.302 ns | tt | one run | 797.3 ns | routed block, both corners | pass |
| flow_hold | worst hold slack over the slow and fast corners, 5 % derate | at least 0 ns | 0.1591 ns | tt | one run | 0.1591 ns | routed block, both corners | pass |
<!-- /results:locked -->

Stretch rows, which gate nothing:

<!-- results:stretch -->
Generated by `tools/results.py` from the reports of the CI run of commit c90efe0 (.ci/run on a clean clone, empty HOME, 25 min 35 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| vrise_trimmed_tight | the same threshold, held to the tighter window | at least 1.45, at most 1.55 V | 1.43293 V | ff_hot temp=70 | 1.4329 to 1.5043 (9 runs) | -0.01707 V | extracted core, other leaves schematic | missed |
| iq_fast_hot | supply current after the release, 1.98 V, 70 C | at most 2 uA | 0.910698 uA | ff_hot | one run | 1.089 uA | extracted core, other leaves schematic | met |
<!-- /results:stretch -->

The project's own rows (supply crossings, mismatch, REARM, production trim with the controller):

<!-- results:project -->
Generated by `tools/results.py` from the reports of the CI run of commit c90efe0 (.ci/run on a clean clone, empty HOME, 25 min 35 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| det_early | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold | at most 0  | 0  | tt tramp=1u | 0 to 0 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| det_early_ramps | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, ramps between the locked ones | at most 0  | 0  | tt tramp=10u | 0 to 0 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| det_early_mc | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, every sample | at most 0  | 0  | ff_hot tramp=1m sample 1 | 0 to 0 (20 runs) | 0  | extracted core, other leaves schematic | pass |
| ref_startup_fast | time from VDD passing 1.2 V until the reference current is within 10 % of its settled value, 1 us ramp | at most 20 us | 11.46 us | ss_cold tramp=1u | one run | 8.54 us | extracted core, other leaves schematic | pass |
| dip_deep_reassert | the 1.0 V dip, then a second dip to vdip: both re-assert RST from VDD back at 0.9 V | at least 2, at most 2  | 2  | tt vdip=0 | 2 to 2 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_deep_once | RST crossings of VDD/2 while VDD is at or above 0.9 V | at least 5, at most 5  | 5  | tt vdip=0 | 5 to 5 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_deep_delay | release after VDD recovers above the rising threshold, second dip to vdip | at least 20, at most 200 us | 163.825 us | ss_cold vdip=0.75 | 120.92 to 163.82 (9 runs) | 36.18 us | extracted core, other leaves schematic | pass |
| det_early_dips | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, power-up and both dips | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| det_early_deep | the same, with the second dip to vdip | at most 0  | 0  | tt vdip=0 | 0 to 0 (9 runs) | 0  | extracted core, other leaves schematic | pass |
| por_hold_lowv_hot | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 99.9992 % | ff_hot tramp=1m vdd=1.62 | 99.999 to 100 (2 runs) | 9.999 % | extracted core, other leaves schematic | pass |
| por_once_lowv_hot | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ff_hot tramp=1m vdd=1.62 | 1 to 1 (2 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay_lowv_hot | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 55.1251 us | ff_hot tramp=10m vdd=1.62 | 55.125 to 97.712 (2 runs) | 35.13 us | extracted core, other leaves schematic | pass |
| por_hold_highv_cold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 99.9985 % | ss_cold tramp=1m vdd=1.98 | 99.999 to 100 (2 runs) | 9.999 % | extracted core, other leaves schematic | pass |
| por_once_highv_cold | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ss_cold tramp=1m vdd=1.98 | 1 to 1 (2 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay_highv_cold | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 144.169 us | ss_cold tramp=1m vdd=1.98 | 85.26 to 144.17 (2 runs) | 55.83 us | extracted core, other leaves schematic | pass |
| dip_reassert_lowv_hot | dips after which RST stayed at or above 0.9 VDD until its release: from 10 us into the 1.0 V dip, from VDD recovering past 0.9 V after the 0.5 V dip | at least 2, at most 2  | 2  | ff_hot vdd=1.62 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_once_lowv_hot | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | ff_hot vdd=1.62 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0_lowv_hot | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 104.8 us | ff_hot vdd=1.62 | one run | 84.8 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_lowv_hot | release after VDD recovers above the rising threshold, dip to 0.5 V | at least 20, at most 200 us | 116.025 us | ff_hot vdd=1.62 | one run | 83.97 us | extracted core, other leaves schematic | pass |
| dip_reassert_highv_cold | dips after which RST stayed at or above 0.9 VDD until its release: from 10 us into the 1.0 V dip, from VDD recovering past 0.9 V after the 0.5 V dip | at least 2, at most 2  | 2  | ss_cold vdd=1.98 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_once_highv_cold | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | ss_cold vdd=1.98 | one run | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0_highv_cold | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 153.775 us | ss_cold vdd=1.98 | one run | 46.22 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_highv_cold | release after VDD recovers above the rising threshold, dip to 0.5 V | at least 20, at most 200 us | 189.135 us | ss_cold vdd=1.98 | one run | 10.87 us | extracted core, other leaves schematic | pass |
| stall_hold | least RST as a share of VDD from 0.9 V, ramps of 3, 10, 30 and 100 us and 1 ms to V_rise - 15 mV, V_rise - 40 mV and V_fall + 20 mV, held 300 us | at least 90 % | 99.4502 % | ss_cold | 99.45 to 99.789 (3 runs) | 9.45 % | extracted core, other leaves schematic | pass |
| stall_det | DET crossings of VDD/2 in the same runs, from VDD = 0.9 V | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| stall_dip_hold | least RST as a share of VDD after a 0.5 V dip that recovers to V_rise - 15 mV and is held 300 us | at least 90 % | 99.3993 % | ss_cold | 99.399 to 99.634 (3 runs) | 9.399 % | extracted core, other leaves schematic | pass |
| stall_dip_det | DET crossings of VDD/2 after the same dip, from VDD back at 0.9 V | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| rearm_code | code found with a 10 us REARM less the code found with a 100 us REARM, VDD held at 1.475 V | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| rearm_sequence | codes k, k + 1, k, 0, k + 1 back to back under held VDD read above, below, above, above, below (1 = yes) | at least 1  | 1  | tt | 1 to 1 (3 runs) | 0  | extracted core, other leaves schematic | pass |
| sar_code | code that por_trim_sar picks on the macro, VDD held at 1.475 V, less the code of the Python search | at most 0  | 0  | tt | 0 to 0 (3 runs) | 0  | RTL in ngspice on the macro (extracted core) | pass |
| vrise_trimmed_mc | rising threshold on a 1 ms ramp with the code the search picks on that sample at 27 C, every sample | at least 1.35, at most 1.6 V | 1.42325 V | tt temp=70 sample 13 | 1.4232 to 1.5065 (60 runs) | 0.07325 V | extracted core, other leaves schematic | pass |
| por_delay_mc_hot | release after VDD first reaches the sample's own rising threshold, every sample | at least 20, at most 200 us | 49.5703 us | ff_hot tramp=10m sample 1 | 49.57 to 88.787 (20 runs) | 29.57 us | extracted core, other leaves schematic | pass |
| por_delay_mc_cold | release after VDD first reaches the sample's own rising threshold, every sample | at least 20, at most 200 us | 163.858 us | ss_cold tramp=1u sample 13 | 127.83 to 163.86 (20 runs) | 36.14 us | extracted core, other leaves schematic | pass |
| dip_reassert_slow | both dips re-assert RST, the second recovering over 10 ms | at least 2, at most 2  | 2  | ff_hot trec=10m | 2 to 2 (2 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_0v5_slow | release after VDD recovers above the rising threshold, 0.5 V dip recovering over 10 ms | at least 20, at most 200 us | 40.971 us | ss_cold trec=10m | 40.971 to 50.451 (2 runs) | 20.97 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_slow_lowv | release after VDD recovers above the rising threshold, 0.5 V dip recovering over 10 ms to 1.62 V | at least 20, at most 200 us | 34.881 us | ff_hot trec=10m vdd=1.62 | one run | 14.88 us | extracted core, other leaves schematic | pass |
| vstack_step | largest step of the core's trip voltage between adjacent codes, VDD swept, 100 nA ptat bench current | at most 30 mV | 24.139 mV | ff_hot | 23.267 to 24.139 (3 runs) | 5.861 mV | extracted core, other leaves schematic | pass |
<!-- /results:project -->

The project's rows at the skew corners sf_rchigh and fs_rclow (`signoff/andonreset_skew.toml`):

<!-- results:skew -->
Generated by `tools/results.py` from the reports of the CI run of commit c90efe0 (.ci/run on a clean clone, empty HOME, 25 min 35 s, nproc 8) (andonreset: PASS; por_vstack: PASS; andonreset_skew: PASS; andonreset_passives: OPEN). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| ref_startup | time from VDD passing 1.2 V until the reference current is within 10 % of its settled value (0 if earlier) | at most 20 us | 10.94 us | fs_rclow tramp=1u | 0 to 10.94 (4 runs) | 9.06 us | extracted core, other leaves schematic | pass |
| ref_startup_mc | the same, every sample | at most 20 us | 11.04 us | fs_rclow tramp=1u sample 5 | 0 to 11.04 (20 runs) | 8.96 us | extracted core, other leaves schematic | pass |
| por_hold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 98.6144 % | sf_rchigh tramp=1u | 98.614 to 99.999 (4 runs) | 8.614 % | extracted core, other leaves schematic | pass |
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | sf_rchigh tramp=1u | 1 to 1 (4 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 147.995 us | sf_rchigh tramp=1u | 85.415 to 148 (4 runs) | 52 us | extracted core, other leaves schematic | pass |
| det_early | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold | at most 0  | 0  | sf_rchigh tramp=1u | 0 to 0 (4 runs) | 0  | extracted core, other leaves schematic | pass |
| por_hold_mc | least RST as a share of VDD, from VDD = 0.9 V until the release, every sample | at least 90 % | 99.1363 % | fs_rclow tramp=1u sample 1 | 99.136 to 99.999 (20 runs) | 9.136 % | extracted core, other leaves schematic | pass |
| por_once_mc | one release, no chatter, every sample | at least 1, at most 1  | 1  | fs_rclow tramp=1u sample 1 | 1 to 1 (20 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay_mc | release after VDD first reaches the sample's own rising threshold, every sample | at least 20, at most 200 us | 74.8401 us | fs_rclow tramp=1m sample 1 | 74.84 to 106.03 (20 runs) | 54.84 us | extracted core, other leaves schematic | pass |
| det_early_mc | DET releases while VDD is between 0.9 V and 20 mV below the falling threshold, every sample | at most 0  | 0  | fs_rclow tramp=1u sample 1 | 0 to 0 (20 runs) | 0  | extracted core, other leaves schematic | pass |
| trim_reach_down | threshold at the code that gives the lowest threshold, mean +- 3 sigma of mismatch, is at or below the 1.475 V trim target | at most 1.475 V | 1.413586 V | fs_rclow, 3sigma of 30 samples | 1.247 to 1.4136 (4 runs) | 0.06141 V | extracted core, other leaves schematic | pass |
| trim_reach_up | threshold at the code that gives the highest threshold, mean +- 3 sigma of mismatch, is at or above the 1.475 V trim target | at least 1.475 V | 1.590159 V | sf_rchigh, 3sigma of 30 samples | 1.5902 to 1.7783 (4 runs) | 0.1152 V | extracted core, other leaves schematic | pass |
| vrise_untrimmed | middle of the trim range (codes 0 and 15) on a 1 ms ramp, within 60 mV of its value at tt | at least 1.44, at most 1.56 V | 1.52596 V | fs_rclow | 1.4856 to 1.526 (2 runs) | 0.03404 V | extracted core, other leaves schematic | pass |
| vrise_trimmed | rising threshold on a 1 ms ramp, with the code that the production search picks at 27 C | at least 1.35, at most 1.6 V | 1.43444 V | fs_rclow temp=70 | 1.4344 to 1.4987 (6 runs) | 0.08444 V | extracted core, other leaves schematic | pass |
<!-- /results:skew -->

The release delay's rows at the crossings of passives against transistors, ss_rclow (ss, 0 C, 1.62 V,
resistors and capacitors low) and ff_rchigh (ff, 70 C, 1.98 V, high), `signoff/andonreset_passives.toml`:

<!-- results:passives -->
Generated by `tools/results.py` from the reports of the sign-off runs of commit 04674d5 (`signoff run` of each configuration in a clean clone after `.ci/run`'s set-up and tests, empty HOME, nproc 8, the machine shared with other runs) (andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ss_rclow tramp=1u | 1 to 1 (6 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 41.2574 us | ss_rclow tramp=10m | 41.257 to 172.26 (6 runs) | 21.26 us | extracted core, other leaves schematic | pass |
| por_delay_mc | release after VDD first reaches the sample's own rising threshold, every sample, 1 us ramp | at least 20, at most 200 us | 178.977 us | ff_rchigh tramp=1u sample 4 | 169.1 to 178.98 (5 runs) | 21.02 us | extracted core, other leaves schematic | pass |
| dip_reassert | dips after which RST stayed at or above 0.9 VDD until its release, the second recovering in trec | at least 2, at most 2  | 2  | ss_rclow trec=1u | 2 to 2 (4 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0 | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 158.385 us | ff_rchigh | 92.731 to 158.38 (2 runs) | 41.62 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5 | release after VDD recovers above the rising threshold, dip to 0.5 V recovering in 1 us | at least 20, at most 200 us | 185.538 us | ff_rchigh | 116.58 to 185.54 (2 runs) | 14.46 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5_slow | release after VDD recovers above the rising threshold, 0.5 V dip recovering over 10 ms | at least 20, at most 200 us | 14.9517 us | ss_rclow trec=10m | 14.952 to 102.71 (2 runs) | -5.048 us | extracted core, other leaves schematic | fail |
<!-- /results:passives -->

The release delay's rows where slow and typical transistors meet 70 C and the high supply, and fast ones
0 C and the low supply (ss_hot_lowv and ss_hot_highv: ss, 70 C, 1.62 and 1.98 V; tt_hot_highv: tt, 70 C,
1.98 V; ss_typ_highv: ss, 27 C, 1.98 V; ff_cold_lowv: ff, 0 C, 1.62 V; resistors and capacitors with
the transistors as in ss_cold and ff_hot), and the hold on 1 µs ramps read at the 0.9 V crossing at 2 ns
steps, on a first power-up and on a return after a 1 µs fall to 0 V and 60 µs there (collapse bench, the
fast_ rows, at these corners and at ss_cold_highv: ss, 0 C, 1.98 V, where it is least),
`signoff/andonreset_delay.toml`:

<!-- results:delay -->
Generated by `tools/results.py` from the reports of the sign-off runs of commit 04674d5 (`signoff run` of each configuration in a clean clone after `.ci/run`'s set-up and tests, empty HOME, nproc 8, the machine shared with other runs) (andonreset_passives: OPEN; andonreset_delay: PASS). The worst figure over every corner, sample and bench parameter of the row; the margin is its distance to the nearer limit.

| row | what | limit | worst | where | spread | margin | source | status |
|---|---|---|---|---|---|---|---|---|
| por_hold | least RST as a share of VDD, from VDD = 0.9 V until the release | at least 90 % | 98.1244 % | ss_hot_highv tramp=1u | 98.124 to 100 (15 runs) | 8.124 % | extracted core, other leaves schematic | pass |
| por_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: one release, no chatter | at least 1, at most 1  | 1  | ss_hot_lowv tramp=1u | 1 to 1 (15 runs) | 0  | extracted core, other leaves schematic | pass |
| por_delay | release after VDD first reaches the rising threshold that the same run measured on a 1 ms ramp | at least 20, at most 200 us | 53.1411 us | ff_cold_lowv tramp=10m | 53.141 to 166.45 (15 runs) | 33.14 us | extracted core, other leaves schematic | pass |
| dip_reassert | dips after which RST stayed at or above 0.9 VDD until its release, the second recovering in trec | at least 2, at most 2  | 2  | ss_hot_lowv trec=1u | 2 to 2 (10 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_once | RST crossings of VDD/2 while VDD is at or above 0.9 V: the release, then assert and release for each dip | at least 5, at most 5  | 5  | ss_hot_lowv trec=1u | 5 to 5 (10 runs) | 0  | extracted core, other leaves schematic | pass |
| dip_delay_1v0 | release after VDD recovers above the rising threshold, dip to 1.0 V | at least 20, at most 200 us | 153.908 us | ss_hot_lowv trec=1u | 99.258 to 153.91 (10 runs) | 46.09 us | extracted core, other leaves schematic | pass |
| dip_delay_0v5 | release after VDD recovers above the rising threshold, dip to 0.5 V recovering in trec | at least 20, at most 200 us | 30.8062 us | ff_cold_lowv trec=10m | 30.806 to 182.08 (10 runs) | 10.81 us | extracted core, other leaves schematic | pass |
<!-- /results:delay -->

## Production trim

The tester ramps VDD once to 1.475 V, holds it through its source and clocks `por_trim_sar` at 1 MHz
from a tester reset. For each bit from the MSB the controller sets the bit, holds REARM high for 10
clock cycles, waits until 40 µs after REARM falls, and samples DET through two flip-flops. Inside the
macro the REARM force lasts 4.8 µs (ff_hot) to 12 µs (ss_cold) past the pin (held-supply runs, design
notes), so the
reference has settled from the force's own disturbance when the comparator is let go, and a 10 µs
pulse reads as a 100 µs one; the comparator then has 28 µs or more to decide. A 1 on DET
(threshold below 1.475 V) keeps the bit. The search takes 208 µs and leaves the largest code whose
rising threshold is at or below 1.475 V on TRIM, with `done` high. That code is then blown into the
fuses. Every REARM pulse asserts RST, so the controller takes its reset from the tester and never from
RST.

| controller pin | direction | function |
|---|---|---|
| clk | in | tester clock, 1 MHz |
| rst_n | in | asynchronous reset, active low, from the tester; the search starts when it is released |
| det | in | DET of the macro |
| trim[3:0] | out | trial code, then the result; 1000 during reset |
| rearm | out | to REARM; high during reset and for the first 10 cycles of each trial |
| done | out | high once the four bits are decided, until the next reset |

All outputs come straight from flip-flops. The routed block is shown below (stock OpenROAD flow on
sky130_fd_sc_hd, `make flow`).

![por_trim_sar routed](por_trim_sar.png)

With the controller itself (Icarus through d_cosim) acting on the macro, VDD held at 1.475 V, it picks
the same code as the project's search at tt, ss_cold and ff_hot (row sar_code above).

## Yield estimate

From the threshold model, 1000 dies a corner drawn from a 30-sample fixed-seed mismatch run, each
trimmed at 1.475 V and 27 C, then judged at 0, 27 and 70 C (`make yield`, `doc/yield.md`): 100 % inside
1.35 to 1.60 V at tt, ss_cold and ff_hot, and 21.1 %, 29.2 % and 7.7 % inside 1.45 to 1.55 V. On 100 ms
ramps (`make ramps`, `doc/ramps.md`) the release comes 153.9 µs after the held threshold's crossing at tt
on the model and 153.3 µs on the transistors (extracted core, other leaves schematic).

## Application notes

**Slow ramps and the held-supply threshold.** The rising threshold is quoted on a 1 ms ramp. On a
slower ramp the comparator's decision approaches its held-supply value, which lies a few millivolts
lower, so release on a 10 ms or 100 ms ramp comes that much earlier in voltage. The release delay
after the crossing then shortens by the difference divided by the slope, which is included in the
delay figures above.

**The REARM pin.** REARM is for the trim only. Held high it keeps RST asserted and the detector in
its "below" state, so a trial never inherits the decision of the trial before; the force lasts 5 to
12 µs past the pin. In the application it must be tied to VSS.

**Fuse ties.** The TRIM pins are read as VDD-level logic through the fuses. A blown fuse that ties a
pin to VDD through about 1 kΩ follows the ramping supply, as the benches model it. A pin left floating
is not allowed.

**Supply dips.** A dip to any level below the falling threshold for 60 µs re-arms both the Schmitt
state and the timer capacitor, even when the dip stops the reference (a 0.5 V dip). RST is asserted
throughout and releases 20 to 200 µs after the supply recovers past the rising threshold, except
after a 0.5 V dip recovering over 10 ms with slow transistors and low resistors and capacitors
(ss_rclow), where the release comes about 15 µs after the crossing, under the 20 µs minimum. A dip
that stops the reference also re-arms the settle hold, so a recovery that stops short of the
threshold keeps RST asserted.

**Fast ramps that stop short.** A supply that rises in a few microseconds reaches its level before
the reference has settled. The settle hold keeps the detector in "below" meanwhile, so a supply held
15 mV under the rising threshold, or 20 mV over the falling one, keeps RST asserted and DET low.

## Curves

Made by `make plots` (`tools/plots.py`) from signoff sim runs, schematic blocks with the extracted
core; the figures behind them are in `doc/curves.md`.

![trim transfer](trim_transfer.png)
![trimmed threshold against temperature](vrise_temp.png)
![release delay against ramp time](delay_ramp.png)

## Layout

The detector core `por_vstack` is drawn by a Magic script from the kit's device generators, with the
stack and its comparator copy common-centroid, the PB copies and their cascodes in one row centred on
the shared `out` drain, and the trim string as equal units in one orientation, each row with a dummy
at both ends (99.2 × 94.2 µm). The other leaves are not drawn yet.

![por_vstack layout](por_vstack.png)
