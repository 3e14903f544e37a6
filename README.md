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
 ┌────┴─────┐ PB NB ┌─┴─────────────┐ ab ┌┴───────────┐ lo ┌┴──────────┐cap┌┴──────────┐ wt ┌┴───────────┐
 │por_bmref ├──────►│ por_vdet      ├───►│por_schmitt ├─┬─►│ por_timer ├──►│por_schmitt├───►│ por_outbuf ├─► RST
 │reference │ REFOK │ stack, trim   │    │ decide     │ │  │ 2 pF MIM  │   │ wait      │    │            ├─► DET
 │+ start-up├──────►│ + comparator  │◄───┤            │ │  └───────────┘   └───────────┘    └──────▲─────┘
 └──────────┘       └──▲──────▲─────┘ lo └────────────┘ └──────────────────────────────────────────┘ lo
                  TRIM[3:0]  REARM
```

| block | contents |
|---|---|
| por_bmref | subthreshold beta multiplier of lvt devices (K = 8, 20 res_high_po units), start-up kick, REFOK judged against a resistor current from VDD |
| por_vdet | two nfet_01v8 diodes, a 30-unit res_high_po string below them with nfet segment switches, comparator against two PB copies, full-swing restore, REARM and REFOK gating |
| por_schmitt | 6-transistor inverting Schmitt trigger, used for the decision and for the timer |
| por_timer | 2 pF cap_mim_m3_1 charged by a 16 nA PB copy while `lo` = 0, lvt discharge, re-arm pfets and a latch that drain it in a dip down to 0 V |
| por_outbuf | RST from `wt`, DET from `lo` |

The leaf cells are xschem schematics in `xschem/`; the top level `spice/andonreset.spice` is
hand-written SPICE. Design failures met on the way are in `docs/design-notes.md`, and the review of the
plan is in `doc/design_review.rst` with its status in `docs/review.md`.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | the supervised 1.8 V domain, which also powers the macro |
| TRIM3..TRIM0 | in | static trim code from fuses; 0 gives the lowest threshold, 15 the highest |
| REARM | in | active high, test only: forces the detector to "below" for the production trim; tie low |
| DET | out | detector state, high while VDD is above the threshold; read by the trim controller |
| RST | out | active-high reset, push-pull, drives 1 pF |

## Results

Figures from `signoff run signoff/andonreset.toml`, schematic netlists of all five blocks (junction
areas and estimated wire loads), ngspice with the sky130A models. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low). Nothing has
been drawn or extracted yet, so no figure below comes from a layout.

| figure | limit | tt | range over the corners | source |
|---|---|---|---|---|
| rising threshold, trimmed at 27 C, at 0, 27 and 70 C (V) | 1.35 to 1.60 | 1.462 | 1.424 (ss_cold, 70 C) to 1.491 | schematic |
| trim step (mV) | ≤ 30 | 22.8 | 20.8 to 24.8 (ff_hot) | schematic |
| lowest code, mean + 3σ of 30 samples (V) | ≤ 1.475 | 1.355 | up to 1.416 (ss_cold) | schematic |
| highest code, mean − 3σ of 30 samples (V) | ≥ 1.475 | 1.576 | down to 1.544 (ff_hot) | schematic |
| hysteresis (mV) | 60 to 200 | 100.7 | 96.3 (ss_cold) to 109.5 | schematic |
| RST hold from VDD = 0.9 V, 1 µs, 1 ms and 10 ms ramps (%) | ≥ 90 | 100 | down to 98.8 (ss_cold, 1 µs) | schematic |
| RST edges on power-up | 1 | 1 | 1 | schematic |
| release delay after the crossing (µs) | 20 to 200 | 103.2 | 29.4 (ff_hot, 10 ms) to 166.1 (ss_cold, 1 µs) | schematic |
| dips re-asserted, RST edges with the dips | 2, 5 | 2, 5 | 2, 5 | schematic |
| release after the 1.0 V and 0.5 V dips (µs) | 20 to 200 | 111.5, 111.5 | 73.6 (ff_hot) to 160.2 (ss_cold) | schematic |
| quiescent current at 1.8 V, 27 C (µA) | ≤ 1.0 | 0.510 | 0.778 at ff_hot (stretch limit 2.0) | schematic |
| reference start-up after VDD = 1.2 V (µs) | ≤ 20 | 4.7 (1 µs ramp) | up to 5.0 (ss_cold, 1 µs) | schematic |
| function on a 1 ms ramp (1 = yes) | 1 | 1 | 1 | schematic |
| DET releases below V_fall − 20 mV (project row) | 0 | 0 | 0 | schematic |
| dips to 0, 0.25 and 0.75 V: re-asserts, edges (project rows) | 2, 5 | 2, 5 | 2, 5; release 74 to 166 µs | schematic |

The tt column is the run at tt 27 C with a 1 ms ramp where the row has a ramp. The tighter threshold
window of 1.45 to 1.55 V, a stretch row, is missed at 70 C (1.424 V at ss_cold), since the trimmed
threshold still falls about 0.9 mV/K. Rows of the specification that have no bench yet (the model's
agreement, the trim controller's bench and flow) and the parts not built yet are listed in
`signoff/pending`, which CI prints.

## Use

    make sim     # the whole macro at tt: 1 ms power-up, then the dips to 1.0 V and 0.5 V
    make test    # the Python tests, then signoff run on every configuration in signoff/
    make crossings   # each block's shortest bench at the corner crossings, outside CI: doc/crossings.md

`make netlist` writes the leaf netlists from the schematics into `build/xschem`. Block benches in
`benches/blocks` run outside sign-off with `tools/block.sh DECK CORNER [TEMP] [name=value ...]`.

## Tools

| tool | used for |
|---|---|
| ngspice 45, with libngspice | every simulation; the trim search drives libngspice from Python |
| xschem 3.4 | the leaf schematics and their netlists |
| sky130A PDK under `$PDK_ROOT` | device models and xschem symbols |
| Python 3.11 with numpy, scipy and pytest | the trim search, the waveform measurements and their tests |
| GNU make | the commands above |
| signoff | the project's sign-off: it runs every bench at every corner and holds each figure to the specification |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. While rows or parts stand in
`signoff/pending` the verdict is SIGNOFF OPEN.
