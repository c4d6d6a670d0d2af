Corner crossings
================

CI judges the design at tt, slow_cold and fast_hot, where process, supply, temperature and
the passives all move the same way, and at fast_cold (fast devices, 3.0 V and 0 C against
the highest rhigh and MIM). The specification's ranges (3.0 to 3.6 V, 0 to 70 C)
also let them cross, so before the corners count as closed we run every leaf cell's block
testbench once at the crossings below, with tt for comparison. The ``wake`` bench runs at
the four corners that span the trim range, because the trim code follows rhigh against the
MOS mirrors. ``make crossings`` runs ``benches/blocks/crossings.sh``, which calls
``signoff sim benches/blocks/blocks.toml BENCH --corner CORNER --samples 0`` for each bench
and corner, keeps each run's printed figures and log in ``build/crossings/``, and fails if
any run fails. The figures below come from a run of that script on 2026-12-23, on the
schematic netlists and without mismatch. It takes about 15 minutes with three runs at once.

Corners
-------

============  ===  ========  ===========  ===============  ========
corner        MOS  avdd (V)  temperature  rhigh, MIM, HBT  dvdd (V)
============  ===  ========  ===========  ===============  ========
tt            tt   3.3       27 C         typical          1.2
slow_cold     ss   3.0       0 C          wcs              1.08
fast_hot_low  ff   3.0       70 C         bcs              1.08
ss_bcs_low    ss   3.0       70 C         bcs              1.08
ss_bcs_high   ss   3.6       70 C         bcs              1.32
ff_wcs_low    ff   3.0       0 C          wcs              1.08
ff_wcs_high   ff   3.6       0 C          wcs              1.32
============  ===  ========  ===========  ===============  ========

slow_cold is a CI corner and also the first crossing. At 70 C and bcs, rhigh is at its
lowest (0.68 of typical), so the search ends at the highest code. At 0 C with wcs it is at
its highest (1.33 of typical) and the search ends at the lowest code.

Results
-------

Each table holds the figures that judge the block. The ``bias`` currents are given over the
three load voltages of its bench (0.4, 0.8 and 1.6 V). The full printed set of every run is
in ``build/crossings/figures.txt``.

``bias``
~~~~~~~~

==============================  ==============  ==============  ==============  ==============  ==============  ==============  ==============
figure                          tt              slow_cold       fast_hot_low    ss_bcs_low      ss_bcs_high     ff_wcs_low      ff_wcs_high
==============================  ==============  ==============  ==============  ==============  ==============  ==============  ==============
ib_ctrl (uA)                    1.008 to 1.009  1.005 to 1.006  1.007 to 1.008  1.005 to 1.006  1.008 to 1.009  1.007 to 1.008  1.011 to 1.012
ib_we, ib_trim, ib_cmp (uA)     1.008 to 1.009  1.005 to 1.006  1.007 to 1.008  1.005 to 1.006  1.008 to 1.009  1.007 to 1.008  1.011 to 1.012
isink (uA)                      1.005           1.005           1.006           1.005           1.005           1.006           1.006
supply less outputs, hold (uA)  1.01            1.01            1.01            1.00            1.01            1.01            1.01
supply less outputs, on (uA)    3.02            3.02            3.02            3.01            3.02            3.02            3.03
ib_ctrl glitch (%)              0.48            0.33            0.47            0.35            0.48            0.46            0.60
==============================  ==============  ==============  ==============  ==============  ==============  ==============  ==============

``ctrl_amp``
~~~~~~~~~~~~

==================================  ======  =========  ============  ==========  ===========  ==========  ===========
figure                              tt      slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
==================================  ======  =========  ============  ==========  ===========  ==========  ===========
supply (uA)                         8.26    8.17       8.26          8.21        8.31         8.22        8.33
RE error, 0 to 34 uA, highest (mV)  0.0062  0.0061     0.0071        0.0076      0.0077       0.0056      0.0062
output gate at 34 uA (V)            0.879   0.940      0.808         0.912       0.912        0.836       0.836
==================================  ======  =========  ============  ==========  ===========  ==========  ===========

