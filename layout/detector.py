import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from devices import (CUTS, cut_array, horizontal, label, mos, place, poly_contact, rect, stack, supply_ring, tap,
                     vertical, write_gds)
from passives import mim

RING = 3.0
PIN_WIRE = 0.4
LINE = 0.2
STUB = 0.23
TRACK = 0.4
OUTLINE_X = 29.0

# the whole block is built upward from the coupling capacitors (capm from y = 0)
CAP = 20.0
CAP_GAP = 3.0
INP_Y = -2.0
INN_Y = -4.5
INPUT_WIDTH = 0.8
NECK_VIA = 21.0

# reset switches, from the pfet's diffusion; rst below, rstb and vrst above
SWITCH_Y = 26.4
SWITCH_X = 4.2
SWITCH_GAP = 1.6
RST_TRACK = 22.1
# rst leaves the switches' track as far from gaten's plate as from gatep's
RST_SPAN = 5.5
RST_JOIN = 25.0
RSTB_TRACK = 29.2
VRST_TRACK = 29.9

# input pair, a cross-quad of w=6 halves inside a ring of dummies and a substrate tap ring
PAIR_W = 6.0
DUMMY_W = 2.0
PAIR_L = 2.5
BOTTOM_ROW = 37.7
MIDDLE_GAP = 2.2
TOP_ROW = BOTTOM_ROW + PAIR_W + MIDDLE_GAP
COLUMNS = (-7.26, -3.58, 0.5, 4.18)
OUTER_LANE = 1.0
INNER_LANE = 2.08
GATEP_TRACK = BOTTOM_ROW - 5.3
GATEN_TRACK = BOTTOM_ROW - 6.0
DRAINN_TRACK = TOP_ROW + 10.9
DRAINP_TRACK = TOP_ROW + 11.6

# strongarm latch, precharge and tail, from the pfet row's lower edge
LATCH_Y = TOP_ROW + 21.1
LATCH_GAP = 2.4
SETB_TRACK = LATCH_Y - 0.75
RESETB_TRACK = LATCH_Y - 1.45
TAIL_TAP = LATCH_Y - 1.8
# clk runs above the pfets, clear of setb and resetb
CLK_TRACK = LATCH_Y + 5.9

# buffers and nand latch, one pfet over one nfet a slice, from the pfet row's lower edge
LOGIC_Y = LATCH_Y + 11.5
LOGIC_GAP = 2.0
SLICE = 1.6
LOGIC_TRACKS = LOGIC_Y + 4.1
TRACK_PITCH = 0.8

# rst and rstb run down the right side to the switches; dec leaves beyond them
RST_X = 20.0
RSTB_X = 21.5
DEC_X = 24.0
# supply stacks: vdd under the ring's met3, vss inside it with a met4 strap out
VDD_STACK = OUTLINE_X - RING / 2
VSS_STACK = OUTLINE_X - RING - 1.5
PIN_STACK = OUTLINE_X - RING - 1.5


def via1(cell, x, y):
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def gate_tap(cell, x, y):
    """Poly contact up to a met1 pad, and a via onto met2."""
    poly_contact(cell, x, y)
    via1(cell, x, y)


def route(cell, y, pins):
    """met2 from each pin (x, y) to a via onto one met3 track at y across them all."""
    for x, y_pin in pins:
        if abs(y_pin - y) > 0.2:
            vertical(cell, "met2", x, y_pin, y, LINE)
        via2(cell, x, y)
    xs = [x for x, _ in pins]
    horizontal(cell, "met3", y, min(xs) - 0.165, max(xs) + 0.165, TRACK)


class Half:
    """One side of the centre line, in u, the distance from it. A device is placed by its inner edge, so the
    left half is the right half mirrored."""

    def __init__(self, right):
        self.right = right

    def x(self, u):
        return u if self.right else -u

    def box(self, u0, y0, u1, y1):
        x0, x1 = sorted((self.x(u0), self.x(u1)))
        return (x0, y0, x1, y1)

    def device(self, cell, kind, w, l, u_inner, y):
        """One finger, its gate ending in endcaps; returns the strips' and gate's u and the diffusion's width."""
        device_cell, terminals = mos(kind, w, l, 1, join=False, gate=False, well=False)
        width = terminals["diff"][2]
        place(cell, device_cell, u_inner if self.right else -u_inner - width, y)
        return {
            "inner": u_inner + 0.145,
            "outer": u_inner + width - 0.145,
            "gate": (u_inner + 0.29, u_inner + 0.29 + l),
            "width": width,
        }

    def stub(self, cell, u, y0, y1):
        rect(cell, "met1", *self.box(u - STUB / 2, y0, u + STUB / 2, y1))


