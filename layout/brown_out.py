# talon-rail brown-out detector

from functools import partial

import devices
from devices import (
    CUT, DIFF_AROUND_CUT, IMPLANT_AROUND_DIFF, NWELL_AROUND_DIFF, RES_HEAD, box, cap_mim_m3_1, gate_bar,
    inverter, mos_row, port, rect, res_high_po, snap, tap_column, tap_strip, via1, via2, via3, via_stack12,
)


UNIT_W = 0.35
SEGMENT_L = 100.0
SEGMENT_PITCH = 1.0

# String order from vin: the seven units above the tap in the middle of the array, then the
# twelve below it, from the tap outwards on the left and from the inner end outwards on the
# right, so both groups are centred on unit 9. The last one is the unit that xhyst shorts.
UNITS_ABOVE = [12, 11, 10, 9, 8, 7, 6]
UNITS_BELOW = [5, 4, 3, 2, 1, 0, 13, 14, 15, 16, 17, 18]

# width of the device column right of the array, the port buffer at its right end
COLUMN_WIDTH = 29.2


def bar_via(cell, bar, x, away):
    """Drop a via1 onto a gate bar at x, shifted away from the diffusion, so its met1 pad comes no nearer the diffusion than the bar does."""
    middle = (bar[1] + bar[3]) / 2 + 0.045 * away
    box(cell, "met1", x - 0.13, middle - 0.16, x + 0.13, middle + 0.16)
    box(cell, "via", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)
    box(cell, "met2", x - 0.16, middle - 0.13, x + 0.16, middle + 0.13)
    return middle


