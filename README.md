# andonreset

andonreset is a trimmed power-on reset and brown-out detector, a hard macro for the 1.8 V domain of a
battery-powered ECG patch, in SKY130 (sky130A). It holds an active-high reset while the supply is below
a rising threshold that one trim at 27 C places inside 1.35 to 1.60 V from 0 to 70 C, and releases it
once, 20 to 200 µs after the supply crosses that threshold, for ramps from 1 µs to 10 ms. Release is
decided by a diode-connected nfet_01v8 stack in series with a 4-bit res_high_po trim string that carries
a PTAT current, not by the supply's ramp rate. The supply range is 1.62 to 1.98 V.

## Block diagram

```
 VDD ─┬───────────────┬──────────────────┬──────────────┬───────────────┬─────────────┐
      │               │                  │              │               │             │
 ┌────┴─────┐ PB NB ┌─┴────────────┐ YB ┌┴───────────┐ ab ┌┴──────────┐ lo ┌┴──────────┐cap┌┴──────────┐ wt ┌────────────┐
 │por_bmref ├──────►│ por_vstack   ├───►│ por_vdet   ├───►│por_schmitt├─┬─►│ por_timer ├──►│por_schmitt├───►│ por_outbuf ├─► RST
 │reference │       │ stack, trim, │◄───┤ restore,   │◄───┤ decide    │ │  │ 2 pF MIM  │   │ wait      │    │            ├─► DET
 │+ start-up├──────►│ comparator   │TB,HB│ gating     │ lo └───────────┘ │  └───────────┘   └───────────┘    └─────▲──────┘
 └──────────┘ REFOK └──────▲───────┘    └──▲─────▲───┘                  └─────────────────────────────────────────┘ lo
                         REARM          TRIM[3:0] REARM
```

| block | contents |
|---|---|
| por_bmref | subthreshold beta multiplier of lvt devices (K = 8, 20 res_high_po units), start-up kick, REFOK judged against a resistor current from VDD |
| por_vstack | the drawn core: two nfet_01v8 diodes (two W = 8 fingers each), a 28-unit res_high_po string (72 µm units) below them with five nfet segment switches, the stack copy with its cascode against two PB copies, the first restore stage, and MR, which turns the copy off under REARM |
| por_vdet | bit and hysteresis inverters for the switches, second restore stage, REARM and REFOK gating of `ab` |
| por_schmitt | 6-transistor inverting Schmitt trigger, used for the decision and for the timer |
| por_timer | 2 pF cap_mim_m3_1 charged by a PB copy (three lvt pfets in series) while `lo` = 0, lvt discharge, re-arm pfets and a latch that drain it in a dip down to 0 V |
| por_outbuf | RST from `wt`, DET from `lo` |

The leaf cells are xschem schematics in `xschem/`; the top level `spice/andonreset.spice` is
hand-written SPICE. `por_vstack` is drawn by the Magic script `layout/por_vstack.tcl` (97.5 × 92.6 µm,
9028 µm²): the stack and its copy common-centroid in one row of W = 8 fingers, the PB copies in two
common-centroid rows, the string as equal units in one orientation, each row with a dummy at both ends.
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

Figures from the CI run of this tree (`.ci/run`: `signoff run` on `signoff/andonreset.toml` and
`signoff/por_vstack.toml`), ngspice with the sky130A models. `por_vstack` is simulated from its
extracted layout (Magic, capacitance only); the other five leaves from their schematics, with junction
areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low). The margin is the distance from the worst
figure to the nearer limit.

