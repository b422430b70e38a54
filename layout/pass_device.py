# talon-rail pass device

from devices import (
    CUT, NWELL_AROUND_DIFF, VIA, VIA_PITCH, box, cut_centres, label, mos_row, port, snap,
    tap_strip, via, via_column,
)


def draw(layout):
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
