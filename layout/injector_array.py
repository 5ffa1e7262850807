import sys
from dataclasses import dataclass

import gdstk

from devices import IMPLANT_ENCLOSURE, _cache, grow, label, mos, place, rect, snap
from passives import resistor

RES_WIDTH = 0.35
RES_PITCH = 0.56

# horizontal met2 lines between the pfet and nfet rows, top to bottom; in and rin sit between
# vss shields at a wider pitch, and dump has one from vdd, because each neighbour would otherwise
# take about 100 fF
ROWS = ["vq", "in", "vss", "rin", "shield", "c4t", "c4b", "c3t", "c3b", "c2t", "c2b", "c1t", "c1b", "c0t", "c0b",
        "trimt", "trimb", "vdd", "guard", "dump", "ng0", "ng1", "ng"]
ROW_PITCH = 0.5
WIDE_PITCH = 1.0
SHIELDS = ("vss", "shield", "guard")
LINE = 0.26
STUB = 0.23

# vertical frame of a column, from the pfet row's base (y = 0)
MAX_WP = 10.0
MAX_WN = 4.0
ROW_Y = {}
for index, name in enumerate(ROWS):
    ROW_Y[name] = -0.75 if index == 0 else snap(ROW_Y[ROWS[index - 1]] - (WIDE_PITCH if index <= 4 else ROW_PITCH))
Y_N = ROW_Y["ng"] - 1.0
PTAP = (Y_N - MAX_WN - 0.95, Y_N - MAX_WN - 0.45)
NTAP = (MAX_WP + 0.45, MAX_WP + 0.95)
NWELL = (-0.3, NTAP[1] + 0.18)
RP_BOTTOM = NTAP[1] + 0.8
RN_TOP = PTAP[0] - 0.8
FIELD_P = 77.0
FIELD_N = 82.0
RAIL = 1.0
VDD_RAIL = (RP_BOTTOM + FIELD_P + 0.5, RP_BOTTOM + FIELD_P + 0.5 + RAIL)
VSS_RAIL = (RN_TOP - FIELD_N - 0.5 - RAIL, RN_TOP - FIELD_N - 0.5)

SWITCH_W = 0.42
SWITCH_L = 0.15
SWITCH_PITCH = SWITCH_L + 0.29
PAD_SHIFT = 0.2


def strips_for(length, height, odd=True):
    """Fewest strips whose serpentine fits in height, odd for heads at both ends, even for both at the bottom."""
    count = 1 if odd else 2
    while True:
        body = resistor(RES_WIDTH, length, count)[1]["body"][1]
        if body[3] - body[1] <= height:
            return count
        count += 2