# slices from the centre line outward: (gate, wp, wn, p strips, n strips), strips as (inner, outer) nets.
# A strip on the same net in both devices is joined across the gap; nset, nres and nclear jump to a neighbour.
LEFT_SLICES = [
    ("setb", 0.84, 0.42, ("set", "vdd"), ("set", "vss")),
    ("set", 2, 1, ("setlow", "vdd"), ("setlow", "vss")),
    ("setlow", 1, 1, ("held", "vdd"), ("held", "nset")),
    ("heldb", 1, 1, ("held", "vdd"), ("nset", "vss")),
    ("heldb", 2, 1, ("dec", "vdd"), ("dec", "vss")),
]
RIGHT_SLICES = [
    ("resetb", 0.84, 0.42, ("reset", "vdd"), ("reset", "vss")),
    ("reset", 2, 1, ("resetlow", "vdd"), ("resetlow", "vss")),
    ("resetlow", 1, 1, ("heldb", "vdd"), ("heldb", "nres")),
    ("held", 1, 1, ("heldb", "vdd"), ("nres", "nclear")),
    ("rstb", 1, 1, ("heldb", "vdd"), ("nclear", "vss")),
    ("rst", 0.84, 0.42, ("rstb", "vdd"), ("rstb", "vss")),
]
WP_MAX = 2.0
WN_MAX = 1.0


def draw_logic(cell, pins):
    """Inverters and the nand latch, one pfet over one nfet a slice; adds their met2 pins by net to pins."""
    y = LOGIC_Y
    n_top = y - LOGIC_GAP
    jumper_y = n_top - WN_MAX - 0.45
    rail_vdd = (y + WP_MAX + 0.2, y + WP_MAX + 1.2)
    rail_vss = (n_top - WN_MAX - 1.85, n_top - WN_MAX - 0.85)
    jumpers = {}
    extent = [0.0, 0.0]
    for half, slices in ((Half(False), LEFT_SLICES), (Half(True), RIGHT_SLICES)):
        for index, (gate, wp, wn, p_nets, n_nets) in enumerate(slices):
            u0 = SLICE / 2 + index * SLICE
            p = half.device(cell, "pfet_01v8", wp, 0.15, u0, y)
            half.device(cell, "nfet_01v8", wn, 0.15, u0, n_top - wn)
            rect(cell, "poly", *half.box(p["gate"][0], n_top, p["gate"][1], y))
            extent[half.right] = max(extent[half.right], u0 + p["width"])

            # gate tap on the outer side, where both strips leave toward the rails
            tap_u = u0 + p["width"] - 0.165
            gate_tap(cell, half.x(tap_u), y - 0.8)
            pins.setdefault(gate, []).append((half.x(tap_u), y - 0.8))

            for side, p_net, n_net in (("inner", p_nets[0], n_nets[0]), ("outer", p_nets[1], n_nets[1])):
                u = p[side]
                if p_net == "vdd":
                    half.stub(cell, u, y + wp / 2, rail_vdd[0] + 0.1)
                if n_net == "vss":
                    half.stub(cell, u, rail_vss[1] - 0.1, n_top - wn / 2)
                if p_net == n_net:
                    half.stub(cell, u, n_top - wn / 2, y + wp / 2)
                    via1(cell, half.x(u), y - 1.4)
                    pins.setdefault(p_net, []).append((half.x(u), y - 1.4))
                elif p_net != "vdd":
                    via1(cell, half.x(u), y + min(wp / 2, 0.5))
                    pins.setdefault(p_net, []).append((half.x(u), y + min(wp / 2, 0.5)))
                if n_net not in ("vss", p_net):
                    half.stub(cell, u, jumper_y, n_top - wn / 2)
                    jumpers.setdefault(n_net, []).append(half.x(u))

    for xs in jumpers.values():
        horizontal(cell, "met1", jumper_y, min(xs) - STUB / 2, max(xs) + STUB / 2, STUB)

    # well, taps and rails
    left, right = -extent[0] - 0.3, extent[1] + 0.3
    ntap_cell, _ = tap("ntap", right - left, 0.5)
    place(cell, ntap_cell, left, y + WP_MAX + 0.45)
    rect(cell, "nwell", left, y - 0.3, right, y + WP_MAX + 0.95 + 0.18)
    ptap_cell, _ = tap("ptap", right - left, 0.5)
    place(cell, ptap_cell, left, rail_vss[0] + 0.25)
    rect(cell, "met1", -VDD_STACK, rail_vdd[0], right, rail_vdd[1])
    rect(cell, "met1", -VDD_STACK, rail_vss[0], right, rail_vss[1])
    return {"vdd": rail_vdd, "vss": rail_vss}


