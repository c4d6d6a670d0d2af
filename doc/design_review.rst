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
       samples. A logic bench that sweeps the true gain across every code is not built yet.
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
       check that the scan picks the error of the right site.
   * - R9
     - The WE path can only source current, so a pin left above the new set point
       discharges slowly after a switch-over.
     - minor
     - A 1 uA sink on the force bus during the switch-over, released before ``ready``.
     - ``scan`` switches through every site. The 1 uF, 0.1 uA variant is not run yet and
       is listed as pending.
   * - R10
     - A class-A CE output sources only its standing current, so RE recovers slowly at
       power-up.
     - minor
     - See the ``ctrl_amp`` output stage.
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
     - The CI log.
   * - C1
     - ``ready`` rises while a 1 uF double layer still charges from a 3 mV set-point step,
       so the first readings of a slow site are wrong, and the WE ammeter counts the
       charging current as true current.
     - serious
     - The logic has a ``SETTLE_CYCLES`` parameter that delays ``ready``. A ``scan`` at
       1 uF judged against the faradaic branch is not built yet.
     - Listed as pending.
   * - C2
     - A half-unit leg on during the search keeps a bit when the gain at code + 1/2 is low,
       so the result is 0.5 to 1.5 steps low.
     - serious
     - The half-unit leg is off during the search, which then finds floor(ideal), and on
       during readings.
     - ``wake.gain_error_pct`` at every corner with samples.
   * - C3
     - After a change of ``sel`` the synchroniser keeps ``ready`` high for the old
       electrode for up to two cycles.
     - serious
     - ``ready`` is gated combinationally with ``pd`` low and ``sel`` equal to the
       electrode now connected.
     - ``scan`` checks ``ready`` at each reading; a logic bench case is not built yet.
   * - C4
     - Parked electrodes can leave the 650 mV +/- 8 mV window, because the rows covered
       only the selected WE.
     - serious
     - ``we_min_mv`` and ``we_max_mv`` are the worst of all four WEs, selected, parked and
       in hold. The park switch is sized for at most 100 Ohm at slow_cold, which keeps its
       drop under 1 mV at 8 uA.
     - ``transfer`` (rows ``we_potential_low`` and ``we_potential_high``).
