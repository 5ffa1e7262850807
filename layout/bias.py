import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from devices import (CUTS, cut_array, grow, horizontal, island_row, label, mos, place, rect, snap, stack, stack_row,
                     supply_ring, tap, vertical, write_gds)
from passives import RES_SPACE, mim, resistor

RING = 3.0
MARGIN = 2.0
MIM_GAP = 4.0
PIN_WIRE = 0.4
TRACK = 0.4
BUS = 0.4

ISLAND_GAP = 0.35
ROW_FINGER = {"n1": ("nfet_01v8", 5, 1), "n2": ("nfet_01v8", 5, 0.5), "p": ("pfet_01v8_lvt", 2.5, 1)}
# A is the reference side of each mirror (xref, xrefcas, xpdiode), B its copy; D a dummy
ROW_PLAN = [("D", 1), ("A", 1), ("B", 2), ("A", 1), ("D", 1)]

RES_WIDTH = 0.35
RES_PITCH = snap(RES_WIDTH + RES_SPACE)
FILTER_LENGTH = 20
LEVEL_LENGTH = 9

# rows and channels, bottom to top
N1_Y = 6.0
N2_Y = 14.3
P_Y = 26.3
JOG_NBIAS = 31.0
JOG_NCAS = 32.2
PLATE_STACK = 33.4
CAP_Y = 35.5

VIA1_PAD = 0.32
VIA2_PAD = 0.37


def via1(cell, x, y):
    half = VIA1_PAD / 2
    box = (x - half, y - half, x + half, y + half)
    cut_array(cell, "via", grow(box, -0.085), 0.15, 0.17)
    rect(cell, "met1", *box)
    rect(cell, "met2", *box)


def via2(cell, x, y):
    """met2 pad and cut onto a met3 track that gives the upper enclosure."""
    half = VIA2_PAD / 2
    box = (x - half, y - half, x + half, y + half)
    cut_array(cell, "via2", grow(box, -0.085), 0.2, 0.2)
    rect(cell, "met2", *box)


def mcons(cell, box):
    size, space = CUTS["mcon"][:2]
    cut_array(cell, "mcon", box, size, space)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def row(cell, name, x_centre, y, mirrored=False):
    """Islands of one matched row centred on x_centre; returns [(role, terminals)]."""
    kind, w, l = ROW_FINGER[name]
    return island_row(cell, kind, w, l, ROW_PLAN, x_centre, y, ISLAND_GAP, mirrored)


def span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def diode(cell, terminals):
    """li from the gate bar onto the drain strip of a one-finger island."""
    gate, strip = terminals["g"][1], terminals["strips"][1]
    if gate[1] >= strip[3]:
        low, high = strip[3] - 0.2, gate[3]
    else:
        low, high = gate[1], strip[1] + 0.2
    rect(cell, "li", gate[0], low, strip[2], high)


def dummy(cell, terminals):
    """Gate, source and drain of a dummy on one met1 patch."""
    source, drain = terminals["s"][1], terminals["d"][1]
    patch = rect(cell, "met1", source[0], min(source[1], drain[1]), max(source[2], drain[2]),
                 max(source[3], drain[3]))
    mcons(cell, terminals["g"][1])
    return patch


def gate_sheet(cell, terminals, track_y):
    """li from the gate bar, under the drain bar, up to a met1 track, with mcons on the track."""
    gate = terminals["g"][1]
    low, high = track_y - TRACK / 2, track_y + TRACK / 2
    rect(cell, "li", gate[0], gate[1], gate[2], high)
    mcons(cell, (gate[0], low, gate[2], high))


def drain_stub(cell, terminals, track_y):
    """via1 on the drain bar, met2 to a met3 track and via2 there."""
    bar = terminals["d"][1]
    x, y = snap((bar[0] + bar[2]) / 2), snap((bar[1] + bar[3]) / 2)
    via1(cell, x, y)
    vertical(cell, "met2", x, y, track_y, VIA2_PAD)
    via2(cell, x, track_y)
    return x


