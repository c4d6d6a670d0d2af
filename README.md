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
`vcal`.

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

All figures come from the schematic netlists (xschem leaf cells, hand-written levels above),
with the start-up logic in `d_cosim` where the bench runs it, from one run of
`signoff run signoff/potentiostat.toml` (the CI job). The value is at tt; the range covers
tt, slow_cold and fast_hot, and for the rows with mismatch samples also the 16 (`transfer`)
or 8 (`wake`) fixed-seed samples at tt.

| figure | limit | tt | all corners and samples | bench |
|---|---|---|---|---|
| WE-to-RE potential, lowest, every WE selected, parked and in hold | at least 642 mV | 646.4 mV | 644.2 mV | `transfer` |
| WE-to-RE potential, highest | at most 658 mV | 649.9 mV | 651.8 mV | `transfer` |
| linearity, 0.1 to 8 uA | at most 0.5 % FS | 0.002 % | 0.013 % | `transfer` |
| input-referred noise at 1 Hz, 4 uA (.noise estimate) | at most 100 pA/rtHz | 69.3 | 69.5 | `noise` |
| gain error before the search (code 23, `ical`) | printed | +0.61 % | -32.0 to +34.9 % | `wake` |
| gain error after the search, 4 uA on WE1 | within 2 % | -0.52 % | -0.68 to +0.17 % | `wake` |
| release to a reading within 1 % | at most 300 us | 244 us | 247 us | `wake` |
| final trim code | | 22 | 3 (slow_cold) to 59 (fast_hot) | `wake` |
| WE loop phase margin, whole cell grid | at least 45 deg | 51.3 deg | 48.3 deg | `we_loop` |
| control loop phase margin, whole cell grid | at least 45 deg | 72.8 deg | 67.7 deg | `ce_loop` |
| RE within 8 mV after a 100 us supply ramp | at most 1000 us | 305 us | 305 us | `powerup` |
| power, reading, zero sensor current | at most 150 uW | 88.5 uW | tt only | `power` |
| power in hold | at most 60 uW | 40.8 uW | tt only | `power` |
| largest reading error, WE1 to WE4 at 1, 2, 4, 8 uA | at most 2.5 % FS | 0.27 % | 0.36 % | `scan` |

The stretch goal of 40 pA/rtHz is missed (69.5 pA/rtHz). In a `.noise` run of the `noise`
deck at tt, the flicker noise of the control amplifier's input pair and fold sources leads
the output noise between 1 and 10 Hz. The model, the logic bench, the logic's flow and the
layout are not built yet; they and every other open item are listed in `signoff/pending`.

![wake at tt](doc/wake_tt.png)

The wake at tt, from the schematic (`make plots`, which runs `benches/post/plot_wake.py` on
the `wake` run). The release of `pd` is at 0 us. The core wakes on `ical` at code 23, the
six strobes decide the code from the MSB down (`out - vcal` at the strobes: -98.7, +70.9,
-11.9, +29.7, +8.9 and -1.5 mV, so the code ends at 22), and WE1 is switched in near 197 us.
The reading is within 1 % of its final value 244 us after the release, and `ready` rises at
237 us.

On slow sites the reading tracks the WE lead current but not yet the faradaic current: the
`slow_site` run (`make slow_site`, schematic, tt, 1 uF and 1 kOhm sites) reads WE1 at 4 uA
24.7 % of full scale low against its faradaic branch when `ready` rises, because the double
layer still moves after the switch from the park line. This is listed as open.

The leaf cells leave the MOS junction areas at zero in the schematic, for which the kit's
model computes areas and perimeters from the width and the finger count. The levels above
carry an estimated wire capacitance on every net (`spice/`).

## Use

Two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | netlists the cells, compiles the start-up logic and runs the `wake` bench at typical, printing its figures |
| `make test` | the CI job: the tests of the measurement code and of `trim_sar`, then `signoff run signoff/potentiostat.toml` over every corner and sample |

