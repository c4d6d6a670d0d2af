Design review
=============

The plan was reviewed before design work started, by reading and hand arithmetic against
the specification, and the findings below were fixed in the plan. A second review of the
plan added the cases C1 to C4. The last column names the bench figure or test that would
fail if the fault came back. Figures quoted here are from the schematic, at the corner and
in the run named in the README's results table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The calibration site floats while unselected. After a hold of more than about
       0.5 ms the bench's 4 uA sink pulls ``ical`` to a junction clamp, the search runs
       with ``out`` at its floor and ends at code 0.
     - serious
     - ``ical`` has its own park switch to ``vpark``, closed in reset, in hold and while a
       WE is read, and switched break before make.
     - ``wake`` starts from a 5 ms hold and prints ``vical_release_v``; ``gain_calibrated``
       fails if the search starts from a floating site. The ``we_mux`` block bench measures
       the off leakage from ``force`` into an unselected pin at fast_hot.
   * - R2
     - A truncating search ends up to one step low, 2.4 % at slow_cold against the 2 %
       limit.
     - serious
     - Changed again by C2: the half-unit leg is off during the search and on during every
       reading, so the reading sits within half a step of the ideal gain.
     - ``wake.gain_error_pct`` (row ``gain_calibrated``) at every corner with 8 mismatch
       samples; ``tests/cases/trim_sar_tb.sv`` sweeps the ideal code from 0.5 to 63 in
       steps of 0.7 against an ideal comparator and checks that every reading lies within
       half a step.
   * - R3
     - One bit per cycle strobes 5 us after the trial while ``out`` settles with up to
       2.9 us, so a bit is dropped.
     - serious
     - Two cycles per bit, strobe on the falling edge of the second cycle (15 us).
     - ``wake`` prints ``out - vcal`` at each strobe (``strobe1_mv`` to ``strobe6_mv``) and
       ``settle_us`` (row ``wake_time``).
   * - R4
     - ``vwe`` carried the park currents, so its bench impedance moved the set point.
     - serious
     - ``vwe`` carries no current; parked sites return through ``vpark``, a separate wire
       from the same bench reference, 100 Ohm each.
     - ``transfer`` sweeps all four sites together with the bench impedances in place and
       judges ``we_min_mv`` and ``we_max_mv``.
   * - R5
     - StrongARM kickback on ``out`` biases the decision by 17 to 25 mV.
     - serious
     - Low-gain preamplifier with cascodes ahead of the latch, on only during the search.
     - The ``strongarm`` block bench measures kickback through 266 kOhm and 11 pF;
       ``wake.gain_error_pct`` at slow_cold with its samples.
   * - R6
     - With MP2 and MP3 at W/L 2 the pass device leaves saturation at slow_cold.
     - serious
     - MP2 and MP3 at W/L 5 (52 um / 10.4 um), MP0 and MP1 in wells tied to their sources,
       ``we_amp`` gain of 56 dB or more.
     - ``transfer`` at slow_cold and fast_hot with 16 samples (rows ``we_potential_low``
       and ``we_potential_high``).
   * - R7
     - The MP2 node bypasses MP0's degeneration above 1 MHz, and the control loop sees two
       more poles, so a common compensation leaves 36 to 46 degrees.
     - serious
     - Separate compensation for each amplifier, chosen on the transistor loop benches.
     - ``we_loop`` and ``ce_loop`` over the whole grid at every corner, printing the worst
       case.
   * - R8
     - Rct carries current back from the interface, so the source value is not the WE
       current.
     - serious
     - Every figure takes its true current from the 0 V ammeter in the WE lead.
     - ``transfer``, ``wake`` and ``scan`` read ``vam`` of each site; the measurement tests
       check that the scan picks the error of the right site. ``transfer`` repeats the
       read sweep with Rct at 1 MOhm and prints ``rct_gain_change_pct`` (-0.034 % at
       slow_cold).
   * - R9
     - The WE path can only source current, so a pin left above the new set point
       discharges slowly after a switch-over.
     - minor
     - A 1 uA sink on the force bus during the switch-over, released before ``ready``
       (since D1 it runs through the settle).
     - ``scan`` switches through every site; ``slow_site`` reads a 1 uF site at 0.1 uA
       (see C1 for its figures).
   * - R10
     - A class-A CE output sources only its standing current, so RE recovers slowly at
       power-up.
     - minor
     - Not built. The CE output stays class A, with a 4 uA standing current, twice the
       plan's. See D9 for 1 uF sites.
     - ``powerup`` with references first and with supplies first (row ``startup``).
   * - R11
     - The top of the trim range is thin at fast_hot.
     - minor
     - ``out_res`` is 2 um wide.
     - ``wake`` prints ``final_code`` at every corner.
   * - R12
     - ``sel`` changes after ``ready`` had no rule.
     - minor
     - ``sel`` is synchronised, switched break before make, and ``ready`` drops for five
       cycles (see C3 for the combinational drop).
     - ``scan`` refuses a reading taken while ``ready`` is low.
   * - R13
     - CPU time of the whole-circuit transients.
     - minor
     - ``scan`` is a separate bench without samples; the ``wake`` clock idles during the
       hold.
     - The CI log: the whole ``signoff run`` took 3.6 minutes on 8 cores.
   * - C1
     - ``ready`` rises while a 1 uF double layer still charges from the step between the
       park line and the regulated set point, so the first readings of a slow site are
       wrong, and the WE ammeter counts the charging current as true current.
     - serious
     - Fixed by the settle setting of D1; the earlier ``slow_site`` figures measured
       the bench's initial condition (D2).
     - ``settle`` (row ``settle_ready``) and ``slow_site`` (outside CI).
   * - C2
     - A half-unit leg on during the search keeps a bit when the gain at code + 1/2 is low,
       so the result is 0.5 to 1.5 steps low.
     - serious
     - The half-unit leg is off during the search, which then finds floor(ideal), and on
       during readings.
     - ``wake.gain_error_pct`` at every corner with samples, and the sweep in
       ``tests/cases/trim_sar_tb.sv``.
   * - C3
     - After a change of ``sel`` the synchroniser keeps ``ready`` high for the old
       electrode for up to two cycles.
     - serious
     - ``ready`` is gated combinationally with ``pd`` low and ``sel`` equal to the
       electrode now connected.
     - ``scan`` checks ``ready`` at each reading; ``tests/cases/trim_sar_tb.sv`` checks
       that ``ready`` is low 1 ns after ``sel`` or ``pd`` changes.
   * - C4
     - Parked electrodes can leave the 650 mV +/- 8 mV window, because the rows covered
       only the selected WE.
     - serious
     - ``we_min_mv`` and ``we_max_mv`` are the worst of all four WEs, selected, parked and
       in hold. Park path budget at 8 uA per site: ``vpark`` bench wire 36 uA through
       100 Ohm (3.6 mV), ``ctrl_amp`` error 3 mV, which leaves 1.4 mV, or 175 Ohm, for the
       park switch. It is sized for at most 100 Ohm at slow_cold (84 Ohm in the ``we_mux``
       block bench, 0.7 mV).
     - ``transfer`` (rows ``we_potential_low`` and ``we_potential_high``).

