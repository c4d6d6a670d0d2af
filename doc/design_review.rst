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
     - A 1 uA sink on the force bus during the switch-over, released before ``ready``.
     - ``scan`` switches through every site; ``slow_site`` reads a 1 uF site at 0.1 uA
       (see C1 for its figures).
   * - R10
     - A class-A CE output sources only its standing current, so RE recovers slowly at
       power-up.
     - minor
     - Not built. The CE output stays class A, with a 4 uA standing current, twice the
       plan's.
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
     - Still open. The logic has a ``SETTLE_CYCLES`` parameter that delays ``ready``, left
       at 0. The ``slow_site`` run (schematic, tt, 1 uF, Rs 1 kOhm, Rct 1 MOhm) confirms
       the case: against the faradaic branch WE1 at 4 uA reads -24.7 % of full scale when
       ``ready`` rises and -3.1 % 2.2 ms later, WE2 at 0.1 uA +7.9 % and +1.3 %, while
       against the lead ammeter both stay within 0.25 %.
     - ``slow_site`` in ``benches/blocks/blocks.toml`` (outside CI); listed as pending
       (``scan_slow_site``).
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
       5 us.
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
     - Not fixed; the specification's start-up row is on the 10 nF, 1 kOhm cell. A source
       boost (R10) is still open.
     - Listed as pending (``powerup_slow_cell``).
