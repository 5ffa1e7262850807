import gdstk

from devices import CUTS, METALS, cut_array, grow, island_row, label, mos, place, rect, snap, tap, via_stack
from passives import mim, resistor

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8"
NFET_W, PFET_W, GATE_L = 7, 15, 0.5

# islands left to right, (role, fingers): T is the TIA, R the replica, D a dummy
NFET_ROW = [("D", 1), ("T", 3), ("R", 1), ("T", 2), ("R", 1), ("T", 3), ("D", 1)]
PFET_ROW = [("D", 1), ("T", 3), ("R", 1), ("T", 3), ("R", 1), ("T", 3), ("R", 1), ("T", 3), ("D", 1)]
ISLAND_GAP = 0.35

RF_LENGTH = 42.2
RF_STRIPS = 2
# resistor field left to right: D dummy, S a 4 Rf segment, F the TIA's Rf
RF_ROW = ["D", "S", "S", "F", "S", "S", "D"]
LOWPASS_LENGTH = 560
LOWPASS_STRIPS = 28

CAPACITORS = {
    "cq": (47.4, 47.4, "in", "vdd"),
    "cin": (37, 37, "rin", "vss"),
    "clp": (70.7, 70.7, "vref", "vss"),
    "cvq": (50, 50, "vq", "vss"),
    "cng1": (50, 50, "ng1", "vss"),
    "cng": (39, 39, "ng", "vss"),
}

VIA1_PAD = 0.32
VIA2_PAD = 0.37
TRACK_GAP = 0.2


def _centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _span(islands, key):
    boxes = [terminals[key] for _, terminals in islands]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _mcons(cell, box):
    size, space = CUTS["mcon"][:2]
    cut_array(cell, "mcon", box, size, space)


def _via(cell, x, y, bottom, top):
    """Cuts from bottom to top at (x, y) with square pads on every metal but a met3 top, which is a track's."""
    half = (VIA1_PAD if top == "met2" else VIA2_PAD) / 2
    box = (x - half, y - half, x + half, y + half)
    via_stack(cell, box, bottom, top, pads=False)
    for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        if layer != "met3":
            rect(cell, layer, *box)
    return box


def _via1(cell, x, y):
    return _via(cell, x, y, "met1", "met2")


def _via2(cell, x, y):
    return _via(cell, x, y, "met2", "met3")


def _stack(cell, x, y):
    return _via(cell, x, y, "met1", "met3")


def _stub(cell, x, y0, y1, layer="met2"):
    return rect(cell, layer, x - VIA2_PAD / 2, min(y0, y1), x + VIA2_PAD / 2, max(y0, y1))