def draw_latch(cell, pins):
    """StrongARM latch pair, precharge devices and tail, mirrored about the centre line."""
    y = LATCH_Y
    n_top = y - LATCH_GAP
    rail_vdd = (y + 4.2, y + 5.2)
    rail_vss = (n_top - 5.45, n_top - 4.45)
    for right in (False, True):
        half = Half(right)
        mine, other = ("resetb", "setb") if right else ("setb", "resetb")
        drain = "drainn" if right else "drainp"

        # cross-coupled pair, pfet over nfet on one gate, drains joined across the gap
        p = half.device(cell, "pfet_01v8", 4, 0.5, 1.74, y)
        n = half.device(cell, "nfet_01v8", 4, 0.5, 1.74, n_top - 4)
        rect(cell, "poly", *half.box(p["gate"][0], n_top, p["gate"][1], y))
        tap_u = p["gate"][1] - 0.16
        gate_tap(cell, half.x(tap_u), y - 0.8)
        pins.setdefault(other, []).append((half.x(tap_u), y - 0.8))
        half.stub(cell, p["outer"], y + 2, rail_vdd[0] + 0.1)
        half.stub(cell, p["inner"], n_top - 2, y + 2)
        track = RESETB_TRACK if right else SETB_TRACK
        via1(cell, half.x(p["inner"]), track)
        pins.setdefault(mine, []).append((half.x(p["inner"]), track))
        via1(cell, half.x(n["outer"]), n_top - 3.6)
        pins.setdefault(drain, []).append((half.x(n["outer"]), n_top - 3.6))

        # precharge of the latch node, then of the pair's drain
        for u0, w, net in ((3.69, 1, mine), (5.29, 0.42, drain)):
            pre = half.device(cell, "pfet_01v8", w, 0.15, u0, y)
            tap_u = u0 + pre["width"] - 0.165
            rect(cell, "poly", *half.box(pre["gate"][0], y - 0.8, pre["gate"][1], y))
            gate_tap(cell, half.x(tap_u), y - 0.8)
            vertical(cell, "met2", half.x(tap_u), y - 0.8, CLK_TRACK, LINE)
            pins.setdefault("clk", []).append((half.x(tap_u), CLK_TRACK))
            half.stub(cell, pre["outer"], y + w / 2, rail_vdd[0] + 0.1)
            via1(cell, half.x(pre["inner"]), y + min(w / 2, 0.5))
            pins.setdefault(net, []).append((half.x(pre["inner"]), y + min(w / 2, 0.5)))

    # tail in two fingers with the sources outside, so that its drain lies on the centre line
    tail_cell, tail = mos("nfet_01v8", 1, 0.5, 2, join=False, gate=False, well=False)
    tail = place(cell, tail_cell, -0.935, n_top - 1, tail)
    for gate in tail["gates"]:
        rect(cell, "poly", gate[0], n_top, gate[2], TAIL_TAP)
    rect(cell, "poly", -0.645, TAIL_TAP - 0.165, 0.645, TAIL_TAP + 0.165)
    gate_tap(cell, 0.0, TAIL_TAP)
    for x in (-0.79, 0.79):
        rect(cell, "met1", x - STUB / 2, rail_vss[1] - 0.1, x + STUB / 2, n_top - 0.5)
    via1(cell, 0.0, n_top - 0.5)

    # well, taps and rails
    ntap_cell, _ = tap("ntap", 12.64, 0.5)
    place(cell, ntap_cell, -6.32, y + 4.45)
    rect(cell, "nwell", -6.32, y - 0.3, 6.32, y + 5.13)
    ptap_cell, _ = tap("ptap", 6.4, 0.5)
    place(cell, ptap_cell, -3.2, rail_vss[0] + 0.25)
    rect(cell, "met1", -VDD_STACK, rail_vdd[0], 6.32, rail_vdd[1])
    rect(cell, "met1", -VDD_STACK, rail_vss[0], 3.2, rail_vss[1])
    return {"vdd": rail_vdd, "vss": rail_vss}


