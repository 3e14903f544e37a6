Design review
=============

The plan was reviewed twice before and during the first circuit work, each time by reading the
specification and the plan only. Each finding below held for the plan; the table gives the case that
fails, its severity, the change made, and the test or run that covers it. The status of each run is
kept in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_cold the highest code trips near 1.7 V, so a threshold ramp that stops at the corner's
       1.62 V never crosses it and the reach and step rows read nothing or a clipped value.
     - high
     - Threshold benches ramp to 1.98 V at every corner; a code without a crossing fails the run.
     - trimstep, trimreach at ss_cold
   * - DR2
     - On a 1 µs ramp at ss 0 C a pfet_01v8 pull-up gives about 0.1 µA at 0.9 V, far short of the
       1.6 µA that RST into 1 pF needs, so RST lags VDD and the hold falls under 90 %.
     - high
     - Every rising node on the path to RST, and ``lo``, is pulled up by pfet_01v8_lvt devices giving at
       least 3 µA at 0.9 V.
     - powerup, tramp = 1 µs, ss_cold
   * - DR3
     - Timing the release from DET leaves the reference start-up out on a fast ramp, and after a dip it
       measures from the power-up crossing a millisecond earlier.
     - high
     - Each bench measures its own rising threshold on a 1 ms ramp and times the release from the
       first time VDD reaches it, on the ramp or after the dip's minimum.
     - measurement tests; powerup and dips
   * - DR4
     - In a 0.5 V dip the reference stops, the ``lo``-gated discharge has only 0.5 V of gate drive, and
       the pfet into the falling supply leaves ``cap`` above the timer threshold, so the macro returns
       released.
     - high
     - A re-arm path that works at 0.5 V: the re-arm pfet's current drives the gate of an lvt nfet that
       drains ``cap``.
     - dips at every corner (cap_0v5_v, lo_0v5_v)
   * - DR5
     - A reference running at part of its current lets the stack read "above" far below the
       threshold, so RST releases early and the 1.0 V dip can be missed.
     - high
     - REFOK gates the decision until the reference current is near its settled value; the detector
       reads "below" whenever REFOK = 0.
     - powerup det_early (project row), dips
   * - DR6
     - With the trim string above the stack, the switches at taps near 1.0 to 1.2 V have almost no
       overdrive at ss_cold, so low codes stick and the hysteresis shrinks.
     - high
     - The string is placed below the stack with nfet switches gated from VDD, every tap under 0.5 V.
     - trimstep at ss_cold and ff_hot; trim (hyst_mv) at ss_cold
   * - DR7
     - Above the trip the stack carries the string current of VDD minus V_fall as well, so the
       detector's budget of 260 nA was low by half.
     - medium
     - Detector budget of about 450 nA at tt; the comparator copy is not scaled down to save it.
     - powerup iq_ua and each block's share
   * - DR8
     - A 10 ms power-up run stopped before the ramp ended, so edges after the release went uncounted
       and the current window held the decoupling capacitor's charge.
     - medium
     - Runs last to 1.3 ms past the ramp and at least 1 ms past the release; the current window
       starts 500 µs after both.
     - powerup at 10 ms against 1 ms
   * - R2-1
     - A supply cut to 0 V for 60 µs leaves ``cap`` charged when only the 0.5 V dip was tested, since no
       device of the plan conducts without a supply, and the macro returns with RST low.
     - high
     - The re-arm pfet, biased from ``cap`` itself, charges the gate of the draining nfet, so the
       discharge needs no supply; dips to 0, 0.25 and 0.75 V are benched at every corner.
     - deepdip (project rows dip_deep_*)
