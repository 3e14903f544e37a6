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