def source_stub(cell, terminals, track_y, taken):
    """via1 on the source bar, met2 to a met3 track and via2 there.

    The stub drops in line with a stub already on the track where one lies over the bar, since two via2
    side by side would sit closer than their spacing; otherwise it drops over the first strip.
    """
    bar, strip = terminals["s"][1], terminals["strips_met1"][0]
    y = snap(bar[3] - VIA1_PAD / 2)
    inline = [x for x in taken if bar[0] + VIA1_PAD / 2 <= x <= bar[2] - VIA1_PAD / 2]
    x = inline[0] if inline else snap((strip[0] + strip[2]) / 2)
    via1(cell, x, y)
    vertical(cell, "met2", x, y, track_y, VIA2_PAD)
    if not inline:
        via2(cell, x, track_y)
    return x


def resistor_field(cell, x, y, plan):
    """Resistors and floating dummy strips side by side at the minimum pitch, under one set of implants.

    plan lists (name, length) left to right, a name of None being a dummy strip as tall as the tallest
    resistor. Returns {name: terminals} and the field's outline.
    """
    outlines = [resistor(RES_WIDTH, length)[1]["body"][1] for name, length in plan if name]
    tallest = max(box[3] - box[1] for box in outlines)
    placed = {}
    for index, (name, length) in enumerate(plan):
        strip_x = x + index * RES_PITCH
        if name is None:
            rect(cell, "poly", strip_x - RES_WIDTH / 2, y, strip_x + RES_WIDTH / 2, y + tallest)
            continue
        body, terminals = resistor(RES_WIDTH, length)
        placed[name] = place(cell, body, strip_x, y - terminals["body"][1][1], terminals)
    outline = (x - RES_WIDTH / 2, y, x + (len(plan) - 1) * RES_PITCH + RES_WIDTH / 2, y + tallest)
    rect(cell, "rpm", *grow(outline, 0.2))
    rect(cell, "psdm", *grow(outline, 0.11))
    rect(cell, "npc", *grow(outline, 0.11))
    return placed, outline


