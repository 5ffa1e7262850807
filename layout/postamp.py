import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from devices import (CUT_ABOVE, CUTS, LICON, METALS, POLY_ENCLOSURE, POLY_LICON_TO_DIFF, cut_array, grow, horizontal,
                     label, mos, place, rect, shifted, snap, stack, stack_row, supply_ring, tap, vertical, write_gds)
from passives import NPC_ENCLOSURE, PSDM_ENCLOSURE, RES_SPACE, RPM_ENCLOSURE, resistor

PFET, NFET = "pfet_01v8_lvt", "nfet_01v8"

# pair: 8 fingers of 12 um a side keep each finger in the model's bin of the whole 96 um device
PAIR_W, PAIR_L = 12, 0.35
PAIR_ROW = [("D", 1), ("A", 4), ("B", 4), ("B", 4), ("A", 4), ("D", 1)]

# tail: one finger per copy, the diode (P) in the middle
TAIL_W, TAIL_L = 10, 1
TAIL_ROW = ["D", "T", "T", "T", "T", "P", "T", "T", "T", "T", "D"]
ISLAND_GAP = 0.35

# sinks: two rows of dummy | reference | cascode | cascode | reference | dummy, each sharing pgate in the middle,
# at the bias block's 5 um finger since the nfet model is binned by finger width
SINK_W = 5
SINK_ROW = [("D", 1), ("R", 1), ("C", 0.5)]
# gap between the two rows' gate pads, which also keeps the outline where the one 10 um row had it
SINK_CHANNEL = 0.57

# loads as whole straight strips, so that each keeps the one contact resistance of its schematic device
LOAD_WIDTH, LOAD_LENGTH = 1.41, 8.6
LOAD_ROW = ["D", "outn", "outp", "D"]

# the pair's well is its source, so it keeps the n-well spacing (1.27 um) from the vdd well of the tail
WELL_GAP = 1.6
LOAD_GAP = 2.0
SINK_DROP = 2.0
TAP_GAP = 0.5

RING = 3.0
RING_GAP = 2.0
PIN_WIRE = 0.4
WIRE = 0.3
TRACK = 0.5

# met3 tracks above the pair, from its drain bars; the output tracks are pin-wire pitch apart
TRACKS = {"outn": 0.9, "inp": 2.1, "outp": 3.5}
PIN_PITCH = 2.6

