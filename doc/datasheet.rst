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
     - reading valid, kept trim code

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
capacitors and bipolars at their worst case) and fast_hot (ff, 3.6 V, 70 C, best case),
with dvdd at 1.2, 1.08 and 1.32 V.

Operation
---------

When ``pd`` falls, the release passes a two-stage synchroniser and the logic enables the
core with ``ical`` moved from the park line to the buses, at the kept code with the half
leg off. After four cycles it searches the trim code from the MSB down, one bit every two
cycles, strobing the comparator 15 us after each trial. The half leg stays off during the
search and is on for every reading, so the gain ends within half a step of 200 kOhm. The
buses then pass from ``ical`` to the selected WE on one rising edge, each site floating for
half a cycle only, and a 1 uA sink on the force bus runs from a cycle before the
change-over through the first half of the settle time. ``ready`` rises at its end.

``ready`` falls at once when ``pd`` rises or ``sel`` differs from the electrode connected,
and stays low while a ``pd`` pulse is in the synchroniser. A change of ``sel`` during a
reading is switched the same way as the first change-over. The kept code stays in the
logic through hold and is replaced only when a search completes.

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

A release gives ``ready`` 200 us plus the settle time later. A setting that is still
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
bound) is read on ``ical`` 40 us after the core wakes, while the WE loop is still
recovering from the make. It moves with the hold state of nodes that only leakage
defines, such as the WE amplifier's tail in hold: the same layout gave +3.3 % at tt with
every unit device extracted on its own and +0.6 % with the units merged, while the gain
after the search agreed within 0.01 %.

Curves
------

CURVES

Noise budget
------------

NOISE

Power-up on slow sites
----------------------

POWERUP

Start-up logic
--------------

LOGIC

Area
----

AREA

Open items
----------

PENDING
