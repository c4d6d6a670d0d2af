"""Post scripts of the benches: python3 benches/post/figures.py BENCH [--cases N] [FOLDER].

Each reads the tables that its deck wrote into the run folder ($SIGNOFF_DIR) and prints
its figures as `name = value`.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, column, crossing, crossings, double_injection,  # noqa: E402
                     downward_crossings, line_error_fs, log_interpolate, phase_margin,
                     read_table, settle_time, value_at, window_mean)

TRANSIMPEDANCE = 200e3
FULL_SCALE = 8e-6
STROBE_DELAY = 15e-6
START_DRIFT = 0.1e-3
NOISE_LEADERS = 6
HALF_CYCLE = 5e-6
CELL_POTENTIAL = 0.65
ICAL = 4e-6
DECISIONS = 7
LEG_BASE = 54
WATER_WINDOW = 1.2
RECOVERY_BAND = 8e-3
LEAD_MOVES = 0.01
OPEN_LEAD_CASES = [f"{cell}_{mode}_{rail}" for cell in ("10n_1k", "1u_10k")
                   for mode in ("hold", "read") for rail in ("avdd", "ground")]


def show(name, value):
    print(f"{name} = {value:.6g}")


def loop(folder, cases=None):
    """Worst phase margin over the loop_*.dat tables, one table a cell case.

    Each table holds both ratios of a double injection, tv and ti. The margin that the
    series probe alone gives is logged beside it and judges nothing.
    """
    tables = sorted(folder.glob("loop_*.dat"))
    if not tables:
        raise MeasureError("no loop tables")
    if cases is not None and len(tables) != cases:
        raise MeasureError(f"{len(tables)} loop tables, {cases} expected")
    worst = None
    worst_single = None
    for path in tables:
        case = path.stem[len("loop_"):]
        table = read_table(path)
        ratios = []
        for name in ("tv", "ti"):
            values = column(table, name)
            if not np.iscomplexobj(values):
                raise MeasureError(f"{path.name}: {name} is not complex")
            ratios.append(values)
        frequency = column(table, "frequency")
        margin, crossing_hz = phase_margin(frequency, double_injection(*ratios))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing_hz, case)

        # the single probe judges nothing, so it is read at its first fall through 0 dB
        falls = downward_crossings(frequency, ratios[0])
        try:
            phase_margin(frequency, ratios[0])
            note = ""
        except MeasureError as error:
            note = f" ({error})"
        if falls:
            single_text = f"{falls[0][0]:.2f} deg{note}"
            if worst_single is None or falls[0][0] < worst_single[0]:
                worst_single = (falls[0][0], case)
        else:
            single_text = f"none{note}"
        print(f"{case}: {margin:.2f} deg at {crossing_hz:.4g} Hz, single probe {single_text}")

    print(f"worst case: {worst[2]}, crossing at {worst[1]:.4g} Hz, {len(tables)} cases")
    if worst_single is None:
        print("single probe: no case gives a margin")
    else:
        print(f"single probe: worst case {worst_single[1]}, {worst_single[0]:.2f} deg")
    show("phase_margin_deg", worst[0])


def transfer(folder):
    """WE-to-RE potential of every site in read and hold, and linearity of the reading."""
    read = read_table(folder / "transfer_read.dat")
    hold = read_table(folder / "transfer_hold.dat")
    potentials = []
    for table in (read, hold):
        for site in range(1, 5):
            potentials.append(1000 * column(table, f"pot{site}"))
    potentials = np.concatenate(potentials)
    show("we_min_mv", np.min(potentials))
    show("we_max_mv", np.max(potentials))
    current = column(read, "iwe")
    reading = column(read, "drop")
    show("lead_min_ua", 1e6 * np.min(current))
    show("lead_max_ua", 1e6 * np.max(current))
    show("linearity_fs_pct", line_error_fs(current, reading, FULL_SCALE))
    slope = np.polyfit(current, reading, 1)[0]
    show("transimpedance_kohm", slope / 1000)

    # the gain against the true current must not depend on Rct
    other = read_table(folder / "transfer_rct.dat")
    other_slope = np.polyfit(column(other, "iwe"), column(other, "drop"), 1)[0]
    show("rct_gain_change_pct", 100 * (other_slope / slope - 1))


def core(folder):
    """Linearity of the readout core alone against the current drawn from its force node."""
    table = read_table(folder / "core.dat")
    current = column(table, "iwe")
    reading = column(table, "drop")
    show("linearity_fs_pct", line_error_fs(current, reading, FULL_SCALE))
    show("transimpedance_kohm", np.polyfit(current, reading, 1)[0] / 1000)
    show("pin_error_max_mv", np.max(np.abs(column(table, "pin_mv"))))


def noise(folder):
    table = read_table(folder / "noise.dat")
    density = log_interpolate(column(table, "frequency"), column(table, "inoise_spectrum"), 1.0)
    show("in_1hz_pa", 1e12 * density)

    parts, total = noise_parts(folder / "noise_devices.txt")
    for name, value in parts[:NOISE_LEADERS]:
        print(f"leading at 1 Hz: {name}, {1e6 * value:.3g} uV/rtHz at out, "
              f"{100 * value ** 2 / total ** 2:.1f} % of the power")
    show("out_1hz_uv", 1e6 * total)


def noise_parts(path):
    """Every device's noise parts at out from a one-point .noise summary, largest first.

    Device totals are left out where their parts are listed, so that nothing counts twice.
    A name listed more than once (a model with two flicker sources) adds up in power.
    """
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        name = name.strip()
        values[name] = math.hypot(values.get(name, 0.0), number)
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum")
    total = values["onoise_spectrum"]
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = [name for name in names
             if not any(other.startswith(name + "_") for other in names)]
    if not parts:
        raise MeasureError(f"{path}: no device parts")
    listed = sorted(((name[len("onoise_"):], values[name]) for name in parts),
                    key=lambda item: item[1], reverse=True)
    return listed, total


def powerup(folder):
    """RE settling to 8 mV of its own reference source, worst of the runs."""
    tables = sorted(folder.glob("powerup_*.dat"))
    if not tables:
        raise MeasureError("no powerup tables")
    worst = 0.0
    for path in tables:
        table = read_table(path)
        time = column(table, "time")
        settled = settle_time(time, column(table, "re"), column(table, "nre"), 8e-3, time[0])
        print(f"{path.stem}: settled at {settled * 1e6:.1f} us")
        worst = max(worst, settled)
    show("settle_us", 1e9 if math.isinf(worst) else worst * 1e6)


def powerup_slow(folder):
    """RE and every double layer settled to 8 mV, worst of the two orders."""
    tables = sorted(folder.glob("powerup_slow_*.dat"))
    if not tables:
        raise MeasureError("no powerup_slow tables")
    worst_re = worst_layer = 0.0
    for path in tables:
        table = read_table(path)
        time = column(table, "time")
        settled_re = settle_time(time, column(table, "re"), column(table, "nre"), 8e-3, time[0])
        settled_layer = max(settle_time(time, column(table, f"dl{site}"), CELL_POTENTIAL, 8e-3,
                                        time[0]) for site in range(1, 5))
        print(f"{path.stem}: RE settled at {settled_re * 1e6:.1f} us, "
              f"double layers at {settled_layer * 1e3:.2f} ms")
        worst_re = max(worst_re, settled_re)
        worst_layer = max(worst_layer, settled_layer)
    show("re_settle_us", 1e9 if math.isinf(worst_re) else worst_re * 1e6)
    show("layer_settle_ms", 1e9 if math.isinf(worst_layer) else worst_layer * 1e3)


def wake(folder, references=False):
    """Release, search on ical, then the WE1 reading against its ammeter.

    With references, the gain is held to the one that the search trims to, the drop
    between vtop and vcal over 4 uA, and not to 200 kOhm.
    """
    table = read_table(folder / "wake.dat")
    time = column(table, "time")
    logic_high = 0.5 * np.max(column(table, "pd"))
    release = crossing(time, column(table, "pd"), logic_high, rising=False)
    show("vical_release_v", value_at(time, column(table, "ical"), release))

    drop = column(table, "vtop") - column(table, "out")
    ical_error = 100 * (column(table, "ical_i") / ICAL - 1)

    strobes = crossings(time, column(table, "strobe"), logic_high)
    if len(strobes) != DECISIONS:
        raise MeasureError(f"{len(strobes)} strobes, {DECISIONS} expected")

    # untrimmed: the kept code on ical, just before the MSB trial, which is set 15 us
    # (one and a half cycles) ahead of the first strobe
    before = strobes[0] - STROBE_DELAY - 200e-9
    untrimmed = value_at(time, drop, before) / (value_at(time, column(table, "ical_i"), before)
                                               * TRANSIMPEDANCE)
    show("gain_error_untrimmed_pct", 100 * (untrimmed - 1))
    show("ical_error_untrimmed_pct", value_at(time, ical_error, before))

    margin = column(table, "out") - column(table, "vcal")
    worst = 0.0
    for number, moment in enumerate(strobes, 1):
        show(f"strobe{number}_mv", 1000 * value_at(time, margin, moment))
        error = value_at(time, ical_error, moment)
        show(f"strobe{number}_ical_error_pct", error)
        worst = max(worst, abs(error))
    show("ical_error_pct", worst)

    ready = crossing(time, column(table, "ready"), logic_high, after=release)
    show("ready_us", 1e6 * (ready - release))
    end = time[-1]
    final = window_mean(time, drop, end - 20e-6, end)
    current = window_mean(time, column(table, "we1_i"), end - 20e-6, end)
    target = TRANSIMPEDANCE
    if references:
        level = column(table, "vtop") - column(table, "vcal")
        target = window_mean(time, level, end - 20e-6, end) / ICAL
        show("target_kohm", target / 1e3)
    error = 100 * (final / (current * target) - 1)
    show("gain_error_pct", error)
    show("ready_error_pct", 100 * (value_at(time, drop, ready) / final - 1))
    settled = settle_time(time, drop, final, 0.01 * abs(final), release)
    show("settle_us", 1e9 if math.isinf(settled) else 1e6 * settled)

    # the kept value in half steps: the six code bits and the half leg below them
    bits = [value_at(time, column(table, name), end) > logic_high
            for name in ("half", "code0", "code1", "code2", "code3", "code4", "code5")]
    kept = sum(1 << bit for bit, high in enumerate(bits) if high)
    show("final_code", kept / 2)

    # A step is one code of the six bits. The code whose gain would read true lies the
    # gain error away, in steps of the nominal legs.
    steps = kept / 2
    show("code_offset_steps", (LEG_BASE + steps) * error / (100 + error))


def scan(folder):
    """Each electrode read over 10 us, ending 1 us before the next change of sel."""
    table = read_table(folder / "scan.dat")
    time = column(table, "time")
    logic_high = 0.5 * np.max(column(table, "pd"))
    drop = column(table, "vtop") - column(table, "out")
    select = ((column(table, "sel1") > logic_high) * 2
              + (column(table, "sel0") > logic_high)).astype(int)
    changes = [time[index] for index in range(1, len(select)) if select[index] != select[index - 1]]
    ends = changes + [time[-1]]
    if len(ends) != 4:
        raise MeasureError(f"{len(ends)} reading windows, four expected")

    worst = 0.0
    for end in ends:
        site = int(select[np.searchsorted(time, end - 10e-6)]) + 1
        if value_at(time, column(table, "ready"), end - 1e-6) < logic_high:
            raise MeasureError(f"WE{site} read while ready is low")
        reading = window_mean(time, drop, end - 11e-6, end - 1e-6) / TRANSIMPEDANCE
        true = window_mean(time, column(table, f"we{site}_i"), end - 11e-6, end - 1e-6)
        error = 100 * (reading - true) / FULL_SCALE
        show(f"we{site}_error_pct", error)
        worst = max(worst, abs(error))
    show("error_fs_pct", worst)


def slow_site(folder):
    """Readings of two 1 uF sites against their faradaic branches, at ready and later."""
    table = read_table(folder / "slow_site.dat")
    time = column(table, "time")
    logic_high = 0.5 * np.max(column(table, "pd"))
    drop = column(table, "vtop") - column(table, "out")
    release = crossing(time, column(table, "pd"), logic_high, rising=False)
    change = crossing(time, column(table, "sel0"), logic_high)

    # every double layer must still sit at its hold operating point when pd falls
    drifts = []
    for site in range(1, 5):
        layer = column(table, f"dl{site}")
        drift = abs(value_at(time, layer, release) - layer[0])
        show(f"dl{site}_release_drift_mv", 1000 * drift)
        drifts.append(drift)
    if max(drifts) > START_DRIFT:
        raise MeasureError("a site was not in steady state at the release")

    for site, start, stop in ((1, release, change), (2, change, time[-1])):
        ready = crossing(time, column(table, "ready"), logic_high, after=start)
        for label, moment in (("ready", ready + 2e-6), ("late", stop - 12e-6)):
            reading = window_mean(time, drop, moment, moment + 10e-6) / TRANSIMPEDANCE
            faradaic = window_mean(time, column(table, f"we{site}_far"), moment, moment + 10e-6)
            lead = window_mean(time, column(table, f"we{site}_i"), moment, moment + 10e-6)
            show(f"we{site}_{label}_faradaic_error_pct", 100 * (reading - faradaic) / FULL_SCALE)
            show(f"we{site}_{label}_lead_error_pct", 100 * (reading - lead) / FULL_SCALE)


def settle(folder, charge=True):
    """Reading at ready against the faradaic current of the moved site, one table a case.

    The gain comes from the same run, reading over lead current at the end, so that the
    figure holds the settle alone and not the untrimmed code. The charge of the change-over
    is taken from the cases that join the site with no step, where the recharge of a step
    does not add to it.
    """
    tables = sorted(folder.glob("settle_*.dat"))
    if not tables:
        raise MeasureError("no settle tables")
    worst = 0.0
    charges = []
    for path in tables:
        label = path.stem[len("settle_"):]
        table = read_table(path)
        time = column(table, "time")
        drift = np.abs(column(table, "dl") - column(table, "dl")[0])[time < 20e-6]
        if drift.size == 0:
            raise MeasureError(f"{path.name}: nothing before the break")
        show(f"{label}_start_drift_mv", 1000 * np.max(drift))
        if np.max(drift) > START_DRIFT:
            raise MeasureError(f"{path.name}: the site did not start in steady state")

        # charge through the lead from the break to just after the change-over, beyond the
        # faradaic current that flows while the site is regulated; the sink starts a cycle
        # ahead of the change-over
        sink_line = column(table, "sink")
        make = crossing(time, sink_line, 0.5 * np.max(sink_line)) + 2 * HALF_CYCLE
        if not np.any(column(table, "step")):
            start, stop = make - HALF_CYCLE - 0.2e-6, make + 1e-6
            lead = window_mean(time, column(table, "we1_i"), start, stop) * (stop - start)
            regulated = (window_mean(time, column(table, "we1_far"), start, stop)
                         * (stop - start - HALF_CYCLE))
            charges.append(lead - regulated)
            show(f"{label}_switch_charge_pc", 1e12 * charges[-1])

        ready_line = column(table, "ready")
        ready = crossing(time, ready_line, 0.5 * np.max(ready_line))
        drop = column(table, "vtop") - column(table, "out")
        end = time[-1]
        gain = (window_mean(time, drop, end - 20e-6, end)
                / window_mean(time, column(table, "we1_i"), end - 20e-6, end))
        reading = value_at(time, drop, ready) / gain
        faradaic = value_at(time, column(table, "we1_far"), ready)
        error = 100 * (reading - faradaic) / FULL_SCALE
        show(f"{label}_error_fs_pct", error)
        worst = max(worst, abs(error))
    show("error_fs_pct", worst)
    if not charge:
        return
    if not charges:
        raise MeasureError("no case without a step, so no charge of the change-over")
    worst_charge = max(abs(value) for value in charges)
    show("switch_charge_pc", 1e12 * worst_charge)
    show("switch_step_10n_mv", 1e3 * worst_charge / 10e-9)


def time_beyond(time, signal, level):
    """Total time that a sampled signal spends above a level, crossings interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise MeasureError("a time above a level needs matching time and signal vectors")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    total = 0.0
    for index in range(1, len(time)):
        before, now = signal[index - 1] - level, signal[index] - level
        step = time[index] - time[index - 1]
        if before > 0 and now > 0:
            total += step
        elif before > 0 or now > 0:
            total += step * max(before, now) / abs(now - before)
    return total