Review of the first cut
-----------------------

The changes that the first cut made to the plan (the rounding of C2, the combinational
``ready`` of C3, a two-stage release synchroniser, the WE amplifier held near 58 dB by a
13.9 MOhm output load instead of a 30 kHz pole, a class-A CE output with a lag branch) were
reviewed by reading and hand arithmetic against the specification, by a reviewer with no
part in them. It found no serious fault. Its minor findings:

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - F1
     - Every break left the switched site undriven for a whole cycle, so an 8 uA, 10 nF site
       fell 8 mV and, at Rs 10 kOhm, read 6.7 % low when ``ready`` rose.
     - Switches now open on the falling edge ahead of the make, so a site floats for
       5 us. Since D4 the buses pass from one site to the next on one edge.
     - ``wake`` and ``scan``; the switch checks of ``tests/cases/trim_sar_tb.sv``. A
       sub-microsecond non-overlap in the analog path is not built.
   * - F2
     - The untrimmed gain was read with the half leg on, 0.65 % high at code 23.
     - The half leg is off during the wake phase, so the untrimmed reading is at code 23
       exactly.
     - ``wake.gain_error_untrimmed_pct``.
   * - F3
     - A ``sel`` change during the switch-over could leave ``ready`` low if the read state
       detected edges.
     - Already handled: the read state compares the synchronised ``sel`` with the
       connected electrode as a level.
     - ``tests/cases/trim_sar_tb.sv``.
   * - F4
     - The force-bus sink, as worded, was a PMOS copy that sources current.
     - Wrong as built: ``isink`` is an NMOS mirror output that sinks 1 uA.
     - The ``bias`` block bench.
   * - F5
     - Four 1 uF sites polarised from a supply ramp need far more than the class-A
       standing current can lift, so RE can take milliseconds there.
     - Measured (D9): the sites charge through the CE sink, not its source.
     - ``make powerup_slow``.