def draw(layout):
    top = layout.create_cell("brown_out")
    units = len(UNITS_ABOVE) + len(UNITS_BELOW)
    length = SEGMENT_L + 2 * RES_HEAD

    # draw every unit as two segments joined at the top, with a dummy between units and
    # at both ends; a unit's two bottom heads carry its ends
    columns = 3 * units + 1
    heads = [res_high_po(top, column * SEGMENT_PITCH, RES_HEAD, UNIT_W, SEGMENT_L) for column in range(columns)]
    for unit in range(units):
        left, right = heads[3 * unit + 1][1], heads[3 * unit + 2][1]
        box(top, "met1", left.left, left.bottom, right.right, left.top)
    array_right = (columns - 1) * SEGMENT_PITCH + UNIT_W
    x0 = snap(array_right + 2.15)
    right_edge = x0 + COLUMN_WIDTH

    def end(unit, side):
        return heads[3 * unit + 1 + side][0]

    def x(offset):
        return snap(x0 + offset)

    metal = partial(rect, top)
    vertical = partial(devices.vertical, top)
    horizontal = partial(devices.horizontal, top)
    stack = partial(via_stack12, top)

    # tap the substrate below the array and the devices, and above the array
    tap_low = -1.5 - DIFF_AROUND_CUT - CUT
    tap_high = length + 1.5 + DIFF_AROUND_CUT
    # Keep the joining tap 0.48 um clear of the resistor poly (poly.9).
    low_strip = tap_strip(top, "ptap", -1.2, tap_low, right_edge)
    high_strip = tap_strip(top, "ptap", -1.2, tap_high, array_right + 0.6)
    tap_column(top, -1.2, tap_low - DIFF_AROUND_CUT, tap_high + CUT + DIFF_AROUND_CUT)
    for strip in (low_strip, high_strip):
        box(top, "met1", -1.17, strip[1], strip[0], strip[3])

    # tie every dummy to both strips
    for column in range(0, columns, 3):
        low_head, high_head = heads[column]
        box(top, "met1", low_head.left, low_strip[1], low_head.right, low_head.top)
        box(top, "met1", high_head.left, high_head.bottom, high_head.right, high_strip[3])

    # hop between neighbouring units of the string on met2, over the dummy between them
    hop_y = 1.04
    chain = UNITS_ABOVE + UNITS_BELOW
    nodes = {}
    for index in range(len(chain) - 1):
        unit, following = chain[index], chain[index + 1]
        if abs(unit - following) != 1:
            continue
        step = 1 if following > unit else 0
        start, stop = sorted([end(unit, step).center().x, end(following, 1 - step).center().x])
        via1(top, start, hop_y)
        via1(top, stop, hop_y)
        horizontal("met2", hop_y, start - 0.16, stop + 0.16, 0.26)
        nodes[(unit, following)] = (start, stop)

    # jump from the outer left unit to the inner right unit on met3
    jump_y = 0.35
    start, stop = end(0, 0).center().x, end(13, 0).center().x
    for at in (start, stop):
        stack(at, jump_y)
    horizontal("met3", jump_y, start - 0.165, stop + 0.165)

    # tie the last unit's far end to the lower strip
    last = end(18, 1)
    box(top, "met1", last.left, low_strip[1], last.right, last.top)

    # take vin and tap off the string on met3 and turn them up beside the array
    vin_x, tap_x = snap(array_right + 0.55), x(-1.0)
    vin_start = end(12, 1).center().x
    stack(vin_start, 1.73)
    horizontal("met3", 1.73, vin_start - 0.165, vin_x + 0.15)
    tap_start = sum(nodes[(6, 5)]) / 2
    via2(top, tap_start, hop_y)
    horizontal("met3", hop_y, tap_start - 0.165, tap_x + 0.15)

    # draw the sink along the lower strip, gate below, and the short devices above it
    sink = mos_row(top, "nfet", x(0.0), -0.9, 0.5, 20.0, 1, bars=("bottom",))
    short_y = 0.2
    hyst = mos_row(top, "nfet", x(0.0), short_y, 1.0, 0.15, 1, bars=("top",))
    pull_bias = mos_row(top, "nfet", x(1.4), short_y, 1.0, 2.0, 1, bars=("top",))
    pull_ref = mos_row(top, "nfet", x(4.6), short_y, 1.0, 0.15, 1, bars=("top",))
    pull_good = mos_row(top, "nfet", x(5.95), short_y, 1.0, 0.15, 1, bars=("top",))
    tail = mos_row(top, "nfet", x(7.4), short_y, 0.5, 10.0, 1, bars=("top",))
    box(top, "nsdm", x(-IMPLANT_AROUND_DIFF), -0.9 - IMPLANT_AROUND_DIFF, sink["diff"][2] + IMPLANT_AROUND_DIFF, short_y + 1.0 + IMPLANT_AROUND_DIFF)

    # tie the sources to the lower strip, across the sink's gate
    for at in (sink["columns"][0], hyst["columns"][0], pull_bias["columns"][0], tail["columns"][1]):
        vertical("met1", at, low_strip[1], short_y + 0.5, 0.26)

    # chain the pull-down stack on met1
    for lower, upper in ((pull_bias, pull_ref), (pull_ref, pull_good)):
        metal("met1", lower["columns"][1] - 0.13, short_y + 0.35, upper["columns"][0] + 0.13, short_y + 0.65)

    # bring low11 from the last hop to xhyst's drain
    low11 = nodes[(17, 18)][1]
    drain = hyst["columns"][1]
    via1(top, drain, hop_y)
    horizontal("met2", hop_y, low11, drain + 0.16, 0.26)

    # run the buses between the short devices and the pair on met3
    buses = {"ibias": 2.2, "vref": 3.0, "good": 3.8, "tail": 4.6, "bo": 5.4}
    taps = {name: [] for name in buses}

    def drop(name, at, y):
        """Run met2 from (at, y) to the bus and via2 onto it."""
        bus = buses[name]
        vertical("met2", at, y, bus)
        via2(top, at, bus)
        taps[name].append(at)

    # gates of the short devices and the sink
    gate_bars = {"hyst": hyst["bars"]["top"], "pull_bias": pull_bias["bars"]["top"], "pull_ref": pull_ref["bars"]["top"], "pull_good": pull_good["bars"]["top"], "tail": tail["bars"]["top"]}
    hyst_bar = gate_bars["hyst"]
    metal("met1", x(-0.45), hyst_bar[1], hyst_bar[2], hyst_bar[3])
    drop("bo", x(-0.25), bar_via(top, hyst_bar, x(-0.25), 1))
    bar = gate_bars["pull_bias"]
    drop("ibias", (bar[0] + bar[2]) / 2, bar_via(top, bar, (bar[0] + bar[2]) / 2, 1))
    bar = gate_bars["pull_ref"]
    vref_x = (bar[0] + bar[2]) / 2
    drop("vref", vref_x, bar_via(top, bar, vref_x, 1))
    bar = gate_bars["pull_good"]
    metal("met1", x(5.6), bar[1], bar[2], bar[3])
    drop("good", x(5.75), bar_via(top, bar, x(5.75), 1))
    bar = gate_bars["tail"]
    drop("ibias", (bar[0] + bar[2]) / 2, bar_via(top, bar, (bar[0] + bar[2]) / 2, 1))
    bar = sink["bars"]["bottom"]
    ibias_x = (bar[0] + bar[2]) / 2
    ibias_y = bar_via(top, bar, ibias_x, -1)
    drop("ibias", ibias_x, ibias_y)

    # drains of the short devices and the sink
    via1(top, pull_good["columns"][1], short_y + 0.5)
    drop("bo", pull_good["columns"][1], short_y + 0.5)
    via1(top, tail["columns"][0], short_y + 0.25)
    drop("tail", tail["columns"][0], short_y + 0.25)
    via1(top, sink["columns"][1], -0.65)
    drop("good", sink["columns"][1], -0.65)

    # draw the input pair side by side, the tail between them, gates above
    pair_y = 6.2
    in_ref = mos_row(top, "nfet", x(1.5), pair_y, 2.0, 8.0, 1, bars=("top",))
    in_tap = mos_row(top, "nfet", x(10.72), pair_y, 2.0, 8.0, 1, bars=("top",))
    box(top, "nsdm", in_ref["diff"][0] - IMPLANT_AROUND_DIFF, pair_y - IMPLANT_AROUND_DIFF, in_tap["diff"][2] + IMPLANT_AROUND_DIFF, pair_y + 2.0 + IMPLANT_AROUND_DIFF)
    tail_x = (in_ref["columns"][1] + in_tap["columns"][0]) / 2
    metal("met1", in_ref["columns"][1] - 0.13, pair_y + 0.8, in_tap["columns"][0] + 0.13, pair_y + 1.2)
    via1(top, tail_x, pair_y + 1.0)
    drop("tail", tail_x, pair_y + 1.0)

    # join vref's gate to the pull-down's line, and tap's gate to the tap line
    bar = in_ref["bars"]["top"]
    metal("met1", vref_x - 0.2, bar[1], bar[2], bar[3])
    drop("vref", vref_x, bar_via(top, bar, vref_x, 1))
    bar = in_tap["bars"]["top"]
    tap_gate = (bar[0] + bar[2]) / 2
    tap_y = bar_via(top, bar, tap_gate, 1)
    via2(top, tap_gate, tap_y)
    horizontal("met3", tap_y, tap_x - 0.15, tap_gate + 0.165)
    vertical("met3", tap_x, hop_y - 0.15, tap_y + 0.15)

    # lift node_a and node_o from the outer drains
    node_a_x, node_o_x = in_ref["columns"][0], in_tap["columns"][1]
    for at in (node_a_x, node_o_x):
        via1(top, at, pair_y + 1.7)

    # draw the mirror loads as one row of eight fingers, drains A O O A, gates below
    load_y = 10.0
    loads = mos_row(top, "pfet", x(3.0), load_y, 5.0, 1.0, 8, bars=("bottom",))
    gain = mos_row(top, "pfet", x(15.0), load_y, 5.0, 0.5, 1, bars=("bottom",))
    pull_up = mos_row(top, "pfet", x(19.8), load_y, 1.0, 0.15, 1, bars=("bottom",))
    box(top, "psdm", loads["diff"][0] - IMPLANT_AROUND_DIFF, load_y - IMPLANT_AROUND_DIFF, pull_up["diff"][2] + IMPLANT_AROUND_DIFF, load_y + 5.0 + IMPLANT_AROUND_DIFF)
    node_a_y, node_o_y = load_y + 1.5, load_y + 3.5
    for index in (1, 7):
        via1(top, loads["columns"][index], node_a_y)
    for index in (3, 5):
        via1(top, loads["columns"][index], node_o_y)
    horizontal("met2", node_a_y, node_a_x - 0.15, loads["columns"][7] + 0.16)
    horizontal("met2", node_o_y, loads["columns"][3] - 0.16, node_o_x + 0.15)
    vertical("met2", node_a_x, pair_y + 1.7, node_a_y)
    vertical("met2", node_o_x, pair_y + 1.7, node_o_y)

    # tie the load gates to node_a and the gain gate to node_o
    bar = loads["bars"]["bottom"]
    metal("met1", node_a_x - 0.2, bar[1], bar[2], bar[3])
    bar_via(top, bar, node_a_x, -1)
    bar = gain["bars"]["bottom"]
    metal("met1", bar[0], bar[1], node_o_x + 0.2, bar[3])
    bar_via(top, bar, node_o_x, -1)

    # take good from the gain drain down to its bus and over to the pull-up gate
    good_y = load_y + 0.3
    good_x = gain["columns"][1]
    stack(good_x, good_y)
    drop("good", good_x, good_y)
    bar = pull_up["bars"]["bottom"]
    pull_gate = (bar[0] + bar[2]) / 2
    horizontal("met3", good_y, good_x - 0.165, pull_gate + 0.165)
    via2(top, pull_gate, good_y)
    vertical("met2", pull_gate, bar_via(top, bar, pull_gate, -1), good_y)

    # tap the well above the loads, every source tied up to it
    well_cut = snap(load_y + 5.0 + 0.4 + DIFF_AROUND_CUT)
    well = tap_strip(top, "ntap", x(-0.4), well_cut, x(20.2))
    sources = [loads["columns"][index] for index in range(0, 9, 2)] + [gain["columns"][0], pull_up["columns"][0]]
    for at in sources:
        vertical("met1", at, load_y + 0.5, well[3], 0.26)

    # draw the long pull-ups on vref and ibias above the well tap, drains at the right end
    weak_ref_y = 16.4
    weak_bias_y = 17.4
    weak_ref = mos_row(top, "pfet", x(-0.05), weak_ref_y, 0.42, 20.0, 1, bars=("bottom",))
    weak_bias = mos_row(top, "pfet", x(-0.05), weak_bias_y, 0.42, 20.0, 1, bars=("top",))
    box(top, "psdm", x(-0.05) - IMPLANT_AROUND_DIFF, weak_ref_y - IMPLANT_AROUND_DIFF, weak_ref["diff"][2] + IMPLANT_AROUND_DIFF, weak_bias_y + 0.42 + IMPLANT_AROUND_DIFF)
    box(top, "nwell", x(-0.4) - NWELL_AROUND_DIFF, load_y - NWELL_AROUND_DIFF, pull_up["diff"][2] + NWELL_AROUND_DIFF, weak_bias_y + 0.42 + NWELL_AROUND_DIFF)
    weak_source = weak_ref["columns"][0]
    vertical("met1", weak_source, well[1], weak_bias_y + 0.21, 0.26)

    # run vref and ibias down the right side from the long gates
    for row, side, name, at in ((weak_ref, "bottom", "vref", x(21.3)), (weak_bias, "top", "ibias", x(21.9))):
        bar = row["bars"][side]
        metal("met1", bar[0], bar[1], at + 0.2, bar[3])
        drop(name, at, bar_via(top, bar, at, 1 if side == "top" else -1))

    # join bo on met2 from the pull-up drain through both long drains, then over to its met3 line
    bo_x = pull_up["columns"][1]
    bo_line = x(22.7)
    bo_turn = weak_bias["bars"]["top"][3] + 0.4
    for y in (load_y + 0.75, weak_ref_y + 0.21, weak_bias_y + 0.21):
        via1(top, bo_x, y)
    vertical("met2", bo_x, load_y + 0.75, bo_turn)
    via2(top, bo_x, bo_turn)
    horizontal("met3", bo_turn, bo_x - 0.165, bo_line + 0.15)

    # lay each bus over the span of its taps
    for name, at in buses.items():
        xs = taps[name] + {"bo": [bo_line], "vref": [x(23.5)], "ibias": [x(24.2)]}.get(name, [])
        horizontal("met3", at, min(xs) - 0.165, max(xs) + 0.165, 0.4)

    # place the coupling capacitor high in the device column
    cap_x, cap_y = x(2.0), length - 16.7
    plate = cap_mim_m3_1(top, cap_x, cap_y, 16.0, 16.0)
    pin_top = high_strip[3] + 2.3
    vertical("met3", bo_line, buses["bo"] - 0.2, pin_top - 1.9)
    horizontal("met3", cap_y + 8.0, cap_x + 16.0, bo_line, 2.0)

    # carry vin up beside the array to the well tap and the top plate
    vertical("met3", vin_x, 1.58, pin_top - 1.9)
    stack(x(0.8), (well[1] + well[3]) / 2)
    horizontal("met3", (well[1] + well[3]) / 2, vin_x, x(0.8) + 0.165)
    via3(top, vin_x, cap_y + 8.0)
    horizontal("met4", cap_y + 8.0, vin_x - 0.165, plate.left + 1.0, 2.0)

    # carry ibias and vref up the right side from their buses, to pins beside bo's
    risers = {"vref": (x(23.5), pin_top - 3.4, bo_line - 7.2), "ibias": (x(24.2), pin_top - 2.8, bo_line - 3.6)}
    for name, (line, turn, pin_x) in risers.items():
        vertical("met3", line, buses[name] - 0.2, turn + 0.185)
        via2(top, line, turn)
        horizontal("met2", turn, pin_x - 0.4, line + 0.185)
        vertical("met2", pin_x, turn - 0.15, pin_top, 0.8)
        port(top, "met2", name, pin_x - 0.4, pin_top - 0.8, pin_x + 0.4, pin_top)

    # place the port buffer right of the risers, under the top plate's level
    tap_cut = snap(cap_y + 2.0)
    nmos_y = snap(tap_cut + CUT + DIFF_AROUND_CUT + 0.4)
    pmos_y = nmos_y + 1.6
    ntap_cut = snap(pmos_y + 2.0 + 0.4 + DIFF_AROUND_CUT)
    first_x, second_x = x(25.6), x(27.56)
    first_in, first_out = inverter(top, first_x, nmos_y, pmos_y)

    # draw the second inverter as two fingers, gates joined between the rows
    second_n = mos_row(top, "nfet", second_x, nmos_y, 1.0, 0.15, 2, bars=())
    second_p = mos_row(top, "pfet", second_x, pmos_y, 2.0, 0.15, 2, bars=())
    contact_x = second_x - 0.32
    cut = snap(nmos_y + 1.0 + 0.13)
    for gate in second_n["gates"]:
        box(top, "poly", gate, nmos_y + 1.0, gate + 0.15, pmos_y)
    box(top, "poly", contact_x, cut - 0.05, second_n["gates"][-1] + 0.15, cut + CUT + 0.05)
    second_in = gate_bar(top, [contact_x], cut)
    second_out = second_n["columns"][1]
    metal("met1", second_out - 0.13, second_n["column_metal"][0], second_out + 0.13, second_p["column_metal"][1])
    metal("met1", first_out - 0.13, second_in[1], second_in[2], second_in[3])

    # tap the substrate below and the well above, and tie the sources to them
    buffer_left, buffer_right = x(24.8), x(29.0)
    buffer_vss = tap_strip(top, "ptap", buffer_left, tap_cut, buffer_right)
    buffer_vin = tap_strip(top, "ntap", buffer_left, ntap_cut, buffer_right)
    box(top, "nwell", buffer_left - NWELL_AROUND_DIFF, pmos_y - NWELL_AROUND_DIFF, buffer_right + NWELL_AROUND_DIFF, ntap_cut + CUT + DIFF_AROUND_CUT + NWELL_AROUND_DIFF)
    for at in [first_x + DIFF_AROUND_CUT + CUT / 2] + second_n["columns"][::2]:
        vertical("met1", at, buffer_vss[1], nmos_y + 0.3, 0.26)
    vertical("met1", first_x + DIFF_AROUND_CUT + CUT / 2, pmos_y + 0.7, buffer_vin[3], 0.26)
    for at in second_p["columns"][::2]:
        vertical("met1", at, pmos_y + 1.7, buffer_vin[3], 0.26)

    # run vss up the right edge from the lower strip
    vertical("met1", x(24.95), low_strip[1], buffer_vss[3], 0.26)

    # feed vin from the top plate, down to the well tap
    supply_x = x(26.9)
    supply_y = ntap_cut + CUT / 2
    stack(supply_x, supply_y)
    vertical("met3", supply_x, supply_y, cap_y + 8.0)
    via3(top, supply_x, cap_y + 8.0)
    horizontal("met4", cap_y + 8.0, plate.right - 1.0, supply_x + 0.165, 2.0)

    # take bo from its line to the first gate
    bo_y = (first_in[1] + first_in[3]) / 2
    first_gate = (first_in[0] + first_in[2]) / 2
    via1(top, first_gate, bo_y)
    via2(top, bo_line, bo_y)
    horizontal("met2", bo_y, bo_line, first_gate, 0.26)

    # carry bo_out straight up to its pin beside bo's
    out_y = (second_in[1] + second_in[3]) / 2
    via1(top, second_out, out_y)
    vertical("met2", second_out, out_y, pin_top - 2.25)
    vertical("met2", second_out, pin_top - 2.25, pin_top, 0.8)
    port(top, "met2", "bo_out", second_out - 0.4, pin_top - 0.8, second_out + 0.4, pin_top)

    # label vss on the bottom edge, and vin and bo on the top
    pin_bottom = low_strip[1] - 1.5
    via1(top, x(18.4), (low_strip[1] + low_strip[3]) / 2)
    vertical("met2", x(18.4), pin_bottom, low_strip[3], 0.8)
    port(top, "met2", "vss", x(18.4) - 0.4, pin_bottom, x(18.4) + 0.4, pin_bottom + 0.8)
    for name, at in (("vin", vin_x), ("bo", bo_line)):
        via2(top, at, pin_top - 2.1)
        vertical("met2", at, pin_top - 2.25, pin_top, 0.8)
        port(top, "met2", name, at - 0.4, pin_top - 0.8, at + 0.4, pin_top)
    return top
