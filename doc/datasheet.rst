letread-potentiostat datasheet
==============================

The IP is a current-mode potentiostat for metabolite sensors on IHP SG13G2. It holds four
working electrodes (WE1 to WE4) at 1.65 V against a shared reference electrode at 1.0 V,
a cell potential of 650 mV, drives the counter electrode, and reads the oxidation current
of one WE at a time, 0.1 to 8 uA, into 200 kOhm. At every release of power-down it trims
its own gain against a 4 uA calibration current, so a duty-cycled sensor chip can sleep
between samples. A settle time chosen on two pins holds ``ready`` back until a slow
sensor's double layer has taken up the change-over.

Every figure below names the run that made it and says whether it comes from the model,
from schematics or from the extracted layout. In the CI run the readout core is simulated
from its extracted layout (Magic, capacitance only, its unit arrays merged into
devices of M units), and the other analog blocks from their xschem netlists with
estimated wire loads.

Block diagram
-------------

::

      vre -->[ctrl_amp]--> ce --------+   sensor: four sites on one solution node
       re <---------------------------+
                                      |
    we1..we4, ical <--[we_mux]-- force bus --[pass_mirror]<-- we_amp <-- vwe
                         |------ sense bus ------------------------^
                         +-- park --> vpark          | copy
                                             [trim_mirror] 6-bit legs, half leg
                                                     |
                       vtop --[out_res 200k]-- out --+--> [strongarm] <-- vcal
                                                              |
                               trim_sar (1.2 V logic) <-------+  code, mux, power-down
                                       |
                                 [level_up] x 21 --> every analog control

The WE amplifier regulates the sense bus to ``vwe`` through a PMOS pass pair, which is
also the input of a unity PMOS mirror. The copy is mirrored by an NMOS mirror whose output
is the 6-bit trim array (gain k = (54 + code + half/2)/77), and flows through the rhigh
resistor from ``vtop``, so ``out = vtop - I * 200 kOhm``. Force and sense are separate
buses, so the switch resistance drops out of the cell potential. The control amplifier
drives CE and holds RE at ``vre``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 24 44

   * - Pin
     - Type
     - Value
     - Use
   * - avdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - start-up logic and level-shifter inputs
   * - we1 to we4
     - analog
     - 1.65 V
     - working electrodes
   * - ce, re
     - analog
     -
     - counter drive, reference sense
   * - vre, vwe
     - reference
     - 1.000 V, 1.650 V
     - set points, no current
   * - vpark
     - reference
     - 1.650 V
     - park line for the unselected sites, up to 28 uA
   * - vtop, vcal
     - reference
     - 2.600 V, 1.800 V
     - resistor top, trim threshold
   * - ical
     - analog
     - 4 uA sunk outside
     - calibration site
   * - ibias
     - analog
     - 2 uA into the IP
     - bias
   * - out
     - analog
     - vtop - I * 200 kOhm
     - reading, up to 5 pF load
   * - clk, rst_n
     - logic
     - 100 kHz
     - clock, asynchronous reset
   * - pd
     - logic
     - 1 = hold
     - power-down request, held for at least two clock cycles
   * - sel[1:0]
     - logic
     -
     - WE read after the search
   * - settle[1:0]
     - logic
     -
     - settle time before ``ready``, for the slowest cell in use
   * - ready, code[5:0]
     - logic
     -
     - reading valid, kept trim code (with the half leg, the kept value's last bit)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - avdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - dvdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Clock
     -
     - 100 kHz
     -
   * - Sensor current
     - 0.1 uA
     -
     - 8 uA
   * - Site Rs
     - 100 Ohm
     -
     - 10 kOhm
   * - Site Cdl
     - 10 nF
     -
     - 1 uF
   * - Site Rct
     - 100 kOhm
     -
     - 1 MOhm

The corners of sign-off are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, resistors,
capacitors and bipolars at their worst case), fast_hot (ff, 3.6 V, 70 C, best case) and
fast_cold (ff, 3.0 V, 0 C, worst case), with dvdd at 1.2, 1.08, 1.32 and 1.08 V.

Operation
---------

