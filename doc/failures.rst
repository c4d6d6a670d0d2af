Design failures
===============

Each entry is a failure met while bringing up the design, with its cause and the fix that
is now in the sources. Unless an entry says otherwise, its figures come from a single run at
tt of the bench it names, while working, with the readout core as schematic until it was
drawn and extracted after that.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Vector outputs of the start-up logic came out in reverse order in ngspice.
     - ``d_cosim`` with Icarus maps a Verilog vector to its XSPICE node list most
       significant bit first.
     - The wrapper ``trim_sar_cosim`` packs one input and one output vector, and
       ``benches/lib/sequencer.spice`` lists the nodes in that order.
   * - The start-up logic ran at twice the clock rate in the ``wake`` bench: the wake
       phase took two cycles and the search six.
     - The ``adc_bridge`` between two thresholds passes an unknown value, and Verilog
       counts both 0 to x and x to 1 as rising edges, so every clock edge was seen twice.
     - One threshold at half of ``dvdd`` for every bridge into the logic.
   * - ``ib_ctrl`` dipped by about 15 % for 0.6 us whenever the gated bias legs switched.
     - Channel charge of the large gated legs, moving in and out of triode, landed on the
       shared gate line of the ``ibias`` mirror.
     - Smaller NMOS units (2 um / 10 um), a MIM capacitor on the ``ibias`` line, and a
       low-pass filter on the ``ib_ctrl`` gate. The peak is now under 1 % at every corner.
   * - The first ``bias`` filter resistor, an ``rhigh`` device, stopped 5 of 8 mismatch
       runs of the block bench with "timestep too small".
     - Newton iterations drove the ``ibias`` node to 179 V, outside the resistor model's
       range, and the operating point never recovered.
     - The filter resistor is a long NMOS (0.3 um / 50 um) held on by ``avdd``.
   * - The half-unit trim leg, drawn 0.5 um wide, gave 11.5 % less current than half a
       unit.
     - Narrow-width effect of the 0.5 um device against the 1 um units.
     - The half leg keeps the unit width and doubles the length (1 um / 60 um).
   * - The comparator showed 0.77 mV of systematic offset.
     - The NAND SR latch loaded the two latch outputs differently, depending on the state
       it held.
     - Both latch outputs are buffered by inverters into a NOR SR latch.
   * - Comparator kickback reached 0.94 mV on ``out`` during evaluation.
     - Latch input charge coupled back through the preamplifier outputs to its inputs.
     - Preamplifier cascodes with their gates at ``avdd`` isolate the input pair.
   * - One ``wake`` run took four minutes at tt.
     - ngspice caps the time step at the print step when no maximum is given, and a
       100 ns print step forced 55,000 points over 5.4 ms.
     - A 1 us print step with a 5 us maximum step. The run takes under a minute with the
       same figures within 0.1 %.
   * - The first ``we_loop`` run judged a single cell case and reported 95 degrees.
     - ngspice's ``wrdata`` takes its file name without variable substitution, so every
       case overwrote one table.
     - The name is built with ``set`` first, and the post script fails unless it finds all
       55 case tables.
   * - The ``transfer`` DC sweep in hold fell back to a transient operating point at every
       step at slow_cold and ran for minutes.
     - With the core asleep, several nodes of the trim mirror and the WE amplifier are
       defined only by leakage.
     - The sign-off configuration sets ``rshunt`` to 1 TOhm for every bench, which adds
       at most a few pA at any node. It also removed the transient fallback of the
       operating points of ``wake`` and ``scan``.
   * - The WE loop failed with the planned compensation (an amplifier pole near 30 kHz and
       a zero near 3 MHz): 29 degrees at Rs 100 Ohm, Cdl 10 nF, 0.1 uA, and a crossing near
       10 MHz with negative margin at Rs 10 kOhm.
     - The pole needs about 0.1 pF at the amplifier output, but the pass-pair gates alone
       load it with 0.37 pF. Without compensation the fold and mirror poles sit near the
       crossing at large Rs, and at small Rs the loop crosses while both the site and the
       amplifier integrate.
     - A 13.9 MOhm rhigh load from the output to the cascode bias node holds the DC gain
       near 58 dB, so the amplifier is flat where the small-Rs cases cross, and 0.4 pF in
       series with 80 kOhm rolls the loop off above 1 MHz for large Rs.
   * - A 10 pF, 10 MOhm lag branch on the WE amplifier left 26 degrees at Cdl 1 uF.
     - The loop crossed near 300 Hz, inside the lag.
     - Dropped in favour of the resistive load above.
   * - The WE amplifier's offset was 3.1 mV at 3 sigma, and a larger load mirror cost
       17 degrees of margin at Rs 10 kOhm.
     - The input pair and fold sinks were too small; the larger mirror added a pole.
     - Larger input pair (96 um / 3 um) and fold sinks; the load mirror kept its size.
   * - The ``ce_loop`` post script refused a stable loop as positive feedback.
     - The sweep started at 10 Hz, where the 1 uF sites and the lag branch had already
       turned the loop gain by -139 degrees.
     - The loop sweeps start at 1 mHz, below every pole of the cell.
   * - The ``slow_site`` run started its 1 uF sites off their steady state and read its own
       initial condition as error.
     - ``.ic`` forced the double layers to 1.65 V. Without it, the operating point with
       ``d_cosim`` still does not hold the logic in reset, and gmin stepping ends with the
       double layers at -0.37 V and 1.42 V.
     - Not fixed. The ``.ic`` is gone and the bridge reads an unknown output as its state
       in reset, which did not change the operating point. The run fails its check, and
       the slow-site cases are carried by the ``settle`` bench, which runs without the
       logic and starts from a true operating point.
   * - A change-over pushed 14 pC into a 10 nF, 100 Ohm site, 1.4 mV on its double layer
       (``settle`` bench, tt, schematic core).
     - The buses floated for 5 us between break and make. The force bus rose by 0.9 V and
       the WE amplifier, with its input open, drove the pass gate 0.5 V too far.
     - The buses pass from the old site to the new one on one rising edge, so the loop
       never opens (2.7 pC).
   * - Readings at 0.1 uA on 1 uF, 100 Ohm sites were 6 % of full scale high when
       ``ready`` rose.
     - When the 1 uA force-bus sink stopped, its current went into the site. A low-Rs site
       gives the loop little error to act on, so at low current the excess took about
       0.4 ms to die away, against the 20 us between the sink's stop and ``ready``.
     - The sink stops halfway through the settle.
   * - The ``settle`` bench stopped with "timestep too small" at the comparator's last
       strobe.
     - At a fixed code the latch could sit balanced on ``out``.
     - That strobe is left out of the bench. The ``wake`` bench runs the whole search.
   * - The first GDS of the drawn core had no rhigh devices in LVS, or failed EXTB.b.
     - Magic writes rhigh without EXTBlock and nSD, a second ``gds write`` in one Magic
       session also drops the pSD that it derives over rhigh, and the marks of close
       strips left gaps under 0.31 um.
     - ``layout/rhigh_gds.py`` adds EXTBlock and nSD as the kit's PCell draws them and
       merges close marks, and each Magic run writes one GDS.
   * - The kit's MOS and guard-ring generators gave M2.b and TGO.f errors, and its MIM
       generator cut a 57.7 um plate to 30 um.
     - The Metal2 gate strip of ``conn_gates`` sits 0.15 um from the drain and source
       strips, the ring diffusion is 0.30 um wide, and the MIM generator caps the size
       unless it is told a larger maximum.
     - Gates are strapped one finger at a time, ring diffusion is widened by 0.1 um, and
       the MIM is drawn with ``wmax 60 lmax 60``.
   * - On the extracted core the WE loop kept only 37.0 to 40.5 degrees of phase margin,
       against 48.3 to 51.3 on the schematic (``we_loop`` at tt, slow_cold and fast_hot).
     - The drawn fold nodes of the WE amplifier carry about 117 fF each, 61 fF of it
       between ``fa`` and ``fb``, and ``da`` 80 fF, so the fold pole fell towards the
       4 MHz crossing of the Rs 10 kOhm, 8 uA case.
     - The compensation capacitor grows from 16.3 to 20 um square (about 0.6 pF), which
       moves the crossing down. 23 um gave 54 degrees at that case but 44.8 at Rs 100 Ohm,
       10 nF and 1 uA, where the amplifier's output pole then came too low.
   * - The ``settle`` bench read 1.12 % of full scale at fast_hot on 1 uF, 1 kOhm with a
       +7 mV step at 0.1 uA and setting 2 (640 cycles), in the CI run on the extracted
       core.
     - At 70 C the WE amplifier's gain is lowest, and at 0.1 uA the loop's own resistance
       (about 1/(A*gm)) adds to Rs, so the double layer settles more slowly than Rs*Cdl.
     - Setting 2 is 1024 cycles (10.2 ms).
   * - The logic bench found ``ready`` high again for up to two cycles after a ``pd`` pulse
       shorter than a cycle, before the logic went to sleep.
     - ``ready`` was gated by the raw ``pd`` only, and the sleep follows the second
       synchroniser stage.
     - ``ready`` is also gated by both synchroniser stages of ``pd``.
   * - ``make slow_site`` (schematic, tt) still fails its check that the 1 uF double layers
       are still at the release, after 11 ms of hold: they move 1.85 mV together in the
       last millisecond.
     - With the logic in ``d_cosim`` the operating point is not the hold state, and the
       shared solution node settles far more slowly than Rs*Cdl.
     - None yet. It is the third attempt, listed in ``signoff/pending``. The ``settle``
       bench, whose controls need no ``d_cosim``, carries the slow sites in CI.
   * - In the CI run of the model's commit, the ``wake`` bench stopped at slow_cold,
       mismatch sample 7, 46 us after the release, on a time step too small (node
       ``ibias``), as the first trial code pulled ``out`` down.
     - The simulation netlist of the drawn core then merged each array's units into one
       device of many fingers, on which ngspice met a point it could not step past. The same
       deck passed with the units unmerged, and with ``itl4``, ``maxord`` or ``gmin`` changed
       it still stopped.
     - Each array is merged into one device of M units of the drawn size
       (``layout/merge_parallel.py``), and that sample runs through (gain -0.51 %).
   * - The model's noise at 1 Hz fell from 69.2 to 66.1 pA/rtHz (``model`` bench, tt) when it
       first ran on the merged simulation netlist of the core, and the WE amplifier's part
       read 0.006 pA/rtHz.
     - The model found the WE amplifier's devices by the net prefix ``xamp_`` of signoff's
       own extraction, and our extraction names those nets ``amp.``, so they were counted as
       current noise of the core.
     - Both prefixes are read. The model gives 69.2 pA/rtHz again, against 69.3 from the
       ``noise`` bench.
   * - The first routes of ``trim_sar`` kept a Metal3 spacing error between ``clk`` and the
       power ring's via stack on the left edge through more than 15 router iterations, and
       the clock tree's root buffer drove 16 buffers against Liberty's fanout limit of 8.
     - Pins on the side edges sat next to the ring's via stacks, and a clock buffer
       distance of 100 um let one root buffer reach every leaf buffer.
     - Pins go on the top and bottom edges only, and the buffer distance is 50 um.
   * - The CI run of 28a88f5 stopped two ``wake`` mismatch samples (slow_cold sample 3 and
       fast_hot sample 6) on a time step too small at the first trial code, although the
       runs of f26632d and ffcabf2, with the same decks and design, had passed every
       sample.
     - Magic writes the same extraction in a different order from run to run, so the
       simulation netlist of the core, and with it ngspice's matrix and time steps, changed
       between clones. At the first trial code five trim bits switch at once, and in some
       orders ngspice cannot step past it.
     - ``layout/merge_parallel.py`` sorts the devices and capacitors and numbers them in
       that order, so every clone simulates the same netlist (checked on the extractions of
       five clones). The order also decides which device takes which mismatch draw, so the
       sampled figures moved (gain after the search -0.76 to +0.66 % instead of -0.51 to
       +0.74 %), all within their limits.
   * - The ``we_loop`` bench gave 48.0 degrees at slow_cold and 43.7 at fast_cold on the
       extracted core (Rs 10 kOhm, Cdl 1 uF, Rct 1 MOhm, 8 uA), where the loop has 41.8 and
       38.6.
     - The series voltage probe sat between the sense bus (the sense switch and Rs) and the
       gate of the WE amplifier's input pair, which near the 5 MHz crossing is not a high
       impedance against it. A single probe is exact only there.
     - Both loop benches take the loop gain by double injection, a series voltage and then a
       shunt current at the same point. ``tests/cases/loaded_loop.sp`` is a loaded loop of
       known margin (47.27 degrees) on which the single probe reads 81.75 and the double
       injection 47.27.
   * - After the bench cell's sensor sources were scaled to give their lead current, the
       ``wake`` bench stopped at fast_hot, 43.5 us after the release, on a time step too
       small (every mismatch sample still ran).
     - The same instant as before: five trim bits switch at the first trial code, and a small
       change anywhere in the circuit moves ngspice onto a step that it cannot take.
     - The ``wake`` deck runs with a tighter ``reltol``. At 1e-4 a later CI run stopped one
       mismatch sample (tt, sample 1) 35 us after the release with a time reversal in the
       Icarus bridge, where ngspice rejected a step behind an event that the logic had
       already taken. At 3e-4 that sample, tt, fast_hot and two other samples ran through
       (runs of the CI run's decks, outside CI), and so did every run of the CI run named
       in the README.
   * - By double injection the WE loop kept only 48.8, 41.8, 47.1 and 38.6 degrees at tt,
       slow_cold, fast_hot and fast_cold on the extracted core (Rs 10 kOhm, Cdl 1 uF, Rct
       1 MOhm, 8 uA, crossing at 4 to 5.5 MHz).
     - The crossing sat above the pin pole of the 10 kOhm site (about 3.2 MHz with 5 pF),
       where the WE amplifier is already flat at its high-frequency gain past the
       compensation zero, and the drawn fold nodes coupled to each other (61 fF). A larger
       capacitor alone would have slowed the low-Rs sites, which cross near 60 kHz with the
       amplifier's pole and Cdl as two integrators.
     - ``we_amp`` is drawn as one column with shielded fold nodes, and its load and
       compensation are resized (now XRL 2580 um, XCC 22 um square, XRZ 16 um).
       ``we_loop`` gives 55.3 to 61.2 degrees at the four corners.
   * - With the first new sizes (XRL 1548 um, XCC 25 um square, XRZ 17 um) the first CI run
       of this work failed ``settle_ready`` at fast_hot, 1.15 % FS on the 10 nF, 100 Ohm
       site at 0.1 uA with setting 0, and 1.12 % on the setting 2 case with a +7 mV step.
     - The WE amplifier's DC gain had fallen to about 46 dB at fast_hot. When the sink stops,
       the set point moves by the pass gate's step over that gain, and the double layer
       follows with a time constant of Cdl over the gain times the pass pair's gm, about
       35 us on 10 nF at 0.1 uA, so the recharge was still 1 % FS at ``ready``.
     - XRL back up to 2580 um, with XCC 22 um square and XRZ 16 um for the margin. ``settle``
       gives 0.65 % FS at fast_hot. Between about 2.0 and 2.3 mm a gain shelf of the
       1 uF sites rises back through 0 dB at fast_hot, so that range was left out.
   * - With ``ical`` on the buses from hold and the core woken before the first trial as
       before, the ``ical`` lead current was still 1.9 % (fast_hot) to 2.2 % (slow_cold) off
       4 uA at the first strobe, no better than with the old wake.
     - The calibration site's double layer (10 nF behind 1 kOhm) relaxes with 10 us. At
       every wake it must take up 2 to 4 mV: the park line sits about 2 mV below ``vwe``
       under the parked sites' currents, and the site droops at 0.4 mV/us while the WE
       amplifier starts (4 to 10 us, its PMOS bias, tail and pass gate). 45 us after the
       amplifier woke was too short for 0.2 %.
     - ``ical``'s park switch opens half a cycle after the core wakes instead of before, which
       halves the droop, and the first trial comes six cycles after the core wakes. The time
       is found by a one-flop ``pd`` synchroniser (a whole 10 us period to resolve) and a
       half-leg decision of one cycle. ``wake`` reads 0.074 to 0.085 % at the first strobe
       at the four corners and 283 to 289 us to the reading.
   * - The first cut of the steady code changed the kept value six times in 100 wake-ups
       with the needed gain at 58.2 steps, against a row of one.
     - The band of the kept value has half-step edges, so the ideal gain can sit a quarter
       step (2 mV) from an edge, and 1.2 mV rms of search noise takes it out a few times in
       a hundred.
     - The kept value moves only after three successive searches on the same side of its
       band. The logic bench gives one change at most, with 0.877 % largest gain error.
   * - Readings after a move of the needed gain by about two half steps between wake-ups
       were up to 2.34 % off at code 3.5 (``move_tb``, offset -1.5 mV, 1.2 mV rms), against
       2 %. The step runs of the logic bench, one noise draw a case and no offset, had
       reached 1.828 %.
     - A search one half step outside the band was held for two wake-ups at every code.
       Such a reading can be a step plus the noise and offset off, and a step is 1.75 % of
       the gain at code 3.5.
     - Only from code 23 up, where a step is at most 1.3 % of the gain, does such a search
       wait for confirmation. Below, it moves the kept value at once (1.523 % at code 3.5,
       1.958 % at code 23).
   * - A pull-down on the control amplifier's output gate as the CE floor oscillated with
       the CE lead open (CE between 0.26 and 3.29 V about every 10 us), then the run stopped.
     - The open CE pin is a high-impedance node inside the clamp's loop.
     - The floor is a follower that holds CE as its own low-impedance node, and its current
       is mirrored back to lower the sink limit, so the sink backs off. A limit device in
       series between CE and the output device was also dropped, because its gate drive
       depended on how far the output gate could rise (64 uA at CE 0.6 V); it sits below
       the output device as a plain mirror of its replica.
   * - ``open_lead`` stopped with "timestep too small" where the floor takes over from the
       limit, at the default tolerance, and after the hold clamps came in again at tt on the
       10 nF read case with the RE pin leaking to avdd.
     - The takeover happens within a few microseconds, and the step control could not
       follow it from steps of up to 20 us.
     - The deck runs at ``reltol=1e-5`` with ``chgtol=1e-16`` and steps of at most 5 us, and
       each lead opens over 20 us instead of 1 us. Two CI runs met the stop again at
       ``reltol`` 5e-5 (fast_hot and fast_cold, at the opening and at the takeover), and so
       did runs of the CI decks outside CI with ``chgtol`` added (fast_hot, at a
       reconnection). At ``reltol`` 2e-5 the CI run of the core with its substrate ties
       met it in the planted ``ctrl_amp_current_limit`` copy (fast_cold, 10 nF read case,
       RE pin leaking to avdd, 83 us after the RE lead opened), which the core before the
       ties had run through; at 1e-5 the clean deck and the planted copy run at all four
       corners (``signoff sim ... open_lead``, one run each). The root cause in the bias
       node was not found.
   * - In the drawn core, nine parts of N+ Activ in PWell lay farther than 20 um from a
       substrate tie (the kit's LU.b read for every part), up to 116.7 um at the right end
       of ``xmsd`` (``layout/tie_reach.py`` on the GDS before the fix). The kit's DRC deck
       passed it.
     - The switches, cascodes and bias devices right of the trim array's guard ring had no
       tie of their own, and ``xmsd`` alone is 106 um long. The deck flags only a device
       that no sized tie touches at all.
     - Tie strips on vss down the block's left side, over ``xmcd``, under each switch row
       and between ``xmslh`` and ``xmco``; the largest distance is 14.24 um
       (``layout/tie_reach.py`` on the drawn GDS after the fix), and
       ``tests/test_tie_reach.py`` checks it on every build.
