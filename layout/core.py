import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

from devices import METALS, horizontal, label, place, rect, shape_at, snap, stack, stack_row, vertical, via_stack, write_gds
from frontend import CAPACITORS, draw_capacitors, draw_frontend
from injector_array import ROW_Y, draw_array
from quadrature import LINES, draw_drivers, draw_quadrature_array

# corridor between the array's line ends and the front end, tracks from the line ends
CORRIDOR = 8.0
TRACKS = {"ng1": 0.6, "ng": 1.6, "vq": 2.6, "rin": 4.0, "in": 6.0}

# vdd on met3 with vss on met4 over it, so that every part reaches either ring from inside
RING = 3.0
RING_GAP = 2.0

FIELD_MARGIN = 2.0
CAP_GAP = 6.0
BUS = 1.0
LINE = 0.26
PIN_WIRE = 0.4

# met4 buses over the pfet row, and below the lowest line over the nfet row
CIN_BUS = 6.0
CVQ_BUS = 3.0
NG1_DROP = 2.0
NG_DROP = 4.0

CODES = ("c4", "c3", "c2", "c1", "c0", "trim")
QCODES = ("q4", "q3", "q2", "q1", "q0")
BOTTOM_PINS = ("in", "rin", "vtia", "fb", "rfb", "vref")

# quadrature array at the field's right end with Cq0 beside it, its lowest dummies clear of the field's edge
QUAD_FLOOR = 4.0
QUAD_GAP = 3.0
# trimt climbs the corridor beside the front end to the half unit's driver
TRIM_CLEARANCE = 0.7
DRIVER_GAP = 2.5


