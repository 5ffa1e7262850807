import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from bias import draw_bias
from core import draw_core
from detector import draw_detector
from devices import horizontal, label, rect, shifted, snap, stack, supply_ring, vertical, via_stack, write_gds
from postamp import draw_postamp

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds",
                       "sky130_fd_sc_hd.gds")
KIT = "sky130_fd_sc_hd__"

# Signals run on met1 across and met2 along, so that the supply straps on met3 (vdd) and met4 (vss) can cross
# any of them. Every block's ring is vdd on met3 with vss on met4 over it, as the macro's own ring is.

# one row of kit cells above the core's right end, inputs up to the top edge, outputs down to the channel,
# a tap at each end and between groups so that no well is far from a tap
ROW_X = 1140.0
TAP_WIDTH = 0.46
ROW = [
    ("tapvpwrvgnd_1", None, {}),
    ("mux2_1", "xsel4", {"A0": "code_in4", "A1": "eng_code4", "S": "trim", "X": "code4"}),
    ("mux2_1", "xsel3", {"A0": "code_in3", "A1": "eng_code3", "S": "trim", "X": "code3"}),
    ("mux2_1", "xsel2", {"A0": "code_in2", "A1": "eng_code2", "S": "trim", "X": "code2"}),
    ("tapvpwrvgnd_1", None, {}),
    ("mux2_1", "xsel1", {"A0": "code_in1", "A1": "eng_code1", "S": "trim", "X": "code1"}),
    ("mux2_1", "xsel0", {"A0": "code_in0", "A1": "eng_code0", "S": "trim", "X": "code0"}),
    ("mux2_1", "xqsel4", {"A0": "qcode_in4", "A1": "eng_qcode4", "S": "trim", "X": "qcode4"}),
    ("tapvpwrvgnd_1", None, {}),
    ("mux2_1", "xqsel3", {"A0": "qcode_in3", "A1": "eng_qcode3", "S": "trim", "X": "qcode3"}),
    ("mux2_1", "xqsel2", {"A0": "qcode_in2", "A1": "eng_qcode2", "S": "trim", "X": "qcode2"}),
    ("mux2_1", "xqsel1", {"A0": "qcode_in1", "A1": "eng_qcode1", "S": "trim", "X": "qcode1"}),
    ("tapvpwrvgnd_1", None, {}),
    ("mux2_1", "xqsel0", {"A0": "qcode_in0", "A1": "eng_qcode0", "S": "trim", "X": "qcode0"}),
    ("inv_1", "xtrimb", {"A": "trim", "Y": "trimb"}),
    ("or2_1", "xrstg", {"A": "eng_cmp_rst", "B": "trimb", "X": "cmp_rst"}),
    ("and2_1", "xclkg", {"A": "eng_cmp_clk", "B": "trim", "X": "cmp_clk"}),
    ("tapvpwrvgnd_1", None, {}),
]
# li contact points, from the cells' own labels, where each pad clears the rails and its neighbours
PIN_POINTS = {
    "mux2_1": {"A0": (2.075, 1.19), "A1": (2.535, 0.85), "S": (2.995, 1.53), "X": (0.235, 1.87)},
    "inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.53)},
    "or2_1": {"A": (1.15, 1.19), "B": (0.23, 1.19), "X": (2.07, 1.87)},
    "and2_1": {"A": (0.23, 1.19), "B": (1.15, 1.19), "X": (2.07, 1.87)},
}
ROW_HEIGHT = 2.72
RAIL = 0.48
PAD = 0.32
LINE = 0.2
TRACK = 0.3
PITCH = 1.0
GAP = 1.5

# top channel, bottom first: trim and the codes nest into the left channel, trim outermost
TOP_TRACKS = ["cmp_clk", "cmp_rst", "trimb", "qcode0", "qcode1", "qcode2", "qcode3", "qcode4",
              "code4", "code3", "code2", "code1", "code0", "trim"]
LEFT = ["code4", "code3", "code2", "code1", "code0", "trim"]
CORE_CODES = {"code4": "c4", "code3": "c3", "code2": "c2", "code1": "c1", "code0": "c0", "trim": "trim"}
CORE_QCODES = {f"qcode{bit}": f"q{bit}" for bit in range(5)}
BUS_RISE = 1.2

# bottom channel, top first: each loop's feedback end joins its input, then the TIA's outputs go to the
# post-amplifier's inputs
BOTTOM_TRACKS = ["in", "rin", "vtia", "vref"]
JOINS = {"in": ("in", "fb"), "rin": ("rin", "rfb")}

