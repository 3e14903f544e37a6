Design review
=============

The plan was reviewed before and during the first circuit work by reading the specification and the
plan only, and the first landing was reviewed again by running it as the production tester would, at
the corner crossings and on slow edges. Each finding held when it was made. The table gives the case
that fails, its severity, the change made, the test or run that covers it, and its status now. Unless
a status names another run, its figures come from the CI run of the landed tree, in which
``por_vstack`` is simulated from its extracted layout and the other leaves from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - At ss_cold the highest code trips near 1.7 V, so a threshold ramp that stops at the corner's
       1.62 V never crosses it and the reach and step rows read nothing or a clipped value.
     - high
     - Threshold benches ramp to 1.98 V at every corner; a code without a crossing fails the run.
     - trimstep, trimreach at ss_cold
     - Closed: all 16 codes cross at every corner; trim step 22.8 to 28.7 mV, worst ff_hot (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - DR2
     - On a 1 µs ramp at ss 0 C a pfet_01v8 pull-up gives about 0.1 µA at 0.9 V, far short of the
       1.6 µA that RST into 1 pF needs, so RST lags VDD and the hold falls under 90 %.
     - high
     - Every rising node on the path to RST, and ``lo``, is pulled up by pfet_01v8_lvt devices giving at
       least 3 µA at 0.9 V.
     - powerup, tramp = 1 µs, ss_cold
     - Closed: hold 98.87 % at ss_cold on the 1 µs ramp, one edge in every run (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - DR3
     - Timing the release from DET leaves the reference start-up out on a fast ramp, and after a dip it
       measures from the power-up crossing a millisecond earlier.
     - high
     - Each bench measures its own rising threshold on a 1 ms ramp and times the release from the
       first time VDD reaches it, on the ramp or after the dip's minimum.
     - measurement tests; powerup and dips
     - Closed: measurement tests pass; release 48.5 to 172.8 µs on power-up and 97 to 166 µs after the dips (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - DR4
     - In a 0.5 V dip the reference stops, the ``lo``-gated discharge has only 0.5 V of gate drive, and
       the pfet into the falling supply leaves ``cap`` above the timer threshold, so the macro returns
       released.
     - high
     - A re-arm path that works at 0.5 V: the re-arm pfet's current drives the gate of an lvt nfet that
       drains ``cap``.
     - dips at every corner (cap_0v5_v, lo_0v5_v)
     - Closed for ``cap`` and for ``lo`` at the three corners: lo_0v5_v about 0.50 V, cap under 10 µV (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves). ``lo`` still reads low at the end of the 0.5 V dip at three crossings (``doc/crossings.md``); RST is right there.
   * - DR5
     - A reference running at part of its current lets the stack read "above" far below the
       threshold, so RST releases early and the 1.0 V dip can be missed.
     - high
     - REFOK gates the decision until the reference current is near its settled value; the detector
       reads "below" whenever REFOK = 0.
     - powerup det_early (project row), dips
     - Closed: det_early = 0 on power-up, dips and deepdip at every corner (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - DR6
     - With the trim string above the stack, the switches at taps near 1.0 to 1.2 V have almost no
       overdrive at ss_cold, so low codes stick and the hysteresis shrinks.
     - high
     - The string is placed below the stack with nfet switches gated from VDD, every tap under 0.5 V.
     - trimstep at ss_cold and ff_hot; trim (hyst_mv) at ss_cold
     - Closed: every step positive, largest 28.7 mV at ff_hot; hysteresis 112 to 130 mV (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - DR7
     - Above the trip the stack carries the string current of VDD minus V_fall as well, so the
       detector's budget of 260 nA was low by half.
     - medium
     - Detector budget of about 450 nA at tt; the comparator copy is not scaled down to save it.
     - powerup iq_ua and each block's share
     - Closed: 0.571 µA at tt (stack 0.472), 0.938 µA at ff_hot (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - DR8
     - A 10 ms power-up run stopped before the ramp ended, so edges after the release went uncounted
       and the current window held the decoupling capacitor's charge.
     - medium
     - Runs last to 1.3 ms past the ramp and at least 1 ms past the release; the current window
       starts 500 µs after both.
     - powerup at 10 ms against 1 ms
     - Closed: the run ends 1 ms past the release on every ramp (the bench refuses a shorter run).
   * - R2-1
     - A supply cut to 0 V for 60 µs leaves ``cap`` charged when only the 0.5 V dip was tested, since no
       device of the plan conducts without a supply, and the macro returns with RST low.
     - high
     - The re-arm pfet, biased from ``cap`` itself, charges the gate of the draining nfet, so the
       discharge needs no supply; dips to 0, 0.25 and 0.75 V are benched at every corner.
     - deepdip (project rows dip_deep_*)
     - Closed: two re-asserts and five edges at 0, 0.25 and 0.75 V, release 97 to 173 µs (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - R3-1
     - With VDD held at 1.475 V, a 10 µs REARM left the comparator node in its last state: at tt code 8 read "above" after a trial that read "above", so the tester's search picked 8 where a 100 µs REARM picked 7.
     - high
     - REARM also drives MR, which turns the stack copy off, so ``out`` is pulled to "below"; MR sits below its source in use and adds no leakage to ``out``. The search of every bench runs the tester's sequence on one loaded deck.
     - trim: rows rearm_code and rearm_sequence at every corner
     - Closed: the same code with 10 µs and 100 µs REARM, and k, k + 1, k, 0, k + 1 read above, below, above, above, below at tt, ss_cold and ff_hot (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - R3-2
     - The release delay sat on its limits: 20.0 µs at ff, 70 C, 1.62 V on a 10 ms ramp; 16.8 µs after a 0.5 V dip recovering over 10 ms at ff_hot; 180 µs at ss, 0 C, 1.98 V on a 1 µs ramp.
     - high
     - Cascode on the stack copy; the timer's charge copy three lvt devices in series at ten times the area, which also narrows its spread over corners; the delay centred between the slow edges hot and the fast edge cold.
     - powerup and dips project rows at the supply crossings, slow recovery rows, 20-sample mismatch rows on the delay
     - Partly closed: 40.2 µs (ff_hot, 1.62 V, 10 ms), 36.1 µs (ff_hot, slow recovery), 186.8 µs (ss_cold, 1.98 V, 1 µs, recorded in ``doc/design-notes.md``), mismatch 42.8 to 180.6 µs. The slow recovery to 1.62 V at ff_hot gives 18.9 µs, under the 20 µs limit, and stands in ``signoff/pending``; the 40 to 180 µs target is missed by up to 7 µs at both ends.
   * - R3-3
     - Every trial of the benches' search ramped VDD from 0 with REARM held, so REARM never acted on a powered macro and fail-safe 2 had no test.
     - high
     - As R3-1: one ramp to 1.475 V, TRIM changed through the ties between trials, REARM 10 µs, DET read 40 µs later, no supply cycle.
     - trim, powerup, dips, deepdip (every search); tests of the trial schedule
     - Closed: every command bench searches this way (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - R3-4
     - The start-up bench loaded PB with 48 µm² of gate against about 133 µm² in the macro, and NB with nothing; a reference that never started printed no figure.
     - medium
     - The bench instantiates the whole macro and measures one added unit copy; a reference that never starts prints late_us as the length of the run.
     - startup at every corner and ramp; fault_startup_node
     - Closed: late_us 10.6 µs at ss_cold on the 1 µs ramp (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves); the planted start-up fault prints 10200 µs and is caught.
   * - R3-5
     - det_early was measured on power-up only, while REFOK stays latched through a dip and the reference restarts after it.
     - medium
     - dips and deepdip print det_early too.
     - project rows det_early_dips and det_early_deep
     - Closed: 0 at every corner and depth (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - R3-6
     - ``.ci/run`` installed into the system Python, which a distribution that marks its interpreter externally managed refuses.
     - medium
     - A virtual environment under ``build/``, with python3-venv from apt where it is missing, used by every Python step and command bench.
     - ``.ci/run`` with an empty HOME and the distribution's python3 first on PATH
     - Closed: passed that way on a clean clone in 15 min 30 s.
   * - R3-7
     - At ss_cold ``lo`` read 0.08 V at the end of the 0.5 V dip, so DET showed "above" in the dip; only ``cap`` re-armed.
     - medium
     - The NOR's pull-down on ``outr`` is an lvt device, W = 1, L = 1, which pulls ``ab`` down at 0.5 V.
     - dips at every corner (lo_0v5_v); ``make crossings``
     - Closed at the three corners (lo_0v5_v 0.50 V); open at three crossings and in a 0.25 V dip, where RST stays right through ``cap`` (``doc/crossings.md``, deepdip).
   * - R3-8
     - A first split put the cell boundary on ``out``, the comparator's high-impedance node: 5 fF there moves the 1 ms threshold by 0.6 mV.
     - high
     - por_vstack holds the PB copies, the cascode and the first restore stage; the cut is at ``YB``.
     - extraction of por_vstack; every bench on the extracted core
     - Closed: ``out`` is inside the drawn cell; por_vstack signs off with DRC, LVS and its step row.
   * - R3-9
     - The lag was first put down to displacement current; the runs showed a comparator that integrates nA on ``out``, and the 30 ms "dc" reference was itself 1.8 mV high.
     - medium
     - The held-supply decision is the reference; the lag was attacked through capacitance and swing on ``out``.
     - lag bench runs recorded in ``doc/design-notes.md``
     - Open: V_rise,1ms − V_rise,10ms is 6.1 mV at tt after five recorded attempts, against the 2 mV asked.
   * - R3-10
     - Doubling TRIM2 in schematic and layout alike would move no model figure if the model took one unit's resistance.
     - medium
     - fault_trim_segment patches the schematic and the layout script and remakes both; the model is to take every segment's resistance.
     - fault_trim_segment (fails trim_step)
     - Closed: the circuit fault is caught by trim_step (CI run, extracted core, schematic leaves). The model takes every segment's resistance from its block simulation: with the fault, R_TRIM2 reads 580.7 kΩ against 290.4 kΩ and the model's step from code 3 to 4 is 113.0 mV against 22.7 mV (recorded model runs at tt on the schematics, ``tests/test_model.py``).
   * - R3-11
     - A trim controller reset from RST would restart at every REARM, which asserts RST.
     - medium
     - The controller takes its reset from the tester.
     - sarbench (reset at power-up and in the middle of a search), sartrim (the controller on the macro)
     - Closed: ``por_trim_sar`` has its own asynchronous ``rst_n`` from the tester and no RST input; sarbench finds no unknown bit after either reset, and sartrim picks the search's code at tt, ss_cold and ff_hot (``signoff sim``, extracted core).
   * - R3-12
     - A held-supply search that loaded a fresh deck per trial would draw a new mismatch sample per trial.
     - medium
     - One loaded deck for all trials of a sample; the same seed gives the same draw in the sample's later decks.
     - vrise_trimmed_mc (20 samples at 0, 27 and 70 C)
     - Closed: every sample between 1.421 and 1.510 V (CI run of the landed tree (``.ci/run``), extracted core, schematic leaves).
   * - R4-1
     - A decision taken while the reference starts is kept by the hysteresis: trimmed, a supply ramped in 10 µs or 30 µs to 15 mV under V_rise, or to 20 mV over V_fall, and held releases RST about 100 µs later with DET high (tt, ss_cold, ff_hot); a 0.5 V dip recovering to 15 mV under V_rise does at ss_cold; DET pulses high near 0.9 V in 3 of 30 samples at ff_hot on 1 ms ramps and once on a 100 µs ramp.
     - high
     - por_settle holds the comparator in "below" through the REARM force (MR, and the ``ab`` force) from power-up until a 100 fF capacitor, charged by a 1/8-unit PB copy once REFOK = 1 and VDD is up, crosses a Schmitt trigger; it is drained while REFOK = 0, by ``lo`` = 1 after a release, and by a re-arm pfet into a falling VDD down to 0 V. The force is stretched past REARM by 5 to 12 µs so that PB has settled when it lifts.
     - stall (rows stall_hold, stall_det, stall_dip_hold, stall_dip_det); det_early_ramps (10, 100 and 300 µs ramps); det_early_mc (20 samples, ff_hot); all at every corner
     - Closed: RST at least 99.45 % of VDD and no DET edge in every stall run, 99.4 % after the dip; det_early 0 on every ramp and sample (CI run of commit c90efe0, ``signoff run signoff/andonreset.toml``, extracted core, schematic leaves). Open at the edges: after a 0 V or 0.25 V dip the hold lasts 11.5 to 13.8 µs with the reference 4 to 8 % high, and a dip that stays between 0.55 to 0.9 V and V_fall gets no hold (``doc/design-notes.md``).
   * - R4-2
     - At fs REFOK follows VDD from 0 V, which switches the kick off: 3 of 10 samples at fs start on leakage and release RST 420 to 470 µs after a 1 ms ramp, and at fs with low resistors 10 of 30 samples have no crossing up to 1.98 V.
     - high
     - Cause: at fs an off pfet out-conducts an on nfet below about 0.4 V, so REFOK's inverters sat at VDD, and the kick's sense node was released only by the REFOK-gated judge. REFOK's output stage is a long regular-Vt pull-up and a wide lvt pull-down, its re-arm pfets L = 8; the kick senses M1 on the NB side against a mirrored off-pfet leakage, whatever REFOK reads.
     - skew configuration: ref_startup and the power-up rows at sf_rchigh and fs_rclow, with 10 samples at fs_rclow; tb_bmref at seven corners from 1 µs to 10 ms
     - Closed: REFOK low until the loop runs at every corner, ramp and sample run; start-up at most 11.04 µs, releases 74.8 to 106.0 µs after a 1 ms ramp in every fs sample (CI run of commit c90efe0, ``signoff run signoff/andonreset_skew.toml``). Before: 4 of 10 fs_rclow samples released 394 to 438 µs after the ramp, start-up 1200 µs.
   * - R4-3
     - The untrimmed threshold moves 190 mV between the skew corners, and trim_reach_up reads 1.4678 V at sf with high resistors (30 samples).
     - high
     - A budget at code 8 put −59/+59 mV in the stack's V_GS (the kit's nfet corner), −14/+10 mV in the PB copies' ratio, −14/+14 mV in the reference and −15/+21 mV in the resistor corner through the stack. The PB copies are drawn as the reference's diode (one W = 4 finger a half), which takes their term under 1 mV, and the codes are re-centred (80 µm units, 11 base units). A skew current in por_bmref, (|V_GS,p| − V_GS,n − V_GS,n,lvt)/R_x with a quarter of it mirrored into the PB diode, raises the trip current by 19 % at sf_rchigh and 6 % at fs_rclow against 12 % at tt.
     - skew configuration: trim_reach_down, trim_reach_up (30 samples), vrise_untrimmed, vrise_trimmed at 0, 27 and 70 C
     - Closed: the untrimmed threshold reads 1.4856 V at sf_rchigh and 1.526 V at fs_rclow (−8 and +32 mV from tt; −83 and +88 mV after the first step); reach holds at all five corners (worst up 1.5850 V at ss_cold, worst down 1.4146 V at ss_cold), CI run of commit c90efe0.
   * - R4-4
     - The timer capacitor, one cap_mim_m3_1 of 31.5 × 31.5 µm, is larger than the kit's generator draws (30 µm), so a layout would come out 9 % short.
     - medium
     - The timer capacitor is seven equal 10.5 × 10.5 µm units (1.6 pF); the settle and stretch capacitors are single units of 7 and 5 µm.
     - every delay row
     - Closed: release 27.6 to 184.5 µs over the power-up, dip and mismatch rows of the passives and delay configurations; the slow recovery at ss_rclow is R4-6.
   * - R4-5
     - The longest delay, ss_cold at 1.98 V on a 1 µs ramp, has no row and reaches 198.8 µs in 20 samples.
     - medium
     - To come with the centred delay.
     - (to come) powerup at ss_cold, 1.98 V, 1 µs, nominal and 20 samples
     - Open. With the settle hold and the retuned timer, before the skew current, the case gave 168.4 µs nominal and 155.9 to 180.7 µs over 20 samples (``signoff sim``, extracted core); no row holds it yet.
   * - R4-6
     - The slow-edge lag is still open: a 0.5 V dip recovering over 10 ms to 1.62 V at ff_hot released 18.6 µs after the crossing.
     - medium
     - To come with the low-lag front-end.
     - dip_delay_0v5_slow_lowv; a row that prints V_rise,1ms − V_rise,10ms (to come)
     - Open. dip_delay_0v5_slow_lowv is met, but the comparator's lag is as before: dip_delay_0v5_slow at ss_rclow (passives configuration) reads 15.0 µs with the R·C timer and is pending.
   * - R4-7
     - The planted faults took 732 s of a 24-minute CI run; fault_startup_node re-ran nine start-up combinations with 10 ms ramps.
     - medium
     - fault_startup_node fails row ref_startup_fast (1 µs ramp, ss_cold) alone.
     - ``.ci/run`` on a clean clone
     - Closed: the three faults take 104 s, and ``.ci/run`` on a clean clone took 25 min 35 s on 8 cores (``nproc`` = 8) with all four configurations (CI run of commit c90efe0).
   * - R4-8
     - por_vstack cannot serve the 3.3 V domain: its PB copies and restore stage share the stack's supply.
     - medium
     - A separate core for the second channel, as the plan's second-domain section gives.
     - the second domain's device-voltage row (to come)
     - Open: to come with the second domain.
   * - R4-9
     - Three nfet_g5v0d10v5 diodes cannot hold the 3.3 V channel's 2.70 to 2.90 V: at 100 nA, tt, they alone take 2.86 V.
     - high
     - The plan's first cut takes two diodes, which leaves 0.59 to 0.86 V for the string.
     - the second domain's threshold and reach rows (to come)
     - Open: to come with the second domain.
   * - R4-10
     - The 3.3 V channel's copy source sits at 1.06 V (ss, 0 C, VDD 1.62 V), above what an nfet_01v8 cascode gated at VDD passes, so the channel could read "below" inside its own supply range.
     - high
     - As the plan's second-domain section gives for the copy's drain.
     - the second domain's corner rows (to come)
     - Open: to come with the second domain.
   * - R4-11
     - A current judge cannot give REFOK the precision of a few per cent that a supply held 15 mV under V_rise needs; the judge pair's mismatch is 5 to 10 % of the current.
     - high
     - REFOK stays a coarse judge; por_settle holds the comparator in "below" until a settle time after REFOK, re-armed in dips (R4-1).
     - stall rows (stall_hold, stall_det, stall_dip_hold, stall_dip_det); ref_startup_mc and the power-up rows on 10 samples at fs_rclow; det_early_mc on 20 samples at ff_hot
     - Closed: every stall row met at every corner, RST at least 99.4 % of VDD; start-up at most 11.04 µs and one release in every fs_rclow sample; det_early 0 in every sample (CI run of commit c90efe0).
   * - R4-12
     - Two of the 3.3 V channel's planned rows could not fail for the fault they guard: a release-order row that measures two drivers' skew, and a back-power row that reads a negative pin current as a pass.
     - medium
     - Containment rows and a bound on the pin current's magnitude, as the plan gives, with measurement tests that hold a stuck channel and a negative current.
     - the channel's sequencing and back-power rows and their tests (to come)
     - Open: to come with the second domain.
   * - R5-1
     - ss, 70 C, 1.98 V: release 311 to 333 µs; the NB share took two thirds of the charge.
     - high
     - Trip at a PB copy through the reference's resistor type: delay follows R·C.
     - delay configuration
     - Closed: 27.6 to 182.5 µs.
   * - R5-2
     - 1 µs return from 0 V at ss, 0 C, 1.98 V: RST 83.6 % of VDD at 0.9 V.
     - medium
     - A MIM couples the floor's q to VDD.
     - collapse bench
     - Closed: 96.7 %; 93.9 % after 2 µs at 0 V (signoff sim).
