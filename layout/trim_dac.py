# talon-rail trim DAC

import sys

from devices import (
    CUT, DIFF_AROUND_CUT, GATE_TO_CUT, IMPLANT_AROUND_DIFF, NWELL_AROUND_DIFF, box, gate_bar,
    inverter, label, mos_row, port, snap, tap_column, tap_strip, via, via2, via_stack,
)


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


def draw(layout):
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
