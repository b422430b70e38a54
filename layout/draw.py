# talon-rail layout

import os
import sys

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


# pass device
def draw_pass_device(layout):
    groups = 10
    finger_width = 10.0
    length = 0.15
    group_width = 250.0

    # Rails are met2, sized at the kit's 2.8 mA/um for met2 at Tj = 90 C
    # (technology LEF), so 10 mA needs 3.6 um. Vias carry 0.29 mA each.
    rail_width = 4.0
    bus_gap = 0.4
    top = layout.create_cell("pass_device")

    # draw two rows of fingers around a shared well tap
    fingers = round(groups * group_width / finger_width)
    row_fingers = [(fingers + 1) // 2, fingers // 2]
    lower = mos_row(top, "pfet", 0, 0, finger_width, length, row_fingers[0])
    bar_below = lower["bars"]["bottom"][1]
    middle_cut = snap(lower["bars"]["top"][3] + 0.22)
    upper_y = snap(middle_cut + 0.39 - bar_below)
    upper = mos_row(top, "pfet", 0, upper_y, finger_width, length, row_fingers[1])
    right = max(lower["diff"][2], upper["diff"][2])

    # tie well taps to vin, with met1 wide enough for vias
    # A tap counts as diffusion for licon.14, so it keeps 0.19 um from the
    # gate bars' poly contacts.
    tap_cuts = [snap(lower["bars"]["bottom"][1] - 0.395), middle_cut, snap(upper["bars"]["top"][3] + 0.22)]
    for cut in tap_cuts:
        metal = tap_strip(top, "ntap", 0, cut, right)
        box(top, "met1", metal[0], cut - 0.045, metal[2], cut + 0.215)
        for x in cut_centres(metal[0] + 0.085, metal[2] - 0.085, VIA, VIA_PITCH):
            box(top, "via", x - VIA / 2, cut + 0.01, x + VIA / 2, cut + 0.16)
    bottom_edge = tap_cuts[0] - 0.06 - NWELL_AROUND_DIFF
    top_edge = tap_cuts[2] + CUT + 0.06 + NWELL_AROUND_DIFF
    box(top, "nwell", -NWELL_AROUND_DIFF, bottom_edge, right + NWELL_AROUND_DIFF, top_edge)

    # join gate bars with met1 trunks at both ends, so no finger is fed from one end only
    gate_left, gate_right = -0.7, -0.4
    strap_left, strap_right = right + 0.2, right + 0.5
    box(top, "met1", gate_left, bottom_edge, gate_right, top_edge)
    box(top, "met1", strap_left, bottom_edge, strap_right, top_edge)
    for row in (lower, upper):
        for bar in row["bars"].values():
            box(top, "met1", gate_left, bar[1], strap_right, bar[3])

    # run vout over the outer halves and vin over the inner halves and taps,
    # keeping vin off the inner gate bars
    vin_left = gate_left - 0.4 - rail_width
    vout_left = right + 0.6
    lower_middle = finger_width / 2
    upper_middle = upper_y + finger_width / 2
    vout_buses = [
        (lower["column_metal"][0], lower_middle - bus_gap / 2),
        (upper_middle + bus_gap / 2, upper["column_metal"][1]),
    ]
    vin_buses = [
        (lower_middle + bus_gap / 2, lower["bars"]["top"][1] - 0.3),
        (upper["bars"]["bottom"][3] + 0.3, upper_middle - bus_gap / 2),
    ]
    for bus in vout_buses:
        box(top, "met2", 0, bus[0], vout_left, bus[1])
    for bus in vin_buses:
        box(top, "met2", vin_left, bus[0], right, bus[1])
    for cut in tap_cuts:
        box(top, "met2", vin_left, cut - 0.045, right, cut + 0.215)
    box(top, "met2", vin_left, bottom_edge, vin_left + rail_width, top_edge)
    box(top, "met2", vout_left, vout_buses[0][0], vout_left + rail_width, vout_buses[1][1])

    # connect sources to vin and drains to vout
    for row, vin_bus, vout_bus in zip((lower, upper), vin_buses, vout_buses):
        metal_bottom, metal_top = row["column_metal"]
        for index, x in enumerate(row["columns"]):
            bus = vin_bus if index % 2 == 0 else vout_bus
            via_column(top, x, max(bus[0], metal_bottom) + 0.085, min(bus[1], metal_top) - 0.085)

    # label ports
    port(top, "met2", "vin", vin_left, bottom_edge, vin_left + rail_width, bottom_edge + rail_width)
    port(top, "met2", "vout", vout_left, vout_buses[0][0], vout_left + rail_width, vout_buses[0][0] + rail_width)
    port(top, "met1", "gate", gate_left, bottom_edge, gate_right, bottom_edge + 1.0)
    return top


# Rz-Cz gate compensation
def draw_rzcz(layout):
    rz_w = 1.41
    rz_l = 55.0
    rz_segments = 3
    rz_gap = 1.3
    cz_units = 4
    cz_w = 50.0
    cz_l = 66.0

    top = layout.create_cell("rzcz")
    gap = 2.0
    stack = 2.0

    # place the Cz units two across on one met3 bottom plate (vin)
    columns = min(cz_units, 2)
    rows = (cz_units + 1) // 2
    plates = [cap_mim_m3_1(top, (unit % 2) * (cz_w + gap), (unit // 2) * (cz_l + gap), cz_w, cz_l) for unit in range(cz_units)]
    box(top, "met3", -0.2, -0.2, columns * cz_w + (columns - 1) * gap + 0.2, rows * cz_l + (rows - 1) * gap + 0.2)

    # join the met4 top plates (zc) across the gaps
    for unit, plate in enumerate(plates):
        middle = plate.center()
        if unit % 2 == 0 and unit + 1 < cz_units:
            box(top, "met4", plate.right, middle.y - 2.5, plates[unit + 1].left, middle.y + 2.5)
        if unit + 2 < cz_units:
            box(top, "met4", middle.x - 2.5, plate.top, middle.x + 2.5, plates[unit + 2].bottom)

    # place Rz on the left in three straight segments joined on met1, gate at the
    # leftmost segment's bottom head and zc at the rightmost segment's top head
    # Keep the stack's met3 2 um from capm, because Magic wants 1.34 um between capm and other met3.
    segment_l = snap(rz_l / rz_segments)
    rz_x = -gap - stack - 1.0 - rz_w
    segment_x = [rz_x - (rz_segments - 1 - index) * (rz_w + rz_gap) for index in range(rz_segments)]
    heads = [res_high_po(top, x, RES_HEAD, rz_w, segment_l) for x in segment_x]
    for index in range(rz_segments - 1):
        side = 1 if index % 2 == 0 else 0
        left, right = heads[index][side], heads[index + 1][side]
        box(top, "met1", left.left, left.bottom, right.right, left.top)
    gate_head, zc_head = heads[0][0], heads[-1][1]
    zc_y = zc_head.center().y - stack / 2
    via_stack(top, -gap - stack, zc_y, stack, ("via", "via2", "via3"))
    box(top, "met1", zc_head.right, zc_head.bottom, -gap - stack, zc_head.top)
    box(top, "met4", -gap - stack, zc_y, plates[0].left, zc_y + stack)

    # tie Rz's body to vin through an nwell tapped 1.5 um below its poly
    tap_cut = -1.5 - DIFF_AROUND_CUT - CUT
    tap_strip(top, "ntap", rz_x, tap_cut, -gap)
    box(top, "nwell", rz_x - 0.6, tap_cut - 0.3, -gap + 0.18, tap_cut + 0.6)
    box(top, "nwell", segment_x[0] - 0.6, tap_cut - 0.3, rz_x + rz_w + 0.6, zc_head.top + 0.6)

    # lift vin from the tap to a met3 strap into the bottom plate
    vin = via_stack(top, -gap - stack, -stack - 1.0, stack, ("via", "via2"))
    box(top, "met3", vin.left, vin.bottom, 1.0, 0.0)

    port(top, "met1", "gate", gate_head.left, gate_head.bottom, gate_head.right, gate_head.top)
    port(top, "met3", "vin", vin.left, vin.bottom, vin.right, vin.top)
    return top


# trim DAC
# Inner array of unit sinks, top row first: a digit is the bit whose sink the unit feeds,
# "d" a dummy. Rows are mirrored about the centre unit, so every bit's centroid is the centre.
DAC_PATTERN = [
    "4d4",
    "243",
    "434",
    "342",
    "434",
    "101",
    "434",
    "243",
    "434",
    "342",
    "4d4",
]
DAC_UNIT = (0.5, 4.0)
DAC_PITCH = (5.0, 1.6)

# met2 tracks over every array column, as offsets from the unit's left edge
DAC_TRACKS = {"vss": 0.7, "dac_bias": 1.12, "sink0": 1.54, "sink1": 1.96, "sink2": 2.38, "sink3": 2.8, "sink4": 3.22}
TRACK_WIDTH = 0.26


def via(cell, x, y):
    via_column(cell, x, y - VIA / 2, y + VIA / 2)


def track(cell, x, bottom, top):
    box(cell, "met2", x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, top)


def dac_unit(cell, x, y, net):
    """Draw one unit sink with its bottom gate contact and its met1 stubs to the tracks above it.

    net is the sink node, or "dummy" for a unit whose gate, drain and source all sit on vss.
    """
    width, length = DAC_UNIT
    row = mos_row(cell, "nfet", x, y, width, length, 1, bars=("bottom",))
    source, drain = row["columns"]
    metal_bottom, metal_top = row["column_metal"]
    middle = (metal_bottom + metal_top) / 2
    bar = row["bars"]["bottom"]
    bar_middle = (bar[1] + bar[3]) / 2
    vss = x + DAC_TRACKS["vss"]

    # tie source to vss, drain to its sink and gate to dac_bias, each through its track
    if net == "dummy":
        box(cell, "met1", source - 0.13, metal_bottom, drain + 0.13, metal_top)
        box(cell, "met1", vss - 0.16, bar_middle - 0.16, bar[2], bar_middle + 0.16)
        via(cell, vss, middle)
        via(cell, vss, bar_middle)
        return
    sink = x + DAC_TRACKS[net]
    gate = x + DAC_TRACKS["dac_bias"]
    box(cell, "met1", source - 0.13, metal_bottom, vss + 0.16, metal_top)
    box(cell, "met1", sink - 0.16, metal_bottom, drain + 0.13, metal_top)
    box(cell, "met1", gate - 0.16, bar_middle - 0.16, bar[2], bar_middle + 0.16)
    via(cell, vss, middle)
    via(cell, sink, middle)
    via(cell, gate, bar_middle)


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


def switch_pair(cell, x, y):
    """Draw two steering switches sharing their source column, the first column at x.

    The left gate is contacted below and the right gate above. Returns both gate bars.
    """
    row = mos_row(cell, "nfet", x - DIFF_AROUND_CUT - CUT / 2, y, 0.5, 0.15, 2, bars=())
    left, right = row["gates"]
    below, above = snap(y - 0.36), snap(y + 0.69)
    box(cell, "poly", left, below, left + 0.15, y)
    box(cell, "poly", right, y + 0.5, right + 0.15, above + CUT)
    return gate_bar(cell, [left + 0.075], below), gate_bar(cell, [right + 0.075], above), row["columns"]


def draw_trim_dac(layout):
    top = layout.create_cell("trim_dac")
    pitch_x, pitch_y = DAC_PITCH
    inner_rows, inner_columns = len(DAC_PATTERN), len(DAC_PATTERN[0])
    rows, columns = inner_rows + 2, inner_columns + 2
    unit_width = DAC_UNIT[1] + 2 * (DIFF_AROUND_CUT + CUT + GATE_TO_CUT)
    right_edge = (columns - 1) * pitch_x + unit_width

    # check the pattern's counts and its symmetry about the centre unit
    units = "".join(DAC_PATTERN)
    if units != units[::-1] or any(units.count(str(bit)) != 2 ** bit for bit in range(5)):
        sys.exit("trim_dac: DAC_PATTERN is not a symmetric 16-8-4-2-1 placement")

    # place the units, with a ring of dummies around the pattern
    for row in range(rows):
        for column in range(columns):
            net = "dummy"
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                code = DAC_PATTERN[inner_rows - row][column - 1]
                net = "dummy" if code == "d" else "sink" + code
            dac_unit(top, column * pitch_x, row * pitch_y, net)
    box(top, "nsdm", -IMPLANT_AROUND_DIFF, -IMPLANT_AROUND_DIFF, right_edge + IMPLANT_AROUND_DIFF, (rows - 1) * pitch_y + DAC_UNIT[0] + IMPLANT_AROUND_DIFF)

    # ring the array with the cell's only substrate tap
    # Magic's LU.2 wants every n-diffusion within 15 um of a p-tap, so the ring's top side
    # also serves the switches and inverters above it.
    array_top = (rows - 1) * pitch_y + DAC_UNIT[0]
    ring_left, ring_right = -0.7, right_edge + 0.7
    tap_cuts = (-1.2, snap(array_top + 0.5))
    strips = [tap_strip(top, "ptap", ring_left, cut, ring_right) for cut in tap_cuts]
    for cut, strip in zip(tap_cuts, strips):
        box(top, "met1", strip[0], cut - 0.045, strip[2], cut + 0.215)
    for left in (ring_left, ring_right - 0.29):
        tap_column(top, left, tap_cuts[0] - DIFF_AROUND_CUT, tap_cuts[1] + CUT + DIFF_AROUND_CUT)
    tap_vias = [cut + 0.085 for cut in tap_cuts]

    # join each net's tracks on a met1 strap above the array
    straps = {net: snap(tap_cuts[1] + 0.65 + 0.62 * index) for index, net in enumerate(["dac_bias", "sink0", "sink1", "sink2", "sink3", "sink4"])}
    switch_y = snap(straps["sink4"] + 0.17 + 0.14 + 0.435 + 0.1)
    switch_x = [snap(bit * pitch_x + 3.72) for bit in range(5)]
    for net, strap in straps.items():
        xs = [column * pitch_x + DAC_TRACKS[net] for column in range(1, columns - 1)]
        if net != "dac_bias":
            xs.append(switch_x[int(net[-1])] + 0.48)
        box(top, "met1", min(xs) - 0.16, strap - 0.17, max(xs) + 0.16, strap + 0.17)
        for x in xs[:inner_columns]:
            track(top, x, -0.5, strap + 0.17)
            via(top, x, strap)

    # run vss tracks across the ring, the leftmost one up to the inverters
    rail_y = snap(switch_y + 3.1)
    for column in range(columns):
        x = column * pitch_x + DAC_TRACKS["vss"]
        track(top, x, tap_vias[0] - 0.17, rail_y + 0.17 if column == 0 else tap_vias[1] + 0.17)
        for y in tap_vias:
            via(top, x, y)

    # steer each bit between fold_b (left column) and fold_a (right column)
    fold_b_y, fold_a_y = switch_y + 1.5, switch_y + 2.3
    nmos_y = rail_y + 0.6
    pmos_y = nmos_y + 1.1
    ntap_cut = snap(pmos_y + 1.46)
    for bit, x in enumerate(switch_x):
        low_bar, high_bar, (fold_b, sink, fold_a) = switch_pair(top, x, switch_y)
        for column in (fold_b, sink, fold_a):
            via(top, column, switch_y + 0.25)
        track(top, sink, straps["sink%d" % bit] - 0.17, switch_y + 0.42)
        via(top, sink, straps["sink%d" % bit])
        for column, bus in ((fold_b, fold_b_y), (fold_a, fold_a_y)):
            track(top, column, switch_y + 0.08, bus)
            via_stack(top, column - 0.2, bus - 0.2, 0.4, ("via2",))

        # buffer the bit, bit_n into the left gate and bit_p into the right
        bit_n = x - 0.5
        bit_p = fold_a + 0.5
        first, first_out = inverter(top, bit_n - 0.625, nmos_y, pmos_y)
        second, _ = inverter(top, bit_p - 0.625, nmos_y, pmos_y)
        box(top, "met1", first_out - 0.13, first[1], second[2], first[3])
        low_y = (low_bar[1] + low_bar[3]) / 2
        high_y = (high_bar[1] + high_bar[3]) / 2
        box(top, "met1", bit_n - 0.16, low_y - 0.16, low_bar[2], low_y + 0.16)
        box(top, "met1", high_bar[0], high_y - 0.16, bit_p + 0.16, high_y + 0.16)
        for column, bar_y in ((bit_n, low_y), (bit_p, high_y)):
            via(top, column, bar_y)
            via(top, column, nmos_y + 0.25)
            track(top, column, bar_y - 0.17, nmos_y + 0.42)
        port(top, "met1", "trim%d" % bit, *first)

        # tie sources to the rails
        for source in (bit_n - 0.48, bit_p - 0.48):
            box(top, "met1", source - 0.13, rail_y, source + 0.13, nmos_y + 0.3)
            box(top, "met1", source - 0.13, pmos_y + 0.7, source + 0.13, ntap_cut + 0.1)

    # draw rails and buses
    left, right = switch_x[0] - 1.8, switch_x[-1] + 1.9
    box(top, "met1", DAC_TRACKS["vss"] - 0.16, rail_y - 0.17, right, rail_y + 0.17)
    via(top, DAC_TRACKS["vss"], rail_y)
    for bus in (fold_b_y, fold_a_y):
        box(top, "met3", switch_x[0] - 0.3, bus - 0.25, switch_x[-1] + 1.26, bus + 0.25)
    vin = tap_strip(top, "ntap", left, ntap_cut, right)
    box(top, "nwell", left - NWELL_AROUND_DIFF, pmos_y - NWELL_AROUND_DIFF, right + NWELL_AROUND_DIFF, ntap_cut + CUT + DIFF_AROUND_CUT + NWELL_AROUND_DIFF)

    # label ports
    port(top, "met1", "vss", *strips[0])
    port(top, "met1", "vin", *vin)
    strap = straps["dac_bias"]
    port(top, "met1", "dac_bias", pitch_x + DAC_TRACKS["dac_bias"] - 0.16, strap - 0.17, pitch_x + DAC_TRACKS["dac_bias"] + 0.16, strap + 0.17)
    port(top, "met3", "fold_b", switch_x[0] - 0.3, fold_b_y - 0.25, switch_x[0] + 0.5, fold_b_y + 0.25)
    port(top, "met3", "fold_a", switch_x[0] - 0.3, fold_a_y - 0.25, switch_x[0] + 0.5, fold_a_y + 0.25)
    return top


# error amplifier
def draw_ea(layout):
    top = layout.create_cell("ea")
    trunk = 0.4

    def column(row, index):
        return row["columns"][index]

    def tie_column(row, index, bottom, top_edge):
        x = column(row, index)
        box(top, "met1", x - SD_METAL_WIDTH / 2, bottom, x + SD_METAL_WIDTH / 2, top_edge)

    def stack(x, y):
        via1(top, x, y)
        via2(top, x, y)

    def vertical(x, bottom, top_edge):
        box(top, "met3", x - trunk / 2, bottom, x + trunk / 2, top_edge)

    def bus(y, left, right, width=0.5):
        box(top, "met2", left, y - width / 2, right, y + width / 2)

    def bar_centre(row, side):
        bar = row["bars"][side]
        return (bar[1] + bar[3]) / 2

    # place the trim unit diodes along the bottom, between two substrate taps
    dac_x = -3.955
    left_edge = dac_x - 0.6
    right_edge = dac_x + 35.6
    tap_strip(top, "ptap", left_edge, 0.06, right_edge)
    dac = mos_row(top, "nfet", dac_x, 0.69, 0.5, 4.0, 8, bars=("top",))
    dac_bar = dac["bars"]["top"]
    for index in range(9):
        if index % 2 == 0:
            tie_column(dac, index, 0.03, dac["column_metal"][1])
        else:
            tie_column(dac, index, dac["column_metal"][0], dac_bar[3])
    # A p+ tap keeps 0.235 um from a poly contact (licon.9 with psdm.5a), more than an n+ tap.
    tap_cut = snap(dac_bar[3] + 0.265)
    tap_strip(top, "ptap", left_edge, tap_cut, right_edge)
    box(top, "met1", left_edge, 0.03, left_edge + 0.3, tap_cut + 0.2)
    vss_rail = tap_cut + 0.2

    # stand the tail halves, bias diode and bias sinks on the upper tap, gates on one ibias line
    base = snap(tap_cut + CUT + DIFF_AROUND_CUT + 0.4)
    pair_centre = 3.395
    bias_x = pair_centre - 1.31
    tail_a = mos_row(top, "nfet", bias_x - 3.02, base, 5.2, 2.0, 1, bars=("top",))
    bias = mos_row(top, "nfet", bias_x, base, 1.0, 2.0, 1, bars=("top",))
    tail_b = mos_row(top, "nfet", bias_x + 3.02, base, 5.2, 2.0, 1, bars=("top",))
    sink_bp = mos_row(top, "nfet", bias_x - 6.04, base, 1.0, 2.0, 1, bars=("top",))
    sink_cp = mos_row(top, "nfet", bias_x + 6.04, base, 1.0, 2.0, 1, bars=("top",))
    for row in (tail_a, bias, tail_b, sink_bp, sink_cp):
        tie_column(row, 0, vss_rail - 0.2, row["column_metal"][1])
    box(top, "nsdm", sink_bp["diff"][0] - 0.125, base - 0.125, sink_cp["diff"][2] + 0.125, base + 5.325)
    ibias_bar = tail_a["bars"]["top"]
    box(top, "met1", sink_bp["bars"]["top"][0], ibias_bar[1], sink_cp["bars"]["top"][2], ibias_bar[3])
    for row in (bias, sink_bp, sink_cp):
        bar = row["bars"]["top"]
        middle = (bar[0] + bar[2]) / 2
        box(top, "met1", middle - 0.13, bar[1], middle + 0.13, ibias_bar[3])
    bar = bias["bars"]["top"]
    box(top, "met1", bar[0], bar[1], column(bias, 1) + 0.13, bar[3])
    tie_column(bias, 1, bias["column_metal"][0], bar[3])

    # draw the input pair as A B B A over B A A B, each group on its own diffusion
    islands = (0.0, 1.92, 5.17)
    fingers = (1, 2, 1)
    inp_y = snap(ibias_bar[3] + 0.38)
    lower_y = 9.2
    upper_y = lower_y + 5.9
    lower = [mos_row(top, "nfet_lvt", offset, lower_y, 5.0, 1.0, count, bars=("bottom",)) for offset, count in zip(islands, fingers)]
    upper = [mos_row(top, "nfet_lvt", offset, upper_y, 5.0, 1.0, count, bars=("top",)) for offset, count in zip(islands, fingers)]
    for y in (lower_y, upper_y):
        box(top, "lvtn", -0.2, y - 0.2, 6.99, y + 5.2)
        box(top, "nsdm", -0.125, y - 0.125, 6.915, y + 5.125)

    # tap the substrate between the pair's rows, tied down to the sink's source
    middle_cut = lower_y + 5.36
    tap_metal = tap_strip(top, "ptap", -3.7, middle_cut, 8.4)
    sink_source = column(sink_bp, 0)
    box(top, "met1", sink_source - 0.13, sink_bp["column_metal"][1] - 0.2, sink_source + 0.13, tap_metal[3])
    box(top, "met1", sink_source - 0.13, tap_metal[1], tap_metal[0] + 0.3, tap_metal[3])

    # Tie a dummy poly finger at each row end to the outer source. It stays off the diffusion,
    # so it forms no device and LVS needs no dummy in the schematic.
    def dummy(left, y, source_x, side):
        poly_bottom, poly_top = y - 0.41, y + 5.13
        if side == "top":
            poly_bottom, poly_top = y - 0.13, y + 5.41
        box(top, "poly", left, poly_bottom, left + 1.0, poly_top)
        cut = y - 0.36 if side == "bottom" else y + 5.19
        middle = left + 0.5
        box(top, "licon", middle - CUT / 2, cut, middle + CUT / 2, cut + CUT)
        box(top, "npc", middle - CUT / 2 - 0.1, cut - 0.1, middle + CUT / 2 + 0.1, cut + CUT + 0.1)
        box(top, "li", min(middle, source_x) - 0.165, cut, max(middle, source_x) + 0.165, cut + CUT)
        if side == "bottom":
            box(top, "li", source_x - 0.085, cut, source_x + 0.085, y + 0.5)
        else:
            box(top, "li", source_x - 0.085, y + 4.5, source_x + 0.085, cut + CUT)

    for y, side in ((lower_y, "bottom"), (upper_y, "top")):
        dummy(-1.61, y, 0.145, side)
        dummy(7.40, y, 6.645, side)

    # run the pair's buses across both rows
    lower_buses = {"tail_a": 0.55, "tail_b": 1.65, "fold_a": 2.75, "fold_b": 3.85}
    upper_buses = {"fold_a": 0.55, "fold_b": 1.65, "tail_a": 2.75, "tail_b": 3.85}
    lower_nets = ("tail_a", "fold_a", "tail_b", "fold_b", "tail_b", "fold_a", "tail_a")
    upper_nets = ("tail_b", "fold_b", "tail_a", "fold_a", "tail_a", "fold_b", "tail_b")
    rdeg_x = -4.8
    for rows, y, buses, nets in ((lower, lower_y, lower_buses, lower_nets), (upper, upper_y, upper_buses, upper_nets)):
        xs = [x for row in rows for x in row["columns"]]
        for x, net in zip(xs, nets):
            via1(top, x, y + buses[net])
        for net, offset in buses.items():
            left, right = 0.1, 6.7
            if net == "tail_b":
                right = 7.8
            if (rows is lower and net == "tail_a") or (rows is upper and net == "tail_b"):
                left = rdeg_x
            bus(y + offset, left, right)

    # put Rdeg beside the pair, its heads on the lower tail_a and upper tail_b buses
    res_high_po(top, rdeg_x, lower_y + 1.0, 0.35, 8.0)
    via1(top, rdeg_x + 0.175, lower_y + lower_buses["tail_a"])
    via1(top, rdeg_x + 0.175, upper_y + upper_buses["tail_b"])

    # join the A gates to inp and the B gates to inn
    inp_x, inn_x = 4.06, 2.73
    lower_bar = bar_centre(lower[0], "bottom")
    upper_bar = bar_centre(upper[0], "top")
    inn_y = snap(upper[0]["bars"]["top"][3] + 0.41)
    for row in (lower[0], lower[2]):
        middle = (row["bars"]["bottom"][0] + row["bars"]["bottom"][2]) / 2
        box(top, "met1", middle - 0.13, inp_y, middle + 0.13, row["bars"]["bottom"][3])
        via1(top, middle, inp_y)
    for row in (upper[0], upper[2]):
        middle = (row["bars"]["top"][0] + row["bars"]["top"][2]) / 2
        box(top, "met1", middle - 0.13, row["bars"]["top"][1], middle + 0.13, inn_y)
        via1(top, middle, inn_y)
    bus(inp_y, 0.65, 6.14, 0.3)
    bus(inn_y, 0.65, 6.14, 0.3)
    stack(inn_x, lower_bar)
    stack(inp_x, upper_bar)
    via2(top, inp_x, inp_y)
    via2(top, inn_x, inn_y)
    vertical(inp_x, inp_y - 0.2, upper_bar + 0.2)
    vertical(inn_x, lower_bar - 0.2, inn_y + 0.2)

    # lift the tails to the pair's buses
    tail_y = base + 2.6
    tail_a_x, tail_b_x = column(tail_a, 1), column(tail_b, 1)
    stack(tail_a_x, tail_y)
    stack(tail_b_x, tail_y)
    for x, net in ((tail_a_x, "tail_a"), (tail_b_x, "tail_b")):
        via2(top, x, lower_y + lower_buses[net])
        via2(top, x, upper_y + upper_buses[net])
        vertical(x, tail_y - 0.2, upper_y + upper_buses[net] + 0.2)

    # place the cascoded mirror load right of the pair, loads on the upper tap
    mirror_x = 11.2
    cascode_y = base + 5.0
    loads = [mos_row(top, "nfet", mirror_x + offset, base, 4.0, 2.0, 2, bars=("top",)) for offset in (0.0, 5.35)]
    cascodes = [mos_row(top, "nfet", mirror_x + offset, cascode_y, 4.0, 0.5, 2, bars=("top",)) for offset in (1.5, 6.85)]
    diode_cn = mos_row(top, "nfet", mirror_x + 9.2, cascode_y + 4.0 - 1.03, 1.03, 0.5, 1, bars=("top",))
    box(top, "nsdm", sink_cp["diff"][2], base - 0.125, mirror_x + 10.425, base + 4.125)
    box(top, "nsdm", mirror_x + 1.375, cascode_y - 0.125, diode_cn["diff"][2] + 0.125, cascode_y + 4.125)
    for row in loads:
        tie_column(row, 0, vss_rail - 0.2, row["column_metal"][1])
        tie_column(row, 2, vss_rail - 0.2, row["column_metal"][1])
    load_bar = loads[0]["bars"]["top"]
    box(top, "met1", load_bar[0], load_bar[1], loads[1]["bars"]["top"][2], load_bar[3])
    vcn_bar = cascodes[0]["bars"]["top"]
    box(top, "met1", vcn_bar[0], vcn_bar[1], column(diode_cn, 1) + 0.13, vcn_bar[3])
    tie_column(diode_cn, 1, diode_cn["column_metal"][0], vcn_bar[3])

    # join the load drains to the cascode sources
    low_band = cascode_y + 0.7
    for load, cascode in zip(loads, cascodes):
        x = column(load, 1)
        via1(top, x, base + 2.0)
        box(top, "met2", x - 0.13, base + 2.0, x + 0.13, low_band)
        via1(top, column(cascode, 0), low_band)
        via1(top, column(cascode, 2), low_band)
        bus(low_band, column(cascode, 0) - 0.16, column(cascode, 2) + 0.16, 0.4)

    # take mirror and out from the cascode drains
    mirror_trunk = mirror_x + 0.6
    out_trunk = 12.9
    mirror_band, out_band = cascode_y + 1.9, cascode_y + 3.1
    via1(top, column(cascodes[0], 1), mirror_band)
    bus(mirror_band, mirror_trunk - 0.2, column(cascodes[0], 1) + 0.16, 0.4)
    via2(top, mirror_trunk, mirror_band)
    via1(top, column(cascodes[1], 1), out_band)
    bus(out_band, out_trunk - 0.2, column(cascodes[1], 1) + 0.16, 0.4)
    via2(top, out_trunk, out_band)
    load_gate = (load_bar[1] + load_bar[3]) / 2
    gate_x = loads[0]["gates"][0] + 1.0
    via1(top, gate_x, load_gate)
    bus(load_gate, mirror_trunk - 0.2, gate_x + 0.16, 0.26)
    via2(top, mirror_trunk, load_gate)

    # put the PMOS cascodes and bias diodes on one row, gates at the bottom
    cascode_row = 21.7
    cas_a = mos_row(top, "pfet", -1.0, cascode_row, 10.0, 0.5, 8, bars=("bottom",))
    cas_b = mos_row(top, "pfet", 6.33, cascode_row, 10.0, 0.5, 8, bars=("bottom",))
    diode_cp = mos_row(top, "pfet", 13.66, cascode_row, 5.71, 0.5, 1, bars=("bottom",))
    bias_pair = mos_row(top, "pfet", 15.2, cascode_row, 5.71, 1.0, 2, bars=("bottom",))
    feed_dac = mos_row(top, "pfet", 18.6, cascode_row, 1.0, 2.0, 1, bars=("bottom",))
    box(top, "psdm", -1.125, cascode_row - 0.125, feed_dac["diff"][2] + 0.125, cascode_row + 10.125)
    vcp_bar = cas_a["bars"]["bottom"]
    box(top, "met1", vcp_bar[0], vcp_bar[1], column(diode_cp, 1) + 0.13, vcp_bar[3])
    tie_column(diode_cp, 1, vcp_bar[1], diode_cp["column_metal"][1])
    vbp_bar = bias_pair["bars"]["bottom"]
    box(top, "met1", column(bias_pair, 0) - 0.13, vbp_bar[1], feed_dac["bars"]["bottom"][2], vbp_bar[3])
    tie_column(bias_pair, 0, vbp_bar[1], bias_pair["column_metal"][1])

    # connect the cascodes to the mirror, out and folding buses
    fold_band = cascode_row + 7.2
    mirror_bus, out_bus = cascode_row + 1.2, cascode_row + 2.6
    for index, x in enumerate(cas_a["columns"]):
        via1(top, x, fold_band if index % 2 == 0 else mirror_bus)
    for index, x in enumerate(cas_b["columns"]):
        via1(top, x, fold_band if index % 2 == 0 else out_bus)
    bus(fold_band, cas_a["diff"][0], cas_a["diff"][2], 4.4)
    bus(fold_band, 6.25, cas_b["diff"][2], 4.4)
    bus(mirror_bus, cas_a["diff"][0], mirror_trunk + 0.2, 0.6)
    bus(out_bus, cas_b["diff"][0], cas_b["diff"][2], 0.6)
    via2(top, mirror_trunk, mirror_bus)
    via2(top, out_trunk, out_bus)

    # tap the well between the cascodes and the folding sources
    well_cut = cascode_row + 10.36
    well_metal = tap_strip(top, "ntap", -1.0, well_cut, feed_dac["diff"][2])
    tie_column(bias_pair, 1, bias_pair["column_metal"][0], well_metal[3])
    tie_column(feed_dac, 0, feed_dac["column_metal"][0], well_metal[3])

    # draw the folding sources with their drains in A B B A A B B A
    source_row = cascode_row + 10.9
    src = mos_row(top, "pfet", -1.0, source_row, 10.0, 1.0, 16, bars=("top",))
    fold_a_bus, fold_b_bus, vin_bus = source_row + 3.6, source_row + 1.4, source_row + 7.3
    for index, x in enumerate(src["columns"]):
        if index % 2 == 0:
            tie_column(src, index, well_metal[1], src["column_metal"][1])
            via1(top, x, vin_bus)
        else:
            via1(top, x, fold_a_bus if "abbaabba"[index // 2] == "a" else fold_b_bus)
    bus(fold_a_bus, src["diff"][0], src["diff"][2], 1.6)
    bus(fold_b_bus, src["diff"][0], src["diff"][2], 1.6)
    bus(vin_bus, src["diff"][0], src["diff"][2], 4.2)
    box(top, "nwell", -1.18, cascode_row - 0.18, feed_dac["diff"][2] + 0.18, source_row + 10.18)
    src_bar = src["bars"]["top"]
    vbp_x = column(sink_bp, 1)
    box(top, "met1", vbp_x - 0.2, src_bar[1], src_bar[0], src_bar[3])

    # route the bias lines
    vbp_y = (src_bar[1] + src_bar[3]) / 2
    sink_y = base + 0.5
    stack(vbp_x, sink_y)
    stack(vbp_x, vbp_y)
    vertical(vbp_x, sink_y - 0.2, vbp_y + 0.2)
    vbp_link = 16.7
    vbp_low = (vbp_bar[1] + vbp_bar[3]) / 2
    stack(vbp_link, vbp_low)
    stack(vbp_link, vbp_y)
    vertical(vbp_link, vbp_low - 0.2, vbp_y + 0.2)
    vcp_x = column(sink_cp, 1)
    vcp_y = (vcp_bar[1] + vcp_bar[3]) / 2
    stack(vcp_x, sink_y)
    stack(vcp_x, vcp_y)
    vertical(vcp_x, sink_y - 0.2, vcp_y + 0.2)
    vcn_x = column(bias_pair, 2)
    vcn_y = (vcn_bar[1] + vcn_bar[3]) / 2
    stack(vcn_x, mirror_bus)
    stack(vcn_x, vcn_y)
    vertical(vcn_x, vcn_y - 0.2, mirror_bus + 0.2)
    dac_trunk = column(feed_dac, 1)
    dac_top = (feed_dac["column_metal"][0] + feed_dac["column_metal"][1]) / 2
    dac_y = (dac_bar[1] + dac_bar[3]) / 2
    stack(dac_trunk, dac_top)
    stack(dac_trunk, dac_y)
    vertical(dac_trunk, dac_y - 0.2, dac_top + 0.2)

    # run the mirror and out trunks
    vertical(mirror_trunk, load_gate - 0.2, mirror_bus + 0.2)
    vertical(out_trunk, out_band - 0.2, out_bus + 0.2)

    # run the folding nodes from the pair through the cascodes to the sources
    fold_a_x, fold_b_x = 0.35, 6.44
    cf_strap = source_row + 7.0
    for x, points in ((fold_a_x, (lower_y + lower_buses["fold_a"], upper_y + upper_buses["fold_a"], fold_band, fold_a_bus)),
                      (fold_b_x, (lower_y + lower_buses["fold_b"], upper_y + upper_buses["fold_b"], fold_band, fold_b_bus))):
        for y in points:
            via2(top, x, y)
        vertical(x, points[0] - 0.2, max(points) + 0.2)
    vertical(fold_b_x, fold_b_bus, cf_strap + 0.2)
    via3(top, fold_b_x, cf_strap)

    # draw Rcp and Rcn as four straight segments each, joined on met1
    res_x = 23.0
    res_y = snap(tap_cut + CUT + DIFF_AROUND_CUT + 0.5 + RES_HEAD + 0.2)
    heads = [res_high_po(top, res_x + index, res_y, 0.35, 18.5) for index in range(8)]
    for index, side in ((0, 0), (1, 1), (2, 0), (4, 1), (5, 0), (6, 1)):
        a, b = heads[index][side], heads[index + 1][side]
        box(top, "met1", a.right, a.bottom, b.left, a.bottom + 0.5)

    # connect Rcp from vin to cp_top
    vin_head = heads[0][1]
    box(top, "met1", vin_head.left, vin_head.top - 0.5, vin_head.right, well_metal[3])
    box(top, "met1", well_metal[2] - 0.3, well_metal[1], vin_head.right, well_metal[3])
    cp_y = cascode_row + 3.5
    cp_head = heads[3][1]
    via1(top, column(diode_cp, 0), cp_y)
    via1(top, cp_head.center().x, cp_y)
    bus(cp_y, column(diode_cp, 0) - 0.16, cp_head.center().x + 0.16, 0.26)

    # connect Rcn from cn_bottom to vss
    cn_y = (diode_cn["column_metal"][0] + diode_cn["column_metal"][1]) / 2
    cn_head = heads[4][0]
    cn_x = cn_head.center().x
    via1(top, column(diode_cn, 0), cn_y)
    via1(top, cn_x, cn_head.center().y)
    bus(cn_y, column(diode_cn, 0) - 0.16, cn_x + 0.13, 0.26)
    box(top, "met2", cn_x - 0.13, cn_head.center().y, cn_x + 0.13, cn_y)
    vss_head = heads[7][0]
    box(top, "met1", vss_head.left, vss_rail - 0.2, vss_head.right, vss_head.top)

    # place Cf above the resistors and strap fold_b to its met4 top plate
    plate = cap_mim_m3_1(top, res_x, source_row - 6.0, 16.0, 16.0)
    box(top, "met4", fold_b_x - 0.165, cf_strap - 0.3, plate.left + 0.5, cf_strap + 0.3)

    # label the ports, and the inner nets with plain labels
    port(top, "met2", "vin", src["diff"][0], vin_bus - 1.0, src["diff"][0] + 2.0, vin_bus + 1.0)
    port(top, "met1", "vss", left_edge, tap_cut - 0.03, left_edge + 1.0, tap_cut + 0.2)
    port(top, "met3", "inp", inp_x - 0.2, inp_y + 1.0, inp_x + 0.2, inp_y + 1.4)
    port(top, "met3", "inn", inn_x - 0.2, inn_y - 1.4, inn_x + 0.2, inn_y - 1.0)
    port(top, "met3", "out", out_trunk - 0.2, out_bus - 1.4, out_trunk + 0.2, out_bus - 1.0)
    port(top, "met1", "ibias", ibias_bar[0], ibias_bar[1], ibias_bar[2], ibias_bar[3])
    port(top, "met3", "fold_a", fold_a_x - 0.2, fold_band - 1.0, fold_a_x + 0.2, fold_band - 0.6)
    port(top, "met3", "fold_b", fold_b_x - 0.2, fold_band - 1.0, fold_b_x + 0.2, fold_band - 0.6)
    port(top, "met3", "dac_bias", dac_trunk - 0.2, dac_top - 2.0, dac_trunk + 0.2, dac_top - 1.6)
    port(top, "met3", "vout", plate.left, plate.bottom, plate.left + 1.0, plate.bottom + 1.0)
    label(top, "met3", "tail_a", tail_a_x, tail_y + 1.0)
    label(top, "met3", "tail_b", tail_b_x, tail_y + 1.0)
    label(top, "met3", "vbp", vbp_x, sink_y + 1.0)
    label(top, "met3", "vcp", vcp_x, sink_y + 1.0)
    label(top, "met3", "vcn", vcn_x, vcn_y + 1.0)
    label(top, "met3", "mirror", mirror_trunk, load_gate + 1.0)
    return top


CELLS = {
    "pass_device": draw_pass_device,
    "rzcz": draw_rzcz,
    "trim_dac": draw_trim_dac,
    "ea": draw_ea,
}


def main():
    names = sys.argv[1:] or list(CELLS)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name not in CELLS:
            sys.exit("unknown cell: " + name)
        layout = db.Layout()
        layout.dbu = DBU
        top = CELLS[name](layout)
        path = os.path.join(folder, name + ".gds")
        layout.write(path)
        bounds = top.dbbox()
        print(f"{name}: {bounds.width():.2f} x {bounds.height():.2f} um -> {path}")


if __name__ == "__main__":
    main()