| figure | limit | tt | worst, where | margin |
|---|---|---|---|---|
| rising threshold, trimmed at 27 C, at 0, 27 and 70 C (V) | 1.35 to 1.60 | 1.466 (27 C) | 1.426, ff_hot 70 C | 76 mV |
| the same under mismatch, 20 samples each searched, tt (V) | 1.35 to 1.60 | 1.421 to 1.510 | 1.421, sample 4, 70 C | 71 mV |
| trim step (mV) | ≤ 30 | 25.7 | 28.7, ff_hot | 1.3 mV |
| lowest code, mean + 3σ of 30 samples (V) | ≤ 1.475 | 1.329 | 1.379, ss_cold | 96 mV |
| highest code, mean − 3σ of 30 samples (V) | ≥ 1.475 | 1.610 | 1.599, ff_hot | 124 mV |
| hysteresis (mV) | 60 to 200 | 119.6 | 112.5, ss_cold | 52 mV |
| RST hold from VDD = 0.9 V, 1 µs, 1 ms and 10 ms ramps (%) | ≥ 90 | 99.0 (1 µs) | 98.9, ss_cold 1 µs | 8.9 % |
| RST edges on power-up | 1 | 1 | 1 everywhere | |
| release delay after the crossing, 1 µs / 1 ms / 10 ms (µs) | 20 to 200 | 134 / 124 / 75 | 172.8, ss_cold 1 µs; least 48.5, ff_hot 10 ms | 27 µs |
| the same, 20 mismatch samples (µs) | 20 to 200 | | 42.8 to 51.7 ff_hot 10 ms; 161.3 to 180.6 ss_cold 1 µs | 19 µs |
| dips re-asserted, RST edges with the dips | 2, 5 | 2, 5 | 2, 5 everywhere | |
| release after the 1.0 V and 0.5 V dips (µs) | 20 to 200 | | 97.1 to 166.2, worst ss_cold | 34 µs |
| quiescent current at 1.8 V, 27 C (µA) | ≤ 1.0 | 0.571 | | 0.43 µA |
| quiescent current at ff_hot, stretch (µA) | ≤ 2.0 | | 0.938 | 1.06 µA |
| reference start-up after VDD = 1.2 V (µs) | ≤ 20 | 9.6 (1 µs ramp) | 10.6, ss_cold 1 µs | 9.4 µs |
| function on a 1 ms ramp (1 = yes) | 1 | 1 | 1 everywhere | |
| DET early releases on power-up, dips and deepdip (project) | 0 | 0 | 0 everywhere | |
| dips to 0, 0.25 and 0.75 V: re-asserts, edges, release (project) | 2, 5, 20 to 200 µs | | 2, 5; 97.0 to 172.7 µs | 27 µs |
| REARM 10 µs against 100 µs, and k, k + 1, k, 0, k + 1 read in turn (project) | same code; 1 | 0; 1 | 0; 1 everywhere | |
| power-up at ff_hot with 1.62 V and ss_cold with 1.98 V (project, µs) | 20 to 200 | | 40.2 (ff_hot, 10 ms) to 176.9 (ss_cold, 1 ms) | 20 µs |
| dips at the same supply crossings (project, µs) | 20 to 200 | | 86.6 (ff_hot) to 184.2 (ss_cold) | 16 µs |
| 0.5 V dip recovering over 10 ms (project, µs) | 20 to 200 | | 36.1, ff_hot | 16 µs |
| the same at ff_hot with 1.62 V (project, µs) | 20 to 200 | | 18.9: missed, in `signoff/pending` | −1.1 µs |
| core alone: largest step of the stack's trip voltage (mV) | ≤ 30 | 25.5 | 26.9, ff_hot | 3.1 mV |
| core: DRC errors, LVS | 0, match | 0, 50 devices and 11 ports match | | |

The stretch window of 1.45 to 1.55 V is missed at 70 C (1.426 V at ff_hot), because the trimmed
threshold still falls about 0.9 mV/K. The release delay's design target of 40 to 180 µs is missed by
up to 7 µs at the slow edges hot and the fast edge cold, and a 0.5 V dip that recovers over 10 ms to
1.62 V at ff_hot releases 18.9 µs after the crossing, because the comparator still decides about 8 mV
above its held-supply decision on a 1 ms ramp (`doc/design-notes.md`). Rows of the specification that
have no bench yet (the model's agreement, the trim controller's bench and flow) and the parts not
built yet are listed in `signoff/pending`, which CI prints. The planted faults (a doubled TRIM2 segment,
the start-up kick on the wrong mirror gate, a string unit left out of the layout) are each caught.
The corner crossings, run outside CI with `make crossings`, are recorded in `doc/crossings.md`.

## Use

    make sim     # the whole macro at tt: 1 ms power-up, then the dips to 1.0 V and 0.5 V
    make test    # the Python tests, then signoff run on every configuration in signoff/
    make crossings   # each block's shortest bench at the corner crossings, outside CI: doc/crossings.md

`make netlist` writes the leaf netlists from the schematics into `build/xschem`, and `make layout` draws
`por_vstack` from its script into `build/layout`; `make sim` and `make test` make both first. Block benches in
`benches/blocks` run outside sign-off with `tools/block.sh DECK CORNER [TEMP] [name=value ...]`.

## Tools

| tool | used for |
|---|---|
| ngspice 45, with libngspice | every simulation; the trim search drives libngspice from Python |
| xschem 3.4 | the leaf schematics and their netlists |
| sky130A PDK under `$PDK_ROOT` | device models and xschem symbols |
| Python 3 with numpy, scipy and pytest | the trim search, the waveform measurements and their tests; `.ci/run` installs them into a virtual environment under `build/` |
| Magic 8.3 and Netgen | the layout of `por_vstack` from its script; DRC, extraction and LVS through signoff |
| KLayout (Python module, `$PYTHON_EXE`) | the picture of the layout |
| GNU make | the commands above |
| signoff | the project's sign-off: it runs every bench at every corner and holds each figure to the specification |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows or parts stand in
`signoff/pending` the verdict is SIGNOFF OPEN.
