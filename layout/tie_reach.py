"""Distance from N+ Activ outside NWell to the nearest substrate tie, in a GDS of the kit.

    tie_reach.py LAYOUT.gds [CELL]

The kit's rule LU.b asks every part of N+ Activ in PWell to lie within 20 um of a pSD
tie in PWell. The kit's deck flags only a device that no sized tie reaches at all, so a
long device with one end near a tie passes there; this script measures every part.
Run it with a Python that has the klayout module ($PYTHON_EXE). It prints the largest
distance and every part farther than 20 um, and exits 1 if there is one, 2 if it
can't read the layout.
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LIMIT_UM = 20.0
# the disk of the reach is drawn as an inscribed polygon of this many sides, so the
# distance is read at most 0.13 % long (0.024 um at 20 um), never short
SIDES = 64


def layer(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def regions(layout, cell):
    """N+ Activ outside NWell, and the substrate ties (P+ Activ outside NWell)."""
    activ = layer(layout, cell, ACTIV)
    psd = layer(layout, cell, PSD)
    nwell = layer(layout, cell, NWELL)
    outside = activ - nwell
    return (outside - psd).merged(), (outside & psd).merged()


def disk(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def far_parts(nact, ties, reach_dbu):
    """Parts of nact farther than reach from every tie."""
    if ties.is_empty():
        return nact.dup()
    covered = db.Region()
    shape = disk(reach_dbu)
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(shape, False))
    return (nact - covered.merged()).merged()


def farthest(nact, ties, dbu, high_um=500.0, step_um=0.01):
    """Largest distance from a part of nact to its nearest tie, to step_um."""
    if nact.is_empty():
        return 0.0
    if not far_parts(nact, ties, round(high_um / dbu)).is_empty():
        return math.inf
    low, high = 0.0, high_um
    while high - low > step_um:
        middle = (low + high) / 2.0
        if far_parts(nact, ties, round(middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[1])
    except RuntimeError as error:
        print(f"tie_reach: can't read {arguments[1]}: {error}", file=sys.stderr)
        return 2
    if len(arguments) == 3:
        cell = layout.cell(arguments[2])
        if cell is None:
            print(f"tie_reach: no cell {arguments[2]} in {arguments[1]}", file=sys.stderr)
            return 2
    else:
        cell = layout.top_cell()
    dbu = layout.dbu
    nact, ties = regions(layout, cell)
    far = far_parts(nact, ties, round(LIMIT_UM / dbu))
    worst = farthest(nact, ties, dbu)
    print(f"tie_reach {cell.name}: {nact.count()} N+ Activ shapes, {ties.count()} ties, "
          f"largest distance {worst:.2f} um, limit {LIMIT_UM:.1f} um")
    for polygon in far.each():
        box = polygon.bbox()
        print(f"far: ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
              f"({box.right * dbu:.2f}, {box.top * dbu:.2f})")
    print(f"tie_reach: {far.count()} parts farther than {LIMIT_UM:.1f} um")
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
