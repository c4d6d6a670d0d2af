# letread-potentiostat

A current-mode potentiostat for wearable and implantable metabolite sensors on IHP SG13G2.
It holds four working electrodes (WE) at 1.65 V against a shared reference electrode (RE) at
1.0 V, a cell potential of 650 mV, and reads the oxidation current of one WE at a time, from
0.1 to 8 uA, into a 200 kOhm transimpedance. Its gain calibrates itself at every release of
power-down, so a duty-cycled sensor chip can sleep between samples and still read true
currents.

The selected WE is regulated by the WE amplifier through a PMOS pass pair, which is also the
input of a unity PMOS mirror. The copy is mirrored again by an NMOS mirror whose output leg
is a 6-bit trim array, and the trimmed current flows through an rhigh resistor from `vtop`,
so `out = vtop - I * 200 kOhm`. The control amplifier drives the counter electrode (CE) and
holds RE at `vre`. Unselected WEs, and the calibration site `ical` when it is not in use, are
parked on `vpark`. At every wake-up the start-up logic steers the bench's 4 uA at `ical`
through the multiplexer and searches the trim code with a StrongARM comparator against
`vcal`. A settle time chosen on two pins holds `ready` back until a slow sensor's double
layer has taken up the step between the park line and the set point.

```
   vre -->[ctrl_amp]--> ce --------+   bench cell: four Randles sites
    re <---------------------------+   on one solution node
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
```

## Results

