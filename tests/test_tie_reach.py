"""Tests of layout/tie_reach.py on drawn cases with known answers, then on the built core.

tie_reach.py needs the klayout module, so it runs in $PYTHON_EXE as the Makefile's
layout steps do. The core's GDS is built by `make build`, which `make test` runs first;
a missing GDS fails the last test.
"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "tie_reach.py"
CORE_GDS = ROOT / "build" / "layout" / "readout_core.gds"
PYTHON = os.environ.get("PYTHON_EXE", "python3")

# rectangles in um on (layer, datatype): Activ 1/0, pSD 14/0, NWell 31/0
WRITE_GDS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.005
cell = layout.create_cell("case")
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

TIE = [(1, 0, 0.0, 0.0, 1.0, 1.0), (14, 0, -0.03, -0.03, 1.03, 1.03)]


def run_case(tmp_path, shapes):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, "-c", WRITE_GDS, str(gds), json.dumps(shapes)], check=True)
    return run(gds)


def run(gds):
    result = subprocess.run([PYTHON, str(SCRIPT), str(gds)], capture_output=True, text=True)
    largest = re.search(r"largest distance (\S+) um", result.stdout)
    far = [tuple(float(v) for v in re.findall(r"-?\d+\.\d+", line))
           for line in result.stdout.splitlines() if line.startswith("far:")]
    return result, float(largest.group(1)) if largest else None, far


def test_long_device_beside_a_tie_is_far_past_20_um(tmp_path):
    # N+ Activ from 1.8 to 31.8 um, level with a tie whose right edge is at 1 um
    result, largest, far = run_case(tmp_path, TIE + [(1, 0, 1.8, 0.0, 31.8, 1.0)])
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(far) == 1
    x1, y1, x2, y2 = far[0]
    assert x1 == pytest.approx(21.0, abs=0.02)
    assert x2 == pytest.approx(31.8, abs=0.01)
    assert largest == pytest.approx(30.8, abs=0.02)


def test_short_device_beside_a_tie_is_near(tmp_path):
    result, largest, far = run_case(tmp_path, TIE + [(1, 0, 1.8, 0.0, 16.8, 1.0)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert far == []
    assert largest == pytest.approx(15.8, abs=0.02)


def test_diagonal_distance_is_euclidean(tmp_path):
    # small squares off the tie's corner (1, 1): their far corners lie 14.05 um and
    # 14.25 um out each way, 19.87 um and 20.15 um away
    near, largest, _ = run_case(tmp_path, TIE + [(1, 0, 14.95, 14.95, 15.05, 15.05)])
    assert near.returncode == 0, near.stdout
    assert largest == pytest.approx(14.05 * 2 ** 0.5, abs=0.02)
    far, largest, parts = run_case(tmp_path, TIE + [(1, 0, 15.15, 15.15, 15.25, 15.25)])
    assert far.returncode == 1 and len(parts) == 1, far.stdout
    assert largest == pytest.approx(14.25 * 2 ** 0.5, abs=0.02)


def test_nactiv_inside_nwell_and_no_tie_at_all(tmp_path):
    inside = run_case(tmp_path, TIE + [(1, 0, 1.8, 0.0, 31.8, 1.0), (31, 0, 1.5, -1.0, 33.0, 2.0)])
    assert inside[0].returncode == 0 and inside[2] == []
    alone = run_case(tmp_path, [(1, 0, 1.8, 0.0, 31.8, 1.0)])
    assert alone[0].returncode == 1 and len(alone[2]) == 1


def test_drawn_core_keeps_every_nactiv_within_20_um_of_a_tie():
    assert CORE_GDS.is_file(), f"no {CORE_GDS}: run make build first"
    result, largest, far = run(CORE_GDS)
    assert result.returncode == 0, result.stdout + result.stderr
    assert far == [] and largest is not None and largest <= 20.0