Review of the first circuit
---------------------------

A second review held the landed first circuit against its plan, by reading its netlists,
logic and benches and by runs of its own. Its findings D1 to D9 are below. The figures in
the last column are from the runs named in the README's results table unless a run is
named here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``ready`` rises before a slow site has settled. A step of +7 mV between the parked
       potential and the set point at 1 uF and 10 kOhm needs about 21 ms to fall under
       80 nA, and a step of -1 mV at 0.1 uA cuts the source-only WE path off for about
       9 ms.
     - serious
     - A settle setting on ``settle[1:0]`` (8, 96, 1024 or 3072 cycles from the change-over
       to ``ready``), synchronised and latched at the change-over, with its own 12-bit
       counter. The force-bus sink runs through the first half of the settle.
     - ``settle.error_fs_pct`` (row ``settle_ready``, every corner): the slowest cell of
       each setting joined with steps of +7 and -3 mV set on the bench's park line;
       ``tests/cases/trim_sar_tb.sv`` counts the cycles of every setting.
   * - D2
     - The ``slow_site`` run started its 1 uF sites from ``.ic`` at 1.65 V and measured
       its own initial condition.
     - serious
     - Open for the ``slow_site`` run. Its ``.ic`` is gone, and the logic bridge reads
       an unknown output as its state in reset, but the operating point with ``d_cosim``
       still lands far from hold (the double layers start at -0.37 V and 1.42 V), so the
       run fails its own check. The ``settle`` bench, without the logic, starts from a true
       operating point and carries the slow-site cases in CI.
     - ``slow_site`` (``make slow_site``, outside CI) prints each double layer's drift from
       the start to the release and fails above 0.1 mV, as it does now (listed as
       ``slow_site_start`` in ``signoff/pending``); ``settle`` checks the same before its
       break, and passes.
   * - D3
     - A settle of more than 27 cycles never ends, because ``count`` has 5 bits.
     - serious
     - The settle has its own 12-bit counter.
     - ``tests/cases/trim_sar_tb.sv`` runs every setting and checks the cycle count and a
       single sink pulse.
   * - D4
     - A ``sel`` change floats the new site for a whole cycle.
     - serious
     - The buses change over from the old site to the new one on one rising edge, so the
       WE loop is never open, and each site floats for half a cycle.
     - ``tests/cases/trim_sar_tb.sv`` fails any site that floats longer than half a cycle
       and any moment from the search on with no site on the buses.
   * - D5
     - ``ready`` rises before the wake reading is within 1 %.
     - serious
     - ``ready`` comes 8 cycles after the change-over at setting 0, after the sink has
       stopped and the reading has settled.
     - ``wake.ready_error_pct`` (row ``wake_ready``, every corner with 8 samples).
   * - D6
     - The README named the control amplifier as the leading noise source.
     - minor
     - Corrected. MP2 and MP3 flicker lead, about 31 % of the noise power each.
     - ``noise`` prints its six leading contributions at 1 Hz.
   * - D7
     - Each make and break pushes charge into the site.
     - minor
     - Measured at 14 pC on a 10 nF, 100 Ohm site (1.4 mV on its double layer; ``settle``
       bench at tt, schematic core, before the change), because
       the buses floated for 5 us, the force bus rose and the WE amplifier drifted.
       Reduced by the change-over of D4.
     - ``settle.switch_step_10n_mv`` (row ``switch_charge``, every corner, at most 1 mV).
   * - D8
     - The sampled rows were judged at tt only.
     - minor
     - The lock lists all three corners on them, and the README says what ran for each
       figure.
     - ``signoff run`` of ``signoff/potentiostat.toml``.
   * - D9
     - Power-up on four 1 uF sites was expected to take about a second.
     - minor
     - Measured instead of built. The CE output sinks the charging current, so the
       class-A source limit is not met on this path.
     - ``make powerup_slow`` (``benches/powerup_slow.sp``, outside CI); figures in the
       README.

Review of the settle change
---------------------------

