import gdstk

from devices import _cache, _name, grow, rect, snap

# contact head of a res_high_po end, as the kit's own generator draws it
HEAD = 2.08
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOTS = {0.35: [0.0], 1.41: [-0.355, 0.355]}
MCON = 0.17
MCON_PITCH = 0.36
MCON_ROWS = 6
MCON_COLUMNS = {0.35: [0.0], 1.41: [-0.54, -0.18, 0.18, 0.54]}
# Every implant encloses the poly by at least half of RES_SPACE, so resistors placed side by side at
# that gap share their implants; a wider gap must clear rpm's 0.84 um spacing plus both enclosures.
RES_SPACE = 0.21
RPM_ENCLOSURE = 0.2
RPM_WIDTH = 1.27
PSDM_ENCLOSURE = 0.11
NPC_ENCLOSURE = 0.11

MODELS = {0.35: "sky130_fd_pr__res_high_po_0p35", 1.41: "sky130_fd_pr__res_high_po_1p41"}


def _head(cell, x, end, direction, width):
    """Poly, licon slots, li, mcons and met1 of one resistor end; end is where the body stops."""
    def span(a, b):
        return (end + direction * a, end + direction * b)

    low, high = sorted(span(0, HEAD))
    rect(cell, "poly", x - width / 2, low, x + width / 2, high)
    for offset in SLOTS[width]:
        low, high = sorted(span(0, SLOT_LENGTH))
        rect(cell, "licon", x + offset - SLOT / 2, low, x + offset + SLOT / 2, high)
    low, high = sorted(span(-0.08, HEAD))
    rect(cell, "li", x - width / 2, low, x + width / 2, high)
    for row in range(MCON_ROWS):
        for offset in MCON_COLUMNS[width]:
            low, high = sorted(span(0.01 + row * MCON_PITCH, 0.01 + row * MCON_PITCH + MCON))
            rect(cell, "mcon", x + offset - MCON / 2, low, x + offset + MCON / 2, high)
    low, high = sorted(span(-0.055, 2.05))
    return ("met1", rect(cell, "met1", x - width / 2 + 0.05, low, x + width / 2 - 0.05, high))


def strip_length(width, length, strips):
    pitch = snap(width + RES_SPACE)
    if strips == 1:
        return length
    # Magic extracts a serpentine as its marker area over its width less one width a bend
    return snap((length - (strips - 1) * (pitch - 2 * width) - 2 * strips * width) / strips)


def resistor_height(width, length, strips):
    """Height of the outline of resistor(width, length, strips), heads included."""
    if strips == 1:
        return length + 2 * HEAD
    return snap(strip_length(width, length, strips) + 2 * width + HEAD * (2 if strips % 2 else 1))


def strips_within(width, length, height, even=False):
    """The fewest strips (an even count if even) whose outline is at most height tall."""
    strips = 2 if even else 1
    while resistor_height(width, length, strips) > height:
        strips += 2 if even else 1
    return strips