# column of blocks right of the core, each turned so that its pins face their nets: the post-amplifier and
# bias end for end, outputs and vrst into the gap beside the core, the detector a quarter turn, inputs down
# and clocks towards the gap
COLUMN_GAP = 9.0
GAP_TRACKS = ["outp", "outn", "vrst", "cmp_clk", "cmp_rst"]
POSTAMP_GAP = 7.0
BIAS_GAP = 7.0
# between the bias and the detector, bottom first
BIAS_TRACKS = ["ibias", "vrst", "outn", "outp"]
RING = 4.0
RING_GAP = 3.0
PIN_WIRE = 0.4
STRAP = 3.0


def kit_cells():
    library = gdstk.read_gds(KIT_GDS)
    wanted = {KIT + name for name, _, _ in ROW}
    return {cell.name[len(KIT):]: cell for cell in library.cells if cell.name in wanted}


def li_contact(cell, x, y):
    """mcon, via and square met1 and met2 pads on a kit cell's li pin."""
    half = PAD / 2
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - half, y - half, x + half, y + half)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met2", x - half, y - half, x + half, y + half)


def via1(cell, x, y):
    stack(cell, x, y, "met1", "met2")


def place_block(top, cell, pins, x, y, turns=0):
    """A block with its outline's lower-left corner at (x, y), turned by quarter turns anticlockwise; its pins and box."""
    (left, bottom), (right, upper) = cell.bounding_box()
    if turns == 0:
        origin, moved, size = (x - left, y - bottom), lambda px, py: (x - left + px, y - bottom + py), (right - left, upper - bottom)
    elif turns == 1:
        origin, moved, size = (x + upper, y - left), lambda px, py: (x + upper - py, y - left + px), (upper - bottom, right - left)
    elif turns == 2:
        origin, moved, size = (x + right, y + upper), lambda px, py: (x + right - px, y + upper - py), (right - left, upper - bottom)
    else:
        raise ValueError("turns must be 0, 1 or 2")
    top.add(gdstk.Reference(cell, (snap(origin[0]), snap(origin[1])), rotation=turns * math.pi / 2))
    placed = {}
    for name, (layer, px, py) in pins.items():
        mx, my = moved(px, py)
        placed[name] = (layer, snap(mx), snap(my))
    return placed, (snap(x), snap(y), snap(x + size[0]), snap(y + size[1]))


def place_row(top, kit, y):
    """The kit cells abutted from ROW_X; each net's li points (x, y, output) and the row's extent."""
    x = ROW_X
    points = {}
    for name, _, nets in ROW:
        cell = kit[name]
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        for pin, net in nets.items():
            px, py = PIN_POINTS[name][pin]
            points.setdefault(net, []).append((snap(x + px), snap(y + py)))
        x += TAP_WIDTH if name.startswith("tap") else cell.bounding_box()[1][0] - 0.19
    return points, (ROW_X, snap(x))


def strap(cell, box):
    """vdd and vss together, met3 under met4, joining two rings that the box overlaps."""
    rect(cell, "met3", *box)
    rect(cell, "met4", *box)