def pair_device(cell, x, y, w, dummy=False):
    """A w by 2.5 nfet with its gate bar below the diffusion; a dummy is covered in met1 with its gate."""
    device_cell, terminals = mos("nfet_01v8", w, PAIR_L, 1, join=False, gate=True, well=False)
    placed = place(cell, device_cell, x, y + w, terminals, x_reflection=True)
    if dummy:
        gate = placed["g"][1]
        size, space = CUTS["mcon"][:2]
        cut_array(cell, "mcon", gate, size, space)
        rect(cell, "met1", x + 0.03, gate[1] - 0.06, x + 3.05, y + w)


def pair_gate(cell, x, row_y):
    """li from the gate bar down to an mcon and a via onto a met2 lane at x."""
    rect(cell, "li", x - 0.2, row_y - 0.905, x + 0.2, row_y - 0.3)
    rect(cell, "mcon", x - 0.085, row_y - 0.79, x + 0.085, row_y - 0.62)
    via1(cell, x, row_y - 0.705)


def draw_pair(cell):
    """Cross-quad: gatep's halves on one diagonal, gaten's on the other, dummies all round, then a tap ring."""
    dummy_low = BOTTOM_ROW - 1.4 - DUMMY_W
    dummy_high = TOP_ROW + PAIR_W + 0.9
    for x in COLUMNS:
        pair_device(cell, x, dummy_low, DUMMY_W, dummy=True)
        pair_device(cell, x, dummy_high, DUMMY_W, dummy=True)
        rect(cell, "met1", x + 0.6, BOTTOM_ROW - 4.4, x + 2.48, dummy_low - 0.3)
        rect(cell, "met1", x + 0.6, dummy_high + DUMMY_W - 0.1, x + 2.48, TOP_ROW + 9.7)
    for row in (BOTTOM_ROW, TOP_ROW):
        pair_device(cell, COLUMNS[0], row, PAIR_W, dummy=True)
        pair_device(cell, COLUMNS[3], row, PAIR_W, dummy=True)
        rect(cell, "met1", -7.9, row + 1.0, -7.0, row + 5.0)
        rect(cell, "met1", 7.0, row + 1.0, 7.9, row + 5.0)

    # halves: A B over B A, sources on the inner strips of the top row and the outer strips of the bottom row
    left, right = COLUMNS[1], COLUMNS[2]
    for x in (left, right):
        for row in (BOTTOM_ROW, TOP_ROW):
            pair_device(cell, x, row, PAIR_W)

    # common plate in the middle gap, and its lane up to the tail
    plate = (BOTTOM_ROW + PAIR_W + 0.3, BOTTOM_ROW + PAIR_W + 0.8)
    rect(cell, "met1", left + 0.03, plate[0], right + 3.05, plate[1])
    for x in (left + 2.935, right + 0.145):
        rect(cell, "met1", x - STUB / 2, plate[0], x + STUB / 2, TOP_ROW + PAIR_W / 2)
    for x in (left + 0.145, right + 2.935):
        rect(cell, "met1", x - STUB / 2, BOTTOM_ROW + PAIR_W / 2, x + STUB / 2, plate[1])
    via1(cell, 0.0, sum(plate) / 2)
    vertical(cell, "met2", 0.0, sum(plate) / 2, LATCH_Y - LATCH_GAP - 0.5, LINE)

    drains = {"drainp": [(left + 0.145, TOP_ROW + 5.6), (right + 0.145, BOTTOM_ROW + 3.0)],
              "drainn": [(right + 2.935, TOP_ROW + 5.6), (left + 2.935, BOTTOM_ROW + 3.0)]}
    for points in drains.values():
        for x, y in points:
            via1(cell, x, y)

    # Lanes are measured from each device's left edge, so a right-hand column swaps inner and outer.
    # Each top-row lane carries on down to its switch and capacitor.
    gates = {"gatep": [(left + OUTER_LANE, TOP_ROW), (right + OUTER_LANE, BOTTOM_ROW)],
             "gaten": [(right + INNER_LANE, TOP_ROW), (left + INNER_LANE, BOTTOM_ROW)]}
    for points in gates.values():
        for x, row in points:
            pair_gate(cell, x, row)

    # one implant over the quad, since the gaps between islands are narrower than nsdm's spacing
    rect(cell, "nsdm", COLUMNS[0] - 0.125, dummy_low - 0.125, COLUMNS[3] + 3.205, dummy_high + DUMMY_W + 0.125)

    # tap ring
    ring_low, ring_high = BOTTOM_ROW - 4.6, TOP_ROW + 9.4
    strip, _ = tap("ptap", 16.52, 0.5)
    place(cell, strip, -8.26, ring_low)
    place(cell, strip, -8.26, ring_high)
    column, _ = tap("ptap", 0.5, ring_high - ring_low - 0.5)
    place(cell, column, -8.26, ring_low + 0.5)
    place(cell, column, 7.76, ring_low + 0.5)
    for x in (-8.21, 7.81):
        rect(cell, "met1", x, ring_low + 0.1, x + 0.4, ring_high + 0.4)
    rails = [(ring_low - 0.05, ring_low + 0.55), (ring_high - 0.05, ring_high + 0.55)]
    for low, high in rails:
        rect(cell, "met1", -VDD_STACK, low, 8.26, high)
    return drains, gates, rails