In hold every WE is parked, ``ical`` sits on its park line and on the buses, and clamps
hold every node of the sleeping readout core, so each wake starts from the same state.
When ``pd`` falls, the release passes one synchroniser flop. On the edge that takes it up
the comparator and the core are enabled together, and half a cycle later ``ical``'s park
switch opens. A release is taken up only once ``ical`` has been on the buses for a cycle.
Six cycles after the core wakes, once the calibration current is within 0.1 % of 4 uA, the
search starts at code 32. It decides the six trim bits from the MSB down, one every two
cycles with the comparator strobed 15 us after each trial, and then the half leg in one cycle, so the kept value has half-step resolution and
the gain ends within half a step of 200 kOhm. The buses then pass from ``ical`` to the
selected WE on one rising edge, each site floating for half a cycle only, and a 1 uA sink
on the force bus runs from a cycle before the change-over through the first half of the
settle time. ``ready`` rises at its end.

The kept value stays in the logic through hold. The first search after reset sets it. After
that a search at the kept value or half a step below it leaves it in place. A search a
whole step or more outside that band moves it at once, so a change of temperature between
wake-ups is followed on the next reading. A search just half a step outside the band moves
it at once below code 23. From code 23 up, where a step is at most 1.3 % of the gain, it
moves the value only when three in a row fall on the same side, so the code does not dither
between wake-ups when the ideal gain sits near a threshold. In the logic bench (RTL in
Icarus, behavioural readout, CI run named in the characteristics table), with 1.2 mV rms of
search noise and comparator offsets up to 1.5 mV, the readings after a change of the gain
between wake-ups stay within 1.958 %, at code 23 (1.523 % at code 3.5).

``ready`` falls at once when ``pd`` rises or ``sel`` differs from the electrode connected,
and stays low while a ``pd`` pulse is in the synchroniser. A change of ``sel`` during a
reading is switched the same way as the first change-over. Reset parks every site and takes
``ical`` off the buses, and the first clock edge after reset puts ``ical`` back.

Open leads
~~~~~~~~~~

CE sinks at most about 100 uA and sources the class-A 4 uA of the control amplifier, and a
follower keeps CE at 0.549 V or above. With the WEs at 1.65 V, no double layer can then be
driven beyond about 1.1 V against the solution, below the 1.2 V where water is electrolysed,
when the RE or the CE lead opens and its pin drifts to a rail, and a lead that reconnects
carries at most the limit. The limit makes power-up on large sites slower, since they
charge at 100 uA. No flag reports a railed control amplifier.

Settle time
~~~~~~~~~~~

A site that joins the buses sees a step between its parked potential and the set point,
from -3 to +7 mV (the WE amplifier's offset, the park line's drop and the park switch).
Choose ``settle[1:0]`` for the slowest cell in use:

.. list-table::
   :header-rows: 1
   :widths: 12 24 20 44

   * - settle
     - cycles from change-over to ready
     - time at 100 kHz
     - cells served (Cdl, Rs)
   * - 0
     - 8
     - 80 us
     - 10 nF up to 1 kOhm
   * - 1
     - 96
     - 0.96 ms
     - 10 nF at 10 kOhm, 100 nF up to 1 kOhm
   * - 2
     - 1024
     - 10.2 ms
     - 100 nF at 10 kOhm, 1 uF up to 1 kOhm
   * - 3
     - 3072
     - 30.7 ms
     - 1 uF at 10 kOhm

A release gives ``ready`` at most 220 us plus the settle time later (300 us at setting 0). A setting that is still
changing at the change-over is read as 3.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Rows marked "model" come from the command bench ``model``, which runs its own block
simulations of the extracted core, ``we_mux``, ``ctrl_amp``, ``bias`` and ``strongarm`` at
each corner and feeds the model in ``model/``. The logic rows come from Icarus runs of the
RTL, and the flow rows from the routed ``trim_sar``. The noise figures are ``.noise``
estimates, because ngspice has no periodic noise analysis.

The gain error before the search (``wake.gain_error_untrimmed_pct``, printed and not
bound) is read on ``ical`` at the kept code 60 us after the core wakes, just before the
first trial, when the calibration current is within 0.4 % of 4 uA.

Curves
------

The curves come from the run folders of the CI run named under Electrical
characteristics, at tt, drawn by the scripts that ``make plots`` runs
(``benches/post/plot_datasheet.py`` and ``benches/post/plot_wake.py``).

