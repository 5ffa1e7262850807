import gdstk

from devices import _cache, mos, place, rect, snap
from injector_array import stub, tap_met1, tap_strip, via

# unit sites on a square pitch, capm gaps of 2 um keep the bottom plates 1.6 um apart (capm.2b, capm.11)
UNIT = 5.0
HALF = 3.5
PITCH = 7.0
PLATE = 0.2
TAB = 1.66
TOP_INSET = 0.195
VIA3 = 0.2
VIA3_PITCH = 0.4
VIA3_MARGIN = 0.3
TAB_VIA = 1.3
TAB_STRIP = 0.48

# two active rows of sixteen between dummy rows, a dummy column at each end
COLUMNS = 16
BUS = 1.0
NECK = 1.0
LINE = 0.5
LINE_PITCH = 1.0
# the plates are wide metal, 0.4 um from anything unrelated (m3.3d)
LINE_CLEARANCE = 0.45
STUB = 0.4
LINES = ["ph", "p0", "p1", "p2", "p3", "p4"]

# point-symmetric order, so that every bit of two or more units centres on the array's middle. Row 1 is
# row 0 turned end for end, with the half unit where a second bit-0 unit would be.
ROW_0 = [4, 3, 4, 2, 4, 3, 4, 1, 0, 4, 3, 4, 2, 4, 3, 4]
ROW_1 = ["h" if bit == 0 else bit for bit in reversed(ROW_0)]


