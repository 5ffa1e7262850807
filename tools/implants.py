"""Implant enclosure of diffusion and tap, rules nsd.5a and psd.5a of the SKY130 periphery rules.

Diffusion or tap under nsdm (psdm) must be enclosed by that implant by 0.125 um on every edge but one
that butts diffusion or tap under the other implant. The kit's KLayout deck and Magic's rules, which
signoff runs for DRC, do not check these two rules, so this check stands in for them (make implants).

The metric is projection: each edge of the merged n (p) region, less its butting parts, must have the
implant over a band 0.125 um wide outside it. A finding names the rule, the cell and the midpoint of
the edge part that lacks the band (where one edge lacks it in two places, the span between them), in the
cell's own um, as KLayout's reports do. The layers and the rule's value are written here and not taken
from layout/devices.py, so that a wrong value in the drawing can't pass its own check.

    python3 tools/implants.py build/gds/hawkecho_core.gds [...]

prints one line per rule and cell and exits 1 on any finding, 2 where a file can't be judged.
"""

import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
ENCLOSURE = 0.125
# rule, its implant, the other implant (whose diffusion or tap may butt)
RULES = (("nsd.5a", "nsdm", NSDM, PSDM), ("psd.5a", "psdm", PSDM, NSDM))


class Unjudged(Exception):
    """A file that can't be read, or holds nothing for the rules to judge."""


def top_cell(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's message
        raise Unjudged(f"{path}: not readable as a layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unjudged(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def band(edge, width):
    """The band of the given width outside an edge (merged hull edges run clockwise, the outside on their left)."""
    dx, dy = edge.dx(), edge.dy()
    length = (dx * dx + dy * dy) ** 0.5
    nx, ny = -dy * width / length, dx * width / length
    points = [edge.p1, edge.p2, db.Point(edge.p2.x + round(nx), edge.p2.y + round(ny)),
              db.Point(edge.p1.x + round(nx), edge.p1.y + round(ny))]
    return db.Polygon(points)


def short_part(edge, missing):
    """The part of an edge that faces the missing implant: its span along the edge for an axis-parallel edge,
    the whole edge for another."""
    box = missing.bbox()
    if edge.dy() == 0:
        low, high = sorted((edge.p1.x, edge.p2.x))
        return db.Edge(max(low, box.left), edge.p1.y, min(high, box.right), edge.p1.y)
    if edge.dx() == 0:
        low, high = sorted((edge.p1.y, edge.p2.y))
        return db.Edge(edge.p1.x, max(low, box.bottom), edge.p1.x, min(high, box.top))
    return edge


def findings(path):
    """[(rule, implant, cell name, [(x, y) of each edge part short of the band])] for both rules."""
    layout, cell = top_cell(path)
    difftap = region(layout, cell, DIFF) + region(layout, cell, TAP)
    implants = {NSDM: region(layout, cell, NSDM), PSDM: region(layout, cell, PSDM)}
    if difftap.is_empty() or (difftap & (implants[NSDM] + implants[PSDM])).is_empty():
        raise Unjudged(f"{path}: no diffusion or tap under an implant, nothing to judge")
    width = int(round(ENCLOSURE / layout.dbu))
    result = []
    for rule, name, own, other in RULES:
        inner = (difftap & implants[own]).merged()
        butting = (difftap & implants[other]).merged().edges()
        parts = db.Edges()
        for edge in (inner.edges() - butting).each():
            missing = db.Region(band(edge, width)) - implants[own]
            if not missing.is_empty():
                parts.insert(short_part(edge, missing))
        places = []
        for part in parts.merged().each():
            centre = part.bbox().center()
            places.append((round(centre.x * layout.dbu, 3), round(centre.y * layout.dbu, 3)))
        result.append((rule, name, cell.name, sorted(places)))
    return result


def describe(rule, implant, cell, places):
    text = ", ".join(f"({x:g}, {y:g})" for x, y in places[:3])
    more = f" and {len(places) - 3} more" if len(places) > 3 else ""
    return f"{cell}/{rule}: {len(places)} of 'min. enclosure of diffusion or tap by {implant}: {ENCLOSURE} um'" + (
        f" at {text}{more}" if places else ""
    )


def main(paths):
    if not paths:
        print("implants: no layout given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            for rule, implant, cell, places in findings(path):
                print(("FAIL " if places else "pass ") + describe(rule, implant, cell, places))
                if places:
                    status = max(status, 1)
        except (Unjudged, OSError) as error:
            print(f"ERROR {error}")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