def open_lead(folder):
    """Double layers and CE lead current while the RE and then the CE lead are open.

    One table a case. Each starts from the operating point of its mode, and the CE lead
    must open only once RE is back within 8 mV of where it started.
    """
    found = {path.stem[len("open_lead_"):]: path for path in folder.glob("open_lead_*.dat")}
    missing = [case for case in OPEN_LEAD_CASES if case not in found]
    if missing:
        raise MeasureError(f"no open_lead table for {', '.join(missing)}")
    extra = sorted(set(found) - set(OPEN_LEAD_CASES))
    if extra:
        raise MeasureError(f"open_lead tables of unknown cases: {', '.join(extra)}")

    worst = {"we_solution_max_v": 0.0, "over_1v2_us": 0.0, "ce_peak_ua": 0.0}
    for case in OPEN_LEAD_CASES:
        table = read_table(found[case])
        time = column(table, "time")
        layers = np.abs(np.array([column(table, f"dl{site}") for site in range(1, 5)]))
        # a lead counts as open from the start of its contact's ramp
        re_open = crossing(time, column(table, "re_state"), LEAD_MOVES)
        ce_open = crossing(time, column(table, "ce_state"), LEAD_MOVES)
        if not time[0] < re_open < ce_open:
            raise MeasureError(f"{case}: the RE lead must open first")

        # before the RE lead opens, every double layer must hold its operating point
        early = time < re_open
        if np.max(np.abs(layers[:, early] - layers[:, :1])) > START_DRIFT:
            raise MeasureError(f"{case}: a site was not in steady state before the RE lead opened")
        re = column(table, "re")
        if abs(value_at(time, re, ce_open) - re[0]) > RECOVERY_BAND:
            raise MeasureError(f"{case}: RE had not recovered when the CE lead opened")

        envelope = np.max(layers, axis=0)
        values = {"we_solution_max_v": float(np.max(envelope)),
                  "over_1v2_us": 1e6 * time_beyond(time, envelope, WATER_WINDOW),
                  "ce_peak_ua": 1e6 * float(np.max(np.abs(column(table, "ice"))))}
        for name, value in values.items():
            show(f"{case}_{name}", value)
            worst[name] = max(worst[name], value)
    for name, value in worst.items():
        show(name, value)


BENCHES = {"loop": loop, "transfer": transfer, "noise": noise, "powerup": powerup,
           "wake": wake, "scan": scan, "slow_site": slow_site, "settle": settle, "core": core,
           "settle_slowest": lambda folder: settle(folder, charge=False),
           "powerup_slow": powerup_slow, "open_lead": open_lead,
           "wake_msb": lambda folder: wake(folder, references=True)}


def main(arguments):
    parser = argparse.ArgumentParser(description="figures of one bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("--cases", type=int, help="loop tables expected (loop only)")
    options = parser.parse_intermixed_args(arguments[1:])
    folder = Path(options.folder)
    if not options.folder or not folder.is_dir():
        print(f"figures.py: no run folder {options.folder!r}", file=sys.stderr)
        return 2
    if options.cases is not None and options.bench != "loop":
        print("figures.py: --cases goes with loop", file=sys.stderr)
        return 2
    try:
        if options.bench == "loop":
            loop(folder, options.cases)
        else:
            BENCHES[options.bench](folder)
    except MeasureError as error:
        print(f"figures.py {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