The project needs these tools on the path: the `signoff` command (the project's sign-off; its
last line is the verdict, and only `SIGNOFF PASS` is signed off), ngspice 45 with XSPICE and
its Icarus Verilog bridge (`ivlng`), Icarus Verilog, xschem, the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and Python 3 with NumPy and pytest (matplotlib for `make plots` only).
`.ci/run` checks for each tool and installs the Python packages.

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
| ready, code[5:0] | logic | | reading valid, kept trim code |

## Wake-up sequence

When `pd` falls, the release passes a two-stage synchroniser. The logic then enables the
core with `ical` moved from the park line to the buses and waits four cycles, with the
half-unit leg off, so the untrimmed gain can be read at the kept code. It decides one trim
bit every two cycles from the MSB down. A trial bit is set on a rising edge and the
comparator is strobed on the falling edge of the next cycle, 15 us later. During the search
the half-unit leg stays off, so the search finds the largest code whose gain is still low,
and every reading afterwards runs with the half leg on, which puts the gain within half a
step of the ideal. `out` above `vcal` means the gain is low, so the bit is kept.

The buses then pass from `ical` to the selected WE without ever being left open, so the WE
loop stays closed through the change-over. The new site leaves the park line on a falling
edge, the force and sense switches change over from the old site to the new one on the
next rising edge, and the old site rejoins the park line on the falling edge after that.
Each site therefore moves break before make and floats for 5 us. A 1 uA sink on the force
bus starts a cycle ahead of the change-over, runs through the settle time and stops two
cycles before `ready` rises. A change of `sel` is synchronised and switched the same way.
`ready` falls at once, without waiting for the synchroniser, when `pd` rises or `sel`
differs from the electrode now connected. The kept code stays in the logic through hold
and is replaced only when a search completes.

### Settle time

A site that joins the buses sees a small step between its parked potential and the WE
loop's set point: the WE amplifier's offset (about 3 mV at 3 sigma), the park currents on
the `vpark` wire (up to 3.2 mV) and the park switch drop (up to 0.7 mV), so -3 to +7 mV in
all. The lead ammeter counts the double layer's recharge as current, and so does the
reading. A positive step decays with Rs*Cdl. A negative step cuts the WE path off, because
it can only source, until the faradaic current and the sink have discharged the double
layer (3 mV on 1 uF takes 2.7 ms at 1.1 uA). `ready` therefore waits for a settle time set
on `settle[1:0]`, synchronised like `sel` and latched at the change-over. Pick the setting
for the slowest cell in use:

| `settle` | cycles from the change-over to `ready` | time at 100 kHz | cells served (Cdl, Rs) |
|---|---|---|---|
| 0 | 8 | 80 us | 10 nF up to 1 kOhm |
| 1 | 96 | 0.96 ms | 10 nF at 10 kOhm, 100 nF up to 1 kOhm |
| 2 | 640 | 6.4 ms | 100 nF at 10 kOhm, 1 uF up to 1 kOhm |
| 3 | 3072 | 30.7 ms | 1 uF at 10 kOhm |

Each time leaves a +7 mV step below 80 nA (1 % of full scale) of recharge current at its
slowest cell, and a -3 mV step discharged with time to spare. At a wake-up the reading is
ready about 200 us plus the settle time after the release (277 us at setting 0). The `wake`
and `scan` benches run at setting 0, the `settle` bench runs the slowest cell at setting 3
with the controls switched at the logic's times, and `tests/cases/trim_sar_tb.sv` counts
the cycles of every setting.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | the levels above: `readout_core`, `frontend` and `potentiostat` |
| `rtl/` | start-up logic `trim_sar` |
| `benches/` | ngspice decks, the bench cell, the `d_cosim` bridge and the post scripts |
| `benches/blocks/` | block benches of the leaf cells and their configuration, run while designing (`make block BENCH=we_mux CORNER=slow_cold`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `tests/` | tests of the measurement code |
| `doc/` | design review table and design failures |
