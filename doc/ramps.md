# Power-up on 100 ms ramps

Written by `make ramps` (`python3 -m model.ramps`, model/ramps.py) on 2026-12-25, tree at commit 04674d5 with uncommitted changes; it took 10.6 minutes. Failed runs stay in the table.

Each ramp goes from 0 V to the corner's supply in 100 ms through the bench supply (1 Ω, 100 nF). The code is
the one the production search picks at 27 C with VDD held at 1.475 V: on the model, its search on the
held-supply thresholds; on the transistors, the project's search on the whole macro. The held threshold
is the decision of a held supply: the model's own, and for the transistors the DC decision of
por_bmref and the extracted por_vstack at that code. Delays run from the first time VDD reaches the held
threshold to the release of RST; the decision column is how far above the held threshold DET rose.
The last column counts the delay as the power-up rows of the specification do, from the crossing of the
threshold that a 1 ms ramp measures: negative where RST is released before VDD gets there.

| corner | source | code | held threshold (V) | 1 ms threshold (V) | decision after the held crossing (mV) | release voltage (V) | delay after the held crossing (µs) | of which the timer (µs) | release after the 1 ms threshold's crossing (µs) |
|---|---|---|---|---|---|---|---|---|---|
| tt (27 C, 0 to 1.8 V) | model | 7 | 1.4703 | 1.4816 | 0.63 | 1.4731 | 153.9 | 118.8 | -475 |
| ss_cold (0 C, 0 to 1.62 V) | model | 7 | 1.4894 | 1.5027 | 0.64 | 1.4924 | 183.7 | 144.2 | -638 |
| ff_hot (70 C, 0 to 1.98 V) | model | 6 | 1.4253 | 1.4339 | 0.36 | 1.4276 | 114.2 | 96.0 | -320 |
| tt (27 C, 0 to 1.8 V) | transistors | 7 | 1.4700 | 1.4803 | 0.64 | 1.4728 | 153.3 | 117.2 | -419 |

The runs:

- model at tt: parameters from `signoff sim -j 1 --samples 0 --out build/ramps/tt/bench signoff/andonreset.toml model --corner tt` (extracted por_vstack, model against the macro within 1.34 mV on 1 ms ramps), the code searched on block simulations at 27 C, the ramp term fitted on ramps at a third of, at and three times the 100 ms slope (within 0.06 mV); 88 s.
- model at ss_cold: parameters from `signoff sim -j 1 --samples 0 --out build/ramps/ss_cold/bench signoff/andonreset.toml model --corner ss_cold` (extracted por_vstack, model against the macro within 1.44 mV on 1 ms ramps), the code searched on block simulations at 27 C, the ramp term fitted on ramps at a third of, at and three times the 100 ms slope (within 0.05 mV); 110 s.
- model at ff_hot: parameters from `signoff sim -j 1 --samples 0 --out build/ramps/ff_hot/bench signoff/andonreset.toml model --corner ff_hot` (extracted por_vstack, model against the macro within 1.10 mV on 1 ms ramps), the code searched on block simulations at 27 C, the ramp term fitted on ramps at a third of, at and three times the 100 ms slope (within 0.12 mV); 101 s.
- transistors at tt: the whole macro on its extracted por_vstack with the header and cells of `signoff sim -j 1 --samples 0 --out build/ramps/tt/bench signoff/andonreset.toml model --corner tt`; production search, then a 100 ms ramp run 1.3 ms past its end at 2 µs steps; RST edges 1, least hold 100.0 %; 330 s.