def draw_macro():
    top = gdstk.Cell("hawkecho")
    core = draw_core()
    (core_left, core_bottom), (core_right, core_top) = core.bounding_box()
    top.add(gdstk.Reference(core, (0, 0)))
    core_pins = {item.text: (item.origin[0], item.origin[1]) for item in core.labels}
    post_cell, post_pins = draw_postamp()
    bias_cell, bias_pins = draw_bias()
    det_cell, det_pins = draw_detector()
    kit = kit_cells()

    # column of blocks
    column = snap(core_right + COLUMN_GAP)
    post, post_box = place_block(top, post_cell, post_pins, column, core_bottom, turns=2)
    bias, bias_box = place_block(top, bias_cell, bias_pins, column, post_box[3] + POSTAMP_GAP, turns=2)
    det, det_box = place_block(top, det_cell, det_pins, column, bias_box[3] + BIAS_GAP, turns=1)
    if det_box[3] > core_top - GAP:
        raise ValueError("the column of blocks is taller than the core")
    bias_y = {net: snap(bias_box[3] + GAP + index * PITCH) for index, net in enumerate(BIAS_TRACKS)}

    # channels and outline
    top_y = {net: snap(core_top + GAP + index * PITCH) for index, net in enumerate(TOP_TRACKS)}
    row_y = snap(top_y[TOP_TRACKS[-1]] + GAP + RAIL / 2)
    bus_y = snap(row_y + ROW_HEIGHT + BUS_RISE)
    left_x = {net: snap(core_left - GAP - index * PITCH) for index, net in enumerate(LEFT)}
    bottom_y = {net: snap(core_bottom - GAP - index * PITCH) for index, net in enumerate(BOTTOM_TRACKS)}
    gap_x = {net: snap(column - GAP - index * PITCH) for index, net in enumerate(GAP_TRACKS)}
    inner = (snap(left_x[LEFT[-1]] - GAP - 0.5), snap(bottom_y[BOTTOM_TRACKS[-1]] - GAP - 0.5),
             snap(max(post_box[2], bias_box[2], det_box[2]) + RING_GAP), snap(bus_y + GAP + 2.0))
    outline = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    supply_ring(top, outline, RING)
    edge = {"top": outline[3], "bottom": outline[1], "right": outline[2]}
    pins = {}

    # kit cells: inputs up to the top edge, trim to the bus over the row, outputs and trimb down to the channel
    points, (row_left, row_right) = place_row(top, kit, row_y)
    for net, spots in points.items():
        for x, y in spots:
            li_contact(top, x, y)
            if net in top_y:
                vertical(top, "met2", x, y, top_y[net], LINE)
                via1(top, x, top_y[net])
            elif net == "trim":
                vertical(top, "met2", x, y, bus_y, LINE)
                via1(top, x, bus_y)
            else:
                vertical(top, "met2", x, y, edge["top"], LINE)
                pins[net] = ("top", x)

    # trim: its pin down through the first tap to the bus and on to its track
    trim_x = snap(row_left + TAP_WIDTH / 2)
    horizontal(top, "met1", bus_y, trim_x - 0.2, max(x for x, _ in points["trim"]) + 0.2, TRACK)
    vertical(top, "met2", trim_x, top_y["trim"], edge["top"], LINE)
    via1(top, trim_x, bus_y)
    via1(top, trim_x, top_y["trim"])
    pins["trim"] = ("top", trim_x)

    # row rails: vdd up to the ring on met3 at the left end, vss on met4 at the right end
    for x_end, y_rail, layer, layers in ((row_left - 2.0, row_y + ROW_HEIGHT, "met3", ("met1", "met3")),
                                        (row_right + 2.0, row_y, "met4", ("met1", "met4"))):
        rect(top, "met1", min(x_end - 1.0, row_left), y_rail - RAIL / 2, max(x_end + 1.0, row_right), y_rail + RAIL / 2)
        via_stack(top, (x_end - 1.0, y_rail - RAIL / 2, x_end + 1.0, y_rail + RAIL / 2), *layers)
        rect(top, layer, x_end - 1.0, y_rail - RAIL / 2, x_end + 1.0, outline[3])

    # top channel: each net's track between its drops
    spans = {net: [x for x, _ in points[net]] for net in TOP_TRACKS}
    spans["trim"].append(trim_x)
    for net in LEFT:
        spans[net].append(left_x[net])
    for net, pin in CORE_QCODES.items():
        spans[net].append(core_pins[pin][0])
    for net in ("cmp_clk", "cmp_rst"):
        spans[net].append(gap_x[net])
    for net in TOP_TRACKS:
        horizontal(top, "met1", top_y[net], min(spans[net]) - 0.2, max(spans[net]) + 0.2, TRACK)

    # quadrature codes straight down into the core's top edge
    for net, pin in CORE_QCODES.items():
        x = core_pins[pin][0]
        via1(top, x, top_y[net])
        vertical(top, "met2", x, top_y[net], core_top - 0.3, LINE)

    # codes and trim down the left channel and into the core's left edge, nested so that none crosses another
    for net in LEFT:
        y = core_pins[CORE_CODES[net]][1]
        x = left_x[net]
        via1(top, x, top_y[net])
        vertical(top, "met2", x, top_y[net], y - 0.13, LINE)
        horizontal(top, "met2", y, x - LINE / 2, core_left + 0.3, 0.26)

    # detector clock and reset down the gap and across into its left edge
    for net, pin in (("cmp_clk", "clk"), ("cmp_rst", "rst")):
        _, px, py = det[pin]
        x = gap_x[net]
        via1(top, x, top_y[net])
        vertical(top, "met2", x, top_y[net], py, LINE)
        via1(top, x, py)
        via1(top, px, py)
        horizontal(top, "met1", py, x, px, TRACK)

    # vq straight up to the top edge
    x = core_pins["vq"][0]
    vertical(top, "met2", x, core_top - 0.3, edge["top"], PIN_WIRE)
    pins["vq"] = ("top", x)

    # bottom channel: the loops' joins, then vtia and vref across to the post-amplifier's inputs
    for net, ends in JOINS.items():
        y = bottom_y[net]
        xs = [core_pins[name][0] for name in ends]
        for name in ends:
            x = core_pins[name][0]
            if name != "in":
                vertical(top, "met2", x, core_bottom + 0.3, y, PIN_WIRE)
            via1(top, x, y)
        horizontal(top, "met1", y, min(xs) - 0.2, max(xs) + 0.2, TRACK)
    x = core_pins["in"][0]
    vertical(top, "met2", x, core_bottom + 0.3, edge["bottom"], PIN_WIRE)
    pins["in"] = ("bottom", x)
    for net, port in (("vtia", "inp"), ("vref", "inn")):
        y = bottom_y[net]
        x_from, x_to = core_pins[net][0], post[port][1]
        vertical(top, "met2", x_from, core_bottom + 0.3, y, PIN_WIRE)
        via1(top, x_from, y)
        horizontal(top, "met1", y, x_from - 0.2, x_to + 0.2, TRACK)
        via1(top, x_to, y)
        vertical(top, "met2", x_to, y, post[port][2], PIN_WIRE)

    # gap beside the core: the outputs up from the bottom edge and vrst from the bias, then across under
    # the detector to its inputs
    for net, source, sink in (("outp", post["outp"], det["inp"]), ("outn", post["outn"], det["inn"]),
                              ("vrst", bias["vrst"], det["vrst"])):
        x, y = gap_x[net], bias_y[net]
        vertical(top, "met2", x, edge["bottom"] if net != "vrst" else source[2], y, PIN_WIRE)
        _, px, py = source
        via1(top, x, py)
        via1(top, px, py)
        horizontal(top, "met1", py, x, px, TRACK)
        via1(top, x, y)
        horizontal(top, "met1", y, x, sink[1], TRACK)
        via1(top, sink[1], y)
        vertical(top, "met2", sink[1], y, sink[2], PIN_WIRE)
        if net != "vrst":
            pins[net] = ("bottom", x)

    # bias lines between the post-amplifier and the bias, each in its own track
    for index, net in enumerate(("nbias", "ncas")):
        y = snap(post_box[3] + 2.0 + index * 2.0)
        for _, x, py in (post[net], bias[net]):
            vertical(top, "met2", x, py, y, PIN_WIRE)
            via1(top, x, y)
        horizontal(top, "met1", y, post[net][1], bias[net][1], TRACK)

    # ibias from the bias's top edge out to the right edge, dec from the detector's top edge up to the top edge
    _, x, y = bias["ibias"]
    y_out = bias_y["ibias"]
    vertical(top, "met2", x, y, y_out, PIN_WIRE)
    via1(top, x, y_out)
    right = snap(edge["right"] - RING - 1.0)
    horizontal(top, "met1", y_out, x, right, TRACK)
    via1(top, right, y_out)
    horizontal(top, "met2", y_out, right, edge["right"], PIN_WIRE)
    pins["ibias"] = ("right", y_out)
    _, x, y = det["dec"]
    vertical(top, "met2", x, y, edge["top"], LINE)
    pins["dec"] = ("top", x)

    # supplies: each block's ring to the macro's ring or the core's, vdd on met3 and vss on met4 together
    ring_in = (outline[0] + RING, outline[1] + RING, outline[2] - RING, outline[3] - RING)
    for x in (100.0, 400.0, 700.0, 1000.0):
        strap(top, (x, ring_in[1] - 0.5, x + STRAP, core_bottom + 1.0))
    for y in (-80.0, -40.0):
        strap(top, (ring_in[0] - 0.5, y, core_left + 1.0, y + STRAP))
    for x in (200.0, 600.0, 1000.0):
        strap(top, (x, core_top - 1.0, x + STRAP, ring_in[3] + 0.5))
    for box in (post_box, bias_box, det_box):
        middle = snap((box[1] + box[3]) / 2)
        strap(top, (core_right - 1.0, middle - STRAP / 2, box[0] + 1.0, middle + STRAP / 2))
        strap(top, (box[2] - 1.0, middle - STRAP / 2, ring_in[2] + 0.5, middle + STRAP / 2))
    middle = snap((post_box[0] + post_box[2]) / 2)
    strap(top, (middle - STRAP / 2, ring_in[1] - 0.5, middle + STRAP / 2, post_box[1] + 1.0))

    # labels on the edges
    for net, (side, position) in pins.items():
        if side == "top":
            label(top, "met2", net, position, edge["top"] - 0.2)
        elif side == "bottom":
            label(top, "met2", net, position, edge["bottom"] + 0.2)
        else:
            label(top, "met2", net, edge["right"] - 0.2, position)
    label(top, "met3", "vdd", outline[0] + RING / 2, (outline[1] + outline[3]) / 2 + 5.0)
    label(top, "met4", "vss", outline[0] + RING / 2, (outline[1] + outline[3]) / 2 - 5.0)
    return top, outline


def main(path):
    top, outline = draw_macro()
    write_gds(shifted(top, -outline[0], -outline[1]), path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hawkecho.gds")