``we_amp``
~~~~~~~~~~

=======================  =====  =========  ============  ==========  ===========  ==========  ===========
figure                   tt     slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
=======================  =====  =========  ============  ==========  ===========  ==========  ===========
DC gain (dB)             57.8   60.6       53.9          53.7        53.7         60.9        60.9
systematic offset (mV)   -0.55  -0.06      -0.40         -0.16       -1.41        -0.16       -0.72
supply (uA)              11.34  11.33      11.35         11.35       11.36        11.33       11.34
pass gate at 12 uA (V)   1.415  0.966      1.285         1.055       1.657        1.198       1.799
pass gate at 0.1 uA (V)  2.160  1.677      2.098         1.899       2.500        1.881       2.481
output, 56 dB from (V)   0.47   0.42       none          none        none         0.40        0.40
output, 56 dB to (V)     2.95   2.70       none          none        none         2.70        3.29
supply, off (nA)         0.22   0.20       0.23          0.20        0.24         0.21        0.25
=======================  =====  =========  ============  ==========  ===========  ==========  ===========

``loops``
~~~~~~~~~

===============================  ====  =========  ============  ==========  ===========  ==========  ===========
figure                           tt    slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
===============================  ====  =========  ============  ==========  ===========  ==========  ===========
WE loop phase margin (deg)       50.5  46.5       48.9          51.5        51.2         45.8        45.5
control loop phase margin (deg)  65.0  56.5       49.3          47.5        47.8         56.5        56.6
WE loop on ical (deg)            95.6  95.5       97.0          96.8        96.8         96.1        96.2
===============================  ====  =========  ============  ==========  ===========  ==========  ===========

``level_up``
~~~~~~~~~~~~

===================  =====  =========  ============  ==========  ===========  ==========  ===========
figure               tt     slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
===================  =====  =========  ============  ==========  ===========  ==========  ===========
delay, rising (ns)   15.7   20.4       15.8          21.7        17.4         14.8        11.3
delay, falling (ns)  11.7   17.2       11.3          17.2        12.5         11.3        8.6
avdd idle (nA)       0.073  0.066      0.095         0.067       0.081        0.068       0.084
===================  =====  =========  ============  ==========  ===========  ==========  ===========

``we_mux``
~~~~~~~~~~

==================  ====  =========  ============  ==========  ===========  ==========  ===========
figure              tt    slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
==================  ====  =========  ============  ==========  ===========  ==========  ===========
park switch (Ohm)   43.1  84.2       62.9          98.5        42.5         51.4        26.0
force switch (Ohm)  636   1137       883           1364        654          709         395
sense switch (Ohm)  3184  5258       4365          6707        3388         3357        2010
force bus (fF)      32.3  32.9       32.2          33.0        32.4         32.1        31.7
==================  ====  =========  ============  ==========  ===========  ==========  ===========

``out_res``
~~~~~~~~~~~

=================  ======  =========  ============  ==========  ===========  ==========  ===========
figure             tt      slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
=================  ======  =========  ============  ==========  ===========  ==========  ===========
resistance (kOhm)  200.26  266.23     135.94        135.94      135.94       266.23      266.23
=================  ======  =========  ============  ==========  ===========  ==========  ===========

``trim_mirror``
~~~~~~~~~~~~~~~

==============================  ======  =========  ============  ==========  ===========  ==========  ===========
figure                          tt      slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
==============================  ======  =========  ============  ==========  ===========  ==========  ===========
k, code 0                       0.7015  0.7015     0.7016        0.7015      0.7015       0.7015      0.7015
k, code 63                      1.5195  1.5194     1.5195        1.5194      1.5194       1.5195      1.5195
k against (54 + code) / 77 (%)  0.029   0.023      0.042         0.028       0.028        0.033       0.033
k over 0.1 to 8 uA (%)          0.129   0.129      0.147         0.121       0.121        0.140       0.140
input at 8 uA (V)               0.857   0.924      0.778         0.883       0.883        0.818       0.818
droop, output at 1.0 V (%)      0.018   0.013      0.030         0.017       0.017        0.020       0.020
==============================  ======  =========  ============  ==========  ===========  ==========  ===========

