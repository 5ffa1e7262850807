import math
import os

import gdstk

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "boundary": (235, 4),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut: (size, spacing, metal below, enclosure below, metal above, enclosure above)
# the larger of each pair of enclosures is used on every side
CUTS = {
    "mcon": (0.17, 0.19, "li", 0.0, "met1", 0.06),
    "via": (0.15, 0.17, "met1", 0.085, "met2", 0.085),
    "via2": (0.20, 0.20, "met2", 0.085, "met3", 0.065),
    "via3": (0.20, 0.20, "met3", 0.09, "met4", 0.065),
    "via4": (0.80, 0.80, "met4", 0.19, "met5", 0.31),
}
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.06
DIFF_ENCLOSURE = 0.06
TAP_ENCLOSURE = 0.12
POLY_ENCLOSURE = 0.08
LI_ENCLOSURE = 0.08
NPC_ENCLOSURE = 0.10
POLY_LICON_TO_DIFF = 0.235
ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
LVTN_ENCLOSURE = 0.18
STRIP = LICON + 2 * LICON_TO_GATE
CUT_BOX = 0.38

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y, pin=True):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))
    if pin:
        number, datatype = PINS[layer]
        half = WIDTH[layer] / 2
        cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)), layer=number, datatype=datatype))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def centred_positions(start, end, size, space):
    """Lower edges of as many cuts as fit between start and end, centred, on the grid."""
    count = max(1, int(math.floor((end - start - size) / (size + space) + 1e-9)) + 1)
    span = count * size + (count - 1) * space
    first = snap(start + (end - start - span) / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


def cut_array(cell, layer, box, size, space):
    """Cuts inside box; box must hold at least one cut."""
    x0, y0, x1, y1 = box
    placed = []
    for x in centred_positions(x0, x1, size, space):
        for y in centred_positions(y0, y1, size, space):
            placed.append(rect(cell, layer, x, y, x + size, y + size))
    return placed


def metal_pad(cell, layer, box):
    """A metal rectangle at least the layer's width, grown along its longer side to the minimum area."""
    x0, y0, x1, y1 = box
    width = WIDTH[layer]
    if x1 - x0 < width:
        x0, x1 = (x0 + x1 - width) / 2, (x0 + x1 + width) / 2
    if y1 - y0 < width:
        y0, y1 = (y0 + y1 - width) / 2, (y0 + y1 + width) / 2
    area = (x1 - x0) * (y1 - y0)
    if area < AREA[layer]:
        if x1 - x0 >= y1 - y0:
            extra = (AREA[layer] / (y1 - y0) - (x1 - x0)) / 2 + GRID
            x0, x1 = x0 - extra, x1 + extra
        else:
            extra = (AREA[layer] / (x1 - x0) - (y1 - y0)) / 2 + GRID
            y0, y1 = y0 - extra, y1 + extra
    return rect(cell, layer, x0, y0, x1, y1)


def via_stack(cell, box, bottom, top, pads=True):
    """Cuts from metal bottom up to metal top over box, with each metal drawn over box (or its pad)."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    x0, y0, x1, y1 = box
    for lower in levels[:-1]:
        size, space, _, below, _, above = CUTS[CUT_ABOVE[lower]]
        margin = max(below, above)
        width, height = x1 - x0, y1 - y0
        need = size + 2 * margin
        if width < need:
            x0, x1 = (x0 + x1 - need) / 2, (x0 + x1 + need) / 2
        if height < need:
            y0, y1 = (y0 + y1 - need) / 2, (y0 + y1 + need) / 2
    box = tuple(snap(value) for value in (x0, y0, x1, y1))
    for lower in levels[:-1]:
        size, space, _, below, _, above = CUTS[CUT_ABOVE[lower]]
        cut_array(cell, CUT_ABOVE[lower], grow(box, -max(below, above)), size, space)
    if pads:
        for layer in levels:
            metal_pad(cell, layer, box)
    return box


def licon_column(cell, box, enclosure):
    """Licons in a column (or grid) inside box less enclosure; returns them and their extent."""
    inner = grow(box, -enclosure)
    cuts = cut_array(cell, "licon", inner, LICON, LICON_SPACE)
    left = min(c[0] for c in cuts)
    right = max(c[2] for c in cuts)
    bottom = min(c[1] for c in cuts)
    top = max(c[3] for c in cuts)
    return cuts, (left, bottom, right, top)


_cache = {}


def _name(prefix, **values):
    return prefix + "".join(f"_{key}{format(value, 'g').replace('.', 'p').replace('-', 'm')}" for key, value in values.items())


def mos(kind, w, l, fingers=1, join=True, gate=True, well=True, library=None):
    """A finger set of nfet_01v8, nfet_01v8_lvt or pfet_01v8 with w and l per finger.

    Gates are vertical poly over one horizontal diffusion, and source and drain strips alternate, source first.
    With gate, the gates join on a poly bar above the diffusion under an li bar; without, each gate ends in its
    endcap. Every strip has an li and a met1 strip; with join, the sources meet on a met1 bar below and the
    drains on a met1 bar above. Returns (cell, terminals), each terminal (layer, box) in the cell's own um.
    """
    name = _name(kind, w=w, l=l, f=fingers) + ("" if join else "_open") + ("" if gate else "_nogate") + ("" if well else "_nowell")
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    pitch = snap(l + STRIP)
    length = snap(fingers * pitch + STRIP)
    diff = rect(cell, "diff", 0, 0, length, w)
    licon_bottom = w + POLY_LICON_TO_DIFF

    gates = []
    for index in range(fingers):
        x = STRIP + index * pitch
        gates.append(rect(cell, "poly", x, -ENDCAP, x + l, licon_bottom if gate else w + ENDCAP))
    terminals = {"gates": gates}

    # gate contacts, along the whole gate where it is long
    top = w
    if gate:
        gate_cuts = []
        for box in gates:
            centre = (box[0] + box[2]) / 2
            inner = (min(box[0] + POLY_ENCLOSURE, centre - LICON / 2), licon_bottom,
                     max(box[2] - POLY_ENCLOSURE, centre + LICON / 2), licon_bottom + LICON)
            gate_cuts += cut_array(cell, "licon", inner, LICON, LICON_SPACE)
        row = (gate_cuts[0][0], licon_bottom, gate_cuts[-1][2], licon_bottom + LICON)
        pad = grow(row, POLY_ENCLOSURE)
        rect(cell, "poly", min(pad[0], gates[0][0]), pad[1], max(pad[2], gates[-1][2]), pad[3])
        rect(cell, "npc", *grow(row, NPC_ENCLOSURE))
        gate_li = rect(cell, "li", *grow(row, LI_ENCLOSURE, 0))
        if (gate_li[2] - gate_li[0]) * LICON < AREA["li"] + 0.004:
            gate_li = rect(cell, "li", *grow(row, LI_ENCLOSURE))
        terminals["g"] = ("li", gate_li)
        top = gate_li[3]

    # source and drain strips
    strips = []
    for index in range(fingers + 1):
        x = index * pitch
        _, span = licon_column(cell, (x, 0, x + STRIP, w), DIFF_ENCLOSURE)
        strips.append(rect(cell, "li", span[0], min(0, span[1] - LI_ENCLOSURE), span[2], max(w, span[3] + LI_ENCLOSURE)))
    terminals["strips"] = strips

    bar = 0.26
    source_bar_top = -0.26
    drain_bar_bottom = top + 0.24
    met1 = []
    for index, li in enumerate(strips):
        size, space = CUTS["mcon"][:2]
        cuts = cut_array(cell, "mcon", (li[0], li[1] + 0.06, li[2], li[3] - 0.06), size, space)
        low, high = cuts[0][1] - 0.06, cuts[-1][3] + 0.06
        if join and index % 2 == 0:
            low = source_bar_top
        elif join:
            high = drain_bar_bottom
        met1.append(rect(cell, "met1", li[0] - 0.03, low, li[2] + 0.03, high))
    terminals["strips_met1"] = met1
    if join:
        terminals["s"] = ("met1", rect(cell, "met1", met1[0][0], source_bar_top - bar, met1[-1][2], source_bar_top))
        terminals["d"] = ("met1", rect(cell, "met1", min(m[0] for m in met1[1::2]), drain_bar_bottom,
                                       max(m[2] for m in met1[1::2]), drain_bar_bottom + bar))

    # implants and wells
    if kind.startswith("nfet"):
        rect(cell, "nsdm", *grow(diff, IMPLANT_ENCLOSURE))
    else:
        rect(cell, "psdm", *grow(diff, IMPLANT_ENCLOSURE))
        if well:
            terminals["nwell"] = rect(cell, "nwell", *grow(diff, NWELL_ENCLOSURE))
    if kind.endswith("lvt"):
        terminals["lvtn"] = rect(cell, "lvtn", *grow((gates[0][0], 0, gates[-1][2], w), LVTN_ENCLOSURE))
    terminals["diff"] = diff
    _cache[name] = (cell, terminals)
    if library is not None:
        library.add(cell)
    return cell, terminals


def tap(kind, width, height, library=None):
    """A substrate (ptap) or well (ntap) tap with licons, li, mcons and a met1 pad.

    An ntap draws its own nwell. Returns (cell, terminals) with the met1 box under "b".
    """
    name = _name(kind, w=width, h=height)
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    body = rect(cell, "tap", 0, 0, width, height)
    _, span = licon_column(cell, body, TAP_ENCLOSURE)
    li = rect(cell, "li", *grow(span, LI_ENCLOSURE))
    size, space = CUTS["mcon"][:2]
    mcons = cut_array(cell, "mcon", li, size, space)
    met1 = metal_pad(cell, "met1", grow((mcons[0][0], mcons[0][1], mcons[-1][2], mcons[-1][3]), 0.06))
    terminals = {"b": ("met1", met1), "li": li, "tap": body}
    if kind == "ptap":
        rect(cell, "psdm", *grow(body, IMPLANT_ENCLOSURE))
    else:
        rect(cell, "nsdm", *grow(body, IMPLANT_ENCLOSURE))
        terminals["nwell"] = rect(cell, "nwell", *grow(body, NWELL_ENCLOSURE))
    _cache[name] = (cell, terminals)
    if library is not None:
        library.add(cell)
    return cell, terminals


def place(parent, child, x, y, terminals=None, rotation=0, x_reflection=False):
    """A reference to child at (x, y), and its terminals moved with it (rotation in quarter turns)."""
    parent.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation * math.pi / 2, x_reflection=x_reflection))
    if terminals is None:
        return None
    return {key: moved(value, x, y, rotation, x_reflection) for key, value in terminals.items()}


def moved(value, x, y, rotation=0, x_reflection=False):
    if isinstance(value, list):
        return [moved(item, x, y, rotation, x_reflection) for item in value]
    if isinstance(value, tuple) and len(value) == 2 and isinstance(value[0], str):
        return (value[0], moved(value[1], x, y, rotation, x_reflection))
    if isinstance(value, tuple) and len(value) == 4:
        corners = [(value[0], value[1]), (value[2], value[3])]
        turned = []
        for cx, cy in corners:
            if x_reflection:
                cy = -cy
            for _ in range(rotation % 4):
                cx, cy = -cy, cx
            turned.append((cx + x, cy + y))
        (ax, ay), (bx, by) = turned
        return (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))
    return value


def stack(cell, x, y, bottom, top):
    """One cut on each level from bottom to top at (x, y), with a pad on every metal."""
    half = CUT_BOX / 2
    box = (x - half, y - half, x + half, y + half)
    via_stack(cell, box, bottom, top, pads=False)
    for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        if layer in ("met3", "met4"):
            rect(cell, layer, x - half, y - 0.32, x + half, y + 0.32)
        else:
            rect(cell, layer, *box)


def stack_row(cell, x0, x1, y0, y1, bottom, top, pads, length=3.0, pitch=8.0):
    """Cut arrays along a rail from x0 to x1, each length long, with pads on the listed metals."""
    count = max(1, int((x1 - x0 - length) / pitch) + 1)
    for index in range(count):
        box = (x0 + index * pitch, y0, x0 + index * pitch + length, y1)
        via_stack(cell, box, bottom, top, pads=False)
        for layer in pads:
            rect(cell, layer, *box)


def shape_at(cell, layer, x, y, dx=0.0, dy=0.0):
    """Bounding box, moved by (dx, dy), of the polygon of layer in cell that holds (x, y)."""
    number, datatype = LAYERS[layer]
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype and polygon.contain((x, y)):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    raise ValueError(f"no {layer} at ({x}, {y}) in {cell.name}")


def vertical(cell, layer, x, y0, y1, width):
    return rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1, width):
    return rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def supply_ring(cell, outline, width):
    """vdd on met3 and vss on met4 over it, each a ring of the given width inside outline; returns the inner box."""
    x0, y0, x1, y1 = outline
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    for layer in ("met3", "met4"):
        rect(cell, layer, x0, y0, x1, inner[1])
        rect(cell, layer, x0, inner[3], x1, y1)
        rect(cell, layer, x0, inner[1], inner[0], inner[3])
        rect(cell, layer, inner[2], inner[1], x1, inner[3])
    return inner


def island_row(cell, kind, w, l, plan, x_centre, y, gap, mirrored=False):
    """Finger sets of one matched row, (role, fingers) each, centred on x_centre; returns (role, terminals) for each."""
    cells = [mos(kind, w, l, fingers, join=True, well=False) for _, fingers in plan]
    widths = [terminals["diff"][2] for _, terminals in cells]
    x = snap(x_centre - (sum(widths) + gap * (len(plan) - 1)) / 2)
    islands = []
    for (role, _), (island, terminals), width in zip(plan, cells, widths):
        islands.append((role, place(cell, island, x, y, terminals, x_reflection=mirrored)))
        x += width + gap
    return islands


def poly_contact(cell, x, y):
    """Poly pad, licon, li and mcon at (x, y); the caller draws the met1 above."""
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def shifted(cell, dx, dy):
    """Moves every shape, reference and label of cell by (dx, dy), in place."""
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    for item in cell.labels:
        item.origin = (snap(item.origin[0] + dx), snap(item.origin[1] + dy))
    return cell


def write_gds(cell, path):
    """A GDS with cell as its only top cell."""
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
