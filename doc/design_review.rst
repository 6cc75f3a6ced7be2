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
     - ``spacing_sigma`` (30 samples) and the signed-worst unit tests in ``tests/test_measure.py``
   * - R2
     - Adler's equation fed with raw currents overstates the rail-injected lock range by 2.6 times or more.
     - serious
     - The model weights the injection by the third harmonic of the impulse sensitivity. Its first form took the ratio from the node's slope with the linear ring's Q and read 78% high, so the third harmonic is now measured by kicking the three nodes at six instants of a free-running run (``doc/design_notes.md``).
     - ``model_agreement_pct``, and ``tests/test_model.py`` on waveforms with known ratios
   * - R3
     - The feed's drain capacitance on the rail shunts most of the injected current at L = 1 um.
     - serious
     - The feed is about 0.5 um long and the injection MIM is 0.6 pF. The divide bench prints the rail ripple.
     - ``lock_range`` and ``divide.rail_ripple_mv``
   * - R4
     - A class-A transconductor biased for the most current injects about 0.7 of the ring current and rectifies.
     - serious
     - The transconductor is sized for the lock range, not for the most current. Power is taken with the input on.
     - ``power`` (input on) and ``lock_range``
   * - R5
     - Only ibias charges pgate at power-up, and a large feed gate misses the 400 ns start window.
     - serious
     - The feed is 0.5 um long with no added filter capacitor. The start-up bench prints pgate's settling time.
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
     - The diode and feed are pfet_01v8_lvt. The lock bench prints the feed's V_SD at code 15 on the mean rail and at the rail's peak with the input on.
     - ``lock_5100`` at ss cold, ``lock.feed_vsd_code15_v`` and ``lock.feed_vsd_code15_input_on_v``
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
     - The model's injection is the current that the rail's 4.725 GHz swing drives through the three loads, taken from a locked block run, never the MIM's current. It is counted with the nodes held, because the impulse runs keep the loads in place.
     - ``model_agreement_pct``
   * - S2
     - A pfet_01v8_lvt diode leaves the NMOS ladder switches with too little gate drive at ff hot, and code 0 moves up.
     - serious
     - The switches were complementary from the first cut. The first widths failed the fifth-of-a-segment rule (1.08 at tt), and the wider ones hold it at every corner.
     - ``dac_switch`` (own row, every corner)

Third review: the first landing and the amended tuning plan
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R11
     - The ff floor of the U-shaped tuning curve lay above the ss cold top, so nothing locked at ff and 5.1 GHz failed at ss.
     - serious
     - Pull-downs nfet_01v8_lvt 80/0.2 against 4.8 um loads, after 40/0.3 against 7.5 um loads met the CI corners but not the crossings. Code 0 sits near the floor and code 15 at the ss hot headroom. The ring's tuning is tabled from the extracted ring with its figure of merit M.
     - ``lock_4400``, ``lock_4725`` and ``lock_5100`` at every corner on the extracted core, ``lock.falling_codes`` (0 at every corner), ``sizing/tables/ring_tuning.txt``
   * - R12
     - The buffers set the spacing sigma (1.75 degrees at the outputs, 0.36 at the ring nodes).
     - serious
     - Buffer first stages 8/16 um with a 0.40 pF coupling and 90 kohm feedback. The divide bench prints ``ring_spacing_error_deg`` beside the outputs' figure.
     - ``spacing_sigma`` (30 samples), ``divide.ring_spacing_error_deg``
   * - R13
     - The fixture's own parameter defaults followed the sign-off header, so ``--at amplitude`` never reached the search benches.
     - moderate
     - The defaults are in ``benches/defaults.spice``, which the search decks include ahead of the header.
     - ``tests/test_decks.py``, and the lock range at half and full amplitude in ``doc/lock_range_amplitude.md``
   * - R14
     - The README's commands failed on a fresh machine for want of matplotlib and pytest.
     - moderate
     - The Makefile makes its own environment in ``build/venv``, and ``.ci/run`` calls ``make test``.
     - ``doc/fresh_clone.md``, and every CI run
   * - R15
     - At ss cold and code 15 the ripple's peak drives the feed into triode, where it takes the injection.
     - serious
     - The feed is 300/0.5 for a low V_Dsat, and the lock bench prints its V_SD at the ripple's peak. Code 15 still reaches 0.13 V there at ss cold, but since the ring was re-sized 5.1 GHz locks with code 9 at ss cold, whose mean rail leaves 0.42 V (``doc/design_notes.md``).
     - ``lock_5100`` at ss cold, ``lock.feed_vsd_code15_input_on_v``
   * - R16
     - A stronger ring lowers the rail's impedance, and the first cut's transconductor would give 4 to 7% of lock range.
     - serious
     - The transconductor is 24/0.15 at about 1.6 mA from a 1/30 replica, so it grows with the ring's current.
     - ``lock_range``, ``power`` and ``divide.rail_ripple_mv``
   * - R17
     - The loads' temperature coefficient makes ss hot the slowest point and ff cold the fastest, which no CI corner visits.
     - moderate
     - Both points are among the crossings, run once outside CI. The first run missed 5.1 GHz at ss hot and 4.4 GHz at ss with low passives cold, so the ring was re-sized to 80/0.2 against 4.8 um loads, and the run of 937e0ee met every row at all seven points.
     - ``make crossings``, recorded in ``doc/crossings.md``
   * - R18
     - The model would count the whole MIM current as injection.
     - serious
     - The model takes the 4.725 GHz swing of the rail through the three loads, as in S1.
     - ``model_agreement_pct``
   * - R19
     - The plan described a bisection on the code, which picks a wrong code on a U-shaped curve.
     - not a fault
     - The lock bench runs all 16 codes free-running in one session and tries the nearest codes in turn.
     - the lock rows, and ``tests/test_search.py``