def draw_core():
    top = gdstk.Cell("hawkecho_core")
    array_cell, array_pins = draw_array()
    frontend_cell, frontend_pins = draw_frontend()
    capacitors = draw_capacitors()
    quad_cell, quad = draw_quadrature_array()
    drivers_cell, driver_pins = draw_drivers()

    # array at the origin, its lines ending on the right
    place(top, array_cell, 0, 0)
    line = {name: array_pins[name][2] for name in TRACKS}
    end = min(shape_at(array_cell, "met2", *array_pins[name][1:])[2] for name in line)
    (_, _), (array_right, _) = array_cell.bounding_box()
    vdd_rail = shape_at(array_cell, "met1", *array_pins["vdd"][1:])
    vss_rail = shape_at(array_cell, "met1", *array_pins["vss"][1:])
    source_plane = shape_at(array_cell, "met2", end - 10.0, (line["vq"] + vdd_rail[1]) / 2 + 10.0)
    sink_plane = shape_at(array_cell, "met2", end - 10.0, (line["ng"] + vss_rail[3]) / 2 - 10.0)

    # front end beyond the corridor, its in track level with the array's in line
    (front_left, _), (front_right, _) = frontend_cell.bounding_box()
    fx = snap(array_right + CORRIDOR - front_left)
    fy = snap(line["in"] - frontend_pins["in"][2])
    place(top, frontend_cell, fx, fy)
    front = {name: (layer, snap(fx + x), snap(fy + y)) for name, (layer, x, y) in frontend_pins.items()}

    # rings
    x_left = -RING_GAP
    x_right = snap(fx + front_right + RING_GAP)
    y_top = vdd_rail[1]
    y_bottom = snap(vss_rail[1] - 1.0)
    outline = (x_left - RING, y_bottom - RING, x_right + RING, y_top + RING)
    for layer, low in (("met3", y_bottom), ("met4", vss_rail[3])):
        rect(top, layer, outline[0], outline[1], outline[2], low)
        rect(top, layer, outline[0], y_top, outline[2], outline[3])
        rect(top, layer, outline[0], outline[1], x_left, outline[3])
        rect(top, layer, x_right, outline[1], outline[2], outline[3])

    # array rails to the rings, vss through the plane over its rail
    stack_row(top, vdd_rail[0] + 2.0, vdd_rail[2] - 4.0, vdd_rail[1] + 0.1, vdd_rail[3] - 0.1, "met1", "met3", ("met2",))
    stack_row(top, sink_plane[0] + 1.0, sink_plane[2] - 4.0, vss_rail[1] + 0.15, vss_rail[3] - 0.15, "met2", "met4",
              ("met3",))

    # capacitors: Cq, xcin and the vq decoupling over the source field, the rest over the sink field
    right = snap(min(source_plane[2], sink_plane[2]) - FIELD_MARGIN)
    source_floor = snap(source_plane[1] + FIELD_MARGIN)
    sink_ceiling = snap(sink_plane[3] - FIELD_MARGIN)
    width = {name: values[0] for name, values in CAPACITORS.items()}
    placed = {}

    def put(name, x, y, rotated=False):
        cell, terminals = capacitors[name]
        placed[name] = place(top, cell, x, y, terminals, rotation=2 if rotated else 0)

    # quadrature array against the field's right edge, Cq0 beside it, then xcin and the vq decoupling
    (_, _), (quad_right, _) = quad_cell.bounding_box()
    qx = snap(right - quad_right)
    qy = snap(source_floor + QUAD_FLOOR)
    quad = place(top, quad_cell, qx, qy, quad)
    right_cq = snap(qx - QUAD_GAP)

    # Cq0 and the low-pass capacitor are turned so that their bottom-plate tabs face away from the corridor
    put("cq", right_cq, source_floor + width["cq"], rotated=True)
    x = right_cq - width["cq"] - CAP_GAP - width["cin"]
    put("cin", x, source_floor)
    put("cvq", x - CAP_GAP - width["cvq"], source_floor)
    put("clp", right, sink_ceiling, rotated=True)
    x = right - width["clp"] - CAP_GAP - width["cng"]
    put("cng", x, sink_ceiling - width["cng"])
    put("cng1", x - CAP_GAP - width["cng1"], sink_ceiling - width["cng1"])

    # bottom plates: Cq's grown up into the vdd ring, the vss tabs into the vss ring
    plate = placed["cq"]["vdd"][1]
    rect(top, "met3", plate[2] - width["cq"] - 0.4, plate[3] - 0.1, plate[2], y_top + 0.5)
    for name in ("cin", "cvq"):
        strip = placed[name]["vss_met4"][1]
        rect(top, "met4", strip[0], strip[3] - 0.1, strip[2], y_top + 0.5)
    for name in ("clp", "cng", "cng1"):
        strip = placed[name]["vss_met4"][1]
        rect(top, "met4", strip[0], vss_rail[3] - 0.5, strip[2], strip[1] + 0.1)

    track = {name: snap(end + offset) for name, offset in TRACKS.items()}
    landing = snap(front["in"][1] + 0.1)

    # in: one met2 run from the array to the front end, up the corridor on met4 to the quadrature buses,
    # which run on through the array into Cq0's top plate
    horizontal(top, "met2", line["in"], end - 0.1, landing + 0.19, LINE)
    stack(top, landing, line["in"], "met1", "met2")
    bus_b = quad["bus_b"]
    rect(top, "met4", bus_b[2] - 0.1, bus_b[1], track["in"] + BUS / 2, bus_b[3])
    vertical(top, "met4", track["in"], line["in"], bus_b[3], BUS)
    stack(top, track["in"], line["in"], "met2", "met4")
    plate_in = placed["cq"]["in"][1]
    for name in ("bus_a", "bus_b"):
        bus = quad[name]
        rect(top, "met4", plate_in[2] - 0.5, bus[1], bus[0] + 0.1, bus[3])

    # rin: over in on met3 to the front end's upper rin track, xcin on met4
    horizontal(top, "met2", line["rin"], end - 0.1, track["rin"] + 0.19, LINE)
    rin_track = front["rin"][2]
    stack(top, track["rin"], line["rin"], "met2", "met3")
    stack(top, track["rin"], rin_track, "met2", "met3")
    vertical(top, "met3", track["rin"], line["rin"], CIN_BUS, 0.4)
    stack(top, track["rin"], CIN_BUS, "met3", "met4")
    horizontal(top, "met2", rin_track, track["rin"] - 0.19, landing + 0.19, 0.3)
    stack(top, landing, rin_track, "met1", "met2")
    plate_rin = placed["cin"]["rin"][1]
    drop = plate_rin[2] - 2.0
    vertical(top, "met4", drop, CIN_BUS - BUS / 2, plate_rin[1] + 0.5, BUS)
    horizontal(top, "met4", CIN_BUS, drop - BUS / 2, track["rin"] + 0.25, BUS)

    # vq: up the corridor to its pin, the decoupling on met4
    horizontal(top, "met2", line["vq"], end - 0.1, track["vq"] + 0.19, LINE)
    vertical(top, "met2", track["vq"], line["vq"] - 0.19, outline[3], PIN_WIRE)
    stack(top, track["vq"], CVQ_BUS, "met2", "met4")
    plate_vq = placed["cvq"]["vq"][1]
    drop = plate_vq[2] - 2.0
    vertical(top, "met4", drop, CVQ_BUS - BUS / 2, plate_vq[1] + 0.5, BUS)
    horizontal(top, "met4", CVQ_BUS, drop - BUS / 2, track["vq"] + 0.25, BUS)

    # ng1 and ng down to their capacitors over the nfet row
    for name, capacitor, depth in (("ng1", "cng1", NG1_DROP), ("ng", "cng", NG_DROP)):
        bus = line["ng"] - depth
        x = track[name]
        horizontal(top, "met2", line[name], end - 0.1, x + 0.19, LINE)
        stack(top, x, line[name], "met2", "met4")
        vertical(top, "met4", x, line[name], bus - BUS / 2, 0.6)
        plate_ng = placed[capacitor][name][1]
        drop = plate_ng[2] - 2.0
        horizontal(top, "met4", bus, drop - BUS / 2, x + 0.3, BUS)
        vertical(top, "met4", drop, bus + BUS / 2, plate_ng[3] - 0.5, BUS)

    # pin wires down to the bottom edge
    pins = {"in": track["in"], "rin": track["rin"]}
    vertical(top, "met2", track["in"], line["in"], outline[1], PIN_WIRE)
    vertical(top, "met2", track["rin"], line["rin"], outline[1], PIN_WIRE)
    for name in ("vtia", "fb", "rfb", "vref"):
        _, x, y = front[name]
        vertical(top, "met2", x, y + 0.1, outline[1], PIN_WIRE)
        pins[name] = x

    # vref: the low-pass capacitor across to its pin wire
    plate_ref = placed["clp"]["vref"][1]
    bus = snap((plate_ref[1] + plate_ref[3]) / 2)
    horizontal(top, "met4", bus, plate_ref[2] - 0.5, pins["vref"] + 0.25, BUS)
    stack(top, pins["vref"], bus, "met2", "met4")

    # front end rails across to the right ring, vdd on met3 and vss on met4
    _, x, y = front["vdd"]
    rail = shape_at(frontend_cell, "met1", x - fx, y - fy, fx, fy)
    rect(top, "met3", rail[0] + 0.5, rail[1] + 0.1, outline[2], rail[3] - 0.1)
    stack_row(top, rail[0] + 1.0, rail[2] - 1.0, rail[1] + 0.2, rail[3] - 0.2, "met1", "met3", ("met2",), 1.5, 3.0)
    _, x, y = front["vss"]
    rail = shape_at(frontend_cell, "met1", x - fx, y - fy, fx, fy)
    rect(top, "met4", rail[0] + 0.5, rail[1] + 0.1, outline[2], rail[3] - 0.1)

    # the front end's met2 stubs cross its vss rail, so the cuts sit between them
    stubs = sorted(x for layer, x, _ in front.values() if layer == "met2")
    for x0, x1 in zip([rail[0]] + stubs, stubs + [rail[2]]):
        if x1 - x0 >= 3.5:
            stack_row(top, x0 + 1.0, x1 - 1.0, rail[1] + 0.2, rail[3] - 0.2, "met1", "met4", ("met2", "met3"), 1.5, 3.0)

    # plate drivers above the front end, their lines level with the array's channel
    front_edge = snap(fx + front_left)
    dx = snap(front_edge + DRIVER_GAP + 0.5)
    dy = snap((quad[LINES[0]][1] + quad[LINES[0]][3]) / 2 - driver_pins[LINES[0]][2])
    place(top, drivers_cell, dx, dy)
    drive = {name: (layer, snap(dx + x), snap(dy + y)) for name, (layer, x, y) in driver_pins.items()}
    for name in LINES:
        box = quad[name]
        rect(top, "met3", box[2] - 0.1, box[1], drive[name][1] + 0.1, box[3])

    # driver rails to the rings, vdd on met3 and vss on met4, landing inside the ring
    for name, layer in (("vdd", "met3"), ("vss", "met4")):
        _, x, y = drive[name]
        land = x_right - 2.0
        rect(top, "met1", x - 0.1, y - 0.5, land + 0.5, y + 0.5)
        stack_row(top, land - 3.0, land + 0.5, y - 0.4, y + 0.4, "met1", layer, METALS[2:METALS.index(layer)], 1.5, 2.0)
        rect(top, layer, land - 3.0, y - 0.5, outline[2], y + 0.5)

    # trimt from the end of its line, along to the corridor and up beside the front end
    trim_y = ROW_Y["trimt"]
    trim_line = shape_at(array_cell, "met2", end - 40.0, trim_y)
    x_from = snap(trim_line[2] - 0.3)
    stack(top, x_from, trim_y, "met2", "met3")
    x_trim = snap(front_edge - TRIM_CLEARANCE)
    _, x_to, y_to = drive["trimt"]
    horizontal(top, "met3", trim_y, x_from - 0.2, x_trim + 0.2, 0.4)
    vertical(top, "met3", x_trim, trim_y - 0.2, y_to + 0.2, 0.4)
    horizontal(top, "met3", y_to, x_trim - 0.2, x_to + 0.2, 0.4)
    via_stack(top, (x_to - 0.075, y_to - 0.075, x_to + 0.075, y_to + 0.075), "met1", "met3", pads=False)
    rect(top, "met2", x_to - 0.185, y_to - 0.185, x_to + 0.185, y_to + 0.185)

    # quadrature code pins up to the top edge
    for name in QCODES:
        _, x, y = drive[name]
        vertical(top, "met2", x, y - 0.16, outline[3], 0.32)
        pins[name] = x

    # code pins on the left edge
    for name in CODES:
        _, x, y = array_pins[name]
        horizontal(top, "met2", y, outline[0], x + 0.1, LINE)
        pins[name] = y

    # labels
    for name in BOTTOM_PINS:
        label(top, "met2", name, pins[name], outline[1] + 0.2)
    label(top, "met2", "vq", track["vq"], outline[3] - 0.2)
    for name in QCODES:
        label(top, "met2", name, pins[name], outline[3] - 0.2)
    for name in CODES:
        label(top, "met2", name, outline[0] + 0.2, pins[name])
    middle = (outline[1] + outline[3]) / 2
    label(top, "met3", "vdd", outline[2] - RING / 2, middle + 5.0)
    label(top, "met4", "vss", outline[2] - RING / 2, middle - 5.0)
    return top


def main(path):
    write_gds(draw_core(), path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hawkecho_core.gds")
