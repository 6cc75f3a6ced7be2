Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases arrived later. The tables below keep each finding that held for the plan, the fix that went into the design, and the test or run that now covers it. A finding marked open is still listed in ``signoff/pending``.

Findings R1 to R10
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The spacing sigma budget counted one buffer and one stage for each output, which gives 2.0 to 2.2 degrees against 1.5.
     - serious
     - Budget set per spacing (0.92 degrees true sigma, 0.60 ring and 0.65 buffers). Loads are 2.85 um wide and ring pull-downs 10/0.3.
     - ``spacing_sigma`` (30 samples, open at 1.75 degrees) and the signed-worst unit tests in ``tests/test_measure.py``
   * - R2
     - Adler's equation fed with raw currents overstates the rail-injected lock range by 2.6 times or more.
     - serious
     - The model must weight the injection by the third-to-first harmonic ratio of the impulse sensitivity. The model is not built yet.
     - open: the model bench, ``model_agreement_pct``
   * - R3
     - The feed's drain capacitance on the rail shunts most of the injected current at L = 1 um.
     - serious
     - The feed is 40/0.5 (about 25 fF of drain) and the injection MIM is 0.6 pF. The divide bench prints the rail ripple.
     - ``lock_range`` (9.2% at tt) and ``divide.rail_ripple_mv``
   * - R4
     - A class-A transconductor biased for the most current injects about 0.7 of the ring current and rectifies.
     - serious
     - The transconductor is sized for the lock range (6/0.15 at about 0.5 mA). Power is taken with the input on.
     - ``power`` (input on) and ``lock_range``
   * - R5
     - Only ibias charges pgate at power-up, and a large feed gate misses the 400 ns start window.
     - serious
     - The feed is 40/0.5 with no added filter capacitor. The start-up bench prints pgate's settling time.
     - ``startup`` at codes 0 and 15 at every corner
   * - R6
     - NMOS-only ladder switches lose their gate drive at ff hot, and an on-resistance equal to a unit segment makes the 7 to 8 step 2.6 times the mean.
     - serious
     - Complementary switches with pfet_01v8_lvt halves, widths chosen so that every switch stays under a fifth of its own segment.
     - ``dac_switch`` (own row, every corner) and the largest step printed by the lock bench
   * - R7
     - A symmetric ring with no noise sits at its balance point and toggles in phase at the input frequency.
     - serious
     - Every transient bench puts seeded ``trrandom`` noise, sized from the load's ``.noise`` density, on each ring node. The measurement fails plainly on an in-phase record or under 20 free cycles.
     - ``test_in_phase`` and ``test_few_free_cycles``, and ``divide_tt``
   * - R8
     - At ss cold the code-15 rail leaves too little voltage across the feed.
     - moderate
     - The diode and feed are pfet_01v8_lvt. The lock bench prints the feed's V_SD at code 15, which is 0.18 V at ss cold in the first cut.
     - ``lock_5100`` at ss cold (open) and ``lock.feed_vsd_code15_v``
   * - R9
     - The CPU budget left out the lock search, the model's code sweep and the planted faults.
     - moderate
     - The lock bench sweeps the 16 codes free-running in one ngspice session and stops at the first code that locks. Bench times are kept in ``doc/bench_times.md``.
     - the CI time of each landing
   * - R10
     - A stretch row listed one corner without a reason.
     - not a fault
     - None needed. The locked file carries a reason for the reader.
     - none

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The model counts the whole MIM current as injection, but only the part through the three loads reaches the ring, so its lock range reads about 2.7 times high.
     - serious
     - The model's injection current must be the 4.725 GHz current that the transconductor adds through the three load resistors, taken from the block run. The model is not built yet.
     - open: the model bench, ``model_agreement_pct``
   * - S2
     - A pfet_01v8_lvt diode leaves the NMOS ladder switches with too little gate drive at ff hot, and code 0 moves up.
     - serious
     - The switches were complementary from the first cut. The first widths failed the fifth-of-a-segment rule (1.08 at tt), and the wider ones hold it at every corner.
     - ``dac_switch`` (own row, every corner)