Fourth review: holding the lock on every die
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - Mismatch spreads the free-running 3 f0 at code 7 by 2.2% (4.45 to 4.95 GHz on the CI draw), and one sample of another draw slipped cycles at code 7.
     - serious
     - The diode carries about 174 uA in nine fingers, fed by a long-channel copy of the pin current, so its threshold mismatch falls by three while the code currents stay as they were. The ring loads are 5.73 um wide.
     - ``free_spread`` (own row, 1% at most), ``spacing_sigma``, and the second draw in ``doc/mismatch_draws.md``
   * - R21
     - G3 from six kicks is noise-limited and read 0.80 mrad/fC at tt and 85 C, so the model gave 2.5% where the transistors give 10.9%.
     - serious
     - Twelve instants over a third of a period, both charge signs differenced, linearity at 5 and 2.5 fC (the 2.5 fC check at every third instant, both charges read at those four), edges read at the unkicked run's level and after two settling edges, and the slope-based G3 printed beside it. The 85 C fault came from the kick's own spike moving the edge threshold.
     - ``model_agreement_pct``, ``tests/test_model.py`` (known third harmonic with noise and folded harmonics), and the five-point table in ``doc/model_temperature.md``
   * - R22
     - Kicks at twelve instants over a whole period would read G3 about 21% low through folded harmonics.
     - serious
     - The instants span one third of a period (bias 0.977 on a slope with corners).
     - as R21
   * - R24
     - The middle of the locking run is not safe over temperature, because warming lowers a code's top edge more than its bottom edge.
     - serious
     - The search rule takes the code one step in from the fast end of the run. The ladder is n-diffusion, so a held code drifts at most 3.5% over -40 to 85 C (7.4% before). The temperature-hold record applies the rule at each end of the temperature range, with the run's fast end walked on transistors at the search temperature, and holds the chosen code at the other end on transistors. On 3c94f6d 23 of 24 checks hold (19 of 24 on 961eaaa with the poly ladder, 21 of 24 on 3c94f6d with the model's fast end). The miss, ff_1v62 searched at -40 C and held at 85 C, stays open in ``signoff/pending`` after three recorded attempts.
     - ``doc/temperature_hold.md`` (``make temperature-hold``) and ``tests/test_temperature.py``, and the logic bench (``search``), whose cases are searched at one temperature end and checked at the other. Four of its 43 cases fail and stay listed (``search_listed_misses`` in ``signoff/pending``), three of them the same ff miss from -40 to 85 C.
   * - R23
     - A whole-circuit search run with a 41 ns window counts about 8 edges, so every code reads within tolerance. A microsecond of the whole divider was priced at two hours.
     - serious
     - The cosim wrapper sets a window of 16 refclk cycles at 78.75 MHz (203 ns, exactly 40 counts at lock, one count 2.5%, tolerance one count). The deck was timed before its budget was set: with the prescaler and the enable switches in place it runs at about 0.65 s a nanosecond at tt.
     - ``whole_locked``, ``whole_divided`` and ``whole_phase_error`` at every corner (``whole`` bench), and ``doc/bench_times.md``
   * - R25
     - Power-down current is about 17 times its budget with refclk running into the flops and pgate pulled up against the sinking bias generator.
     - serious
     - refclk is ANDed with en at the logic's pin. A header opens the pin copier's source before pbias and pgate are pulled up, so the generator's 20 uA has no path. The buffers' headers and pull-down hold every output low with no crowbar current.
     - ``powerdown_current_tt`` (1 uA), ``powerdown_current`` (5 uA) and the outputs-low rows of the ``powerdown`` bench, with ibias sunk by a bench-side mirror and refclk running, and ``logic_powerdown_current`` for the synthesised logic with refclk running

