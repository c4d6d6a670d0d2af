"""Add EXTBlock and nSD to every rhigh body of a GDS written by Magic."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
HEATRES = (52, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

# grow of each mark across and along the body, as the kit's PCell draws it (um)
MARKS = {EXTBLOCK: (0.20, 0.61), NSD: (0.18, 0.61)}

# marks of neighbouring strips closer than this are merged (EXTB.b asks 0.31)
CLOSE = 0.32


def layer(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def runs_along_y(body, poly, step):
    """True when the poly heads sit above and below the body."""
    ends_y = (body.sized(0, step, 2) - body) & poly
    ends_x = (body.sized(step, 0, 2) - body) & poly
    if ends_y.is_empty() != ends_x.is_empty():
        return not ends_y.is_empty()
    box = body.bbox()
    return box.height() >= box.width()


def mark_cell(layout, cell):
    # every PolyRes body is taken as rhigh, because the project draws no rppd
    dbu = layout.dbu
    poly = db.Region(cell.shapes(layer(layout, GATPOLY)))
    bodies = (db.Region(cell.shapes(layer(layout, POLYRES)))
              & db.Region(cell.shapes(layer(layout, HEATRES)))).merged()
    if bodies.is_empty():
        return 0

    count = 0
    grown = {pair: db.Region() for pair in MARKS}
    for polygon in bodies.each():
        body = db.Region(polygon)
        along_y = runs_along_y(body, poly, 1)
        for pair, (across, along) in MARKS.items():
            dx, dy = round(across / dbu), round(along / dbu)
            if not along_y:
                dx, dy = dy, dx
            grown[pair] += body.sized(dx, dy, 2)
        count += 1

    half = round(CLOSE / 2 / dbu)
    for pair, region in grown.items():
        index = layer(layout, pair)
        merged = (db.Region(cell.shapes(index)) + region).merged()
        merged = merged.sized(half).sized(-half)
        cell.shapes(index).clear()
        cell.shapes(index).insert(merged)
    return count


def bridge_cells(layout):
    """Close gaps between marks that sit in different cells."""
    half = round(CLOSE / 2 / layout.dbu)
    for top in layout.top_cells():
        for pair in MARKS:
            index = layer(layout, pair)
            marks = db.Region(top.begin_shapes_rec(index)).merged()
            gaps = marks.sized(half).sized(-half) - marks
            if not gaps.is_empty():
                top.shapes(index).insert(gaps)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: rhigh_gds.py IN.gds OUT.gds")
    source, target = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    total = sum(mark_cell(layout, cell) for cell in layout.each_cell())
    bridge_cells(layout)
    layout.write(target)
    print(f"rhigh_gds: marked {total} rhigh bodies in {target}")


if __name__ == "__main__":
    main()