The settle setting and the change-over of D1 and D4 changed the architecture, so a reviewer
with no part in them read the specification and the change (the README's sections on ports
and the wake-up sequence, the diff of ``trim_sar`` and the ``settle`` bench), ran Icarus
tests of its own against the logic, and ran no analog simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - G1
     - Serious. The ``settle`` bench joined its site with no step, so it could not fail,
       and its cells never reached cut-off.
     - The bench sets the park line 7 mV below and 3 mV above the set point and runs the
       slowest cell of every setting. It showed that on a low-Rs site at 0.1 uA the loop
       takes the sink's current back over about 0.4 ms, so the sink now stops halfway
       through the settle, and that setting 2 needs 1024 cycles at fast_hot.
     - ``settle.error_fs_pct`` (row ``settle_ready``).
   * - G2
     - A mask released on the same edge that changed its switch, so a sub-nanosecond
       hazard could put a site on the park line and a bus at once.
     - Every switch is the AND of a rising-edge register and a falling-edge mask, and a
       mask never moves on the edge that changes its switch. A power-down that meets a
       change-over lets it finish first, so no site floats for a whole cycle.
     - ``tests/cases/trim_sar_tb.sv`` drops ``pd`` at every half cycle of a wake with the
       switch checks running.
   * - G3
     - A skewed change of ``settle`` or ``sel`` could latch a code that was never
       applied.
     - Both act only on two equal synchronised samples. An unsettled ``settle`` at the
       change-over takes setting 3, and an unsettled ``sel`` at the end of the search
       keeps the last electrode until ``sel`` is stable.
     - ``tests/cases/trim_sar_tb.sv`` (skewed ``settle``).
   * - G4
     - The logic's comment sorted cells by Rs*Cdl alone, which put 1 uF at 100 Ohm on
       setting 1.
     - The comment and the README's settle table name cells by Cdl and Rs.
     - Reading.
   * - G5
     - A comment still said that the buses float.
     - Rewritten.
     - Reading.
   * - G6
     - The ``settle`` bench held ``en_cmp`` low from the start.
     - ``en_cmp`` falls on the sink's edge as in the logic. The last strobe of the search
       is left out, because at a fixed code the latch can sit balanced on ``out`` and
       stall the transient. The ``wake`` bench runs the whole search.
     - ``benches/settle.sp``.
   * - G7
     - The README quoted 277 us to ``ready``, but the bound over the clock phase is
       280 us.
     - ``wake`` releases ``pd`` 0.1 us after a rising edge, the worst phase.
     - ``wake.ready_us``.

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - On the extracted core the WE loop kept 37.0 to 40.5 degrees (``we_loop`` at the
       three corners, extracted core; Rs 10 kOhm, Rct 1 MOhm, 8 uA, crossing near 4 MHz),
       because the drawn fold nodes of the WE
       amplifier carry about 117 fF each and pull the fold pole down.
     - serious
     - The compensation capacitor of ``we_amp`` grows from 16.3 to 20 um square.
     - ``we_loop`` on the extracted core at every corner (row ``we_loop_margin``).
   * - E2
     - Parts of N+ Activ in PWell right of the trim array's guard ring lay up to 116.7 um
       from a substrate tie, against the kit's 20 um (LU.b, read for every part); the
       kit's deck passed them.
     - serious
     - Tie strips on vss around and between the switch rows and the cascode and bias
       devices (largest distance 14.24 um, ``layout/tie_reach.py`` on the drawn GDS).
     - ``tests/test_tie_reach.py`` (``layout/tie_reach.py`` on drawn cases with known
       answers and on the built core), in ``make test``.

Logic bench
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - L1
     - A ``pd`` pulse of 5 us during a reading: ``ready`` fell with ``pd``, came back when
       the pulse ended, and fell again two edges later when the logic took the pulse up and
       went to sleep. A host that samples on ``ready`` would take one more reading from a
       core that is about to power down.
     - ``ready`` is also held low while either synchroniser stage of ``pd`` is high, so it
       stays low until ``SLEEP`` clears it. A pulse that no rising edge sees is ignored
       as before.
     - ``logic`` bench, rule "ready came back after a pd that the synchroniser took up"
       (95 failures on the logic before the fix, none after).
   * - L2
     - Needed gain moving about two half steps between wake-ups at code 3.5: a held search
       one half step outside the band read 2.34 % off.
     - Held only from code 23 up.
     - ``move_tb`` in ``logic``, row ``logic_shift_gain_error``.

Review of the drawn core
------------------------