Every figure below comes from the spec phase of one run of the CI job (`bash .ci/run` on a
clean clone with an empty HOME, commit "Characteristics table: a row that fails says so,
with the runs that gave a value"), whose spec check of `signoff/potentiostat.toml` ended
OPEN with only the model's two rows failing (see Model). Its spec phase alone took
19.6 minutes on 8 cores, so the whole job runs well over the 25 minutes aimed at. The
readout core is simulated from its extracted layout (Magic, capacitance only, see Layout).
The other blocks are simulated from their xschem netlists, whose levels above carry
estimated wire loads, and the start-up logic runs in `d_cosim` where the bench needs it.
The tt column is the typical corner without mismatch. The last column covers tt,
slow_cold, fast_hot and fast_cold, with 16 fixed-seed mismatch samples at each corner for
the `transfer` rows and 8 for the `wake` rows. Both loop margins are taken by double
injection.

| figure | limit | tt | every corner and sample | bench |
|---|---|---|---|---|
| WE-to-RE potential, lowest, every WE selected, parked and in hold | at least 642 mV | 646.0 mV | 644.1 mV | `transfer` |
| WE-to-RE potential, highest | at most 658 mV | 650.0 mV | 652.7 mV | `transfer` |
| WE lead current reached by the sweep, lowest and highest | at most 0.1 and at least 8 uA | 0.050 and 8.087 uA | 0.029 to 0.075 and 8.063 to 8.111 uA | `transfer` |
| linearity, 0.1 to 8 uA | at most 0.5 % FS | 0.002 % | 0.170 % (slow_cold, no samples) | `transfer` |
| input-referred noise at 1 Hz, 4 uA (.noise estimate) | at most 100 pA/rtHz | 69.3 | 69.5 | `noise` |
| gain error before the search (code 23, `ical`) | printed | +0.5 % | -32.2 to +38.7 % (no samples) | `wake` |
| gain error after the search, 4 uA on WE1 | within 2 % | -0.32 % | -1.23 to -0.01 % | `wake` |
| `ical` error against 4 uA at any strobe | at most 0.2 % | 0.075 % | 0.109 % | `wake` |
| gain error after the search, `vcal` on the MSB boundary | within 2 % | | -0.72 to +0.07 % (2 samples a corner) | `wake_msb` |
| searched code against the code that reads true, same wake | within 1 step | | -0.62 to +0.06 steps | `wake_msb` |
| release to a reading within 1 % | at most 300 us | 273 us | 279 us (fast_hot, no samples) | `wake` |
| reading at `ready` against its final value | within 1 % | +0.08 % | +0.22 % | `wake` |
| final trim code, half leg as the last half step | | 22.5 | 3.5 (slow_cold, fast_cold) to 58.5 (fast_hot) | `wake` |
| WE loop phase margin, whole cell grid | at least 45 deg, goal 55 deg | 61.1 deg | 55.8 deg (fast_hot) | `we_loop` |
| control loop phase margin, whole cell grid | at least 45 deg | 78.0 deg | 67.9 deg (fast_hot) | `ce_loop` |
| RE within 8 mV after a 100 us supply ramp | at most 1000 us | 644 us | 767 us (fast_hot) | `powerup` |
| time beyond 1.2 V on any double layer, RE then CE lead open 1 ms | 0 | 0 | 0 | `open_lead` |
| peak CE lead current in the same runs | at most 150 uA | 100.1 uA | 101.5 uA (fast_hot) | `open_lead` |
| code changes in 100 wake-ups, steady needed gain (logic) | at most 1 | 1 | once | `logic` |
| largest gain error, steady (logic), after shifts of the gain (logic) | at most 1.2 %, at most 2 % | 0.877 %, 1.958 % | once | `logic` |
| power, reading, zero sensor current | at most 150 uW | 93.6 uW | tt only | `power` |
| power in hold | at most 60 uW | 45.8 uW | tt only | `power` |
| largest reading error, WE1 to WE4 at 1, 2, 4, 8 uA | at most 2.5 % FS | 0.32 % | 0.45 % | `scan` |
| model gain against the whole-chain transistor run, 4 uA | at most 1 % | open | 1.35 % (55 of 64 chips ran) | `model` |
| largest error of a recovered lactate step | at most 2 % | open | 2.65 % (fast_hot, 55 of 64 chips ran) | `model` |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | once | `logic` |
| route and antenna violations of `trim_sar` | 0 | 0 | once | `flow` |
| setup and hold slack with a 5 % derate, slow and fast corners | at least 0 | | 0.133 ns (hold, fast) | `flow` |
| reading at `ready` against the faradaic current, 1 uF and 10 kOhm at setting 3 | at most 1 % FS | 0.54 % | 0.67 % | `settle_slowest` |
| the same, slowest cells of settings 0 to 2 and setting 3 at 8 uA | at most 1 % FS | 0.42 % | 0.65 % | `settle` |
| step that a change-over gives a 10 nF double layer | at most 1 mV | 0.27 mV | 0.28 mV | `settle` |
| core alone, linearity (`signoff/readout_core.toml`) | at most 0.5 % FS | 0.001 % | 0.144 % (slow_cold) | `core` |

The rows of the reading at `ready`, the transfer's reach, the three `settle` rows and the
margin goal are the project's own, beside the specification's. The stretch goal of
40 pA/rtHz is missed (69.5 pA/rtHz). The linearity row is judged at code 23 at every corner,
so at slow_cold and fast_cold, where rhigh is at its highest, `out` falls to about 0.45 V at
8.1 uA and the trim legs begin to compress, which no trimmed part sees. The gain error before
the search is read at the kept code just before the first trial. `signoff/pending`
lists the model's rows, the fault on `model_replay` and the `slow_site` run below, with
its three attempts.

The `noise` bench prints its leading contributions at 1 Hz. The flicker noise of the mirror
pair MP2 and MP3 leads, 62 % of the output noise power at tt (7.7 uV/rtHz at `out` from
each, one merged device of four units in the simulation netlist). The NMOS trim mirror
follows, and then the control amplifier's input pair (about 3.5 % each).

![wake at tt](doc/wake_tt.png)

The wake at tt (`benches/post/plot_wake.py` on the CI run's `wake` folder). The release of
`pd` is at 0 us, just after a rising edge, the slowest phase. The core wakes on `ical` at
code 23, the six strobes decide the code from the MSB down (`out - vcal` at the strobes:
-98.3, +69.7, -13.5, +28.2, +7.4 and -3.1 mV, so the code ends at 22), and WE1 takes the
buses near 200 us with the sink on. The reading is within 1 % of its final value 253 us
after the release, and `ready` rises at 280 us.

### Runs outside CI

| run | what | result |
|---|---|---|
| `make powerup_slow` | power-up on four 1 uF, 1 kOhm sites, references first and supplies first, schematic, tt, run on commit 02299e3 (the logic has changed since only in what it does after a release) | RE within 8 mV after 339 us, every double layer within 8 mV of 650 mV after 3.4 ms |
| `make slow_site` | a wake on 1 uF sites with the logic, after 11 ms of hold, schematic, tt, run with the deck as committed in 488e5be | fails its own check: the operating point with `d_cosim` is not hold, and after 11 ms the four double layers still move 1.85 mV together in the last millisecond of hold, against 0.1 mV (listed as `slow_site_start` with its three attempts) |
| `make crossings` | every block bench at the crossings of the ranges, `wake` across the trim range, schematic | every block works; see `doc/crossings.rst` |

Power-up on 1 uF sites is fast because the sites charge through the CE sink, not through
its class-A source.

## Model

`model/` is a Python model of the read chain's errors and noise, in the form of its
equations (`model/README.md`). Its command bench `model` simulates the blocks at each
corner of sign-off (the extracted core on `bias`, `ctrl_amp`, `we_mux`, `strongarm`, and
the whole chain at code 23 for comparison), takes the mirror ratio, the leg weights, the
resistor, the bend of the gain, the WE error, the comparator's offset and noise, the park
drop and every noise density from those runs, and then replays a chronoamperometry record
of lactate steps (`tests/cases/lactate_steps.csv`, 0.2 mM steps to 1 mM on a 5 uA/mM
sensor, one sample every 10 s, each sample a full wake-up with search, settle and a 20 ms
reading).

The model's two rows now run on 16 mismatch samples at each of the four corners, and both
stand open in `signoff/pending`. In the CI run named under Results the model's comparator
deck stopped with "timestep too small" in 9 of the 64 chips, the model's gain differed from
the whole chain by up to 1.35 % (12 of the 55 chips that ran over 1 %), and the largest step
error reached 2.65 % (5 chips over 2 %, three at fast_hot, one at fast_cold and one at
slow_cold). The CI run of commit "open_lead: leads open over 20 us at reltol 2e-5 and chgtol
1e-16, a lead counts as open from the start of its ramp", with the same model, decks and
circuits, had 7 chips stop, 1.39 % and 2.46 %. The comparison itself is still the core's own reference case rebuilt
from its legs, and the replay draws a new WE offset at every sample, so neither figure is
yet the prediction that the rows ask for. The planted comparator fault rides on
`model_replay`, so it stays open with it.

## Start-up logic

`benches/logic/` holds the logic bench and the reset test, which the command bench `logic`
runs in Icarus. In the last `signoff sim` run of `logic` the bench checked 11,023 completed
and 328 cut searches and 158,400 moves of the needed gain with no failure, and the reset
test found no unknown output. `flow/` takes `trim_sar` through the kit's stock OpenROAD flow
at 100 kHz with slow and fast corners and a 5 % derate. The datasheet gives its slack and floorplan.

The wake now enables the comparator and the core on the same edge, and reset leaves `ical`
off the buses. The benches that run the logic in `d_cosim` (`wake`, `wake_msb`, `scan`,
`slow_site` and the planted fault `trim_sar_ical_late`) have not been rerun since, so their
figures in Results come from the sequence that was one cycle longer.

## Layout

![readout core](doc/readout_core_layout.png)

The readout core is drawn by `layout/readout_core.tcl` in Magic from the kit's own device
generators, 427.7 um by 244.6 um (104,630 um2). The NMOS trim array (bottom) is one
common-centroid array of 1 um by 30 um units, 28 rows of seven with a dummy at each end of
every row, and its half-unit leg is one 1 um by 60 um device. `out_res` (six 47.1 um strips
between two dummies, and the 5 pF MIM) sits in the free corner right of the array's rows.
Above the array are `pass_mirror` (MP2 and MP3 interleaved over two rows, MP0 and MP1 in
four well islands tied to their own sources) and `we_amp`, drawn as one column: the
interleaved input pair with end dummies at the bottom, the interleaved fold sinks above it,
the cascodes and NMOS bias above those, and the PMOS loads on top. The fold nodes `fa` and
`fb` are two short tracks each with a vss track between them, the out devices sit at the
right end of the column next to XRZ and the out end of XRL, and the enable switches keep
to the left end. XRL (48 strips of 53.75 um) has its own guard ring and a tied dummy strip
at each end, and XCC (22 um square) keeps room to grow to 40 um square.
The switches, cascodes and bias devices right of the array's guard ring have their own
substrate ties on vss: a strip down their left side, one over `xmcd`, one under each
switch row and one between `xmslh` and `xmco`. The kit's rule LU.b asks every part of N+
Activ in PWell to lie within 20 um of such a tie, and the kit's deck flags only a device
that no tie reaches at all; `layout/tie_reach.py` measures every part, and
`tests/test_tie_reach.py` runs it on drawn cases with known answers and on the built core
in `make test`. The largest distance is 14.24 um, at `xmbb`'s right end (`layout/tie_reach.py`
on the drawn GDS of commit "Substrate ties for the devices right of the trim array", the
layout that the CI run of the commit after it also tested).
`signoff/readout_core.toml` passes the kit's KLayout DRC, the LVS match and
`core_linearity` at every corner.

The earlier drawing put the fold sinks in one column and the pair and cascodes in the
other, so `fa` and `fb` ran side by side across the amplifier. The table gives the
capacitance on the amplifier's sensitive nets in our Magic extraction
(`build/layout/extract/readout_core_flat.spice`, every capacitor that touches the net
summed), before the redraw (commit "README and datasheet figures and curves from the CI
run of the fixed-order netlist") and as committed now. The pass-gate node is the WE
amplifier's `out`, which drives the gates of MP0 and MP1. Its figure holds wiring only. XRL's
own body capacitance comes from the rhigh model, and is about 60 % of what it was, because
XRL is now 2580 um long instead of 4300 um.

| net | before | now |
|---|---|---|
| `fa`, total | 116.8 fF | 65.9 fF |
| `fb`, total | 117.1 fF | 64.7 fF |
| between `fa` and `fb` | 60.6 fF | 4.1 fF |
| pass-gate node, total | 108.8 fF | 42.0 fF |

The loop benches take the loop gain by double injection (a series voltage and then a shunt
current at the amplifier input, combined as T = (Tv·Ti − 1)/(Tv + Ti + 2)), because a
series probe alone reads the margin high where the sense bus behind its switch and Rs is
not a low impedance against the amplifier's gate. On the core before this work the WE loop
had 48.8, 41.8, 47.1 and 38.6 degrees at tt, slow_cold, fast_hot and fast_cold by double
injection (Rs 10 kOhm, Cdl 1 uF, Rct 1 MOhm, 8 uA), against 53.8, 48.0, 51.2 and 43.7 by
the single probe. The redraw alone gave back about 2 to 3 degrees (single probe, tt and
slow_cold). The rest came from the compensation, whose sizes pull against each other in
three places. The 10 kOhm sites at 8 uA cross at 3 to 5 MHz, near their pin pole (10 kOhm
with 5 pF, about 3.2 MHz), where the amplifier is already flat at its gain above the
XCC-XRZ zero, so a shorter XRZ helps them and a smaller XCC hurts them. The 100 Ohm, 10 nF
sites cross at 30 to 60 kHz with the amplifier's pole and Cdl as two integrators, so they
want the amplifier's pole high, which a smaller XCC and a shorter XRL give. The shortest
settle wants the loop to recharge a 10 nF site at 0.1 uA within 40 us of the sink's end, and
the recharge time constant is Cdl over the amplifier's DC gain times the pass pair's gm, so
it wants XRL long. A first sizing (XRL 1548 um, near 50 dB at tt) gave 61.4 to 67.9 degrees
but missed the `settle_ready` row at fast_hot (1.15 % FS, on the 10 nF, 100 Ohm site at
0.1 uA) in the first CI run of this work. The committed sizes are XRL 2580 um (about 54 dB
at tt), XCC 22 um square instead of 20 um, and XRZ 16 um instead of 24.6 um. `we_loop` runs
while working (`signoff sim`, extracted core, one corner each) gave 61.2, 55.9, 55.3 and
55.7 degrees at tt, slow_cold, fast_hot and fast_cold, the cold corners on the Rs 100 Ohm,
10 nF, 1 uA case and fast_hot on Rs 10 kOhm, 10 nF, 8 uA. `settle` gave 0.65 % FS at
fast_hot.

Every case with Cdl 1 uF has a gain shelf at about A0·Gm·Rs between 1 and 10 kHz, where
the control loop stops holding RE. A shelf that falls through 0 dB, rises back through it
and falls again would fail the margin's check for an upward crossing, even though its phase
there is harmless. The shelves move with the DC gain and about 9 dB across the corners. With
XRL between about 2.0 and 2.3 mm the Rs 100 Ohm, 1 uF, 8 uA shelf at fast_hot dips to
-0.6 dB and rises back through 0 dB near 3.5 kHz (XRL 2064 um). At 2580 um it stays above
0 dB, and at 1548 um it stayed below after one fall.

The whole-circuit benches and the model simulate the core from
`build/layout/readout_core_sim.spice`: Magic's flat extraction of the drawn core, in which
`layout/merge_parallel.py` merges every array's parallel units into one device of M units.
signoff matches it against the schematic (LVS) before it simulates it. The core then has
63 MOS devices instead of 559, and the benches run about twice as fast. `signoff sim` runs
at tt with both netlists, before the hold clamps, gave the same figures (active power
88.49 uW, noise 69.33 pA/rtHz, gain error after the search -0.319 % against -0.322 %),
except the gain error read before the search, +0.6 % against +3.3 %, which then followed
the hold state of nodes that only leakage defined. The hold clamps now define every node of
the sleeping core (see Wake-up sequence).

## Use

Two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | netlists the cells, compiles the start-up logic and runs the `wake` bench at typical, printing its figures |
| `make test` | the CI job: the tests of the measurement code, the model, `trim_sar` and the drawn core's tie distance, then `signoff run` on `signoff/readout_core.toml` and on `signoff/potentiostat.toml`, over every corner and sample |

Both build the xschem netlists, the start-up logic for `d_cosim`, the readout core's
layout (Magic, then `layout/rhigh_gds.py`) and its simulation netlist (Magic's flat
extraction, then `layout/merge_parallel.py`). Other targets: `make crossings`,
`make slow_site`, `make powerup_slow` (runs too long for CI, recorded below) and
`make plots` (the README's and datasheet's figures from the run folders of the last
`make test`).

The project needs these tools on the path: the `signoff` command (the project's sign-off;
its last line is the verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with
XSPICE and its Icarus Verilog bridge (`ivlng`), Icarus Verilog, xschem, Magic, netgen,
KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT/ihp-sg13g2`, a Python with the `klayout` module in `$PYTHON_EXE`, and
Python 3 with NumPy and pytest (matplotlib for `make plots` only). `.ci/run` checks for
each tool and installs the Python packages.

## Ports

| port | type | value | use |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V | analog |
| dvdd | supply | 1.08 to 1.32 V | logic and shifter inputs |
| we1 to we4 | analog | 1.65 V | working electrodes |
| ce, re | analog | | counter drive, reference sense |
| vre, vwe | reference | 1.000 V, 1.650 V | set points, no current |
| vpark | reference | 1.650 V | park line, same bench reference as `vwe` on its own wire |
| vtop, vcal | reference | 2.600 V, 1.800 V | resistor top, trim threshold |
| ical | analog | 4 uA sunk by the bench | calibration site |
| ibias | analog | 2 uA into the IP | bias |
| out | analog | vtop - I * 200 kOhm | reading, 5 pF external load |
| clk, rst_n | logic | 100 kHz | from the bench |
| pd | logic | 1 = hold | power-down request |
| sel[1:0] | logic | | WE read after calibration |
| settle[1:0] | logic | | settle time before `ready`, for the slowest cell in use |
| ready, code[5:0] | logic | | reading valid, kept trim code (the half leg is the kept value's least significant bit) |

## Wake-up sequence

In hold every WE is parked, and `ical` sits both on its park line and on the buses, so the
sleeping core's input and the pass pair's drain are held at the park potential. Clamps in
the core hold every other node: the WE amplifier's tail, fold, mirror and cascode nodes go
to vss, the pass mirror's sources and the trim mirror's input go to avdd (which turns every
trim leg on with no current, so its drains sit at vss), the trim bias goes to vss, and the
pass gate sits at avdd. No node is left to leakage, and a `wake` run without the
simulator's `rshunt` (`make wake_bare`) ends at the same code.

When `pd` falls, the release passes one synchroniser flop; at 100 kHz the flop has a whole
period to resolve. `sel` and `settle` pass three stages and act only when the last two
samples agree, so a skewed change of their bits never selects a code that was not applied.
The sequence, in cycles from the edge that takes up the release (20 us after a release just
after a rising edge):

| edge | what moves |
|---|---|
| 0 | comparator and core enabled, `ical` still on the buses and its park line |
| 0.5 | `ical`'s park switch opens, the site stays on the buses |
| 6 | first trial, code 32 with the half leg off |
| 7.5 to 17.5 | six trim decisions from the MSB down, one every two cycles |
| 18 to 18.5 | the half-leg decision, in one cycle |
| 19 | search ends, kept value updated, force-bus sink on |
| 20 | change-over to the selected WE |

The park switch opens after the core wakes because the calibration site's double layer
(10 nF behind 1 kOhm on the bench) droops at 0.4 mV/us while the WE amplifier starts, and
every millivolt it must take up afterwards relaxes with 10 us. Six cycles later its current
is within 0.1 % of 4 uA, and the first trial follows. The untrimmed gain is read at the kept
code just before that trial. A trial bit is set on a rising edge and the comparator is
strobed on the falling edge of the next cycle, 15 us later. The half leg moves `out` by
only half a step, so its trial is strobed on the falling edge of the same cycle. `out`
above `vcal` means the gain is low, so the bit is kept. The seven decisions give the largest
value, in half steps, whose gain is still low.

The buses then pass from `ical` to the selected WE without ever being left open, so the WE
loop stays closed through the change-over. The new site leaves the park line on a falling
edge, the force and sense switches change over from the old site to the new one on the
next rising edge, and the old site rejoins the park line on the falling edge after that.
Each site therefore moves break before make and floats for 5 us. A 1 uA sink on the force
bus starts a cycle ahead of the change-over and runs through the first half of the settle
time, and `ready` rises at its end. A change of `sel` is synchronised and switched the same way.
`ready` falls at once, without waiting for the synchroniser, when `pd` rises or `sel`
differs from the electrode now connected, and it stays low while a `pd` pulse is still in
the synchroniser, so a short pulse cannot give one more reading before the core sleeps.
On the way into hold the core is disabled first, and `ical` rejoins the buses one cycle
later. A release is taken up only once `ical` is back, so the core always wakes on buses
that `ical` has held for at least a cycle. Reset can come during a reading, so it takes
`ical` off the buses along with the WE and leaves it on its park line. The first edge
after reset puts it back on the buses.

### Steady code

The logic keeps a 7-bit value, the six code bits and the half leg, through hold. The first
search after reset sets it. After that it stays while each new search lands within half a
step of it, that is on the kept value or one half step below. A search that lands two or
more half steps outside that band moves the value at once. Search noise rarely reaches that
far, because even from the band's edge it takes a search error of half a step (3.6 mV at
code 58, 7 mV at code 3) against 1.2 mV rms. An upward move takes the new result and a
downward move the half step above it.

A search exactly one half step outside the band (one half step above the kept value, or two
below it) is where noise and a real change of the gain look alike. From code 23 up it moves
the value only when three in a row fall on the same side, and a search in the band or on the
other side clears the run, so the code does not dither when the ideal gain sits near a
threshold. The two readings held meanwhile can be a step plus the search noise and the
comparator's offset off, and only from code 23 up is a step at most 1.3 % of the gain. Below
code 23 such a search moves the value at once, so a reading there is never more than one
half step plus the noise off, and the code can change when the ideal gain sits near a
threshold. With 1.2 mV rms and the ideal gain exactly between two kept values, a single
wake-up leaves the band with a chance of about 1.4 % at code 22 and 0.2 % at code 3, by
the Gaussian tail of half a step (2.6 and 3.5 mV) against the noise.

The `logic` bench measures both, on the RTL in Icarus around a behavioural readout (figures
from the CI run named under Results). With 1.2 mV rms of search noise and the needed gain at
every tenth of a step above codes 3, 23 and 58, it counts at most one change in 100
wake-ups (`code_changes`, row `logic_code_changes`), and the readings stay within 0.877 %
(`gain_error_pct`, row `logic_gain_error`, at most 1.2 %). The same run above codes 13 and
22 also gives at most one change, from one noise draw at each point. For changes of the gain between wake-ups, `move_tb`
moves the needed gain by 1 to 2.6 half steps in steps of 0.05, both ways, from eight places
in the band, with comparator offsets of -1.5, 0 and +1.5 mV and 50 noise draws for each
case, at kept value 7 (code 3.5, the lowest of the corners) and at kept value 46 (code 23,
the lowest that is held). The first three readings after the move stay within 1.523 % at
code 3.5 and 1.958 % at code 23. The bench also steps the gain by 0.6 to 3.5 steps and drifts
it by 0.05 steps per wake-up (1.345 % and 0.923 %). The largest of these is
`shift_gain_error_pct` (row `logic_shift_gain_error`, at most the specification's 2 %).
That 1.958 % leaves little of the 2 % for the rest of the chain on the two readings after
such a change near code 23, which is the price of the steady code there. For example,
rhigh drifts by about -2300 ppm/K, so 10 K between wake-ups moves the needed gain by 3 to 4
half steps, which is followed on the next reading.

### Settle time

A site that joins the buses sees a small step between its parked potential and the WE
loop's set point: the WE amplifier's offset (about 3 mV at 3 sigma), the park currents on
the `vpark` wire (up to 3.2 mV) and the park switch drop (up to 0.7 mV), so -3 to +7 mV in
all. The lead ammeter counts the double layer's recharge as current, and so does the
reading. A positive step decays with Rs*Cdl. A negative step cuts the WE path off, because
it can only source, until the faradaic current and the sink have discharged the double
layer (3 mV on 1 uF takes 2.7 ms at 1.1 uA). This cut-off only happens while the step is
larger than the faradaic current and the sink times Rs, so 11 mV at 10 kOhm and 0.1 uA.
`ready` therefore waits for a settle time set on `settle[1:0]`, latched at the change-over.
The setting is meant to be static. If it is still changing at the change-over, setting 3
is taken. Pick the setting for the slowest cell in use:

| `settle` | cycles from the change-over to `ready` | time at 100 kHz | cells served (Cdl, Rs) |
|---|---|---|---|
| 0 | 8 | 80 us | 10 nF up to 1 kOhm |
| 1 | 96 | 0.96 ms | 10 nF at 10 kOhm, 100 nF up to 1 kOhm |
| 2 | 1024 | 10.2 ms | 100 nF at 10 kOhm, 1 uF up to 1 kOhm |
| 3 | 3072 | 30.7 ms | 1 uF at 10 kOhm |

Each time leaves a +7 mV step below 80 nA (1 % of full scale) of recharge current at its
slowest cell, and discharges a -3 mV step within the first half, where the sink runs. At
0.1 uA and 70 C the WE loop's own resistance adds to Rs, which is why setting 2 is 1024
cycles and not the 640 that Rs*Cdl alone would ask. The sink stops halfway, because on a
low-Rs site at low current the WE loop takes its 1 uA back only slowly (about 0.4 ms on
1 uF, 100 Ohm at 0.1 uA). At a wake-up `ready` rises 220 us plus the settle time after a
release just after a rising edge, 300 us at setting 0, and 10 us sooner for a release just
before one. With the sequence one cycle longer the `wake` bench had the reading within 1 %
at 283 to 289 us. The `wake` and `scan` benches run at setting 0. The
`settle` and `settle_slowest` benches join the slowest cell of every setting with steps of
+7 and -3 mV, set on their park line, and switch the controls at the logic's times without
a clock (`benches/lib/settle_circuit.spice` holds the circuit and the cases, and each deck
picks its cases). `tests/cases/trim_sar_tb.sv` and the `logic` bench count the cycles of
every setting.

## Open leads

The control amplifier's output stage sinks the cells' current through a limit device below
its output transistor, a 100-finger mirror of a replica fed with 1 uA of the amplifier's own
bias, so CE sinks at most about 100 uA (96 to 107 uA over CE from 0.6 to 3.0 V and the four
corners, `ctrl_amp` block bench). The cells need up to 34 uA. The source side is the class-A
4 uA that it always was. A follower holds CE at no less than 0.549 V, set by a clamp
amplifier against 0.55 of `vre` from an rhigh divider (0.34 uA from `vre`). Its current is
mirrored back into the limit's replica, so the sink backs off while the floor holds and the
stage draws about 9 uA more. The floor is off in normal use, where CE reaches 0.6 V at
34 uA on 10 kOhm. With 1.65 V on the WEs, the floor keeps every double layer below about
1.1 V, under the 1.2 V where water is electrolysed at the electrode.

This matters when a lead opens. With the RE lead open, its pin drifts to a rail through
leakage and the amplifier drives CE to its limit. Without the floor CE fell to 0.02 V, the
double layers charged to 1.6 V and the reconnection drew 645 uA. The `open_lead` bench opens
the RE lead for 1 ms and reconnects it, then the CE lead, with the open pin leaking through
10 MOhm to avdd or to ground, on the 10 nF, 1 kOhm and the 1 uF, 10 kOhm cells, in hold and
while WE1 is read. Its rows ask for no time beyond 1.2 V on any double layer and at most
150 uA in the CE lead. The limit makes power-up slower, because the double layers now charge
at 100 uA: RE settles within 8 mV in 572 to 767 us on the 10 nF cell, and in about 1 to
1.9 ms on four 1 uF sites (`make powerup_slow`, tt, schematic), where the layers settle in
3.5 to 4.3 ms. No flag reports a railed control amplifier.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | the levels above: `readout_core`, `frontend` and `potentiostat` |
| `rtl/` | start-up logic `trim_sar` |
| `benches/` | ngspice decks, the bench cell, the `d_cosim` bridge and the post scripts |
| `benches/logic/` | the logic bench around a behavioural readout, and the reset test, in Icarus |
| `model/` | the error and noise model, its block decks and its command bench |
| `flow/` | the OpenROAD flow of `trim_sar`: configuration, constraints and the script that reads its slack |
| `benches/blocks/` | block benches of the leaf cells, the crossings and the runs too long for CI, with their configuration (`make block BENCH=we_mux CORNER=slow_cold`) |
| `layout/` | the Magic script that draws the readout core, the rhigh marks for its GDS, its simulation netlist, the tie-distance measurement, the layout plot |
| `signoff/` | the two sign-off configurations, the copies of the locked limits, and `pending` |
| `tests/` | tests of the measurement code, the model, `trim_sar` and the core's tie distance, the lactate record, and the planted faults |
| `doc/` | datasheet, design review table, design failures, crossings, plots |
