"""Datasheet curves from the run folders of a sign-off run: plot_datasheet.py SPEC_FOLDER CORNER DOC_FOLDER."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import FULL_SCALE, noise_parts  # noqa: E402
from measure import (column, crossing, double_injection, loop_phase, phase_margin,  # noqa: E402
                     read_table)

SIZE = (6.4, 3.6)
RESOLUTION = 90


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=RESOLUTION)
    plt.close(figure)


# transfer and its deviation from the best line
def transfer(folder, corner, target):
    table = read_table(folder / "transfer_read.dat")
    current = column(table, "iwe")
    drop = column(table, "drop")
    slope, offset = np.polyfit(current, drop, 1)
    deviation = 100 * (drop - (slope * current + offset)) / (slope * FULL_SCALE)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(1e6 * current, drop)
    top.set_ylabel("vtop - out (V)")
    top.set_title(f"transfer of WE1 at {corner}, extracted core, code 23")
    bottom.plot(1e6 * current, deviation)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("WE1 current (uA)")
    save(figure, target)


def short_name(name):
    """Device path without the bench's levels, and its noise kind in words."""
    name = name.removeprefix("n.").replace("xdut.xfront.", "")
    for model in ("nmos", "pmos"):
        name = name.replace(f".nsg13_hv_{model}_flicker", f" ({model.upper()} 1/f)")
        name = name.replace(f".nsg13_hv_{model}", f" ({model.upper()})")
    return name


# input-referred spectrum with the leading parts at 1 Hz
def noise(folder, corner, target):
    table = read_table(folder / "noise.dat")
    frequency = column(table, "frequency")
    density = column(table, "inoise_spectrum")
    parts, total = noise_parts(folder / "noise_devices.txt")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, 1e12 * density)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_title(f"noise at 4 uA, 1 uF site, {corner}, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    lines = [f"{short_name(name)}: {100 * value ** 2 / total ** 2:.0f} %" for name, value in parts[:5]]
    axes.text(0.98, 0.97, "power at 1 Hz\n" + "\n".join(lines), transform=axes.transAxes,
              ha="right", va="top", fontsize=7, family="monospace")
    save(figure, target)


# worst case of each loop bench
def loops(spec, corner, target):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for bench in ("we_loop", "ce_loop"):
        worst = None
        for path in sorted((spec / bench / corner).glob("loop_*.dat")):
            table = read_table(path)
            frequency = column(table, "frequency")
            loop = double_injection(column(table, "tv"), column(table, "ti"))
            margin, _ = phase_margin(frequency, loop)
            if worst is None or margin < worst[0]:
                worst = (margin, path, frequency, loop)
        if worst is None:
            raise SystemExit(f"no loop tables in {spec / bench / corner}")
        margin, path, frequency, loop = worst
        label = f"{bench} {path.stem[len('loop_'):]}, {margin:.1f} deg"
        gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=label)
        phase.semilogx(frequency, loop_phase(loop))
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=6)
    gain.set_title(f"lowest phase margin of each loop at {corner}, double injection, extracted core")
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, target)


# slowest setting on a 1 uF, 10 kOhm site, both signs of the step
def settle(folder, corner, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for case in ("s3_plus", "s3_minus"):
        table = read_table(folder / f"settle_{case}.dat")
        time = column(table, "time")
        sink = column(table, "sink")
        start = crossing(time, sink, 0.5 * np.max(sink))
        drop = column(table, "vtop") - column(table, "out")
        axes.plot(1e3 * (time - start), 1e6 * drop / 200e3, label=f"reading, {case}")
        axes.plot(1e3 * (time - start), 1e6 * column(table, "we1_far"), "--", label=f"faradaic, {case}")
        ready = column(table, "ready")
        axes.axvline(1e3 * (crossing(time, ready, 0.5 * np.max(ready)) - start), color="grey", linewidth=0.5)
    axes.set_xlabel("time from the sink's start (ms)")
    axes.set_ylabel("current (uA)")
    axes.set_ylim(-0.5, 3)
    axes.set_title(f"settle setting 3, 1 uF and 10 kOhm at 0.1 uA, {corner}, extracted core")
    axes.legend(fontsize=7)
    save(figure, target)


def main(spec, corner, doc):
    spec, doc = Path(spec), Path(doc)
    transfer(spec / "transfer" / corner, corner, doc / "transfer.png")
    noise(spec / "noise" / corner, corner, doc / "noise.png")
    loops(spec, corner, doc / "loops.png")
    settle(spec / "settle_slowest" / corner, corner, doc / "settle.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py SPEC_FOLDER CORNER DOC_FOLDER")
    main(*sys.argv[1:])