.. figure:: transfer.png

   Reading of WE1 against its true current and the deviation from the best straight line
   (``transfer`` bench, tt, extracted core, code 23 with the half leg on).

.. figure:: noise.png

   Input-referred noise at 4 uA on the 1 uF, 1 kOhm, 200 kOhm site, with the five largest
   device contributions at 1 Hz (``noise`` bench, tt, extracted core, ``.noise`` estimate).
   The two leading devices are MP2 (``x151``) and MP3 (``x152``), each the merged four
   units of the drawn array. Above a few hertz the amplifiers' voltage noise across the 1 uF double layer takes over.

.. figure:: loops.png

   Loop gain and phase of the case with the lowest phase margin of each loop (``we_loop``
   and ``ce_loop`` benches, tt, extracted core, 55 cell cases each, loop gain taken by
   double injection at the amplifier input with the other loop closed).

.. figure:: wake_tt.png

   A wake-up at tt: release of ``pd`` at 0 us just after a rising edge, the search on
   ``ical`` at code 23 with its six strobes, and WE1 at 4 uA on the buses with ``ready``
   at 280 us (``wake`` bench, extracted core, logic in ``d_cosim``).

.. figure:: settle.png

   Settle setting 3 on a 1 uF, 10 kOhm site at 0.1 uA, with steps of +7 and -3 mV between
   the park line and the set point (``settle_slowest`` bench, tt, extracted core, controls
   at the logic's times without a clock). The sink runs for the first half of the settle.
   The grey line is ``ready``.

.. figure:: readout_core_layout.png

   The drawn readout core, 427.7 um by 244.6 um (``make layout``).

Noise budget
------------

The plan budgeted 84 pA/rtHz at 1 Hz against the limit of 100, on a 1 uF site at 4 uA.
In the CI run of commit eb9e611, before the WE amplifier's redraw, the model split the input-referred
noise into the same parts from its own ``.noise`` runs of the blocks (``model`` bench,
extracted core), and the whole-circuit ``noise`` bench gave the total on transistors
(extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Part, pA/rtHz at 1 Hz
     - Plan
     - Model, tt
     - Model, slow_cold
     - Model, fast_hot
   * - MP2 and MP3 (flicker)
     - 55
     - 54.4
     - 55.1
     - 53.5
   * - NMOS trim mirror and legs
     - 45
     - 23.1
     - 23.2
     - 22.8
   * - ``out_res``
     - 15
     - 5.9
     - 5.9
     - 5.9
   * - ``we_amp`` voltage noise through the site
     - 30
     - 20.3
     - 20.0
     - 21.2
   * - ``ctrl_amp`` voltage noise through the site
     - 30
     - 29.0
     - 28.2
     - 30.8
   * - Sum in power
     - 84
     - 69.2
     - 69.3
     - 69.4
   * - Whole circuit, ``noise`` bench
     -
     - 69.3
     -
     - 69.5

The pair MP2 and MP3 is the largest part, as planned. The trim mirror came in at half its
budget because its 30 um long units have little flicker noise. The stretch goal of
40 pA/rtHz is missed. It would take more than a larger mirror pair, because the other
parts alone add up to 42.5 pA/rtHz at tt.

Power-up on slow sites
----------------------

The ``powerup`` bench ramps the supplies in 100 us with ``pd`` high on 10 nF sites, and
RE settles within 8 mV of its set point after 300 to 305 us over the four corners (the CI
run named under Electrical characteristics, extracted core). On four 1 uF, 1 kOhm sites,
``make powerup_slow`` (schematic, tt, the run recorded in the README) settles RE within
8 mV after 339 us and every double layer within 8 mV of 650 mV after 3.4 ms, because the
sites charge through the control amplifier's sink. A host should wait that long after
power-up before the first release on slow sites.

Start-up logic
--------------

``trim_sar`` runs on the kit's 1.2 V standard cells. Its ``logic`` bench (Icarus) wraps
it in a behavioural readout whose comparator decides from the gain k(code) with an offset
and seeded noise. It sweeps the needed gain over every code in tenths of a step at every
settle setting, with ``pd`` and ``sel`` changes at every phase, and checks the code after
each search, the code kept through hold and through a cut search, that no site is parked
and connected at once or floats for more than half a cycle, that ``ready`` is low whenever
``pd`` is high or the connected site differs from ``sel``, and the settle in exact cycles.
It then wakes the logic 100 times at fixed needed gains, steps the needed gain between
wake-ups and lets it drift, all with 1.2 mV rms of search noise, and reports the code
changes of the fixed gains and the largest gain error of every reading. ``move_tb`` moves
the needed gain between two wake-ups by 1 to 2.6 half steps, both ways, from eight places
in the band at the lowest kept value of the corners and at the lowest held one, with
comparator offsets of -1.5, 0 and +1.5 mV and 50 noise draws for each case. A reset test starts
from unknown inputs, resets during a search and a reading, and counts unknown outputs after
reset.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Logic figure (CI run)
     - Value
   * - Failed checks of the logic bench
     - 0, over 4,211 completed and 341 cut searches
   * - Unknown outputs after reset
     - 0
   * - Route and antenna violations after the stock flow
     - 0
   * - Setup slack, slow corner (1.08 V, 125 C) with a 5 % derate
     - 2998.6 ns
   * - Hold slack, slow corner
     - 0.377 ns
   * - Setup slack, fast corner (1.32 V, -40 C) with a 5 % derate
     - 2999.3 ns
   * - Hold slack, fast corner
     - 0.131 ns

In the CI run the flow (``flow/run.sh``, OpenROAD-flow-scripts on IHP SG13G2 at 100 kHz)
placed 539
standard cells (84 flip-flops) and 2,890 fillers on a die of 173.6 um by 173.6 um, a core
of 138.2 um by 136.1 um at 46 % cell utilisation. The setup slack is large because the
clock period is 10 us and the longest paths are half cycles. The slow and fast readings
share the flow's one nominal parasitic extraction, because the kit's flow has a single
extraction rules file.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Size
     - Area
   * - ``readout_core`` (drawn, ``make layout``)
     - 427.7 um by 244.6 um
     - 104,630 um2
   * - ``trim_sar`` (routed by the flow in CI)
     - 173.6 um by 173.6 um
     - 30,125 um2
   * - ``ctrl_amp``, ``we_mux``, ``strongarm``, ``bias``, level shifters
     - not drawn
     -

Open items
----------

Every row of the specification except the model's two is met in the CI run named above,
on the extracted core where it is drawn. ``signoff/readout_core.toml`` ends SIGNOFF PASS
and ``signoff/potentiostat.toml`` SIGNOFF OPEN, with the model's rows and the fault that
rides on ``model_replay`` in ``signoff/pending``. These items stay open:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - ``slow_site_start`` (in ``signoff/pending``)
     - ``make slow_site``, a wake-up on 1 uF sites with the logic in ``d_cosim``
       (schematic, tt), fails its own check that the double layers are at rest at the
       release. With ``d_cosim`` the operating point is not the hold state, and after 11 ms
       of hold the four double layers still move 1.85 mV together in the last millisecond,
       against 0.1 mV. Three attempts are recorded there. The ``settle`` and
       ``settle_slowest`` benches carry the slow sites in CI with controls that need no
       ``d_cosim``.
   * - ``model_gain``, ``model_replay`` and the fault ``strongarm_pair_width``
     - Under 16 mismatch samples at four corners the model's comparator deck stops in 9 of
       the 64 chips, the gain differs from the whole chain by up to 1.35 % and the worst
       step error reaches 2.65 % (fast_hot) in the CI run named in the characteristics
       table. The model is still to be compared with the whole-chain run of the same chip.
   * - Noise stretch goal
     - 69.5 pA/rtHz at worst against the stretch goal of 40 (the binding limit of 100 is
       met).
   * - WE offset in the step spread
     - The model takes the WE amplifier's offset spread as the plan's 3 mV at 3 sigma,
       because one run at one seed cannot give a spread.
   * - Flow parasitics
     - The slow and fast slack use one nominal extraction of the routed ``trim_sar``.
   * - Undrawn blocks
     - ``ctrl_amp``, ``we_mux``, ``strongarm``, ``bias`` and the level shifters are
       simulated from schematics with estimated wire loads, and have no layout or area.
