#!/usr/bin/env python3
"""Command bench `wake_msb`: the wake deck with vcal on the MSB boundary of the corner."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import write_spiceinit  # noqa: E402
from model.results import ResultError  # noqa: E402

# out on ical at code 32 with the half leg off, which is the first trial of every search,
# read at the first strobe of the nominal `wake` run at each corner (vcal 1.8 V plus the
# strobe's margin). With vcal there, the ideal code of the nominal chip sits exactly on the
# boundary between 31.5 and 32, and the samples scatter their ideal codes around it.
BOUNDARY_VCAL = {
    "tt": 1.8 - 0.097826,
    "slow_cold": 1.8 - 0.392950,
    "fast_hot": 1.8 + 0.190010,
    "fast_cold": 1.8 - 0.392740,
}

# the wake deck's references give way to the corner's vcal, and the drawn core's schematic to
# the netlist of the sign-off run
CELL_INCLUDES = ("$ROOT/spice/readout_core.spice",)
REFERENCES = "Xrefs vwe vpark vre vtop vcal bench_refs"


class BenchError(Exception):
    pass


def deck(header, netlist, vcal):
    source = (ROOT / "benches" / "wake.sp").read_text().splitlines()
    if REFERENCES not in source:
        raise BenchError(f"benches/wake.sp has no line {REFERENCES!r}")
    lines = [f"* wake_msb: the wake with vcal at {vcal:.4f} V", f".include {header}",
             f".include {netlist}"]
    for line in source[1:]:
        if line.startswith(".include") and line.split()[1] in CELL_INCLUDES:
            continue
        if line == REFERENCES:
            line = f"{REFERENCES} vcal_level={vcal:.6f}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    sequencer = (ROOT / "benches" / "lib" / "sequencer.spice").read_text()
    return text.replace(".include $ROOT/benches/lib/sequencer.spice\n",
                        sequencer.replace("$ROOT", str(ROOT))).replace("$ROOT", str(ROOT))


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    corner = os.environ["SIGNOFF_CORNER"]
    vcal = BOUNDARY_VCAL.get(corner)
    if vcal is None:
        raise BenchError(f"no boundary vcal for corner {corner!r}")
    print(f"vcal_v = {vcal:.6g}")

    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "wake_msb.sp").write_text(deck(os.environ["SIGNOFF_HEADER"],
                                             os.environ["SIGNOFF_NETLIST"], vcal))
    with open(folder / "wake_msb.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "wake_msb.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = (folder / "wake_msb.log").read_text(errors="replace")
    if result.returncode != 0 or "\nError" in text or text.startswith("Error"):
        raise BenchError(f"ngspice failed (exit {result.returncode}), see {folder / 'wake_msb.log'}")

    figures = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "figures.py"),
                              "wake_msb", str(folder)], check=False)
    return figures.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ResultError) as error:
        print(f"wake_msb: {error}", file=sys.stderr)
        sys.exit(1)