``trim_noise``
~~~~~~~~~~~~~~

================================  ====  =========  ============  ==========  ===========  ==========  ===========
figure                            tt    slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
================================  ====  =========  ============  ==========  ===========  ==========  ===========
noise at 1 Hz, code 23 (pA/rtHz)  23.1  23.3       22.9          23.7        23.7         22.5        22.5
noise at 1 Hz, code 0 (pA/rtHz)   25.5  25.6       25.2          26.1        26.1         24.7        24.7
================================  ====  =========  ============  ==========  ===========  ==========  ===========

``strongarm``
~~~~~~~~~~~~~

========================  ====  =========  ============  ==========  ===========  ==========  ===========
figure                    tt    slow_cold  fast_hot_low  ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
========================  ====  =========  ============  ==========  ===========  ==========  ===========
preamplifier gain         6.97  9.70       4.34          4.19        4.20         10.08       10.12
kickback, peak (mV)       0.35  0.26       0.20          0.03        0.17         0.47        0.69
decision, 1 mV up (ns)    16.0  15.9       17.1          17.5        16.9         15.6        15.3
decision, 1 mV down (ns)  15.9  15.6       17.0          17.3        16.8         15.5        15.2
avdd idle (nA)            0.47  0.43       0.55          0.26        0.41         0.43        0.47
========================  ====  =========  ============  ==========  ===========  ==========  ===========

``wake``
~~~~~~~~

===============================  ==========  ===========  ==========  ===========
figure                           ss_bcs_low  ss_bcs_high  ff_wcs_low  ff_wcs_high
===============================  ==========  ===========  ==========  ===========
gain error at code 23 (%)        -31.7       -32.0        34.6        33.7
gain error after the search (%)  0.18        0.18         -0.58       -0.58
release to within 1 % (us)       265.8       265.7        267.5       267.4
release to ready (us)            277.0       277.0        277.0       277.0
final code                       59          59           3           3
strobe nearest to vcal (mV)      1.53        1.53         2.88        2.88
===============================  ==========  ===========  ==========  ===========

Findings
--------

Every block works at every crossing. The ``wake`` search ends on code 59 at ss_bcs and on
code 3 at ff_wcs, the same codes as at fast_hot and slow_cold, because the code follows
rhigh and not the MOS corner. The crossings therefore ask for no more trim range than the
CI corners. The reading is within 0.6 % after the search and within 1 % of its final value
268 us after the release (the limit is 300 us). The items below either miss a block's
target or leave a thin margin on a row.

``we_amp`` DC gain, missed.
  The target is at least 56 dB. The gain is 53.7 dB at ss_bcs_low and ss_bcs_high and
  53.9 dB at fast_hot_low, 2.3 dB short. A run at fast_hot gives 53.9 dB as well, so the
  miss comes with 70 C and rhigh at bcs, not with the crossing itself. The gain is set on
  purpose by the 13.9 MOhm rhigh load (``XRL``) from the output to the cascode bias node, so
  it follows rhigh (0.68 of typical at these corners) and the input pair's weak-inversion
  gm, which falls with temperature. The systematic offset at 3.6 V (-1.41 mV at
  ss_bcs_high) is the same effect. It is the difference between ``vcp`` (2.44 V there) and
  the 1.8 V output, divided by the gain. In a copy of the netlist with ``XRL`` lengthened from
  4300 um to 6300 um the gain reached 56.8 dB at ss_bcs_low, but the WE loop at Rs 100 Ohm,
  Cdl 10 nF and 1 uA fell to 42.0 deg at ff_wcs_low and 41.2 deg at slow_cold, so that is
  no fix. The row that the gain serves still holds. ``transfer`` at code 23 gives 646.0 to
  650.1 mV at ss_bcs_low, against 646.4 to 649.9 mV at tt (limits 642 and 658 mV).
  Proposed: keep the circuit, and give the target as 53 dB at 70 C with rhigh at bcs. The
  pass-gate line of the WE potential budget then becomes about 1.7 mV (0.84 V of gate swing
  from 0.1 to 12 uA over 484 V/V), for a total of 7.7 of 8 mV.

