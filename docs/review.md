# Review status

Each finding of `doc/design_review.rst`, with the run or test that closes it and its result now. Every
figure comes from `signoff run signoff/andonreset.toml` on schematic netlists (junction areas and
estimated wire loads) at tt, ss_cold and ff_hot; no layout exists yet, so nothing here is closed on an
extracted netlist.

| finding | closed by | result now |
|---|---|---|
| DR1 | trimstep and trimreach ramp 0 to 1.98 V at every corner; `andonreset.codes` fails a code without a crossing (tests in `tests/test_bench.py`) | closed on the schematic: all 16 codes cross at every corner, trim step 20.8 to 24.8 mV |
| DR2 | powerup at tramp = 1 µs, every corner | closed on the schematic: hold_min_pct 98.8 % at ss_cold, one RST edge at every corner |
| DR3 | `andonreset.measure` tests on synthetic ramps and dips with known delays; powerup and dips time from the run's own 1 ms threshold | closed on the schematic: delays 29 to 166 µs on power-up, 74 to 160 µs after the dips |
| DR4 | dips at every corner, with cap_0v5_v and lo_0v5_v | closed for `cap` (at most 0.5 mV at the end of the 0.5 V dip at every corner) and for the row (two re-asserts); open for `lo` at ss_cold, which reads 0.08 V at the end of the dip, so only the timer re-arms there |
| DR5 | powerup det_early (project row, every corner and ramp) | closed on the schematic: 0 early releases in all nine runs; REFOK itself rises at 79 to 89 % of the settled current in the block bench, not within the 30 % rule on the high side during the start-up overshoot |
| DR6 | trimstep at ss_cold and ff_hot; hysteresis from trim at every corner | closed on the schematic: step 20.8 mV (ss_cold) and 24.8 mV (ff_hot), every step positive; hysteresis 96 to 110 mV |
| DR7 | powerup iq_ua with each block's share | closed on the schematic: 0.51 µA at tt (detector 0.41, reference 0.10), 0.78 µA at ff_hot (detector 0.60, reference 0.16) |
| DR8 | powerup runs to 1.3 ms past the ramp and checks that it ends 1 ms past the release; Iq window 500 µs after both | closed on the schematic: iq_ua at tt is 0.5104 µA on the 1 ms, 10 ms and 1 µs ramps alike |
| R2-1 | deepdip: dips to 0, 0.25 and 0.75 V at every corner (project rows dip_deep_*) | closed on the schematic: two re-asserts and five edges in all nine runs, release 74 to 166 µs after recovery |