A review held the signed-off design with its drawn core against the specification, by
reading its netlists, layout script, GDS, model and documents and by runs of its own on the
extracted core. V1 to V6 are closed. The others stay open for the work that follows, with
the case that fails.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The loop benches broke the loop with one series voltage probe between the sense bus
       and the WE amplifier's gate, which is not a high impedance against the switch and Rs
       near the crossing, so they read the margin high. By double injection the WE loop had
       41.8 degrees at slow_cold and 38.6 at fast_cold (Rs 10 kOhm, 8 uA), against 48.0 and
       43.7 from the probe.
     - serious
     - Both loop benches take the loop gain by double injection, a series voltage and then
       a shunt current at the same point. ``phase_margin`` fails when the gain is still
       above 0 dB at the top of the sweep or crosses 0 dB upwards. The corner
       ``fast_cold`` runs every row.
     - Rows ``we_loop_margin`` and ``ce_loop_margin`` at four corners.
       ``tests/test_measure.py`` runs ``tests/cases/loaded_loop.sp``, whose true margin
       of 47.27 degrees the single probe reads as 81.75 and double injection as 47.27.
       The planted fault ``tests/faults/we_amp_zero_resistor.patch`` is caught by
       ``we_loop_margin``.
   * - V2
     - The WE amplifier's fold nodes ran side by side for about 350 um (117 fF each,
       61 fF between them), ``enb`` ran beside ``out``, and the load resistor lay on bare
       substrate with no guard ring or end dummies.
     - serious
     - ``we_amp`` is drawn as one column, the input pair, the fold sinks and right above
       them the cascodes, so ``fa`` and ``fb`` are two short tracks each with a vss track
       between them. ``out`` stays at the end of the column next to XRZ and the out end of
       XRL, and the enable switches at the other end. XRL has a guard ring and an end dummy
       on each side. In our extraction ``fa`` went from 116.8 to 65.9 fF, ``fb`` from
       117.1 to 64.7 fF, the coupling between them from 60.6 to 4.1 fF, and the wiring on
       the pass-gate node from 108.8 to 42.0 fF. The compensation was then sized for
       margin and settle: XRL 2580 um (about 54 dB at tt), XCC 22 um square and XRZ
       16 um.
     - Row ``we_loop_margin`` and the goal of 55 degrees at four corners on the extracted
       core, ``signoff/readout_core.toml`` (DRC, LVS).
   * - V3
     - The core wakes one edge before ``ical`` joins the buses, so the first strobe is
       taken while ``ical`` still recovers. At slow_cold with the ideal code near the MSB
       boundary the search drops the MSB and ends three steps short (3.5 % of gain).
     - serious
     - ``ical`` stays on the buses and its park line through hold, so the buses sit at the
       park potential. Hold clamps define every node of the sleeping core: the WE
       amplifier's tail, fold, mirror and cascode nodes to vss, the pass mirror's sources
       and the trim mirror's input to avdd, the trim bias to vss, the pass gate to avdd.
       The core wakes one cycle after the release is taken up, ``ical``'s park switch opens
       half a cycle later, and the first trial comes six cycles after the core wakes, once
       the site's double layer (10 us) has taken up the wake. A one-flop ``pd`` synchroniser
       and a half-leg decision of one cycle pay for the time.
     - Row ``wake_ical_error`` (the ``ical`` error at every strobe, at most 0.2 %, four
       corners, 8 samples). Rows ``msb_boundary_gain`` and ``msb_boundary_code`` on the
       command bench ``wake_msb``, with ``vcal`` on the MSB boundary of each corner (four
       corners, 2 samples). ``make wake_bare`` runs the wake without ``rshunt`` (tt: same
       code 22.5, every strobe within 0.6 mV). The planted fault
       ``tests/faults/trim_sar_ical_late.patch`` is caught by ``wake_ical_error``.
   * - V4
     - The CE output has no current limit. With the RE lead open, CE goes to a rail and
       both WEs sit 1.58 V above the solution for 1.25 ms, and WE1 carries -1.6 mA when the
       lead reconnects.
     - serious
     - A sink limit of about 100 uA (a mirror of a replica below the output device) and a
       floor of 0.549 V on CE (a follower whose current backs the limit off). The source side
       stays at 4 uA. No flag reports a railed amplifier.
     - Rows ``open_lead_potential`` (no time beyond 1.2 V) and ``open_lead_ce_current``
       (at most 150 uA) on ``open_lead`` at four corners, the RE and then the CE lead open
       for 1 ms on both cells, in hold and in a reading, with the pin leaking to each rail.
       The ``ctrl_amp`` block bench prints the limit and the floor. The planted fault
       ``tests/faults/ctrl_amp_current_limit.patch`` is caught by
       ``open_lead_ce_current``.
   * - V5
     - On Rs 10 kOhm with Rct 100 kOhm the transfer's lead current reached only 7.27 uA,
       because Rct returns Rs/(Rs + Rct) of the sensor current, so the WE potential and
       linearity rows were not judged at the top of the range.
     - serious
     - The bench cell scales each sensor source by 1 + Rs/Rct, and ``transfer`` sweeps
       the control from 0.05 to 8.1 uA.
     - ``transfer`` prints ``lead_min_ua`` and ``lead_max_ua``, held by the rows
       ``transfer_reach_low`` (at most 0.1 uA) and ``transfer_reach_high`` (at least
       8 uA) at four corners with 16 samples.
   * - V6
     - Successive wake-ups at fast_hot pick code 58 or 59, because the ideal gain sits
       0.69 mV from a threshold against about 1.2 mV rms of search noise, so the gain steps
       by about 1.1 % between readings.
     - serious
     - The search decides the half leg as a seventh bit, and the kept 7-bit value has a
       band of half a step. From code 23 up, a search exactly half a step outside the band
       moves it only after three in a row on that side (L2), and one further out moves it
       at once, since noise does not reach two half steps.
     - Rows ``logic_code_changes`` (at most one change in 100 wake-ups, the needed gain at
       every tenth of a step above codes 3, 23 and 58, 1.2 mV rms noise) and
       ``logic_gain_error`` (at most 1.2 %, 0.877 %) on the ``logic`` bench, and
       ``logic_shift_gain_error`` (at most 2 %, 1.958 %) over steps, moves and a slow
       drift of the needed gain between wake-ups.
       ``tests/cases/trim_sar_tb.sv`` drives every case of the rule. The model's replay
       follows the rule in the work on the model.
   * - V7
     - ``model_gain`` compares the model with the core's own reference case, so it agrees by
       construction, and the replay's figure is one draw with a new WE offset at every
       sample.
     - serious
     - Open. The model's rows are in ``signoff/pending``.
     - Open.
   * - V8
     - The datasheet's labels and ranges are written into its table script and leave out
       the mismatch samples.
     - minor
     - Open.
     - Open.
   * - V9
     - There is no single top with the logic, no symbol and no abstract of the drawn core,
       and the datasheet lacks the reference tolerances and trim range.
     - serious
     - Open.
     - Open.
   * - V10
     - ``trim_mirror`` holds 70 % of the core's area at 11 % gate fill, and the layout
       script has two sets of helpers for the same things.
     - minor
     - Open, for the next redraw of ``trim_mirror``.
     - Open.

