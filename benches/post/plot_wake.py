"""Plots a wake run: python3 benches/post/plot_wake.py RUN_FOLDER PNG.

Writes the figure of the README (doc/wake_tt.png) from the table of a `wake` run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import column, crossing, read_table  # noqa: E402


def main(folder, target):
    table = read_table(Path(folder) / "wake.dat")
    time = column(table, "time")
    release = crossing(time, column(table, "pd"), 0.5 * max(column(table, "pd")), rising=False)
    micro = (time - release) * 1e6
    keep = micro > -20

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(micro[keep], column(table, "out")[keep], label="out")
    top.plot(micro[keep], column(table, "vcal")[keep], "--", label="vcal")
    top.set_ylabel("V")
    top.legend(loc="lower left")
    top.set_title("wake at tt, extracted core: search on ical, then WE1 at 4 uA")
    bottom.plot(micro[keep], column(table, "strobe")[keep], label="strobe")
    bottom.plot(micro[keep], column(table, "ready")[keep], label="ready")
    bottom.set_xlabel("time after release of pd (us)")
    bottom.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