def via(cell, x, y):
    """A via at (x, y) with its met1 landing; the met2 line over it gives the top enclosure."""
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def stub(cell, x, y0, y1, width=STUB):
    return rect(cell, "met1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def li_tap(cell, x, y):
    """mcon from an li shape up to a met1 pad at (x, y)."""
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def poly_tap(cell, x, y):
    """Poly pad, licon, li, mcon, met1 and via at (x, y), onto the met2 line there."""
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def tap_strip(cell, kind, x0, x1, y0, y1):
    """A well or substrate tap along a column with an li strap; mcons only where the caller puts them."""
    rect(cell, "tap", x0, y0, x1, y1)
    size = 0.17
    count = int((x1 - x0 - 0.24 - size) / 0.34) + 1
    first = snap(x0 + (x1 - x0 - (count * 0.34 - 0.17)) / 2)
    for index in range(count):
        x = first + index * 0.34
        rect(cell, "licon", x, (y0 + y1) / 2 - 0.085, x + size, (y0 + y1) / 2 + 0.085)
    rect(cell, "li", x0, (y0 + y1) / 2 - 0.165, x1, (y0 + y1) / 2 + 0.165)
    # implant past the tap on every side (nsd.5a, psd.5a), so that a strip's ends are enclosed where no
    # neighbouring column continues it
    rect(cell, "psdm" if kind == "ptap" else "nsdm", *grow((x0, y0, x1, y1), IMPLANT_ENCLOSURE))


def frame(cell, width):
    """Well, taps and implants across a column, so that neighbours merge into one row."""
    rect(cell, "nwell", 0, NWELL[0], width, NWELL[1])
    tap_strip(cell, "ntap", 0, width, *NTAP)
    tap_strip(cell, "ptap", 0, width, *PTAP)
    rect(cell, "psdm", 0, -0.125, width, MAX_WP + 0.125)
    rect(cell, "nsdm", 0, Y_N - MAX_WN - 0.125, width, Y_N + 0.125)


def tap_met1(cell, x0, x1, y):
    """mcons along a tap's li strap and a met1 strip over them, for a low-resistance supply."""
    count = int((x1 - x0 - 0.4) / 0.36) + 1
    for index in range(count):
        x = snap(x0 + 0.2 + index * 0.36)
        rect(cell, "mcon", x, y - 0.085, x + 0.17, y + 0.085)
    rect(cell, "met1", x0 + 0.14, y - 0.115, x0 + 0.2 + (count - 1) * 0.36 + 0.23, y + 0.115)


@dataclass
class Unit:
    """One column: source resistor, pfet, nfet sink, sink resistor and, unless master, four switches."""
    name: str
    wp: float
    wn: float
    lsink: float
    rp: float
    rn: float
    fingers: int = 1
    master: bool = False
    sel: str = ""
    selb: str = ""
    output: str = "in"
    strips_p: int = 0
    strips_n: int = 0
    width: float = 0.0

    def __post_init__(self):
        self.strips_p = self.strips_p or strips_for(self.rp, FIELD_P)
        self.strips_n = self.strips_n or strips_for(self.rn, FIELD_N)
        resistors = max(self.strips_p, self.strips_n) * RES_PITCH
        self.width = snap(max(resistors, self.switch_x() + 2.13 if not self.master else self.device_right() + 0.5))

    def device_right(self):
        p = 0.03 + self.fingers * (1 + 0.29) + 0.29
        n = 0.03 + self.fingers * (self.lsink + 0.29) + 0.29
        return max(p, n)

    def switch_x(self):
        return snap(self.device_right() + 0.3)


def unit_column(unit):
    """A unit column and its width; it lands on the lines at ROW_Y, which the array draws."""
    key = "hawkecho_column_" + unit.name
    if key in _cache:
        return _cache[key]
    cell = gdstk.Cell(key)
    width = unit.width

    frame(cell, width)

    # source resistor above, its first head down to the pfet
    rp_cell, rp = resistor(RES_WIDTH, unit.rp, unit.strips_p)
    rp = place(cell, rp_cell, RES_WIDTH / 2, RP_BOTTOM - rp["body"][1][1], rp)
    vdd_head = rp["b"][1]
    stub(cell, (vdd_head[0] + vdd_head[2]) / 2, vdd_head[1], VDD_RAIL[1], 0.25)

    # sink resistor below, mirrored so that its last head is under the nfet
    rn_cell, rn = resistor(RES_WIDTH, unit.rn, unit.strips_n)
    shift = RES_WIDTH / 2 + (unit.strips_n - 1) * RES_PITCH
    rn = place(cell, rn_cell, shift, RN_TOP - rn["body"][1][3], rn, rotation=2, x_reflection=True)
    vss_head = rn["a"][1]
    stub(cell, (vss_head[0] + vss_head[2]) / 2, VSS_RAIL[0], vss_head[3], 0.25)

    # pfet, gate down towards the lines
    p_cell, p = mos("pfet_01v8", unit.wp, 1, unit.fingers, join=unit.fingers > 1, well=False)
    p = place(cell, p_cell, 0.03, unit.wp, p, x_reflection=True)
    n_cell, n = mos("nfet_01v8", unit.wn, unit.lsink, unit.fingers, join=unit.fingers > 1)
    n = place(cell, n_cell, 0.03, Y_N - unit.wn, n)

    source = p["strips_met1"][0]
    stub(cell, (source[0] + source[2]) / 2, source[1], RP_BOTTOM + 0.5)
    sink = n["strips_met1"][0]
    stub(cell, (sink[0] + sink[2]) / 2, RN_TOP - 0.5, sink[3])

    # gates
    gate = p["g"][1]
    x = snap(gate[0] + 0.2)
    li_tap(cell, x, (gate[1] + gate[3]) / 2)
    stub(cell, x, (gate[1] + gate[3]) / 2, ROW_Y["vq"])
    via(cell, x, ROW_Y["vq"])
    gate = n["g"][1]
    bias = "ng0" if unit.master else "ng"
    x = snap(gate[0] + 0.2)
    li_tap(cell, x, (gate[1] + gate[3]) / 2)
    stub(cell, x, (gate[1] + gate[3]) / 2, ROW_Y[bias])
    via(cell, x, ROW_Y[bias])

    p_drain = p["strips_met1"][-1]
    n_drain = n["strips_met1"][-1]
    if unit.master:
        # diode: both drains and the nfet gate on ng0
        x = (p_drain[0] + p_drain[2]) / 2
        stub(cell, x, p_drain[3], ROW_Y["ng0"])
        via(cell, x, ROW_Y["ng0"])
        x = (n_drain[0] + n_drain[2]) / 2
        stub(cell, x, n_drain[1], ROW_Y["ng0"])
        via(cell, x, ROW_Y["ng0"])
    else:
        switches(cell, unit, p_drain, n_drain)

    result = (cell, width)
    _cache[key] = result
    return result


def switches(cell, unit, p_drain, n_drain):
    """Steering pair in each row, sharing two vertical gates (selb, sel) across the lines."""
    x0 = unit.switch_x()
    centre = x0 + 0.29 + SWITCH_L / 2
    ps_cell, ps = mos("pfet_01v8", SWITCH_W, SWITCH_L, 2, join=False, gate=False, well=False)
    ps = place(cell, ps_cell, x0, 0, ps)
    ns_cell, ns = mos("nfet_01v8", SWITCH_W, SWITCH_L, 2, join=False, gate=False)
    ns = place(cell, ns_cell, x0, Y_N - SWITCH_W, ns)
    for index in range(2):
        x = centre + index * SWITCH_PITCH
        rect(cell, "poly", x - SWITCH_L / 2, Y_N, x + SWITCH_L / 2, 0)
    poly_tap(cell, centre - PAD_SHIFT, ROW_Y[unit.selb])
    poly_tap(cell, centre + SWITCH_PITCH + PAD_SHIFT, ROW_Y[unit.sel])

    # drain: one trunk through the lines, bridged to the pfet above and the nfet below
    trunk = centre + SWITCH_PITCH / 2
    stub(cell, trunk, Y_N - 0.87, 0.78)
    rect(cell, "met1", p_drain[0], 0.52, trunk + STUB / 2, 0.78)
    rect(cell, "met1", n_drain[0], Y_N - 0.87, trunk + STUB / 2, Y_N - 0.61)

    # output side: pfet's left strip straight down, nfet's right strip by a jog
    x = centre - SWITCH_PITCH / 2
    stub(cell, x, ps["strips_met1"][0][3], ROW_Y[unit.output])
    via(cell, x, ROW_Y[unit.output])
    right = centre + 1.5
    strip = ns["strips_met1"][2]
    stub(cell, (strip[0] + strip[2]) / 2, strip[1], Y_N + 0.5)
    rect(cell, "met1", strip[0], Y_N + 0.24, right + STUB / 2, Y_N + 0.5)
    stub(cell, right, Y_N + 0.24, ROW_Y[unit.output])
    via(cell, right, ROW_Y[unit.output])

    # dump side: nfet's left strip straight up, pfet's right strip by a jog
    strip = ns["strips_met1"][0]
    x = (strip[0] + strip[2]) / 2
    stub(cell, x, strip[1], ROW_Y["dump"])
    via(cell, x, ROW_Y["dump"])
    right = centre + 1.1
    strip = ps["strips_met1"][2]
    stub(cell, (strip[0] + strip[2]) / 2, strip[3], -0.5)
    rect(cell, "met1", strip[0], -0.5, right + STUB / 2, -0.24)
    stub(cell, right, -0.24, ROW_Y["dump"])
    via(cell, right, ROW_Y["dump"])


def rc_column(name, length, field_top):
    """One res_high_po of an RC section, even strips so that both heads face the lines.

    field_top puts it in the source field with its heads at the bottom; otherwise it is mirrored into the sink
    field with its heads at the top. Returns (cell, width, head x of ends a and b).
    """
    key = "hawkecho_column_" + name
    if key in _cache:
        return _cache[key]
    strips = strips_for(length, FIELD_P if field_top else FIELD_N, odd=False)
    width = snap(strips * RES_PITCH)
    cell = gdstk.Cell(key)
    frame(cell, width)
    res_cell, res = resistor(RES_WIDTH, length, strips)
    if field_top:
        res = place(cell, res_cell, RES_WIDTH / 2, RP_BOTTOM - res["body"][1][1], res)
    else:
        res = place(cell, res_cell, RES_WIDTH / 2, RN_TOP + res["body"][1][1], res, x_reflection=True)
    heads = {end: res[end][1] for end in ("a", "b")}
    result = (cell, width, heads)
    _cache[key] = result
    return result


def dummy_column():
    """Poly strips in both resistor fields at an array end, under the same implants as the resistors.

    They carry no resistor marker and no contacts, so that they are plain floating poly to the extractor; Magic
    gives a resistor shorted end to end a length and width of its own that LVS cannot use.
    """
    key = "hawkecho_column_dummy"
    if key in _cache:
        return _cache[key]
    unit = Unit("dummy", wp=10, wn=4, lsink=2, rp=653, rn=540)
    cell = gdstk.Cell(key)
    frame(cell, unit.width)
    for length, strips, top in ((unit.rp, unit.strips_p, True), (unit.rn, unit.strips_n, False)):
        outline = resistor(RES_WIDTH, length, strips)[1]["body"][1]
        height = outline[3] - outline[1]
        low, high = (RP_BOTTOM, RP_BOTTOM + height) if top else (RN_TOP - height, RN_TOP)
        for index in range(max(unit.strips_p, unit.strips_n)):
            x = RES_WIDTH / 2 + index * RES_PITCH
            rect(cell, "poly", x - RES_WIDTH / 2, low, x + RES_WIDTH / 2, high)
        right = RES_WIDTH + (max(unit.strips_p, unit.strips_n) - 1) * RES_PITCH
        rect(cell, "rpm", -0.2, low - 0.2, right + 0.2, high + 0.2)
        rect(cell, "psdm", -0.11, low - 0.11, right + 0.11, high + 0.11)
        rect(cell, "npc", -0.095, low - 0.095, right + 0.095, high + 0.095)
    result = (cell, unit.width)
    _cache[key] = result
    return result


CODES = ["c4", "c3", "c2", "c1", "c0", "trim"]
SLICE = 1.2


def code_lines():
    """Twelve inverters, two for each code bit, as slices with one poly gate across the lines.

    Each bit's input enters on the left part of its t row. Returns (cell, width, {row: x where its line starts},
    {input: x of its tap}).
    """
    key = "hawkecho_code_buffers"
    if key in _cache:
        return _cache[key]
    cell = gdstk.Cell(key)
    width = snap(0.5 + len(CODES) * 2 * SLICE)
    frame(cell, width)
    tap_met1(cell, 0, width, sum(NTAP) / 2)
    tap_met1(cell, 0, width, sum(PTAP) / 2)
    p_cell, p_terminals = mos("pfet_01v8", 0.84, 0.15, 1, join=False, gate=False, well=False)
    n_cell, n_terminals = mos("nfet_01v8", 0.42, 0.15, 1, join=False, gate=False)
    starts, taps = {}, {}
    for bit, code in enumerate(CODES):
        for stage, (source_row, output_row) in enumerate(((code + "t", code + "b"), (code + "b", code + "t"))):
            x0 = snap(0.5 + (2 * bit + stage) * SLICE)
            p = place(cell, p_cell, x0, 0, p_terminals)
            n = place(cell, n_cell, x0, Y_N - 0.42, n_terminals)
            rect(cell, "poly", x0 + 0.29, Y_N, x0 + 0.44, 0)
            tap_x = snap(x0 + 0.365 - PAD_SHIFT)
            poly_tap(cell, tap_x, ROW_Y[source_row])
            if stage == 0:
                taps[code] = tap_x
            source = p["strips_met1"][0]
            stub(cell, (source[0] + source[2]) / 2, source[1], sum(NTAP) / 2)
            source = n["strips_met1"][0]
            stub(cell, (source[0] + source[2]) / 2, sum(PTAP) / 2, source[3])
            drain = (p["strips_met1"][1][0] + p["strips_met1"][1][2]) / 2
            stub(cell, drain, n["strips_met1"][1][1], p["strips_met1"][1][3])
            via(cell, drain, ROW_Y[output_row])
            starts[output_row] = drain - 0.2
    result = (cell, width, starts, taps)
    _cache[key] = result
    return result


def dump_holder():
    """Diode-connected inverter on dump, its devices turned so that their widths run along the row.

    Returns (cell, width, {"vss": met1 box of the nfet source, "vdd": [met1 boxes of the pfet sources]}).
    """
    key = "hawkecho_dump_holder"
    if key in _cache:
        return _cache[key]
    cell = gdstk.Cell(key)
    n_cell, n = mos("nfet_01v8_lvt", 7, 0.5, 1, join=False)
    p_cell, p = mos("pfet_01v8", 11.25, 0.5, 2, join=False, well=False)
    width = snap(12.1 + 0.6)
    frame(cell, width)

    # nfet near the lines, gate tied to its drain beside the diffusion
    y = Y_N - 1.08 - 0.35
    n = place(cell, n_cell, 7.8, y, n, rotation=1)
    gate = n["g"][1]
    drain, source = n["strips_met1"][1], n["strips_met1"][0]
    x = (gate[0] + gate[2]) / 2
    li_tap(cell, x, (gate[1] + gate[3]) / 2)
    rect(cell, "met1", x - 0.115, (gate[1] + gate[3]) / 2, x + 0.115, drain[3])
    rect(cell, "met1", x - 0.115, drain[1], drain[2], drain[3])
    stub(cell, 4.0, drain[1], ROW_Y["dump"])
    via(cell, 4.0, ROW_Y["dump"])

    # pfets in parallel, sources outside, drain in the middle
    p = place(cell, p_cell, 12.1, 0.4, p, rotation=1)
    gate = p["g"][1]
    drain = p["strips_met1"][1]
    middle = (drain[1] + drain[3]) / 2
    x = (gate[0] + gate[2]) / 2
    li_tap(cell, x, middle)
    rect(cell, "met1", 0.085, middle - 0.145, drain[2], middle + 0.145)
    stub(cell, 0.2, drain[3], ROW_Y["dump"])
    via(cell, 0.2, ROW_Y["dump"])
    result = (cell, width, {"vss": source, "vdd": [p["strips_met1"][0], p["strips_met1"][2]]})
    _cache[key] = result
    return result


STRAPS = 1.6


def straps(cell, x, top_plane):
    """vdd and vss straps at an array end: rails, taps, the vdd and vss lines and the met2 planes."""
    vdd, vss = x + 0.4, x + 1.1
    rect(cell, "nwell", x, NWELL[0], x + STRAPS, NWELL[1])
    tap_strip(cell, "ntap", x, x + STRAPS, *NTAP)
    tap_strip(cell, "ptap", x, x + STRAPS, *PTAP)
    stub(cell, vdd, ROW_Y["vdd"] - 0.16, VDD_RAIL[1], 0.5)
    via(cell, vdd, ROW_Y["vdd"])
    li_tap(cell, vdd, sum(NTAP) / 2)
    stub(cell, vss, VSS_RAIL[0], top_plane, 0.5)
    for row in SHIELDS:
        via(cell, vss, ROW_Y[row])
    li_tap(cell, vss, sum(PTAP) / 2)
    for y in (RP_BOTTOM + 1.0, (RP_BOTTOM + top_plane) / 2, top_plane - 1.0, RN_TOP - 1.0, (RN_TOP + VSS_RAIL[1]) / 2):
        via(cell, vss, y)
    return vdd, vss


def sequence():
    """Columns left to right: mirrored pairs of main and replica units around the bias master."""
    main = {bit: Unit(f"b{bit}", wp=10, wn=4, lsink=2, rp=653, rn=540, sel=f"c{bit}t", selb=f"c{bit}b") for bit in range(5)}
    replica = {bit: Unit(f"r{bit}", wp=2.5, wn=2, lsink=4, rp=2612, rn=2088.72, sel=f"c{bit}t", selb=f"c{bit}b", output="rin")
               for bit in range(5)}
    main["f"] = Unit("fixed", wp=10, wn=4, lsink=2, rp=50.23, rn=41.54, fingers=13, sel="vdd", selb="shield")
    replica["f"] = Unit("rfixed", wp=2.5, wn=2, lsink=4, rp=200.92, rn=160.68, fingers=13, sel="vdd", selb="shield", output="rin")
    half = Unit("half", wp=5, wn=4, lsink=4, rp=1306, rn=1080, sel="trimb", selb="trimt")
    replica_half = Unit("rhalf", wp=1.25, wn=2, lsink=8, rp=5224, rn=4177.44, sel="trimb", selb="trimt", output="rin")
    master = Unit("master", wp=10, wn=4, lsink=2, rp=653, rn=540, master=True)

    # bit 4 on every other pair, so that each bit spreads over the half
    outward = ["f", 4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]
    left = [unit for key in reversed(outward) for unit in (main[key], replica[key])]
    right = [unit for key in outward for unit in (replica[key], main[key])]
    inner_left = ["rc1", "rc2", replica[0], main[0], master, master]
    inner_right = [master, master, half, replica_half]
    return left, inner_left, inner_right, right


def spacer(width):
    key = "hawkecho_spacer"
    if key not in _cache:
        _cache[key] = gdstk.Cell(key)
        frame(_cache[key], width)
    return _cache[key]


def column_width(item):
    if item == "rc1":
        return rc_column("rc1", 1100, True)[1]
    if item == "rc2":
        return rc_column("rc2", 1100, False)[1]
    return item.width


def draw_array():
    """The injector unit array as one cell; returns (cell, {pin: (layer, x, y)})."""
    cell = gdstk.Cell("hawkecho_array")
    left, inner_left, inner_right, right = sequence()

    # balance the two sides of the master's middle with a spacer
    gap = snap(sum(map(column_width, inner_right)) - sum(map(column_width, inner_left)))
    inner_left = ([("spacer", gap)] if gap > 0 else []) + inner_left
    inner_right = inner_right + ([("spacer", -gap)] if gap < 0 else [])
    columns = left + inner_left + inner_right + right

    buffers, buffer_width, starts, taps = code_lines()
    cell.add(gdstk.Reference(buffers, (0, 0)))
    x = buffer_width
    top_plane = VDD_RAIL[0] - 0.6
    left_vdd, left_vss = straps(cell, x, top_plane)
    x += STRAPS
    dummy, dummy_width = dummy_column()
    field_left = x
    cell.add(gdstk.Reference(dummy, (snap(x), 0)))
    x += dummy_width
    first = x

    centre = snap(first + sum(map(column_width, [c for c in left + inner_left if not isinstance(c, tuple)]))
                  + sum(c[1] for c in inner_left if isinstance(c, tuple)))
    rc = {}
    for item in columns:
        if isinstance(item, tuple):
            cell.add(gdstk.Reference(spacer(item[1]), (snap(x), 0)))
            x += item[1]
            continue
        if item in ("rc1", "rc2"):
            column, width, heads = rc_column(item, 1100, item == "rc1")
            cell.add(gdstk.Reference(column, (snap(x), 0)))
            rc[item] = (x, heads)
            x += width
            continue
        column, width = unit_column(item)
        cell.add(gdstk.Reference(column, (snap(x), 0)))
        x += width

    # bias sections: ng0 to ng1 above, ng1 to ng below
    offset, heads = rc["rc1"]
    for end, row in (("a", "ng0"), ("b", "ng1")):
        head = heads[end]
        stub(cell, offset + (head[0] + head[2]) / 2, ROW_Y[row], head[3], 0.25)
        via(cell, offset + (head[0] + head[2]) / 2, ROW_Y[row])
    offset, heads = rc["rc2"]
    for end, row in (("a", "ng1"), ("b", "ng")):
        head = heads[end]
        stub(cell, offset + (head[0] + head[2]) / 2, head[1], ROW_Y[row], 0.25)
        via(cell, offset + (head[0] + head[2]) / 2, ROW_Y[row])

    dummy_x = x
    cell.add(gdstk.Reference(dummy, (snap(x), 0)))
    x += dummy_width
    field_right = x

    # one resistor implant over each field, so that no gaps open between the columns' own
    for low, high in ((RP_BOTTOM, RP_BOTTOM + FIELD_P), (RN_TOP - FIELD_N, RN_TOP)):
        for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
            rect(cell, layer, field_left - margin, low - margin, field_right + margin, high + margin)

    holder, holder_width, sources = dump_holder()
    holder_x = x
    cell.add(gdstk.Reference(holder, (snap(x), 0)))
    x += holder_width
    right_vdd, right_vss = straps(cell, x, top_plane)
    x += STRAPS
    end = x

    # dump holder sources to the straps beside it
    box = sources["vss"]
    rect(cell, "met1", holder_x + box[0], box[1], right_vss + 0.25, box[3])
    for box in sources["vdd"]:
        rect(cell, "met1", holder_x + box[0], box[1], right_vdd + 0.25, box[3])

    # lines
    for row in ROWS:
        if row in ("ng0",):
            x0, x1 = rc["rc1"][0], centre + 2 * column_width(inner_right[0])
        elif row == "ng1":
            x0, x1 = rc["rc1"][0], end
        elif row in ("vdd",) + SHIELDS:
            x0, x1 = left_vdd - 0.25, right_vss + 0.25
        elif row in starts:
            x0, x1 = starts[row], dummy_x
        else:
            x0, x1 = first, end
        rect(cell, "met2", x0, ROW_Y[row] - LINE / 2, x1, ROW_Y[row] + LINE / 2)
    for code, tap_x in taps.items():
        y = ROW_Y[code + "t"]
        rect(cell, "met2", 0, y - LINE / 2, tap_x + 0.16, y + LINE / 2)

    # the well must enclose the taps at both ends
    rect(cell, "nwell", -0.3, NWELL[0], 0, NWELL[1])
    rect(cell, "nwell", end, NWELL[0], end + 0.3, NWELL[1])

    # rails, and the vss planes over both resistor fields
    rect(cell, "met1", 0, VDD_RAIL[0], end, VDD_RAIL[1])
    rect(cell, "met1", 0, VSS_RAIL[0], end, VSS_RAIL[1])
    rect(cell, "met2", left_vdd - 0.25, RP_BOTTOM - 0.3, right_vss + 0.25, top_plane)
    rect(cell, "met2", left_vdd - 0.25, VSS_RAIL[0], right_vss + 0.25, RN_TOP + 0.3)
    rail_vias(cell, left_vdd + 1.0, right_vss - 1.0, sum(VSS_RAIL) / 2)

    # pins on the edges
    pins = {}
    for code in CODES:
        pins[code] = ("met2", 0.15, ROW_Y[code + "t"])
    for name in ("vq", "in", "rin", "dump", "ng", "ng1"):
        pins[name] = ("met2", end - 0.15, ROW_Y[name])
    pins["vdd"] = ("met1", 0.3, sum(VDD_RAIL) / 2)
    pins["vss"] = ("met1", 0.3, sum(VSS_RAIL) / 2)
    for name, (layer, px, py) in pins.items():
        label(cell, layer, name, px, py)
    return cell, pins


def rail_vias(cell, x0, x1, y):
    count = int((x1 - x0) / 2.0)
    for index in range(count + 1):
        via(cell, x0 + index * 2.0, y)


if __name__ == "__main__":
    cell, _ = draw_array()
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hawkecho_array.gds")