Review of the wake, steady-code and open-lead change
----------------------------------------------------

The change that closed V3, V4 and V6 was reviewed before it landed by reading the
specification and the change alone, with no runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - ``ready`` came 300 us plus up to one cycle after the release at settle setting 0,
       because the comparator woke on the edge that took up the release and the core one
       cycle later. The reading itself was within 1 % at 283 to 289 us.
     - serious
     - The comparator and the core wake together on the edge that takes up the release,
       and the first trial still comes six cycles after the core wakes.
     - ``tests/cases/trim_sar_tb.sv`` holds release to ``ready`` at setting 0 to 300 us for
       a release just after and just before a rising edge. Rows ``wake_time`` and
       ``wake_ready``.
   * - W2
     - rhigh moves by about -2300 ppm/K, so 10 K of warming between wake-ups shifts the
       needed gain by about 2.3 %, and the three-search confirmation left the kept value
       that far off for two wake-ups, beyond the specification's 2 %.
     - serious
     - A result two or more half steps outside the band moves the kept value at once. Only
       a result one half step outside needs three in a row, because that is where the
       search noise (1.2 mV rms) reaches.
     - The ``logic`` bench steps the needed gain between wake-ups and drifts it, row
       ``logic_shift_gain_error`` (at most 2 %, 1.828 % on the first reading after a fall of
       1.3 steps to code 3.45, which a search only half a step outside the band holds for
       two wake-ups).
   * - W3
     - The floor clamp and the back-off of the sink limit are new feedback loops with no
       measured margin.
     - minor
     - Measured by double injection with the clamp engaged (RE lead open, CE lead open) on
       the cell grid.
     - Block bench ``clamp_loops`` (``make block BENCH=clamp_loops``, and
       ``make crossings``), outside CI.
   * - W4
     - An asynchronous reset during a reading closed ``ical``'s bus switch on the same edge
       as the core went to sleep.
     - minor
     - ``ical`` leaves the buses in reset and rejoins them one cycle later in hold.
     - ``tests/cases/trim_sar_tb.sv`` and the reset test.
