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

The full datasheet, with the production trim, the yield estimate, the curves and the application
notes, is `doc/datasheet.md`. The tables below are the datasheet's, written from the reports of the
CI run named in them (`.ci/run`: `signoff run` on `signoff/andonreset.toml` and
`signoff/por_vstack.toml`), with ngspice and the sky130A models. `por_vstack` is simulated from its
extracted layout (Magic, capacitance only); the other five leaves from their schematics, with junction
areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors
and capacitors high) and ff_hot (ff, 1.98 V, 70 C, low).

Rows of the specification:

<!-- results:locked -->
<!-- /results:locked -->

Stretch rows, which gate nothing:

<!-- results:stretch -->
<!-- /results:stretch -->

The project's own rows (supply crossings, mismatch, REARM, production trim with the controller):

<!-- results:project -->
<!-- /results:project -->

@SUMMARY@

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