def resistor(width, length, strips=1, library=None):
    """A res_high_po of the given width (0.35 or 1.41) and length, straight or as a serpentine of equal strips.

    Strips are vertical at the minimum pitch and joined alternately at top and bottom. The first strip ends at
    the bottom; the last ends at the top for an odd count and at the bottom for an even one. Terminals "a" (first
    strip) and "b" (last strip) are met1 boxes over the contact heads, "body" the poly's outline.
    """
    name = _name(MODELS[width][13:], l=length, n=strips)
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    pitch = snap(width + RES_SPACE)
    bends = strips - 1
    strip = strip_length(width, length, strips)

    # strips and bends, all under the resistor marker
    left, right = -width / 2, (strips - 1) * pitch + width / 2
    bottom = -width if bends else 0.0
    top = strip + (width if bends else 0.0)
    for index in range(strips):
        for layer in ("poly", "poly_res"):
            rect(cell, layer, index * pitch - width / 2, bottom, index * pitch + width / 2, top)
    for index in range(bends):
        x = index * pitch
        y = strip if index % 2 == 0 else -width
        for layer in ("poly", "poly_res"):
            rect(cell, layer, x - width / 2, y, x + pitch + width / 2, y + width)

    last = (strips - 1) * pitch
    a = _head(cell, 0.0, bottom, -1, width)
    if strips % 2 == 1:
        b = _head(cell, last, top, 1, width)
        outline = (left, bottom - HEAD, right, top + HEAD)
    else:
        b = _head(cell, last, bottom, -1, width)
        outline = (left, bottom - HEAD, right, top)

    # implants over the whole device
    rect(cell, "psdm", *grow(outline, PSDM_ENCLOSURE))
    rect(cell, "npc", *grow(outline, NPC_ENCLOSURE))
    rpm = grow(outline, RPM_ENCLOSURE)
    if rpm[2] - rpm[0] < RPM_WIDTH:
        middle = (rpm[0] + rpm[2]) / 2
        rpm = (middle - RPM_WIDTH / 2, rpm[1], middle + RPM_WIDTH / 2, rpm[3])
    rpm = rect(cell, "rpm", *rpm)

    terminals = {"a": a, "b": b, "body": ("poly", tuple(snap(v) for v in outline)), "rpm": ("rpm", rpm)}
    _cache[name] = (cell, terminals)
    if library is not None:
        library.add(cell)
    return cell, terminals


# MIM capacitor, cut sizes and margins as the kit's generator draws them
VIA3 = 0.2
VIA3_PITCH = 0.4
VIA3_MARGIN = 0.3
MET4_INSET = 0.195
MET3_ENCLOSURE = 0.2
TAB = 1.66
TAB_VIA = 1.3
TAB_MET4 = 0.48


def mim(w, l, library=None):
    """A cap_mim_m3_1 of w by l um: met3 bottom plate, capm, via3 field up to the met4 top plate.

    The bottom plate reaches past the right side of capm with a via3 column to a met4 strip. Terminals: "top"
    (met4 over capm), "bottom" (met3 plate) and "bottom_met4" (the strip).
    """
    name = _name("cap_mim_m3_1", w=w, l=l)
    if name in _cache:
        return _cache[name]
    cell = gdstk.Cell(name)
    capm = rect(cell, "capm", 0, 0, w, l)
    bottom = rect(cell, "met3", -MET3_ENCLOSURE, -MET3_ENCLOSURE, w + TAB + MET3_ENCLOSURE, l + MET3_ENCLOSURE)
    top = rect(cell, "met4", MET4_INSET, MET4_INSET, w - MET4_INSET, l - MET4_INSET)

    via = gdstk.Cell(name + "_via3")
    rect(via, "via3", 0, 0, VIA3, VIA3)
    columns = int((w - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH + 1e-9) + 1
    rows = int((l - 2 * VIA3_MARGIN - VIA3) / VIA3_PITCH + 1e-9) + 1
    x0 = snap((w - (columns - 1) * VIA3_PITCH - VIA3) / 2)
    y0 = snap((l - (rows - 1) * VIA3_PITCH - VIA3) / 2)
    cell.add(gdstk.Reference(via, (x0, y0), columns=columns, rows=rows, spacing=(VIA3_PITCH, VIA3_PITCH)))

    # bottom plate contact
    strip_x = snap(w + TAB_VIA - (TAB_MET4 - VIA3) / 2)
    strip = rect(cell, "met4", strip_x, y0 - 0.14, strip_x + TAB_MET4, y0 + (rows - 1) * VIA3_PITCH + VIA3 + 0.14)
    cell.add(gdstk.Reference(via, (snap(w + TAB_VIA), y0), columns=1, rows=rows, spacing=(VIA3_PITCH, VIA3_PITCH)))

    terminals = {"top": ("met4", top), "bottom": ("met3", bottom), "bottom_met4": ("met4", strip), "capm": ("capm", capm)}
    _cache[name] = (cell, terminals)
    if library is not None:
        library.add(via)
        library.add(cell)
    return cell, terminals