``we_mux`` park switch, missed.
  ``park_ohm`` is 98.5 Ohm at ss_bcs_low, 17 % above its slow_cold value of 84.2 Ohm. A
  parked site at 8 uA then drops 0.79 mV, against the 0.7 mV that the slow-site step
  budget allows. ss MOS lose mobility at 70 C, and at 3.0 V the NMOS half of the switch
  has the least gate drive. Proposed: widen the park NMOS (``XMNP1`` to ``XMNP4`` and
  ``XMNPC``) from 80 um in eight fingers to 100 um in ten. A copy of the netlist gave
  81.8 Ohm at ss_bcs_low (0.65 mV) and 69.7 Ohm at slow_cold, at the cost of a little more
  capacitance on each pin.

WE loop phase margin, thin.
  The ``loops`` bench reads 45.8 deg at ff_wcs_low and 45.5 deg at ff_wcs_high, the lowest
  of all corners. ``we_loop`` on the whole circuit agrees, with 45.4 deg at both ff_wcs
  corners for Rs 10 kOhm, Cdl 1 uF, Rct 1 MOhm and 8 uA, crossing at 5.5 MHz (3.8 MHz at
  fast_hot). The row (at least 45 deg) holds by 0.4 deg, before mismatch and extracted
  wiring. The margin of this case depends on ``XRZ``, the 80 kOhm rhigh in series with the
  0.4 pF compensation capacitor, which spreads with rhigh. Shortening it helps at wcs and
  costs at bcs, as the netlist copies below show (``we_loop``, worst of its 55 cases, in
  degrees).

  ===========  =======  ============  ============
  corner       as is    XRZ 22.3 um   XRZ 20 um
  ===========  =======  ============  ============
  tt           50.8     50.5          not run
  slow_cold    49.3     50.6          51.4
  fast_hot     47.6     46.8          46.0
  ss_bcs_low   49.6     48.8          47.9
  ff_wcs_low   45.4     47.1          48.3
  ff_wcs_high  45.4     47.1          not run
  ===========  =======  ============  ============

  Proposed: ``XRZ`` of ``we_amp`` from 24.6 um to 22.3 um, which lifts the lowest margin
  over these corners from 45.4 to 46.8 deg. A larger gain needs a roll-off that does not
  follow rhigh, which we have not tried.

Control loop phase margin, thin in the block testbench only.
  The ``loops`` bench reads 47.5 deg at ss_bcs_low, for Rs 100 Ohm, Cdl 100 nF, Rct
  1 MOhm and 0.1 uA with a crossing at 2.3 kHz. The same case reads 67.8 deg at tt and
  49.6 deg at fast_hot. The margin falls with rhigh. In deck copies, ss with rhigh at bcs and 0 C
  gives 60.1 deg, and ss with rhigh at wcs and 70 C gives 64.7 deg. ``ce_loop`` on the whole circuit gives
  70.0, 67.6 and 67.7 deg at ss_bcs_low, ss_bcs_high and fast_hot_low, so the row keeps its
  margin. We did not look into why the block testbench reads lower.

``strongarm`` preamplifier gain, lower but within use.
  The gain falls to 4.2 at ss_bcs, from 7.0 at tt and 4.4 at fast_hot, because its rhigh
  loads are at their lowest and the pair's gm falls with temperature. The latch offset
  then counts 1.7 times more at the input than at tt. The offset under mismatch is not
  measured here. In ``wake`` at ss_bcs the strobe nearest to ``vcal`` sees 1.5 mV and the
  search ends on the expected code. No change is proposed.

After these runs
----------------

