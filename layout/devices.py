# Device drawing for the talon-rail layout

import klayout.db as db

# layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "poly_res": (66, 13),
    "capm": (89, 44),
    "prbndry": (235, 4),
}

DBU = 0.001


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, top))


def rect(cell, name, x1, y1, x2, y2):
    """A box between two corners given in any order."""
    box(cell, name, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def vertical(cell, name, x, bottom, top, width=0.3):
    rect(cell, name, x - width / 2, bottom, x + width / 2, top)


def horizontal(cell, name, y, left, right, width=0.3):
    rect(cell, name, left, y - width / 2, right, y + width / 2)


def label(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name + "_label")).insert(db.DText(text, x, y))


def port(cell, name, text, left, bottom, right, top):
    box(cell, name + "_pin", left, bottom, right, top)
    label(cell, name, text, (left + right) / 2, (bottom + top) / 2)


def snap(value):
    return round(value / 0.005) * 0.005


def cut_centres(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [first + index * pitch for index in range(count)]


def cut_grid(cell, name, left, bottom, right, top, size, pitch):
    for x in cut_centres(left, right, size, pitch):
        for y in cut_centres(bottom, top, size, pitch):
            box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# MOS rules (um)
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA = 0.15
VIA_PITCH = 0.32
GATE_TO_CUT = 0.08
DIFF_AROUND_CUT = 0.06
IMPLANT_AROUND_DIFF = 0.125
NWELL_AROUND_DIFF = 0.18
LVTN_AROUND_GATE = 0.18
POLY_PAST_DIFF = 0.13
SD_METAL_WIDTH = 0.26
MOS_KINDS = {
    "nfet": ("nsdm", 0.19),
    "nfet_lvt": ("nsdm", 0.19),
    "pfet": ("psdm", 0.235),
}


def stretch(low, high, least):
    if high - low >= least:
        return low, high
    middle = (low + high) / 2
    return snap(middle - least / 2), snap(middle + least / 2)


def sd_column(cell, x, bottom, top):
    licons = cut_centres(bottom + DIFF_AROUND_CUT, top - DIFF_AROUND_CUT, CUT, LICON_PITCH)
    for y in licons:
        box(cell, "licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    # stretch li and met1 to their minimum areas
    li_bottom, li_top = stretch(licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08, 0.34)
    box(cell, "li", x - CUT / 2, li_bottom, x + CUT / 2, li_top)
    mcons = cut_centres(li_bottom, li_top, CUT, MCON_PITCH)
    for y in mcons:
        box(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    metal_bottom, metal_top = stretch(mcons[0] - CUT / 2 - 0.06, mcons[-1] + CUT / 2 + 0.06, 0.33)
    box(cell, "met1", x - SD_METAL_WIDTH / 2, metal_bottom, x + SD_METAL_WIDTH / 2, metal_top)
    return (li_bottom, li_top), (metal_bottom, metal_top)


def gate_bar(cell, centres, cut_bottom):
    for x in centres:
        box(cell, "licon", x - CUT / 2, cut_bottom, x + CUT / 2, cut_bottom + CUT)
        box(cell, "mcon", x - CUT / 2, cut_bottom, x + CUT / 2, cut_bottom + CUT)
    left, right = centres[0] - CUT / 2, centres[-1] + CUT / 2
    box(cell, "poly", left - 0.08, cut_bottom - 0.05, right + 0.08, cut_bottom + CUT + 0.05)
    box(cell, "npc", left - 0.1, cut_bottom - 0.1, right + 0.1, cut_bottom + CUT + 0.1)
    box(cell, "li", left - 0.08, cut_bottom, right + 0.08, cut_bottom + CUT)

    # stretch met1 to its minimum area
    metal_left, metal_right = stretch(left - 0.06, right + 0.06, 0.37)
    metal = (metal_left, cut_bottom - 0.03, metal_right, cut_bottom + CUT + 0.03)
    box(cell, "met1", *metal)
    return metal


def mos_row(cell, kind, x, y, width, length, fingers, bars=("bottom", "top")):
    """Draw fingers sharing diffusion, lower left diffusion corner at (x, y).

    Columns alternate source and drain from the left, column 0 being a
    source. Returns the geometry the caller wires to.
    """
    implant, poly_cut_to_diff = MOS_KINDS[kind]
    pitch = snap(length + CUT + 2 * GATE_TO_CUT)
    columns = [snap(x + DIFF_AROUND_CUT + CUT / 2 + index * pitch) for index in range(fingers + 1)]
    gates = [snap(column + CUT / 2 + GATE_TO_CUT) for column in columns[:-1]]
    right = columns[-1] + CUT / 2 + DIFF_AROUND_CUT
    top = y + width

    # draw diffusion and source/drain columns
    box(cell, "diff", x, y, right, top)
    for column in columns:
        li_span, metal_span = sd_column(cell, column, y, top)

    # place gate bars clear of the columns' li and met1
    above = max(top + poly_cut_to_diff, li_span[1] + 0.17, metal_span[1] + 0.17)
    below = min(y - poly_cut_to_diff, li_span[0] - 0.17, metal_span[0] - 0.17)
    cuts = {"top": snap(above), "bottom": snap(below - CUT)}
    centres = [gate + length / 2 for gate in gates]
    metal = {}
    for side in bars:
        metal[side] = gate_bar(cell, centres, cuts[side])
    poly_bottom = cuts["bottom"] - 0.05 if "bottom" in bars else y - POLY_PAST_DIFF
    poly_top = cuts["top"] + CUT + 0.05 if "top" in bars else top + POLY_PAST_DIFF
    for gate in gates:
        box(cell, "poly", gate, poly_bottom, gate + length, poly_top)

    # add implant, well and threshold layers
    box(cell, implant, x - IMPLANT_AROUND_DIFF, y - IMPLANT_AROUND_DIFF, right + IMPLANT_AROUND_DIFF, top + IMPLANT_AROUND_DIFF)
    if kind == "pfet":
        box(cell, "nwell", x - NWELL_AROUND_DIFF, y - NWELL_AROUND_DIFF, right + NWELL_AROUND_DIFF, top + NWELL_AROUND_DIFF)
    if kind == "nfet_lvt":
        box(cell, "lvtn", gates[0] - LVTN_AROUND_GATE, y - LVTN_AROUND_GATE, gates[-1] + length + LVTN_AROUND_GATE, top + LVTN_AROUND_GATE)

    return {
        "diff": (x, y, right, top),
        "columns": columns,
        "gates": gates,
        "bars": metal,
        "column_metal": metal_span,
        "poly": (poly_bottom, poly_top),
    }


def tap_strip(cell, kind, left, cut_bottom, right):
    """Draw a horizontal substrate ("ptap") or well ("ntap") tap with li and met1.

    The strip's licons sit from cut_bottom up; returns the met1 box.
    """
    bottom, top = cut_bottom - DIFF_AROUND_CUT, cut_bottom + CUT + DIFF_AROUND_CUT
    box(cell, "tap", left, bottom, right, top)
    licons = cut_centres(left + 0.12, right - 0.12, CUT, LICON_PITCH)
    for x in licons:
        box(cell, "licon", x - CUT / 2, cut_bottom, x + CUT / 2, cut_bottom + CUT)
    box(cell, "li", licons[0] - CUT / 2 - 0.08, cut_bottom, licons[-1] + CUT / 2 + 0.08, cut_bottom + CUT)
    mcons = cut_centres(licons[0] - CUT / 2 - 0.08, licons[-1] + CUT / 2 + 0.08, CUT, MCON_PITCH)
    for x in mcons:
        box(cell, "mcon", x - CUT / 2, cut_bottom, x + CUT / 2, cut_bottom + CUT)
    metal = (mcons[0] - CUT / 2 - 0.06, cut_bottom - 0.03, mcons[-1] + CUT / 2 + 0.06, cut_bottom + CUT + 0.03)
    box(cell, "met1", *metal)

    # add implant and well
    implant = "nsdm" if kind == "ntap" else "psdm"
    box(cell, implant, left - IMPLANT_AROUND_DIFF, bottom - IMPLANT_AROUND_DIFF, right + IMPLANT_AROUND_DIFF, top + IMPLANT_AROUND_DIFF)
    if kind == "ntap":
        box(cell, "nwell", left - NWELL_AROUND_DIFF, bottom - NWELL_AROUND_DIFF, right + NWELL_AROUND_DIFF, top + NWELL_AROUND_DIFF)
    return metal


def tap_column(cell, left, bottom, top):
    """Draw a vertical substrate tap 0.29 um wide, contacted on li and met1, to join the ends of two tap strips."""
    right = left + CUT + 2 * DIFF_AROUND_CUT
    box(cell, "tap", left, bottom, right, top)
    box(cell, "psdm", left - IMPLANT_AROUND_DIFF, bottom - IMPLANT_AROUND_DIFF, right + IMPLANT_AROUND_DIFF, top + IMPLANT_AROUND_DIFF)
    middle = (left + right) / 2
    inner_bottom, inner_top = bottom + CUT + 2 * DIFF_AROUND_CUT + 0.15, top - CUT - 2 * DIFF_AROUND_CUT - 0.15
    cut_grid(cell, "licon", middle - CUT / 2, inner_bottom, middle + CUT / 2, inner_top, CUT, LICON_PITCH)
    cut_grid(cell, "mcon", middle - CUT / 2, inner_bottom, middle + CUT / 2, inner_top, CUT, MCON_PITCH)
    box(cell, "li", middle - CUT / 2, bottom + DIFF_AROUND_CUT, middle + CUT / 2, top - DIFF_AROUND_CUT)
    box(cell, "met1", middle - 0.115, bottom + DIFF_AROUND_CUT, middle + 0.115, top - DIFF_AROUND_CUT)


def via_column(cell, x, bottom, top):
    for y in cut_centres(bottom, top, VIA, VIA_PITCH):
        box(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via1(cell, x, y):
    box(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, "met3", x - 0.165, y - 0.185, x + 0.165, y + 0.185)


def via_stack12(cell, x, y):
    """via1 and via2 at one point, met1 to met3."""
    via1(cell, x, y)
    via2(cell, x, y)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
    box(cell, "met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# passive device rules (um)
RES_HEAD = 2.08
VIA_STACK = {
    "via": ("met1", "met2", VIA, VIA_PITCH),
    "via2": ("met2", "met3", 0.2, 0.4),
    "via3": ("met3", "met4", 0.2, 0.4),
}


def res_high_po(cell, x, y, w, l):
    """Draw one straight res_high_po segment, its poly_res marker from (x, y) up to y + l.

    Magic takes l as the marker's length, so the slotted head contacts end
    at the marker's edges. Returns the met1 boxes of the bottom and top heads.
    """
    box(cell, "poly", x, y - RES_HEAD, x + w, y + l + RES_HEAD)
    box(cell, "poly_res", x, y, x + w, y + l)
    for name, margin in (("psdm", 0.11), ("npc", 0.095)):
        box(cell, name, x - margin, y - RES_HEAD - margin, x + w + margin, y + l + RES_HEAD + margin)

    # widen rpm to its 1.27 um minimum around narrow segments
    side = max(0.2, (1.27 - w) / 2)
    box(cell, "rpm", x - side, y - RES_HEAD - 0.2, x + w + side, y + l + RES_HEAD + 0.2)

    # contact each head with 0.19 x 2.0 licon slots, the only licon this poly allows
    heads = []
    for bottom, slot in ((y - RES_HEAD, y - 2.0), (y + l, y + l)):
        for centre in cut_centres(x + 0.255, x + w - 0.255, 0.19, 0.71):
            box(cell, "licon", centre - 0.095, slot, centre + 0.095, slot + 2.0)
        box(cell, "li", x, slot - 0.08, x + w, slot + 2.08)
        cut_grid(cell, "mcon", x + 0.06, bottom + 0.06, x + w - 0.06, bottom + RES_HEAD - 0.06, CUT, MCON_PITCH)
        box(cell, "met1", x, bottom, x + w, bottom + RES_HEAD)
        heads.append(db.DBox(x, bottom, x + w, bottom + RES_HEAD))
    return heads


def cap_mim_m3_1(cell, x, y, w, l):
    """Draw one cap_mim_m3_1, capm from (x, y), w across and l up; returns its met4 top plate."""
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cut_grid(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.4)
    plate = db.DBox(x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    box(cell, "met4", plate.left, plate.bottom, plate.right, plate.top)
    return plate


def via_stack(cell, x, y, size, cuts):
    for cut in cuts:
        lower, upper, side, pitch = VIA_STACK[cut]
        box(cell, lower, x, y, x + size, y + size)
        box(cell, upper, x, y, x + size, y + size)
        cut_grid(cell, cut, x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1, side, pitch)
    return db.DBox(x, y, x + size, y + size)



def via(cell, x, y):
    via_column(cell, x, y - VIA / 2, y + VIA / 2)



def inverter(cell, x, nmos_y, pmos_y):
    """Draw a minimum inverter, NMOS below PMOS, with its gate contact left of the devices.

    Returns the input contact's met1 box and the x of the output column.
    """
    nmos = mos_row(cell, "nfet", x, nmos_y, 0.5, 0.15, 1, bars=())
    pmos = mos_row(cell, "pfet", x, pmos_y, 1.0, 0.15, 1, bars=())
    gate = nmos["gates"][0]
    output = nmos["columns"][1]

    # join the gates and bring them out to a contact on the left
    contact_x = x - 0.32
    cut = snap(nmos_y + 0.63)
    box(cell, "poly", gate, nmos_y + 0.5, gate + 0.15, pmos_y)
    box(cell, "poly", contact_x, cut - 0.05, gate + 0.15, cut + CUT + 0.05)
    contact = gate_bar(cell, [contact_x], cut)

    # join the drains
    box(cell, "met1", output - 0.13, nmos["column_metal"][0], output + 0.13, pmos["column_metal"][1])
    return contact, output