def draw_switch(cell, right):
    """Reset transmission gate: lvt pfet over nfet, sources on vrst, drains on the gate net."""
    half = Half(right)
    y = SWITCH_Y
    n_top = y - SWITCH_GAP
    p = half.device(cell, "pfet_01v8_lvt", 0.42, 0.35, SWITCH_X - 0.93, y)
    n = half.device(cell, "nfet_01v8", 0.42, 0.15, SWITCH_X - 0.73, n_top - 0.42)
    outer = p["outer"]

    # pfet gate up to rstb, nfet gate down to rst
    p_tap = (p["gate"][0] + p["gate"][1]) / 2 - 0.085
    rect(cell, "poly", *half.box(p["gate"][0], y + 0.4, p["gate"][1], y + 1.02))
    gate_tap(cell, half.x(p_tap), y + 1.02)
    n_tap = (n["gate"][0] + n["gate"][1]) / 2
    rect(cell, "poly", *half.box(n["gate"][0], n_top - 1.02, n["gate"][1], n_top - 0.4))
    gate_tap(cell, half.x(n_tap), n_top - 1.02)

    # vrst across the gap on the outer strips, out to a via beyond the pfet
    half.stub(cell, outer, n_top - 0.21, y + 0.21)
    rect(cell, "met1", *half.box(outer - STUB / 2, y - 0.915, outer + 0.75, y - 0.685))
    via1(cell, half.x(outer + 0.62), y - 0.8)

    # gate net: the inner strips joined by a jog, with a via toward the lane
    p_inner, n_inner = p["inner"], n["inner"]
    half.stub(cell, p_inner, y - 0.715, y + 0.21)
    low, high = sorted((p_inner, n_inner))
    rect(cell, "met1", *half.box(low - STUB / 2, y - 0.715, high + STUB / 2, y - 0.485))
    half.stub(cell, n_inner, n_top - 0.21, y - 0.485)
    middle = (p_inner + n_inner) / 2
    via1(cell, half.x(middle), y - 0.6)

    # taps, well and rails out to the ring on this side
    ntap_cell, _ = tap("ntap", 1.6, 0.5)
    ptap_cell, _ = tap("ptap", 1.6, 0.5)
    tap_x = half.box(SWITCH_X - 1.2, 0, SWITCH_X + 0.4, 0)[0]
    place(cell, ntap_cell, tap_x, y + 1.6)
    place(cell, ptap_cell, tap_x, n_top - 2.0)
    rect(cell, "nwell", *half.box(SWITCH_X - 1.2 - 0.18, y - 0.3, SWITCH_X + 0.4 + 0.18, y + 2.28))
    rails = {"vdd": (y + 1.45, y + 2.25), "vss": (n_top - 2.1, n_top - 1.4)}
    for low, high in rails.values():
        rect(cell, "met1", *half.box(SWITCH_X - 1.2, low, VDD_STACK, high))
    return {
        "lane": (half.x(middle), y - 0.6),
        "rstb": (half.x(p_tap), y + 1.02),
        "rst": (half.x(n_tap), n_top - 1.02),
        "vrst": (half.x(outer + 0.62), y - 0.8),
        "rails": rails,
    }