The block runs above were made before the drawn core, the double-injection loop benches and
the new sizes of ``we_amp`` (see the README's Layout section). The block
testbenches of ``we_amp`` and ``loops`` and the ``wake`` runs above are of the old circuit
and have not been run again at the crossings, so the DC gain and WE loop notes above
describe that circuit. In those runs the corner ``fast_cold`` was called ``ff_wcs_low``
(ff, 3.0 V, 0 C, wcs, the same corner). It is now a corner of CI.

Loops on the extracted core
---------------------------

``we_loop`` and ``ce_loop`` ran once at every crossing on the extracted core with the first
new sizes of ``we_amp`` (XRL 1548 um, XCC 25 um square, XRZ 17 um), through ``benches/blocks/crossings.sh we_loop ce_loop`` on the block
configuration, which now lists the drawn core (commit "README layout section: fold and
pass-gate capacitance before and after, loop margins by double injection, the gain
shelves"). Both benches take the loop gain by double injection over their 55 cell cases.
The table gives the lowest margin in degrees and its case, and in brackets the single
series probe's lowest margin, which judges nothing.

============  =============  =====================================  =============  ===================================
corner        ``we_loop``    its worst case                         ``ce_loop``    its worst case
============  =============  =====================================  =============  ===================================
tt            67.9 (67.9)    Rs 100, 10 nF, 1 MOhm, 8 uA, 63 kHz     70.3 (70.7)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 1.5 MHz
slow_cold     61.9 (61.9)    Rs 100, 10 nF, 1 MOhm, 1 uA, 30 kHz     72.1 (72.7)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 1.8 MHz
fast_cold     61.4 (61.4)    Rs 100, 10 nF, 1 MOhm, 1 uA, 31 kHz     67.8 (68.5)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 1.9 MHz
fast_hot_low  64.4 (70.0)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 2.9 MHz    66.1 (66.4)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 1.3 MHz
ss_bcs_low    65.4 (71.5)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 2.7 MHz    68.6 (68.9)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 1.2 MHz
ss_bcs_high   66.5 (71.6)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 2.8 MHz    67.4 (67.4)    Rs 100, 100 nF, 1 MOhm, 0.1 uA, 2.7 kHz
ff_wcs_high   61.4 (61.4)    Rs 100, 10 nF, 1 MOhm, 1 uA, 32 kHz     67.7 (68.4)    Rs 10k, 10 nF, 1 MOhm, 8 uA, 2.0 MHz
============  =============  =====================================  =============  ===================================

Every case of both loops falls through 0 dB once and never rises through it, so both rows
and the goal of 55 degrees hold at every crossing. The WE loop is thinnest at the cold
corners, on the low-Rs sites where the amplifier's pole and the site's Cdl act as two
integrators. The committed sizes (XRL 2580 um, XCC 22 um square, XRZ 16 um) came after
this run, when the first sizes missed the ``settle_ready`` row at fast_hot. They have not
been run at the crossings. The four CI corners judge them, and at those corners they keep
55.3 to 61.2 degrees against 61.4 to 67.9 with the first sizes.

What was not run
----------------

- ``slow_site`` is not part of the crossings (``make slow_site`` runs it at tt).
- ``wake`` runs only at the four trim corners. tt, slow_cold and fast_hot are covered by
  CI, at codes 22, 3 and 59.
- Nothing here has mismatch, so the ``strongarm`` offset (0.007 mV) and the ``we_amp``
  offset are the systematic parts only.
- The off leakage of ``we_mux`` reads 0.0006 pA at every corner, 70 C included, which is
  the simulator's floor, so the crossings say nothing about leakage.
- The first attempt of ``wake`` at ss_bcs_low and ss_bcs_high stopped because the
  compiled start-up logic was older than the bench (``d_cosim`` reported 8 inputs against
  6). Both ran after ``make cosim``, and the recorded run has no failure.
- The ``transfer``, ``we_loop`` and ``ce_loop`` figures quoted above, the block runs at
  fast_hot, and the netlist and deck copies with changed devices or corners come from extra
  runs of the same decks, not from ``make crossings``.
