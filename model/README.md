# Error and noise model

The model follows the read chain the way the current flows. The WE current passes the pass
pair, is copied by MP3 and mirrored again by the trim mirror, whose output is the 54-unit
base leg, the six binary legs and the half-unit leg against the 77-unit diode. The copy
flows through `out_res`, so the drop across it is

    drop = I * R * M * k(code, half) * (1 + b(I)),  k = (54 + code + half/2) / 77

with R the resistor at the corner's temperature, M the mirror ratio and b(I) the bend of the
gain along the current range. Every parameter comes from a block run at the corner that
signoff is running, so the model is only as good as those runs.

## Block runs

`model/bench.py` is the command bench `model`. It writes five small decks into
`$SIGNOFF_DIR`, each including `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs them one after
the other in ngspice on one thread, and reads nothing that another bench wrote.

| deck | circuit | parameters |
|---|---|---|
| `core` | extracted `readout_core` on the `bias` block, 4 uA drawn from the pin | leg weights, M, R, bend, pin error against current, noise of every device |
| `control` | `ctrl_amp` holding RE on a 1 uF, 1 kOhm site | voltage noise of the control amplifier |
| `multiplexer` | `we_mux`, four sites at 8 uA and `ical` at 4 uA parked | drop of the park line and switch |
| `comparator` | `strongarm` on the `bias` block, out as 200 kOhm and 10 pF | offset by bisection, preamplifier noise |
| `chain` | core, `we_mux`, `ctrl_amp` and `bias` on the bench cell, code 23, half leg on, 4 uA | the transistor gain that the model is compared with |

M is the pass mirror and the trim mirror's base leg together, because the extracted core
has no node between them to measure a current on. The leg weights are taken one leg at a
time against the base leg, in a transient that steps through the trim codes.

The noise of the extracted devices is grouped by size: PMOS 10.4 um long are MP2 and MP3,
NMOS 30 um and longer are the trim mirror, the wide rhigh is `out_res`, and every device on
a `we_amp` net (or a narrow rhigh) belongs to the WE amplifier. The current groups are
referred to the pin current with a current source on the pin. The two amplifiers are
referred to their own inputs as voltages and reach the WE current through the site
admittance, 1 / (Rs + Rct || 1/(j w Cdl)). Every noise figure is a `.noise` estimate.

## Wake-ups

A wake-up is the trim search on `ical` (half leg off, MSB first, 4 uA against `vcal` with
the comparator's offset and seeded noise), the change-over to the WE with its step, the
settle, and the reading with the half leg on. The search noise is the comparator's own and
the output noise that `out` carries up to its pole, taken from the core run with the 1 kOhm
site, which overstates the 10 nF `ical` site below 16 kHz.

The step at a change-over is the set point minus the parked potential. Its spread runs from
the WE pin error at 4 uA minus 3 mV (the `we_amp` offset under mismatch at 3 sigma, which a
run at one seed cannot give) up to that error plus 3 mV plus the park drop. The settle
solves the double layer over Rs plus the WE loop's own resistance (the slope of the pin
error at 0.1 uA). The loop can only source, so while the double layer is more than
(I + 1 uA) * Rs above its final potential the pin current is pinned at minus the sink. The
sink runs for the first half of the settle. For example, a -15 mV step on 1 uF at 10 kOhm
and 0.1 uA leaves the reading cut off at setting 0, while -5 mV settles at setting 3.

## Lactate replay

The record is `tests/cases/lactate_steps.csv`: levels of 0, 0.2, 0.4, 0.6, 0.8 and 1.0 mM
held for 300 s each, sampled every 10 s, on a linear sensor of 5 uA/mM over 0.1 uA of
background current. The sensor sits on a 1 uF, 1 kOhm, 1 MOhm site read at settle setting
2. Each sample draws its own search noise, step and reading noise from a generator seeded
with `SIGNOFF_SEED` (1 without samples). A recovered step is the difference of two
neighbouring plateau means, converted with the nominal 200 kOhm and 5 uA/mM, and
`replay_error_pct` is the largest error of the five.

Every reading averages `out` over 20 ms, one period of 50 Hz mains, so that pickup on the
electrode leads cancels. The reading noise is therefore integrated from 1/(record length)
up to 25 Hz. Below the 0.1 Hz start of the `.noise` sweep the density is carried on as 1/f.

## Figures

| figure | meaning |
|---|---|
| `gain_match_pct` | model gain against the `chain` run at the same current, magnitude |
| `replay_error_pct` | largest error of a recovered lactate step |
| `step_low_mv`, `step_high_mv`, `step_spread_mv` | step spread at a change-over, and its largest magnitude |
| `settle_step_limit_mv` | largest step of either sign that settles within 1 % of full scale at setting 3 on 1 uF, 10 kOhm and 0.1 uA (the signs separately as `_rising` and `_falling`) |
| `noise_1hz_pa` | input-referred noise at 1 Hz and 4 uA on the 1 uF, 1 kOhm, 200 kOhm site, with its groups as `noise_*_pa` |
| `search_code`, `gain_error_trimmed_pct` | the search without noise and the gain it leaves |

The other figures are the model's parameters (`resistance_kohm`, `mirror_ratio`,
`leg*_units`, `half_units`, `cmp_offset_mv`, `park_drop_mv` and so on). The tests in
`tests/test_model.py` run the model on small cases with known answers and need no ngspice.
