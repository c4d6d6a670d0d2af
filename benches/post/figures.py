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
from measure import (MeasureError, column, crossing, crossings, line_error_fs,  # noqa: E402
                     log_interpolate, phase_margin, read_table, settle_time, value_at,
                     window_mean)

TRANSIMPEDANCE = 200e3
FULL_SCALE = 8e-6
STROBE_DELAY = 15e-6


def show(name, value):
    print(f"{name} = {value:.6g}")


def loop(folder, cases=None):
    """Worst phase margin over the loop_*.dat tables, one table a cell case."""
    tables = sorted(folder.glob("loop_*.dat"))
    if not tables:
        raise MeasureError("no loop tables")
    if cases is not None and len(tables) != cases:
        raise MeasureError(f"{len(tables)} loop tables, {cases} expected")
    worst = None
    for path in tables:
        table = read_table(path)
        margin, frequency = phase_margin(column(table, "frequency"), column(table, "loop"))
        if worst is None or margin < worst[0]:
            worst = (margin, frequency, path.stem[len("loop_"):])
    print(f"worst case: {worst[2]}, crossing at {worst[1]:.4g} Hz, {len(tables)} cases")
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
    show("linearity_fs_pct", line_error_fs(current, reading, FULL_SCALE))
    slope = np.polyfit(current, reading, 1)[0]
    show("transimpedance_kohm", slope / 1000)

    # the gain against the true current must not depend on Rct
    other = read_table(folder / "transfer_rct.dat")
    other_slope = np.polyfit(column(other, "iwe"), column(other, "drop"), 1)[0]
    show("rct_gain_change_pct", 100 * (other_slope / slope - 1))


def noise(folder):
    table = read_table(folder / "noise.dat")
    density = log_interpolate(column(table, "frequency"), column(table, "inoise_spectrum"), 1.0)
    show("in_1hz_pa", 1e12 * density)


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


def wake(folder):
    """Release, search on ical, then the WE1 reading against its ammeter."""
    table = read_table(folder / "wake.dat")
    time = column(table, "time")
    logic_high = 0.5 * np.max(column(table, "pd"))
    release = crossing(time, column(table, "pd"), logic_high, rising=False)
    show("vical_release_v", value_at(time, column(table, "ical"), release))

    drop = column(table, "vtop") - column(table, "out")

    strobes = crossings(time, column(table, "strobe"), logic_high)
    if len(strobes) != 6:
        raise MeasureError(f"{len(strobes)} strobes, six expected")

    # untrimmed: the kept code on ical, just before the MSB trial, which is set 15 us
    # (one and a half cycles) ahead of the first strobe
    before = strobes[0] - STROBE_DELAY - 200e-9
    untrimmed = value_at(time, drop, before) / (value_at(time, column(table, "ical_i"), before)
                                               * TRANSIMPEDANCE)
    show("gain_error_untrimmed_pct", 100 * (untrimmed - 1))

    margin = column(table, "out") - column(table, "vcal")
    for number, moment in enumerate(strobes, 1):
        show(f"strobe{number}_mv", 1000 * value_at(time, margin, moment))

    ready = crossing(time, column(table, "ready"), logic_high, after=release)
    show("ready_us", 1e6 * (ready - release))
    end = time[-1]
    final = window_mean(time, drop, end - 20e-6, end)
    current = window_mean(time, column(table, "we1_i"), end - 20e-6, end)
    show("gain_error_pct", 100 * (final / (current * TRANSIMPEDANCE) - 1))
    settled = settle_time(time, drop, final, 0.01 * abs(final), release)
    show("settle_us", 1e9 if math.isinf(settled) else 1e6 * settled)

    bits = [value_at(time, column(table, f"code{bit}"), end) > logic_high for bit in range(6)]
    show("final_code", sum(1 << bit for bit, high in enumerate(bits) if high))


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
    for site, start, stop in ((1, release, change), (2, change, time[-1])):
        ready = crossing(time, column(table, "ready"), logic_high, after=start)
        for label, moment in (("ready", ready + 2e-6), ("late", stop - 12e-6)):
            reading = window_mean(time, drop, moment, moment + 10e-6) / TRANSIMPEDANCE
            faradaic = window_mean(time, column(table, f"we{site}_far"), moment, moment + 10e-6)
            lead = window_mean(time, column(table, f"we{site}_i"), moment, moment + 10e-6)
            show(f"we{site}_{label}_faradaic_error_pct", 100 * (reading - faradaic) / FULL_SCALE)
            show(f"we{site}_{label}_lead_error_pct", 100 * (reading - lead) / FULL_SCALE)


BENCHES = {"loop": loop, "transfer": transfer, "noise": noise, "powerup": powerup,
           "wake": wake, "scan": scan, "slow_site": slow_site}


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