VIA1_PAD = 0.32
VIA2_PAD = 0.37


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def contact(cell, x, y, bottom, top):
    """Cuts from bottom up to top at (x, y), with a square pad on every metal above li."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower in levels[:-1]:
        cut = CUT_ABOVE[lower]
        size = CUTS[cut][0]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer in levels:
        if layer == "li":
            continue
        half = (VIA2_PAD if layer in ("met2", "met3") and "met3" in levels else VIA1_PAD) / 2
        rect(cell, layer, x - half, y - half, x + half, y + half)


def span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def tie_dummy(cell, terminals):
    """Gate, source and drain of a joined dummy under one met1 sheet."""
    source, drain = terminals["s"][1], terminals["d"][1]
    rect(cell, "met1", source[0], min(source[1], drain[1]), max(source[2], drain[2]), max(source[3], drain[3]))
    size, space = CUTS["mcon"][:2]
    cut_array(cell, "mcon", terminals["g"][1], size, space)


def draw_pair(cell, x0):
    """ABBA row at y = 0, gates and drains up; returns the points that the routing needs."""
    pitch = snap(PAIR_L + 0.29)
    islands = []
    x = x0
    for role, fingers in PAIR_ROW:
        device, terminals = mos(PFET, PAIR_W, PAIR_L, fingers, join=True, well=False)
        islands.append((role, place(cell, device, x, 0, terminals)))
        x = snap(x + fingers * pitch)

    a_left, b_left, b_right, a_right = [t for role, t in islands if role != "D"]
    for role, terminals in islands:
        if role == "D":
            tie_dummy(cell, terminals)

    def strip_x(terminals, index):
        return centre(terminals["strips_met1"][index])[0]

    gate_y = centre(a_left["g"][1])[1]
    drain_y = centre(a_left["d"][1])[1]
    points = {
        "inp_left": strip_x(a_left, 2),
        "inp_right": strip_x(a_right, 2),
        "outn_left": strip_x(a_left, 1),
        "outn_right": strip_x(a_right, 3),
        "outp": strip_x(b_left, 1),
        "inn": strip_x(b_right, 0),
        "gate_y": gate_y,
        "drain_y": drain_y,
    }

    # gates: A through a contact on each island's middle source strip, B joined over their shared strip
    contact(cell, points["inp_left"], gate_y, "li", "met2")
    contact(cell, points["inp_right"], gate_y, "li", "met2")
    left, right = b_left["g"][1], b_right["g"][1]
    rect(cell, "li", left[2] - 0.05, left[1], right[0] + 0.05, left[3])
    contact(cell, points["inn"], gate_y, "li", "met2")

    # drains: the two B bars joined, a via on each bar
    left, right = b_left["d"][1], b_right["d"][1]
    rect(cell, "met1", left[2] - 0.05, left[1], right[0] + 0.05, left[3])
    for name in ("outn_left", "outn_right", "outp"):
        contact(cell, points[name], drain_y, "met1", "met2")

    diff = span([t["diff"] for _, t in islands])
    rect(cell, "psdm", *grow(diff, 0.125))

    # well tap under the source bar, on the source
    source = span([t["s"][1] for _, t in islands])
    well_tap, tap_terminals = tap("ntap", diff[2] - diff[0], 0.6)
    tap_y = snap(source[1] - 0.95)
    pad = place(cell, well_tap, diff[0], tap_y, tap_terminals)["b"][1]
    rect(cell, "met1", source[0], pad[1], source[2], source[1] + 0.05)
    rect(cell, "nwell", diff[0] - 0.18, tap_y - 0.18, diff[2] + 0.18, diff[3] + 0.18)
    points["source"] = source
    points["well"] = (diff[0] - 0.18, tap_y - 0.18, diff[2] + 0.18, diff[3] + 0.18)
    return points


def draw_tail(cell, x_right, source_bar):
    """Tail copies and diode, turned so that the drains face down level with the pair's source bar."""
    device, terminals = mos(PFET, TAIL_W, TAIL_L, 1, join=True, well=False)
    length = terminals["diff"][2]
    width = len(TAIL_ROW) * length + (len(TAIL_ROW) - 1) * ISLAND_GAP
    x0 = snap(x_right - width)
    y = snap(source_bar[1] + terminals["d"][1][3])
    islands = []
    for index, role in enumerate(TAIL_ROW):
        x = snap(x0 + index * (length + ISLAND_GAP))
        islands.append((role, place(cell, device, x, y, terminals, x_reflection=True)))

    for role, placed in islands:
        if role == "D":
            tie_dummy(cell, placed)

    # gates of the copies and the diode on one li line, the diode's drain onto it
    active = [placed for role, placed in islands if role != "D"]
    for left, right in zip(active, active[1:]):
        a, b = left["g"][1], right["g"][1]
        rect(cell, "li", a[2] - 0.05, a[1], b[0] + 0.05, a[3])
    diode = next(placed for role, placed in islands if role == "P")
    strip = diode["strips_met1"][1]
    gate_y = centre(diode["g"][1])[1]
    x = centre(strip)[0]
    rect(cell, "mcon", x - 0.085, gate_y - 0.085, x + 0.085, gate_y + 0.085)

    # copies' drains in two groups either side of the diode
    position = [role for role, _ in islands].index("P")
    groups = [[p for r, p in islands[1:position]], [p for r, p in islands[position + 1:-1]]]
    for group in groups:
        bars = [p["d"][1] for p in group]
        rect(cell, "met1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])

    diff = span([p["diff"] for _, p in islands])
    rect(cell, "psdm", *grow(diff, 0.125))

    # vdd rail over the sources and the well tap above them
    source = span([p["s"][1] for _, p in islands])
    well_tap, tap_terminals = tap("ntap", diff[2] - diff[0], 0.6)
    tap_y = snap(source[3] + 0.35)
    pad = place(cell, well_tap, diff[0], tap_y, tap_terminals)["b"][1]
    rail = rect(cell, "met1", source[0], source[1], source[2], pad[3])
    rect(cell, "nwell", diff[0] - 0.18, diff[1] - 0.18, diff[2] + 0.18, tap_y + 0.6 + 0.18)
    return {
        "rail": rail,
        "groups": [(centre(g[0]["strips_met1"][1])[0], centre(g[0]["d"][1])[1]) for g in groups],
        "pgate": (x, centre(diode["d"][1])[1]),
    }


def sink_row(cell, x_pgate, y, gates_down):
    """Two cascoded sinks in one diffusion whose top (gates down) or bottom (gates up) edge is at y."""
    offsets = []
    position = 0.0
    for role, length in SINK_ROW:
        device, terminals = mos(NFET, SINK_W, length, 1, join=False)
        offsets.append((role, device, terminals, position))
        position = snap(position + terminals["diff"][2] - 0.29)
    # position is now the pgate strip's left edge, relative to the row's left end
    x = snap(x_pgate - position - 0.145)
    left = [(role, place(cell, device, x + offset, y, terminals, x_reflection=gates_down))
            for role, device, terminals, offset in offsets]
    right = [(role, place(cell, device, snap(2 * x_pgate - x - offset), y, terminals, rotation=2,
                          x_reflection=not gates_down))
             for role, device, terminals, offset in offsets]
    diff = span([p["diff"] for _, p in left + right])

    for role, placed in left + right:
        if role == "D":
            strips = placed["strips_met1"]
            gate = placed["g"][1]
            low, high = (gate[1] - 0.08, diff[3]) if gates_down else (diff[1], gate[3] + 0.08)
            rect(cell, "met1", min(s[0] for s in strips), low, max(s[2] for s in strips), high)
            size, space = CUTS["mcon"][:2]
            cut_array(cell, "mcon", gate, size, space)

    # ncas: the cascode gates joined under pgate's strip, with the contact beside the strip because pgate
    # crosses the channel there on met1
    cascodes = [p for role, p in left + right if role == "C"]
    a, b = sorted((p["g"][1] for p in cascodes), key=lambda box: box[0])
    gate_y = centre(a)[1]
    rect(cell, "li", a[2] - 0.05, gate_y - 0.085, b[0] + 0.05, gate_y + 0.085)
    strip = left[-1][1]["strips_met1"][1]
    x_ncas = snap(strip[2] + 0.15 + VIA1_PAD / 2)
    contact(cell, x_ncas, gate_y, "li", "met2")

    references = [p for role, p in left + right if role == "R"]
    nbias = sorted(centre(p["g"][1])[0] for p in references)
    for xr in nbias:
        contact(cell, xr, gate_y, "li", "met2")
    return {"diff": diff, "gate_y": gate_y, "ncas": x_ncas, "nbias": nbias, "pgate": strip,
            "dummies": (left[0][1], right[0][1])}


def draw_sinks(cell, x_pgate, y_top):
    """Four cascoded sinks in two rows, gates facing across one channel; returns the points that the routing needs."""
    upper = sink_row(cell, x_pgate, y_top, True)
    reach = POLY_LICON_TO_DIFF + LICON + POLY_ENCLOSURE
    y_bottom = snap(upper["diff"][1] - 2 * reach - SINK_CHANNEL - SINK_W)
    lower = sink_row(cell, x_pgate, y_bottom, False)
    channel = snap((upper["gate_y"] + lower["gate_y"]) / 2)
    low, high = lower["gate_y"] - VIA1_PAD / 2, upper["gate_y"] + VIA1_PAD / 2

    # pgate: the lower row's strip across the channel, the upper one's up to a via above the rows
    strip = upper["pgate"]
    rect(cell, "met1", strip[0], lower["pgate"][3] - 0.1, strip[2], strip[1] + 0.1)
    landing = snap(y_top + 0.5)
    rect(cell, "met1", strip[0], strip[3] - 0.1, strip[2], landing + VIA1_PAD / 2)
    contact(cell, x_pgate, landing, "met1", "met2")

    # gate contacts of both rows joined on met2, ncas over to the pgate column for its pin
    rect(cell, "met2", x_pgate - PIN_WIRE / 2, low, upper["ncas"] + VIA1_PAD / 2, high)
    for xr in upper["nbias"]:
        rect(cell, "met2", xr - VIA2_PAD / 2, low, xr + VIA2_PAD / 2, high)

    diff = span([upper["diff"], lower["diff"]])
    rect(cell, "nsdm", *grow(diff, 0.125))

    # substrate tap columns at both ends, on the dummies' sheets
    column, column_terminals = tap("ptap", 0.6, diff[3] - diff[1])
    ties = []
    for x_tap, side in ((diff[0] - TAP_GAP - 0.6, 0), (diff[2] + TAP_GAP, 1)):
        pad = place(cell, column, x_tap, diff[1], column_terminals)["b"][1]
        strips = upper["dummies"][side]["strips_met1"]
        inner = min(s[0] for s in strips) + 0.1 if side == 0 else max(s[2] for s in strips) - 0.1
        rect(cell, "met1", min(pad[0], inner), diff[1], max(pad[2], inner), diff[3])
        ties.append((centre(pad)[0], channel))
    return {"ncas": (x_pgate, channel), "nbias": upper["nbias"], "channel": channel, "pgate": (x_pgate, landing),
            "ties": ties}


def draw_loads(cell, x_left, y_top):
    """Loads and dummy strips side by side, heads top and bottom; the dummies are plain poly."""
    device, terminals = resistor(LOAD_WIDTH, LOAD_LENGTH)
    body = terminals["body"][1]
    pitch = snap(body[2] - body[0] + RES_SPACE)
    y = snap(y_top - terminals["b"][1][3])
    heads = {}
    bottoms = []
    for index, role in enumerate(LOAD_ROW):
        x = snap(x_left - body[0] + index * pitch)
        if role == "D":
            outline = (x + body[0], y + body[1], x + body[2], y + body[3])
            rect(cell, "poly", *outline)
            rect(cell, "psdm", *grow(outline, PSDM_ENCLOSURE))
            rect(cell, "npc", *grow(outline, NPC_ENCLOSURE))
            rect(cell, "rpm", *grow(outline, RPM_ENCLOSURE))
            continue
        placed = place(cell, device, x, y, terminals)
        heads[role] = placed["b"][1]
        bottoms.append(placed["a"][1])
    bar = rect(cell, "met1", bottoms[0][0], bottoms[0][1], bottoms[-1][2], bottoms[0][3])
    return {"heads": heads, "vss": bar}


def draw_postamp():
    cell = gdstk.Cell("hawkecho_postamp")

    # pair at the origin, tail to its left past the well gap, loads to its right
    pair = draw_pair(cell, 0.0)
    tail = draw_tail(cell, snap(pair["well"][0] - WELL_GAP - 0.18), pair["source"])
    loads = draw_loads(cell, snap(pair["well"][2] + LOAD_GAP), snap(pair["drain_y"] + 0.13))
    sinks = draw_sinks(cell, tail["pgate"][0], snap(pair["source"][1] - SINK_DROP))

    # source: the copies' drain groups to the pair's source bar on met3
    source_y = pair["source"][1] + (pair["source"][3] - pair["source"][1]) / 2
    x_source = snap(pair["source"][0] + 0.6)
    for x, y in tail["groups"]:
        stack(cell, x, y, "met1", "met3")
    stack(cell, x_source, source_y, "met1", "met3")
    horizontal(cell, "met3", source_y, tail["groups"][0][0] - 0.19, x_source + 0.19, 0.4)

    # pgate: the diode's drain bar down to the sinks
    x, y = tail["pgate"]
    contact(cell, x, y, "met1", "met2")
    vertical(cell, "met2", x, y, sinks["pgate"][1], WIRE)

    # tracks above the pair
    track = {name: snap(pair["drain_y"] + offset) for name, offset in TRACKS.items()}

    # nbias: both reference gates onto a met3 bar, which the pin leaves from on the far side of ncas
    nbias_y = sinks["channel"]
    x_nbias = snap(sinks["ncas"][0] - PIN_PITCH)
    for xr in sinks["nbias"]:
        contact(cell, xr, nbias_y, "met2", "met3")
    contact(cell, x_nbias, nbias_y, "met2", "met3")
    horizontal(cell, "met3", nbias_y, x_nbias - 0.185, sinks["nbias"][-1] + 0.185, TRACK)

    # outline and ring
    (x0, y0), (x1, y1) = cell.bounding_box()
    y1 = max(y1, track["outp"] + TRACK / 2)
    outline = tuple(snap(v) for v in (x0 - RING_GAP - RING, y0 - RING_GAP - RING,
                                      x1 + RING_GAP + RING, y1 + RING_GAP + RING))
    inner = supply_ring(cell, outline, RING)
    x_end = snap(inner[2] - 1.0)

    # outputs: drains and load heads onto their tracks, out to the right edge
    ends = {"outn": [pair["outn_left"], pair["outn_right"]], "outp": [pair["outp"]]}
    pins = {}
    for name in ("outn", "outp"):
        y = track[name]
        for x in ends[name]:
            vertical(cell, "met2", x, pair["drain_y"], y, WIRE)
            contact(cell, x, y, "met2", "met3")
        head = loads["heads"][name]
        x = centre(head)[0]
        landing = snap(head[3] - 0.3)
        contact(cell, x, landing, "met1", "met2")
        vertical(cell, "met2", x, landing, y, WIRE)
        contact(cell, x, y, "met2", "met3")
        contact(cell, x_end, y, "met2", "met3")
        horizontal(cell, "met3", y, min(ends[name]) - 0.185, x_end + 0.185, TRACK)
        horizontal(cell, "met2", y, x_end, outline[2], PIN_WIRE)
        pins[name] = ("met2", snap(outline[2] - 0.2), y)

    # inputs: inp's right gate over on its track, both up to the top edge
    y = track["inp"]
    vertical(cell, "met2", pair["inp_right"], pair["gate_y"], y, WIRE)
    contact(cell, pair["inp_right"], y, "met2", "met3")
    contact(cell, pair["inp_left"], y, "met2", "met3")
    horizontal(cell, "met3", y, pair["inp_left"] - 0.185, pair["inp_right"] + 0.185, TRACK)
    for name, x in (("inp", pair["inp_left"]), ("inn", pair["inn"])):
        vertical(cell, "met2", x, pair["gate_y"], outline[3], PIN_WIRE)
        pins[name] = ("met2", x, snap(outline[3] - 0.2))

    # bias pins down to the bottom edge
    vertical(cell, "met2", sinks["ncas"][0], sinks["ncas"][1], outline[1], PIN_WIRE)
    vertical(cell, "met2", x_nbias, nbias_y, outline[1], PIN_WIRE)
    pins["ncas"] = ("met2", sinks["ncas"][0], snap(outline[1] + 0.2))
    pins["nbias"] = ("met2", x_nbias, snap(outline[1] + 0.2))

    # vdd: the tail's rail onto met3 and across to the left ring
    rail = tail["rail"]
    stack_row(cell, rail[0] + 0.5, rail[2] - 0.5, rail[1] + 0.1, rail[3] - 0.1, "met1", "met3", ("met2",), 1.5, 3.0)
    rect(cell, "met3", outline[0], rail[1], rail[2], rail[3])

    # vss: the loads' bottom heads and the sinks' tap columns onto met4 and out to the ring
    bar = loads["vss"]
    stack_row(cell, bar[0] + 0.3, bar[2] - 0.3, bar[1] + 0.2, bar[3] - 0.2, "met1", "met4", ("met2", "met3"), 1.5, 2.0)
    rect(cell, "met4", bar[0], bar[1], outline[2], bar[3])
    for x, y in sinks["ties"]:
        stack(cell, x, y, "met1", "met4")
        vertical(cell, "met4", x, y, outline[1], 1.0)

    # labels
    for name, (layer, x, y) in pins.items():
        label(cell, layer, name, x, y)
    middle = snap((outline[1] + outline[3]) / 2)
    pins["vdd"] = ("met3", snap(outline[0] + RING / 2), middle + 5.0)
    pins["vss"] = ("met4", snap(outline[0] + RING / 2), middle - 5.0)
    label(cell, "met3", "vdd", *pins["vdd"][1:])
    label(cell, "met4", "vss", *pins["vss"][1:])

    # lower-left corner of the outline to the origin
    dx, dy = -outline[0], -outline[1]
    shifted(cell, dx, dy)
    pins = {name: (layer, snap(x + dx), snap(y + dy)) for name, (layer, x, y) in pins.items()}
    return cell, pins


def main(path):
    write_gds(draw_postamp()[0], path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hawkecho_postamp.gds")