def draw_bias():
    cell = gdstk.Cell("hawkecho_bias")
    pins = {}

    # capacitors side by side along the top, nbias, ncas and vrst
    plates = {}
    x = RING + MARGIN + 0.2
    for net, size in (("nbias", 20), ("ncas", 20), ("vrst", 30)):
        plate, terminals = mim(size, size)
        plates[net] = place(cell, plate, x, CAP_Y, terminals)
        x = plates[net]["bottom"][1][2] + MIM_GAP + 0.2
    inner_right = snap(plates["vrst"]["bottom"][1][2] + MARGIN)
    inner_top = snap(plates["vrst"]["bottom"][1][3] + MARGIN)
    outline = (0.0, 0.0, snap(inner_right + RING), snap(inner_top + RING))
    supply_ring(cell, outline, RING)
    gap_nbias = snap(plates["nbias"]["bottom"][1][2] + MIM_GAP / 2)
    gap_ncas = snap(plates["ncas"]["bottom"][1][2] + MIM_GAP / 2)

    # device rows right-aligned under the capacitors
    xc = snap(inner_right - 14.0)
    n1 = row(cell, "n1", xc, N1_Y)
    n2 = row(cell, "n2", xc, N2_Y)
    p = row(cell, "p", xc, P_Y, mirrored=True)
    roles = {name: {"A": [t for r, t in islands if r == "A"], "B": [t for r, t in islands if r == "B"],
                    "D": [t for r, t in islands if r == "D"]}
             for name, islands in (("n1", n1), ("n2", n2), ("p", p))}

    # reset level diode beyond the first row's right dummy
    level_cell, level = mos("nfet_01v8", 2, 1, 1, join=True)
    level_x = snap(roles["n1"]["D"][1]["diff"][2] + 0.7)
    level = place(cell, level_cell, level_x, N1_Y, level)
    diode(cell, level)

    # one implant over each row, since the islands' own leave gaps under the spacing rule
    rect(cell, "nsdm", *grow(span([t["diff"] for _, t in n1] + [level["diff"]]), 0.125))
    rect(cell, "nsdm", *grow(span([t["diff"] for _, t in n2]), 0.125))
    pdiff = span([t["diff"] for _, t in p])
    rect(cell, "psdm", *grow(pdiff, 0.125))

    # channel tracks: C1 between the nfet rows, C2 between the cascodes and the pfets
    n1_top = max(t["d"][1][3] for _, t in n1)
    c1_met1 = {"nbias": snap(n1_top + 0.5)}
    c1_met3 = {"refmid": snap(n1_top + 0.5), "sinkmid": snap(n1_top + 1.3)}
    n2_top = max(t["d"][1][3] for _, t in n2)
    c2_met1 = {"ncas": snap(n2_top + 0.5), "ibias": snap(n2_top + 1.2)}
    c2_met3 = {"nbias": snap(n2_top + 0.5), "pgate": snap(n2_top + 1.3), "vrst": snap(n2_top + 2.1)}

    # first row, xref (A) among xsinkref (B), gates on nbias
    gates = [t["g"][1] for t in roles["n1"]["A"] + roles["n1"]["B"]]
    bar = span(gates)
    rect(cell, "li", bar[0], gates[0][1], bar[2], gates[0][3])
    for t in roles["n1"]["A"] + roles["n1"]["B"]:
        gate_sheet(cell, t, c1_met1["nbias"])
    stubs = {"refmid": [], "sinkmid": []}
    for t in roles["n1"]["A"]:
        stubs["refmid"].append(drain_stub(cell, t, c1_met3["refmid"]))
    for t in roles["n1"]["B"]:
        stubs["sinkmid"].append(drain_stub(cell, t, c1_met3["sinkmid"]))

    # cascodes, xrefcas (A) gated by ibias and xsink (B) by ncas
    for t in roles["n2"]["A"]:
        stubs["refmid"].append(source_stub(cell, t, c1_met3["refmid"], stubs["refmid"]))
        gate_sheet(cell, t, c2_met1["ibias"])
    for t in roles["n2"]["B"]:
        stubs["sinkmid"].append(source_stub(cell, t, c1_met3["sinkmid"], stubs["sinkmid"]))
        gate_sheet(cell, t, c2_met1["ncas"])
    c2_stubs = {"nbias": [], "pgate": [], "vrst": []}
    for t in roles["n2"]["A"]:
        c2_stubs["nbias"].append(drain_stub(cell, t, c2_met3["nbias"]))
    for t in roles["n2"]["B"]:
        c2_stubs["pgate"].append(drain_stub(cell, t, c2_met3["pgate"]))

    # pfets, xpdiode (A) as diodes among xpcopy (B), gates joined
    gates = [t["g"][1] for t in roles["p"]["A"] + roles["p"]["B"]]
    bar = span(gates)
    rect(cell, "li", bar[0], gates[0][1], bar[2], gates[0][3])
    for t in roles["p"]["A"]:
        diode(cell, t)
        c2_stubs["pgate"].append(drain_stub(cell, t, c2_met3["pgate"]))
    for t in roles["p"]["B"]:
        c2_stubs["vrst"].append(drain_stub(cell, t, c2_met3["vrst"]))

    # buses left of the rows, and the filter resistors left of them
    x_ncas = snap(min(t["diff"][0] for _, t in n1) - 1.2)
    x_nbias = snap(x_ncas - 1.0)
    x_ibias = snap(x_nbias - 1.0)
    field_x = snap(x_ibias - 1.0 - 3 * RES_PITCH - RES_WIDTH / 2)
    field, _ = resistor_field(cell, field_x, N1_Y - 0.3, [(None, 0), ("xdrop", FILTER_LENGTH),
                                                          ("xcasfilter", FILTER_LENGTH), (None, 0)])

    # vrst trunk from the level diode up to the decoupling capacitor
    x_trunk = drain_stub(cell, level, c2_met3["vrst"])
    vertical(cell, "met2", x_trunk, c2_met3["vrst"], PLATE_STACK, VIA2_PAD)

    # met3 tracks over their stubs, at least 1 um long for the area rule
    stubs.update(c2_stubs)
    stubs["nbias"].append(x_nbias)
    stubs["vrst"].append(x_trunk)
    via2(cell, x_nbias, c2_met3["nbias"])
    for net, y in list(c1_met3.items()) + list(c2_met3.items()):
        x0, x1 = min(stubs[net]), max(stubs[net])
        middle = (x0 + x1) / 2
        horizontal(cell, "met3", y, min(x0 - 0.2, middle - 0.5), max(x1 + 0.2, middle + 0.5), TRACK)

    # met1 gate tracks out to the buses
    gate_x = {"nbias": [t["g"][1][2] for t in roles["n1"]["A"] + roles["n1"]["B"]],
              "ibias": [t["g"][1][2] for t in roles["n2"]["A"]],
              "ncas": [t["g"][1][2] for t in roles["n2"]["B"]]}
    bus_x = {"nbias": x_nbias, "ibias": x_ibias, "ncas": x_ncas}
    for net, y in list(c1_met1.items()) + list(c2_met1.items()):
        horizontal(cell, "met1", y, bus_x[net] - VIA1_PAD / 2, max(gate_x[net]), TRACK)
        via1(cell, bus_x[net], y)

    # ibias: resistor bottom heads to its bus, and the bus down to the bottom edge
    low_drop = field["xdrop"]["a"][1]
    head_y = snap(centre(low_drop)[1])
    rect(cell, "met1", low_drop[0], head_y - 0.2, x_ibias + VIA1_PAD / 2, head_y + 0.2)
    via1(cell, x_ibias, head_y)
    vertical(cell, "met2", x_ibias, outline[1], c2_met1["ibias"], BUS)
    pins["ibias"] = ("met2", x_ibias, outline[1] + 0.2)

    # ncas: casfilter top head across on met1, bus up to its jog and over to its pin wire
    top_cas = field["xcasfilter"]["b"][1]
    head_y = snap(centre(top_cas)[1])
    rect(cell, "met1", top_cas[0], head_y - 0.2, x_ncas + VIA1_PAD / 2, head_y + 0.2)
    via1(cell, x_ncas, head_y)
    vertical(cell, "met2", x_ncas, c2_met1["ncas"], JOG_NCAS, BUS)
    horizontal(cell, "met2", JOG_NCAS, gap_ncas - BUS / 2, x_ncas + BUS / 2, BUS)
    vertical(cell, "met2", gap_ncas, JOG_NCAS - BUS / 2, outline[3], PIN_WIRE)
    pins["ncas"] = ("met2", gap_ncas, outline[3] - 0.2)

    # nbias: drop top head up on met2 into the jog, bus from the first channel
    top_drop = field["xdrop"]["b"][1]
    x_head, head_y = snap(centre(top_drop)[0]), snap(centre(top_drop)[1])
    via1(cell, x_head, head_y)
    vertical(cell, "met2", x_head, head_y, JOG_NBIAS, BUS)
    vertical(cell, "met2", x_nbias, c1_met1["nbias"], JOG_NBIAS, BUS)
    horizontal(cell, "met2", JOG_NBIAS, gap_nbias - BUS / 2, x_nbias + BUS / 2, BUS)
    vertical(cell, "met2", gap_nbias, JOG_NBIAS - BUS / 2, outline[3], PIN_WIRE)
    pins["nbias"] = ("met2", gap_nbias, outline[3] - 0.2)

    # top plates down to their nets
    for net, x_to in (("nbias", gap_nbias), ("ncas", gap_ncas), ("vrst", x_trunk)):
        top = plates[net]["top"][1]
        x_from = x_to if top[0] < x_to < top[2] else snap(top[2] - 2.0)
        vertical(cell, "met4", x_from, PLATE_STACK - 0.5, top[1] + 0.5, 1.0)
        if x_from != x_to:
            horizontal(cell, "met4", PLATE_STACK, x_from, x_to, 1.0)
        stack(cell, x_to, PLATE_STACK, "met2", "met4")

    # vrst pin wire to the right edge
    horizontal(cell, "met2", c2_met3["vrst"], x_trunk, outline[2], PIN_WIRE)
    pins["vrst"] = ("met2", outline[2] - 0.2, c2_met3["vrst"])

    # reset level resistor right of the diode, vss at the bottom and levelr at the top
    level_field, level_outline = resistor_field(cell, snap(level["diff"][2] + 2.0), N1_Y - 0.3,
                                                [(None, 0), ("xlevelres", LEVEL_LENGTH), (None, 0)])
    res = level_field["xlevelres"]
    source = level["strips_met1"][0]
    x_source, y_source = snap(centre(source)[0]), snap(centre(level["s"][1])[1])
    x_res = snap(centre(res["b"][1])[0])
    via1(cell, x_source, y_source)
    horizontal(cell, "met2", y_source, x_source, x_res + BUS / 2, BUS)
    vertical(cell, "met2", x_res, y_source, centre(res["b"][1])[1], BUS)
    via1(cell, x_res, snap(centre(res["b"][1])[1]))

    # substrate tap and vss rail under the first row
    rail_top = snap(N1_Y - 0.85)
    rail = (snap(min(t["diff"][0] for _, t in n1) - 0.5), snap(RING + 0.8), snap(level_outline[2] + 0.5), rail_top)
    rect(cell, "met1", *rail)
    ptap, _ = tap("ptap", snap(level["diff"][2] - n1[0][1]["diff"][0]), 0.6)
    place(cell, ptap, n1[0][1]["diff"][0], N1_Y - 1.47)
    sources = span([t["s"][1] for _, t in n1])
    rect(cell, "met1", sources[0], rail_top - 0.1, sources[2], sources[3])
    foot = res["a"][1]
    rect(cell, "met1", foot[0], rail_top - 0.1, foot[2], foot[1] + 0.5)
    for t in roles["n1"]["D"]:
        dummy(cell, t)

    # cascode dummies through taps beside them and down onto the first row's dummies
    for t, below, side in ((roles["n2"]["D"][0], roles["n1"]["D"][0], -1), (roles["n2"]["D"][1], roles["n1"]["D"][1], 1)):
        patch = dummy(cell, t)
        column, column_terminals = tap("ptap", 0.6, ROW_FINGER["n2"][1])
        x = t["diff"][0] - 1.2 if side < 0 else t["diff"][2] + 0.6
        pad = place(cell, column, x, N2_Y, column_terminals)["b"][1]
        rect(cell, "met1", min(pad[0], patch[0]), pad[1], max(pad[2], patch[2]), pad[3])
        x_drop = snap(centre(pad)[0])
        via1(cell, x_drop, snap(centre(pad)[1]))
        low = snap(centre(below["diff"])[1])
        vertical(cell, "met2", x_drop, low, centre(pad)[1], VIA1_PAD)
        via1(cell, x_drop, low)

    # pfet dummies, n-well and tap, vdd rail
    for t in roles["p"]["D"]:
        dummy(cell, t)
    sources = span([t["s"][1] for _, t in p])
    ntap, _ = tap("ntap", snap(pdiff[2] - pdiff[0]), 0.6)
    place(cell, ntap, pdiff[0], sources[3] + 0.35)
    rect(cell, "nwell", *grow((pdiff[0], pdiff[1], pdiff[2], sources[3] + 0.95), 0.18))
    vdd_rail = rect(cell, "met1", pdiff[0] - 0.3, sources[1], pdiff[2] + 0.3, sources[3] + 1.3)

    # supplies to the ring: vss on met4 over the bottom rail, vdd on met3 along its rail to the right
    stack_row(cell, rail[0] + 0.5, rail[2] - 0.5, rail[1] + 0.2, rail[3] - 0.3, "met1", "met4", ("met2", "met3"), 1.5, 3.0)
    rect(cell, "met4", rail[0], outline[1], rail[2], rail[3] - 0.1)
    stack_row(cell, vdd_rail[0] + 0.5, vdd_rail[2] - 0.5, vdd_rail[1] + 0.2, vdd_rail[3] - 0.2, "met1", "met3", ("met2",), 1.5, 3.0)
    rect(cell, "met3", vdd_rail[0], vdd_rail[1] + 0.1, outline[2], vdd_rail[3] - 0.1)

    # capacitor bottom plates to the vss ring through their met4 strips
    for net in plates:
        strip = plates[net]["bottom_met4"][1]
        rect(cell, "met4", strip[0], strip[3] - 0.1, strip[2], inner_top + 0.5)

    middle = (outline[1] + outline[3]) / 2
    pins["vdd"] = ("met3", outline[0] + RING / 2, middle + 5.0)
    pins["vss"] = ("met4", outline[0] + RING / 2, middle - 5.0)
    pins = {name: (layer, snap(x), snap(y)) for name, (layer, x, y) in pins.items()}
    for name, (layer, x, y) in pins.items():
        label(cell, layer, name, x, y)
    return cell, pins


def main(path):
    write_gds(draw_bias()[0], path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hawkecho_bias.gds")