def draw_frontend():
    cell = gdstk.Cell("hawkecho_frontend")
    edges = {}

    # inverter rows
    nfets = island_row(cell, NFET, NFET_W, GATE_L, NFET_ROW, 0.0, 0.0, ISLAND_GAP)
    drain_top = max(t["d"][1][3] for _, t in nfets)
    pad_top = drain_top + (VIA1_PAD - (drain_top - nfets[0][1]["d"][1][1]))

    # channel, met1 gate tracks and met3 drain tracks, bottom to top
    rin_low = (pad_top + 0.19, pad_top + 0.59)
    in_track = (rin_low[1] + TRACK_GAP, rin_low[1] + TRACK_GAP + 0.6)
    rin_high = (in_track[1] + TRACK_GAP, in_track[1] + TRACK_GAP + 0.4)
    rout_low = (drain_top + 0.05, drain_top + 0.55)
    vtia = (rout_low[1] + 0.3, rout_low[1] + 1.3)
    rout_high = (vtia[1] + 0.3, vtia[1] + 0.8)

    pfet_drain = mos(PFET, PFET_W, GATE_L, 1, join=True, well=False)[1]["d"][1]
    pfet_y = snap(rin_high[1] + 0.19 + pfet_drain[3] + (VIA1_PAD - (pfet_drain[3] - pfet_drain[1])))
    pfets = island_row(cell, PFET, PFET_W, GATE_L, PFET_ROW, 0.0, pfet_y, ISLAND_GAP, mirrored=True)

    # drains: a via on each drain bar, met2 down or up to the met3 track
    vtia_low_via = vtia[0] + VIA2_PAD / 2
    vtia_high_via = vtia[1] - VIA2_PAD / 2
    for islands, toward in ((nfets, 1), (pfets, -1)):
        for role, terminals in islands:
            if role == "D":
                continue
            bar = terminals["d"][1]
            x = snap((bar[0] + bar[2]) / 2)
            y = bar[1] + VIA1_PAD / 2 if toward > 0 else bar[3] - VIA1_PAD / 2
            _via1(cell, x, y)
            if role == "T":
                target = vtia_low_via if toward > 0 else vtia_high_via
            else:
                target = sum(rout_low if toward > 0 else rout_high) / 2
            _via2(cell, x, target)
            _stub(cell, x, y, target)

    # gates: an li sheet from each gate bar to its met1 track
    for islands, toward in ((nfets, 1), (pfets, -1)):
        for role, terminals in islands:
            if role == "D":
                continue
            gate = terminals["g"][1]
            if role == "T":
                track = in_track
                end = track[0] + 0.2 if toward > 0 else track[1] - 0.2
                contact = (track[0] + 0.03, end) if toward > 0 else (end, track[1] - 0.03)
            else:
                track = rin_low if toward > 0 else rin_high
                end = track[1] if toward > 0 else track[0]
                contact = track
            sheet = (gate[0], gate[1], gate[2], end) if toward > 0 else (gate[0], end, gate[2], gate[3])
            rect(cell, "li", *sheet)
            _mcons(cell, (gate[0], contact[0], gate[2], contact[1]))

    # dummies: gate, source and drain on the rail
    for islands in (nfets, pfets):
        for role, terminals in islands:
            if role == "D":
                drain, source = terminals["d"][1], terminals["s"][1]
                rect(cell, "met1", source[0], min(source[1], drain[1]), max(source[2], drain[2]), max(source[3], drain[3]))
                _mcons(cell, terminals["g"][1])

    # row implants, well, taps and rails
    ndiff, pdiff = _span(nfets, "diff"), _span(pfets, "diff")
    left, right = pdiff[0] - 1.6, pdiff[2] + 1.6
    rect(cell, "nsdm", *grow(ndiff, 0.125))
    rect(cell, "psdm", *grow(pdiff, 0.125))
    source_bottom = min(t["s"][1][1] for _, t in nfets)
    source_top = max(t["s"][1][3] for _, t in pfets)
    ptap, _ = tap("ptap", ndiff[2] - ndiff[0], 0.6)
    place(cell, ptap, ndiff[0], source_bottom - 0.95)
    ntap, _ = tap("ntap", pdiff[2] - pdiff[0], 0.6)
    place(cell, ntap, pdiff[0], source_top + 0.35)

    # a tap on the rail side alone leaves the far ends of the 15 um pfet fingers past the latch-up
    # limit (LU.3, 15 um), so tap columns at both row ends cover them
    column, column_terminals = tap("ntap", 0.6, pdiff[3] - pdiff[1])
    for x in (pdiff[0] - 1.1, pdiff[2] + 0.5):
        placed = place(cell, column, x, pdiff[1], column_terminals)
        pad = placed["b"][1]
        rect(cell, "met1", pad[0], pad[1], pad[2], source_top + 0.35)
    rect(cell, "nwell", pdiff[0] - 1.1 - 0.18, pdiff[1] - 0.18, pdiff[2] + 1.1 + 0.18, source_top + 0.35 + 0.6 + 0.18)
    bottom = source_bottom - 1.1
    top = source_top + 1.1
    vdd_rail = rect(cell, "met1", left, min(t["s"][1][1] for _, t in pfets), right, top)

    # straps between the split tracks, rout also down to the bottom edge
    rin_strap = snap(right + 0.3)
    rout_strap = snap(rin_strap + VIA2_PAD + 0.4)
    rect(cell, "met1", left, rin_low[0], rin_strap + VIA1_PAD / 2, rin_low[1])
    rect(cell, "met1", left, rin_high[0], rin_strap + VIA1_PAD / 2, rin_high[1])
    _via1(cell, rin_strap, sum(rin_low) / 2)
    _via1(cell, rin_strap, sum(rin_high) / 2)
    _stub(cell, rin_strap, sum(rin_low) / 2, sum(rin_high) / 2)
    in_right = max(t["g"][1][2] for islands in (nfets, pfets) for role, t in islands if role == "T")
    rect(cell, "met1", left, in_track[0], in_right, in_track[1])
    rect(cell, "met3", left, rout_high[0], rout_strap + VIA2_PAD / 2, rout_high[1])
    _via2(cell, rout_strap, sum(rout_high) / 2)
    _via2(cell, rout_strap, sum(rout_low) / 2)
    _stub(cell, rout_strap, sum(rout_high) / 2, bottom)
    edges["rout"] = ("met2", rout_strap, bottom + 0.1)

    # Rf and 4 Rf, heads at the bottom in the channel's band
    rf, rf_terminals = resistor(1.41, RF_LENGTH, RF_STRIPS)
    head = rf_terminals["a"][1]
    rf_y = snap(rout_low[0] - head[1])
    x = snap(rout_strap + 1.5 - rf_terminals["body"][1][0])
    pitch = snap(rf_terminals["body"][1][2] - rf_terminals["body"][1][0] + 0.21)
    field = []
    for role in RF_ROW:
        field.append((role, place(cell, rf, x, rf_y, rf_terminals)))
        x += pitch
    segments = [t for role, t in field if role == "S"]
    feedback = next(t for role, t in field if role == "F")

    low_via = sum(rout_low) / 2
    jump_via = head[3] + rf_y - 0.085 - VIA1_PAD / 2

    def head_x(terminals, key):
        return _centre(terminals[key][1])[0]

    # series chain of the replica's feedback
    _stack(cell, head_x(segments[0], "a"), low_via)
    for first, second in ((segments[0], segments[1]), (segments[2], segments[3])):
        b, a = first["b"][1], second["a"][1]
        rect(cell, "met1", b[0], b[1], a[2], b[3])
    _via1(cell, head_x(segments[1], "b"), jump_via)
    _via1(cell, head_x(segments[2], "a"), jump_via)
    rect(cell, "met2", head_x(segments[1], "b"), jump_via - VIA1_PAD / 2 - 0.015,
         head_x(segments[2], "a"), jump_via + VIA1_PAD / 2 + 0.015)
    x_rfb = head_x(segments[3], "b")
    _via1(cell, x_rfb, low_via)
    _stub(cell, x_rfb, low_via, bottom)
    edges["rfb"] = ("met2", x_rfb, bottom + 0.1)

    # the TIA's Rf
    x_vtia = head_x(feedback, "a")
    vtia_via = sum(vtia) / 2
    _stack(cell, x_vtia, vtia_via)
    _stub(cell, x_vtia, vtia_via, bottom)
    edges["vtia"] = ("met2", x_vtia, bottom + 0.1)
    rect(cell, "met3", left, vtia[0], x_vtia + VIA2_PAD / 2, vtia[1])
    x_fb = head_x(feedback, "b")
    _via1(cell, x_fb, low_via)
    _stub(cell, x_fb, low_via, bottom)
    edges["fb"] = ("met2", x_fb, bottom + 0.1)

    # dummies, both ends and a stub to vss
    for role, terminals in field:
        if role != "D":
            continue
        a, b = terminals["a"][1], terminals["b"][1]
        rect(cell, "met1", a[0], a[1], b[2], a[3])
        rect(cell, "met1", a[0], bottom, a[2], a[1])

    # reference low-pass
    lowpass, lowpass_terminals = resistor(0.35, LOWPASS_LENGTH, LOWPASS_STRIPS)
    lp_head = lowpass_terminals["a"][1]
    lp_y = snap(rout_low[0] - lp_head[1])
    lp_x = snap(field[-1][1]["body"][1][2] + 1.5 - lowpass_terminals["body"][1][0])
    lp = place(cell, lowpass, lp_x, lp_y, lowpass_terminals)
    x_lp_a, x_lp_b = head_x(lp, "a"), head_x(lp, "b")
    _stack(cell, x_lp_a, low_via)
    _via1(cell, x_lp_b, low_via)
    _stub(cell, x_lp_b, low_via, bottom)
    edges["vref"] = ("met2", x_lp_b, bottom + 0.1)
    rect(cell, "met3", left, rout_low[0], x_lp_a + VIA2_PAD / 2, rout_low[1])

    vss_rail = rect(cell, "met1", left, bottom, lp["body"][1][2], max(t["s"][1][3] for _, t in nfets))

    # edge points on the left
    edges["in"] = ("met1", left + 0.1, sum(in_track) / 2)
    edges["rin"] = ("met1", left + 0.1, sum(rin_high) / 2)
    edges["vss"] = ("met1", left + 0.1, (vss_rail[1] + vss_rail[3]) / 2)
    edges["vdd"] = ("met1", left + 0.1, (vdd_rail[1] + vdd_rail[3]) / 2)
    for name, (layer, x, y) in edges.items():
        label(cell, layer, name, x, y)
    return cell, edges


def draw_capacitors():
    """One cell a capacitor, hawkecho_NAME, with terminals named by net: the top plate (met4), the bottom plate
    (met3) and the bottom plate's met4 strip (NET_met4)."""
    capacitors = {}
    for name, (w, l, top, bottom) in CAPACITORS.items():
        plate, terminals = mim(w, l)
        cell = gdstk.Cell("hawkecho_" + name)
        placed = place(cell, plate, 0, 0, terminals)
        capacitors[name] = (cell, {top: placed["top"], bottom: placed["bottom"], bottom + "_met4": placed["bottom_met4"]})
    return capacitors