def draw_capacitors(cell):
    """The two coupling capacitors side by side, bottom-plate tabs outward, top plates down to input lines."""
    capacitor, terminals = mim(CAP, CAP)
    placed = {
        "inp": place(cell, capacitor, -CAP_GAP / 2, 0, terminals, rotation=2, x_reflection=True),
        "inn": place(cell, capacitor, CAP_GAP / 2, 0, terminals),
    }
    for name, y in (("inp", INP_Y), ("inn", INN_Y)):
        top = placed[name]["top"][1]
        middle = (top[0] + top[2]) / 2
        rect(cell, "met4", middle - 1.0, y - INPUT_WIDTH / 2, middle + 1.0, top[1] + 1.0)
        rect(cell, "met4", -PIN_STACK - 0.3, y - INPUT_WIDTH / 2, middle + 1.0, y + INPUT_WIDTH / 2)


def supply_join(cell, y0, y1, net, right=False):
    """A met1 rail's end joined to the ring: vdd by a stack into the ring's met3, vss by a stack and a met4 strap."""
    sign = 1 if right else -1
    y = (y0 + y1) / 2
    if net == "vdd":
        stack(cell, sign * VDD_STACK, y, "met1", "met3")
    else:
        x = sign * VSS_STACK
        stack(cell, x, y, "met1", "met4")
        rect(cell, "met4", min(x - 0.19, sign * OUTLINE_X), y - 0.4, max(x + 0.19, sign * OUTLINE_X), y + 0.4)