def _via3_field(cell, x0, y0, x1, y1):
    columns = int((x1 - x0 - VIA3) / VIA3_PITCH + 1e-9) + 1
    rows = int((y1 - y0 - VIA3) / VIA3_PITCH + 1e-9) + 1
    left = snap(x0 + (x1 - x0 - (columns - 1) * VIA3_PITCH - VIA3) / 2)
    bottom = snap(y0 + (y1 - y0 - (rows - 1) * VIA3_PITCH - VIA3) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * VIA3_PITCH, bottom + row * VIA3_PITCH
            rect(cell, "via3", x, y, x + VIA3, y + VIA3)
    return left, left + (columns - 1) * VIA3_PITCH + VIA3


def unit(size=UNIT, dummy=False):
    """One cap_mim_m3_1 in a PITCH site, capm centred at (UNIT/2, UNIT/2), its bottom-plate tab below.

    Terminals: "top" (met4 over capm) and "strip" (met4 over the tab's via3 row). A dummy joins both plates and
    drops to the met2 plane under it.
    """
    key = f"hawkecho_quadrature_{'dummy' if dummy else 'unit'}_{format(size, 'g').replace('.', 'p')}"
    if key in _cache:
        return _cache[key]
    cell = gdstk.Cell(key)
    low = snap((UNIT - size) / 2)
    high = snap(low + size)
    rect(cell, "capm", low, low, high, high)
    rect(cell, "met3", low - PLATE, low - PLATE - TAB, high + PLATE, high + PLATE)
    top = rect(cell, "met4", low + TOP_INSET, low + TOP_INSET, high - TOP_INSET, high - TOP_INSET)
    _via3_field(cell, low + VIA3_MARGIN, low + VIA3_MARGIN, high - VIA3_MARGIN, high - VIA3_MARGIN)

    # bottom plate contact
    via_low = snap(low - TAB_VIA - VIA3)
    left, right = _via3_field(cell, low + VIA3_MARGIN, via_low, high - VIA3_MARGIN, via_low + VIA3)
    margin = (TAB_STRIP - VIA3) / 2
    strip = rect(cell, "met4", left - margin, via_low - margin, right + margin, via_low + VIA3 + margin)
    if dummy:
        rect(cell, "met4", strip[0], strip[1], strip[2], top[1] + 0.1)
        for index in range(int((right - left - VIA3) / VIA3_PITCH + 1e-9) + 1):
            x = left + index * VIA3_PITCH
            rect(cell, "via2", x, via_low, x + VIA3, via_low + VIA3)
    result = (cell, {"top": top, "strip": strip})
    _cache[key] = result
    return result


def draw_quadrature_array():
    """The quadrature units and dummies as one cell, the lowest dummy row's capm at y = 0.

    Returns (cell, {"bus_a", "bus_b": met4 boxes of the in buses, LINE name: met3 box}).
    """
    cell = gdstk.Cell("hawkecho_quadrature_array")
    unit_cell, unit_terminals = unit()
    half_cell, half_terminals = unit(HALF)
    dummy_cell, _ = unit(dummy=True)

    # rows bottom to top: dummies (tab down), row 1 (tab up), channel, row 0 (tab down), dummies (tab up)
    gap = PITCH - UNIT
    tab_depth = PLATE + TAB
    row_1 = PITCH
    channel = snap(row_1 + UNIT + tab_depth + LINE_CLEARANCE)
    line_y = {name: snap(channel + LINE / 2 + index * LINE_PITCH) for index, name in enumerate(LINES)}
    row_0 = snap(channel + (len(LINES) - 1) * LINE_PITCH + LINE + LINE_CLEARANCE + tab_depth)
    top_row = row_0 + PITCH
    sites = range(-1, COLUMNS + 1)

    def x_of(column):
        return (column + 1) * PITCH

    for column in sites:
        place(cell, dummy_cell, x_of(column), 0)
        place(cell, dummy_cell, x_of(column), top_row + UNIT, x_reflection=True)
    for column in (-1, COLUMNS):
        place(cell, dummy_cell, x_of(column), row_1 + UNIT, x_reflection=True)
        place(cell, dummy_cell, x_of(column), row_0)

    # buses in the gaps beside the dummy rows, running out past the first column for Cq0
    left, right = -PLATE - 1.0, x_of(COLUMNS - 1) + UNIT
    bus_b = rect(cell, "met4", left, UNIT + gap / 2 - BUS / 2, right, UNIT + gap / 2 + BUS / 2)
    bus_a = rect(cell, "met4", left, row_0 + UNIT + gap / 2 - BUS / 2, right, row_0 + UNIT + gap / 2 + BUS / 2)

    first_stub = {}
    for row, bits, y, mirrored in ((0, ROW_0, row_0, False), (1, ROW_1, row_1 + UNIT, True)):
        for column, bit in enumerate(bits):
            name = "ph" if bit == "h" else f"p{bit}"
            chosen, terminals = (half_cell, half_terminals) if bit == "h" else (unit_cell, unit_terminals)
            x = x_of(column)
            placed = place(cell, chosen, x, y, terminals, x_reflection=mirrored)
            top, strip = placed["top"], placed["strip"]

            # top plate up or down to its bus
            centre = x + UNIT / 2
            if mirrored:
                rect(cell, "met4", centre - NECK / 2, bus_b[3] - 0.1, centre + NECK / 2, top[1] + 0.1)
            else:
                rect(cell, "met4", centre - NECK / 2, top[3] - 0.1, centre + NECK / 2, bus_a[1] + 0.1)

            # bottom plate across the channel to its line
            stub_x = x + (3.7 if mirrored else 1.3)
            target = line_y[name]
            via3 = (stub_x - VIA3 / 2, target - VIA3 / 2, stub_x + VIA3 / 2, target + VIA3 / 2)
            rect(cell, "via3", *via3)
            if mirrored:
                rect(cell, "met4", stub_x - STUB / 2, strip[1], stub_x + STUB / 2, via3[3] + 0.1)
            else:
                rect(cell, "met4", stub_x - STUB / 2, via3[1] - 0.1, stub_x + STUB / 2, strip[3])
            first_stub[name] = min(first_stub.get(name, stub_x), stub_x)

    # lines from their first unit out past the right-hand dummies
    right = x_of(COLUMNS) + UNIT + PLATE
    terminals = {"bus_a": bus_a, "bus_b": bus_b}
    for name, y in line_y.items():
        terminals[name] = rect(cell, "met3", first_stub[name] - 0.3, y - LINE / 2, right, y + LINE / 2)
    return cell, terminals


# plate drivers and the code complements, one slice each, pfets up from y = 0 and nfets down from -GAP
SLICE = 1.5
GAP = 2.0
MAX_WP = 8.0
MAX_WN = 2.0
NTAP = (MAX_WP + 0.45, MAX_WP + 0.95)
PTAP = (-GAP - MAX_WN - 0.95, -GAP - MAX_WN - 0.45)
RAIL = 1.0
INPUT_TAP = -0.8
DRIVE_TAP = -1.45
LINE_BASE = 1.5
GATE_X = 0.165
DRAIN_X = 0.585
SOURCE_X = 0.145

# left to right: (role, output, input, wp, wn), as in the schematic
SLICES = [("driver", "ph", "trimt", 0.42, 0.42)]
for _bit, (_wp, _wn) in enumerate(((0.5, 0.42), (1, 0.42), (2, 0.5), (4, 1), (8, 2))):
    SLICES += [("inverter", f"q{_bit}b", f"q{_bit}", 0.84, 0.42), ("driver", f"p{_bit}", f"q{_bit}b", _wp, _wn)]


def gate_tap(cell, x, y):
    """Poly pad, licon, li, mcon and a met1 pad at (x, y)."""
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def cut(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_drivers():
    """The slices as one cell. Returns (cell, {name: (layer, x, y)}) for the q inputs (met2 pads), trimt (met1
    pad), the plate lines (met3 ends on the left) and the rails (met1, right end)."""
    cell = gdstk.Cell("hawkecho_plate_drivers")
    width = snap(0.5 + len(SLICES) * SLICE)
    rect(cell, "nwell", -0.3, -0.3, width + 0.3, NTAP[1] + 0.18)
    tap_strip(cell, "ntap", 0, width, *NTAP)
    tap_strip(cell, "ptap", 0, width, *PTAP)
    tap_met1(cell, 0, width, sum(NTAP) / 2)
    tap_met1(cell, 0, width, sum(PTAP) / 2)
    rect(cell, "psdm", 0, -0.125, width, MAX_WP + 0.125)
    rect(cell, "nsdm", 0, -GAP - MAX_WN - 0.125, width, -GAP + 0.125)
    vdd = rect(cell, "met1", 0, sum(NTAP) / 2 - RAIL / 2, width, sum(NTAP) / 2 + RAIL / 2)
    vss = rect(cell, "met1", 0, sum(PTAP) / 2 - RAIL / 2, width, sum(PTAP) / 2 + RAIL / 2)

    pins = {}
    drains = {}
    line_y = {name: LINE_BASE + index * LINE_PITCH for index, name in enumerate(LINES)}
    for index, (role, output, source, wp, wn) in enumerate(SLICES):
        x0 = snap(0.5 + index * SLICE)
        p_cell, p = mos("pfet_01v8", wp, 0.15, 1, join=False, gate=False, well=False)
        p = place(cell, p_cell, x0, 0, p)
        n_cell, n = mos("nfet_01v8", wn, 0.15, 1, join=False, gate=False)
        n = place(cell, n_cell, x0, -GAP - wn, n)
        rect(cell, "poly", x0 + 0.29, -GAP, x0 + 0.44, 0)

        # sources to the rails, drains joined
        stub(cell, x0 + SOURCE_X, p["strips_met1"][0][1], sum(NTAP) / 2)
        stub(cell, x0 + SOURCE_X, sum(PTAP) / 2, n["strips_met1"][0][3])
        top = max(p["strips_met1"][1][3], line_y[output] + 0.16 if role == "driver" else 0)
        stub(cell, x0 + DRAIN_X, n["strips_met1"][1][1], top)
        drains[output] = x0 + DRAIN_X

        if role == "inverter":
            gate_tap(cell, x0 + GATE_X, INPUT_TAP)
            via(cell, x0 + GATE_X, INPUT_TAP)
            rect(cell, "met2", x0 + GATE_X - 0.16, INPUT_TAP - 0.16, x0 + GATE_X + 0.16, INPUT_TAP + 0.16)
            pins[source] = ("met2", x0 + GATE_X, INPUT_TAP)
            continue
        gate_tap(cell, x0 + GATE_X, DRIVE_TAP)
        if source in drains:
            rect(cell, "met1", drains[source] - 0.115, DRIVE_TAP - 0.145, x0 + GATE_X, DRIVE_TAP + 0.145)
        else:
            pins[source] = ("met1", x0 + GATE_X, DRIVE_TAP)

        # output up to its plate line
        x, y = x0 + DRAIN_X, line_y[output]
        rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        cut(cell, "via", x, y, 0.15)
        rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        cut(cell, "via2", x, y, 0.2)
        rect(cell, "met3", -0.5, y - LINE / 2, x + 0.2, y + LINE / 2)
        pins[output] = ("met3", -0.5, y)

    pins["vdd"] = ("met1", vdd[2], sum(NTAP) / 2)
    pins["vss"] = ("met1", vss[2], sum(PTAP) / 2)
    return cell, pins
