# andonreset datasheet

andonreset is a trimmed power-on reset and brown-out detector, delivered as a hard macro for the 1.8 V
domain of a battery-powered ECG patch in SKY130 (sky130A). It holds an active-high reset (RST) while
the supply is below a rising threshold and releases it once, 20 to 200 µs after the supply crosses
that threshold. The threshold is set by a stack of two diode-connected nfet_01v8 devices in series
with a 4-bit res_high_po trim string. The string carries a PTAT current from a beta-multiplier
reference, so the resistor term cancels the stack's negative drift to first order. Because the
decision compares levels and never a ramp rate, slow supply ramps and short dips are handled the same
way as fast ones. One trim at 27 C, made by the tester with the companion controller `por_trim_sar`,
places the threshold inside 1.35 to 1.60 V from 0 to 70 C.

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

The reference (`por_bmref`) sets a PTAT current of about 100 nA and reports REFOK once it runs. The
detector core (`por_vstack`) carries a mirrored copy of that current through the stack and the trim
string and compares the stack's current against the reference. Its decision is restored in
`por_vdet`, cleaned by a Schmitt trigger and handed to the timer, which charges a 2 pF MIM capacitor
from the reference while the supply stays above the threshold. A second Schmitt trigger ends the wait,
and `por_outbuf` drives RST and DET. When the supply falls below the falling threshold the timer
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

Rows of the specification:

<!-- results:locked -->
<!-- /results:locked -->

Stretch rows, which gate nothing:

<!-- results:stretch -->
<!-- /results:stretch -->

The project's own rows (supply crossings, mismatch, REARM, production trim with the controller):

<!-- results:project -->
<!-- /results:project -->

## Production trim

The tester ramps VDD once to 1.475 V, holds it through its source and clocks `por_trim_sar` at 1 MHz
from a tester reset. For each bit from the MSB the controller sets the bit, holds REARM high for 10
clock cycles, waits until 40 µs after REARM falls, and samples DET through two flip-flops. A 1 on DET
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

@TRIM@

## Yield estimate

@YIELD@

## Application notes

**Slow ramps and the held-supply threshold.** The rising threshold is quoted on a 1 ms ramp. On a
slower ramp the comparator's decision approaches its held-supply value, which lies a few millivolts
lower, so release on a 10 ms or 100 ms ramp comes that much earlier in voltage. The release delay
after the crossing then shortens by the difference divided by the slope, which is included in the
delay figures above.

**The REARM pin.** REARM is for the trim only. Held high it keeps RST asserted and the detector in
its "below" state, so a trial never inherits the decision of the trial before. In the application it
must be tied to VSS.

**Fuse ties.** The TRIM pins are read as VDD-level logic through the fuses. A blown fuse that ties a
pin to VDD through about 1 kΩ follows the ramping supply, as the benches model it. A pin left floating
is not allowed.

**Supply dips.** A dip to any level below the falling threshold for 60 µs re-arms both the Schmitt
state and the timer capacitor, even when the dip stops the reference (a 0.5 V dip). RST is asserted
throughout and releases 20 to 200 µs after the supply recovers past the rising threshold.

## Curves

@CURVES@

## Layout

The detector core `por_vstack` is drawn by a Magic script from the kit's device generators, with the
stack and its comparator copy common-centroid, the PB copies common-centroid in two rows and the trim
string as equal units in one orientation, each row with a dummy at both ends.

![por_vstack layout](por_vstack.png)