def draw_detector():
    cell = gdstk.Cell("hawkecho_detector")
    pins = {}

    logic_rails = draw_logic(cell, pins)
    latch_rails = draw_latch(cell, pins)
    drains, gates, pair_rails = draw_pair(cell)
    switches = [draw_switch(cell, right) for right in (False, True)]
    draw_capacitors(cell)

    # latch and logic nets
    logic_tracks = {
        "setlow": 0, "reset": 0, "rst": 0,
        "set": 1, "resetlow": 1,
        "heldb": 2,
        "held": 3, "rstb": 3,
        "dec": 4,
    }
    track_y = {net: LOGIC_TRACKS + index * TRACK_PITCH for net, index in logic_tracks.items()}
    for net in ("setlow", "set", "reset", "resetlow", "heldb", "held"):
        route(cell, track_y[net], pins[net])
    route(cell, track_y["dec"], pins["dec"] + [(DEC_X, track_y["dec"])])
    route(cell, track_y["rst"], pins["rst"] + [(RST_X, track_y["rst"])])
    route(cell, track_y["rstb"], pins["rstb"] + [(RSTB_X, track_y["rstb"])])

    # setb and resetb: latch nodes, precharge drains, the opposite latch gate and the first inverters
    route(cell, SETB_TRACK, pins["setb"])
    route(cell, RESETB_TRACK, pins["resetb"])

    # clk from the top edge straight down the centre line to the tail, and across to the precharge gates
    outline_top = track_y["dec"] + 1.5 + RING
    vertical(cell, "met2", 0.0, TAIL_TAP, outline_top, PIN_WIRE)
    route(cell, CLK_TRACK, pins["clk"] + [(0.0, CLK_TRACK)])

    # pair drains to the latch
    route(cell, DRAINP_TRACK, drains["drainp"] + pins["drainp"])
    route(cell, DRAINN_TRACK, drains["drainn"] + pins["drainn"])

    # gate nets: the quad's lanes, the switches and the capacitors' bottom plates
    for net, track, switch in (("gatep", GATEP_TRACK, switches[0]), ("gaten", GATEN_TRACK, switches[1])):
        lane_x = gates[net][0][0]
        route(cell, track, [(x, row - 0.705) for x, row in gates[net]])
        vertical(cell, "met2", lane_x, track, NECK_VIA, LINE)
        x, y = switch["lane"]
        horizontal(cell, "met2", y, x, lane_x, LINE)
        via2(cell, lane_x, NECK_VIA)
        rect(cell, "met3", lane_x - 0.3, CAP + 0.1, lane_x + 0.3, NECK_VIA + 0.2)

    # switch controls and vrst
    route(cell, RST_TRACK, [switch["rst"] for switch in switches] + [(-RST_SPAN, RST_TRACK), (RST_SPAN, RST_TRACK)])
    vertical(cell, "met2", RST_SPAN, RST_TRACK, RST_JOIN, LINE)
    route(cell, RST_JOIN, [(RST_SPAN, RST_JOIN), (RST_X, RST_JOIN)])
    vertical(cell, "met2", RST_X, RST_JOIN, outline_top, PIN_WIRE)
    route(cell, RSTB_TRACK, [switch["rstb"] for switch in switches] + [(RSTB_X, RSTB_TRACK)])
    vertical(cell, "met2", RSTB_X, RSTB_TRACK, track_y["rstb"], PIN_WIRE)
    route(cell, VRST_TRACK, [switch["vrst"] for switch in switches] + [(-PIN_STACK, VRST_TRACK)])

    # ring and supplies
    outline = (-OUTLINE_X, INN_Y - INPUT_WIDTH / 2 - 1.5 - RING, OUTLINE_X, outline_top)
    supply_ring(cell, outline, RING)
    for rails in (logic_rails, latch_rails):
        supply_join(cell, *rails["vdd"], "vdd")
        supply_join(cell, *rails["vss"], "vss")
    for low, high in pair_rails:
        supply_join(cell, low, high, "vss")
    for switch, right in zip(switches, (False, True)):
        supply_join(cell, *switch["rails"]["vdd"], "vdd", right)
        supply_join(cell, *switch["rails"]["vss"], "vss", right)

    # pins
    ports = {}
    for name, y in (("inp", INP_Y), ("inn", INN_Y)):
        stack(cell, -PIN_STACK, y, "met2", "met4")
        horizontal(cell, "met2", y, -OUTLINE_X, -PIN_STACK, PIN_WIRE)
        ports[name] = ("met2", outline[0] + 0.2, y)
    via2(cell, -PIN_STACK, VRST_TRACK)
    horizontal(cell, "met2", VRST_TRACK, -OUTLINE_X, -PIN_STACK, PIN_WIRE)
    ports["vrst"] = ("met2", outline[0] + 0.2, VRST_TRACK)
    horizontal(cell, "met2", track_y["dec"], DEC_X, OUTLINE_X, PIN_WIRE)
    ports["dec"] = ("met2", outline[2] - 0.2, track_y["dec"])
    ports["clk"] = ("met2", 0.0, outline[3] - 0.2)
    ports["rst"] = ("met2", RST_X, outline[3] - 0.2)
    middle = (outline[1] + outline[3]) / 2
    ports["vdd"] = ("met3", outline[2] - RING / 2, middle + 5.0)
    ports["vss"] = ("met4", outline[2] - RING / 2, middle - 5.0)
    for name, (layer, x, y) in ports.items():
        label(cell, layer, name, x, y)
    return cell, ports


def main(path):
    write_gds(draw_detector()[0], path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hawkecho_detector.gds")