Fifth review: verification within budget and the drawn output path
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - A longer time step may not close the CPU budget if the model, the lock range and the model's fault must keep 2 ps.
     - serious
     - Every transient takes its largest step from ``tmax`` and its ring noise hold from ``tnoise`` (20 ps each). The study kept every bench within its stated tolerance at 20 ps except the model's kicked runs (5 ps) and the prescaler (2 ps). The lock range did not move at all. The lock bench's free-running read was tried at 15 cycles and moved the tt code, so it keeps 30. Save lists now survive each ``reset``, which had kept every node of the divider in memory. The budget is still missed, see ``ci_core_minutes`` in ``signoff/pending``.
     - ``doc/step_study.md`` and ``doc/bench_times.md`` (clean-clone CI)
   * - R29
     - A layout fault must pass LVS and still fail a row, and the drawn buffers' wiring never met the slow and fast corners.
     - serious
     - restria_buffer and restria_feed are drawn, carry layout keys in ``signoff/restria.toml`` and so run every row extracted, and each has its own configuration with rows at every corner. The buffer's fault runs the output on met3 back along the bias line, which adds 3.3 fF to out and passes LVS. The dummy buffers at the row's ends and the macro's wires come with the macro.
     - ``buffer_output_along_bias`` caught by ``buffer_rise`` (``signoff/restria_buffer.toml``); ``feed_current`` and ``feed_rail_capacitance`` (``signoff/restria_feed.toml``); the macro's configuration, not built yet
   * - R32
     - The whole-circuit ngspice grew to 6 to 7 GB by 2.5 us.
     - serious
     - The cause was ngspice's ``reset``, which forgets a ``save`` given before it, so every node of the divider was kept (about 650 vectors). The save list now follows the reset. XSPICE devices also lowered trtol from 7 to 1 for the whole circuit, and ``set xtrtol=7`` keeps the transistor benches' value.
     - ``tests/test_whole.py`` and ``tests/test_decks.py`` (save after reset), and the peak memory of each run in ``doc/bench_times.md``

Sixth review: the held code over temperature, and the ladder and input stage drawn
-----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R28
     - A rule that takes the middle of the run would be checked against the model's slow end, and the RTL's run counter stopped at three codes.
     - serious
     - The search walks up and then down to both ends of its run and holds the middle, rounded towards the slow end. Its run counter now counts to 16, and the longest case of the logic bench (a run of all 16 codes) locks within 45.2 us. The record walks both ends on transistors, and the logic bench's case tables come from it. The record holds 23 of 24 checks, and the miss stays open, see ``temperature_hold`` in ``signoff/pending``.
     - ``doc/temperature_hold.md`` (15fa2b1); logic bench on its tables, 70 cases with three listed misses (``search_listed_misses``)
   * - R29
     - A layout fault must pass LVS and still fail a row.
     - serious
     - The input stage is drawn with its termination and coupling MIM at rfin, and its fault lands rfin on a 60 um plate over a vss plane, which passes LVS and takes the return loss below 10 dB at every corner. The ladder is drawn, and no slip of its geometry can move its settling row. The prescaler is drawn with its first stage and the two dummies alike, and its fault straps latch1 along the whole cell on met2, which passes LVS and divides by 12 at ss cold. The drawn prescaler still draws 52.2 uA at ff against the product's 50 uA, so the product simulates its schematic (``restria_prescaler`` in ``signoff/pending``).
     - ``input_rfin_over_plane`` caught by ``input_return_loss`` (``signoff/restria_input.toml``); ``dac_settle`` (``signoff/restria_dac.toml``); ``prescaler_latch_strap`` caught by ``prescaler_ratio_1700`` (``signoff/restria_prescaler.toml``)
   * - R33
     - Lock time had no settling criterion, and the nominal code no view.
     - moderate
     - Both tables name the 3 degree criterion. Code 9 is stated for the extracted cells, and the schematics need a lower code.
     - No test, documents only
