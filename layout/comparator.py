# talon-rail StrongARM comparator

import sys

import klayout.db as db

from devices import box, gate_bar, mos_row, port, snap, tap_strip, via1, via2, via3

# Every x below is measured from the mirror axis, which runs through the pair's tail column.
AXIS = 14.08

# rows and rails
PTAP_CUT = 10.0
NMOS_Y = 8.4
PMOS_TOP = 2.63
NTAP_CUT = 0.0
RAIL_END = 13.9

# channel tracks on met3, from the PMOS row up
TRACK_Y = {
    "clk_p": 3.45,
    "select": 4.15,
    "decide_low": 4.85,
    "decide_high": 5.55,
    "tail": 6.25,
    "hold_low": 6.95,
    "hold_high": 7.65,
}
LEFT_TRACK = {
    "clk_p": "clk_p",
    "tail": "tail",
    "select_p": "select",
    "decide_p": "decide_low",
    "decide_n": "decide_high",
    "hold_n": "hold_low",
    "hold_p": "hold_high",
}

# Left half of the core, mirrored onto the right with p and n swapped: name, x of the
# diffusion's left edge, width, nets of the left and right column, gate net and x of the
# gate contact. A net of None is on its rail.
NMOS_LEFT = [
    ("latch_np", -2.5, 1.0, "decide_p", "node_p", "decide_n", -2.9),
    ("tail_l", -4.07, 1.0, None, "tail", "clk_p", -4.47),
    ("buf_pn", -5.64, 0.5, None, "select_p", "decide_p", -6.04),
    ("set_na", -7.21, 0.5, None, "hold_n", "select_p", -7.61),
    ("set_nb", -8.78, 0.5, None, "hold_n", "hold_p", -9.18),
]
PMOS_LEFT = [
    ("reset_np", -2.5, 0.5, None, "node_p", "clk_p", -1.36),
    ("latch_pp", -4.07, 1.0, "decide_p", None, "decide_n", -2.9),
    ("buf_pp", -5.64, 1.0, None, "select_p", "decide_p", -6.04),
    ("set_pa", -7.21, 2.0, "set_mid", None, "select_p", -7.61),
    ("set_pb", -8.78, 2.0, "hold_n", "set_mid", "hold_p", -9.18),
]
# reset_dp and reset_dn share one gate bar across the axis
RESET_X = -1.305
PAIR_X = -0.825
TWIST = 0.65
PIN = 0.8
PIN_BOTTOM = 10.6
BOTTOM = -0.6


def mirror_name(net):
    swap = {"_p": "_n", "_n": "_p", "np": "nn", "nn": "np"}
    if net in (None, "clk_p", "clk_n"):
        return net
    return net[:-2] + swap[net[-2:]] if net[-2:] in swap else net


def draw(layout):
    top = layout.create_cell("comparator")
    half = layout.create_cell("comparator_half")
    nets = []

    def metal2(cell, net, left, bottom, right, top_edge, drawn=True):
        if drawn:
            box(cell, "met2", left, bottom, right, top_edge)
        nets.append((net, left, bottom, right, top_edge))
        if cell is half and net is not None:
            nets.append((mirror_name(net), -right, bottom, -left, top_edge))

    def vertical(cell, net, x, low, high):
        half_width = 0.13 if high - low > 0.6 else 0.185
        metal2(cell, net, x - half_width, low, x + half_width, high)

    def rail_vss(cell, x, metal):
        box(cell, "met1", x - 0.13, metal[1], x + 0.13, PTAP_CUT + 0.1)

    def rail_vin(cell, x, metal):
        box(cell, "met1", x - 0.13, NTAP_CUT + 0.1, x + 0.13, metal[0])

    # draw one device row entry, returning its terminals as (x, y, net)
    def place(cell, kind, x, width, left_net, right_net, gate_net, contact, fingers=1):
        if kind == "nfet":
            row = mos_row(cell, "nfet", x, NMOS_Y, width, 0.15, fingers, bars=("bottom",))
            bar = row["bars"]["bottom"]
            terminal_y = NMOS_Y + min(width / 2, 0.4)
            to_rail = rail_vss
        else:
            row = mos_row(cell, "pfet", x, PMOS_TOP - width, width, 0.15, fingers, bars=("top",))
            bar = row["bars"]["top"]
            terminal_y = PMOS_TOP - min(width / 2, 0.4)
            to_rail = rail_vin
        box(cell, "met1", min(contact - 0.13, bar[0]), bar[1], max(contact + 0.13, bar[2]), bar[3])
        terminals = [(contact, (bar[1] + bar[3]) / 2, gate_net)]
        columns = row["columns"]
        column_nets = [left_net, right_net] + [left_net] * (len(columns) - 2)
        for column, net in zip(columns, column_nets):
            if net is None:
                to_rail(cell, column, row["column_metal"])
            else:
                terminals.append((column, terminal_y, net))
        return terminals

    # join each net's terminals at one x, and drop each to its track
    def wire(cell, terminals, track_of):
        by_x = {}
        for x, y, net in terminals:
            if net == "set_mid":
                continue
            via1(cell, x, y)
            metal2(cell, net, x - 0.16, y - 0.13, x + 0.16, y + 0.13, drawn=False)
            by_x.setdefault((round(x, 3), net), []).append(y)
        spans = {}
        landed = {}
        for (x, net), heights in sorted(by_x.items()):
            track = track_of.get(net)
            if track is not None:
                y = TRACK_Y[track]
                heights = heights + [y]
                via2(cell, x, y)
                metal2(cell, net, x - 0.185, y - 0.14, x + 0.185, y + 0.14, drawn=False)
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))

                # join a via of the same net that lands within 0.75 um, so no notch is left
                for other in landed.get(net, []):
                    if abs(other - x) < 0.75:
                        metal2(cell, net, min(x, other) - 0.185, y - 0.14, max(x, other) + 0.185, y + 0.14)
                landed.setdefault(net, []).append(x)
            if len(heights) > 1:
                vertical(cell, net, x, min(heights), max(heights))
        return spans

    # substrate and well taps
    vss_rail = tap_strip(top, "ptap", AXIS - RAIL_END, PTAP_CUT, AXIS + RAIL_END)
    vin_rail = tap_strip(top, "ntap", AXIS - RAIL_END, NTAP_CUT, AXIS + RAIL_END)
    box(top, "nwell", AXIS - RAIL_END - 0.18, NTAP_CUT - 0.24, AXIS + RAIL_END + 0.18, PMOS_TOP + 0.18)

    # left half of the core
    terminals = []
    for name, x, width, left_net, right_net, gate_net, contact in NMOS_LEFT:
        terminals += place(half, "nfet", x, width, left_net, right_net, gate_net, contact)
    for name, x, width, left_net, right_net, gate_net, contact in PMOS_LEFT:
        terminals += place(half, "pfet", x, width, left_net, right_net, gate_net, contact)

    # reset_dp, its gate on the shared bar
    reset = mos_row(half, "pfet", RESET_X, PMOS_TOP - 0.5, 0.5, 0.15, 1, bars=())
    rail_vin(half, reset["columns"][0], reset["column_metal"])
    terminals.append((reset["columns"][1], PMOS_TOP - 0.25, "decide_p"))
    reset_cut = snap(PMOS_TOP + 0.235)
    box(half, "poly", reset["gates"][0], PMOS_TOP, reset["gates"][0] + 0.15, reset_cut)

    # join node_p from the pair to the latch source on met1
    latch_source = NMOS_LEFT[0][1] + 0.625
    box(half, "met1", latch_source - 0.13, NMOS_Y + 0.135, PAIR_X + 0.145, NMOS_Y + 0.365)

    # join set_mid between the series PMOS on met1
    middle = PMOS_TOP - 1.0
    box(half, "met1", -8.78 + 0.625 - 0.13, middle - 0.115, -7.21 + 0.145 + 0.13, middle + 0.115)

    # Put a dummy poly finger beside the pair, off the diffusion so that it forms no
    # device, tied to vss through a contact above the row.
    dummy = PAIR_X - 0.65
    dummy_cut = snap(NMOS_Y + 1.12)
    box(half, "poly", dummy, NMOS_Y - 0.13, dummy + 0.35, dummy_cut)
    contact = gate_bar(half, [dummy + 0.175], dummy_cut)
    box(half, "met1", dummy + 0.045, contact[1], dummy + 0.305, PTAP_CUT + 0.1)

    # take inp up to its pin
    pair_cut = snap(NMOS_Y + 0.5 + 0.19)
    gate_y = pair_cut + 0.085
    inp_x = snap(PAIR_X + 0.145 - 0.545)
    via1(half, inp_x, gate_y)
    metal2(half, "inp", inp_x - 0.15, gate_y - 0.13, inp_x + 0.15, PIN_BOTTOM + PIN)
    metal2(half, "inp", -1.75 - PIN / 2, PIN_BOTTOM, inp_x + 0.15, PIN_BOTTOM + PIN)

    spans = wire(half, terminals, LEFT_TRACK)

    # run the mirrored tracks of the left half up to the twists
    for net in ("decide_p", "decide_n", "hold_n", "hold_p"):
        low, high = spans[net]
        spans[net] = (low, -TWIST)
    for net in ("select_p", "decide_p", "decide_n", "hold_n", "hold_p"):
        low, high = spans[net]
        y = TRACK_Y[LEFT_TRACK[net]]
        box(half, "met3", low - 0.165, y - 0.185, high + 0.165, y + 0.185)

    # mirror the left half onto the right and flatten
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DVector(AXIS, 0))))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(AXIS, 0))))
    top.flatten(True)
    nets[:] = [(net, left + AXIS, bottom, right + AXIS, high) for net, left, bottom, right, high in nets]

    # Cover each row with one implant box, because the core's separate diffusions stand
    # closer than the implant spacing allows.
    row_left, row_right = AXIS - 12.4 - 0.125, AXIS + 10.35 + 0.125
    box(top, "nsdm", row_left, NMOS_Y - 0.125, row_right, NMOS_Y + 1.125)
    box(top, "psdm", row_left, PMOS_TOP - 2.125, row_right, PMOS_TOP + 0.125)

    # draw the input pair, node_p, tail and node_n on one diffusion
    pair = mos_row(top, "nfet_lvt", AXIS + PAIR_X, NMOS_Y, 0.5, 0.35, 2, bars=())
    bars = []
    for gate in pair["gates"]:
        box(top, "poly", gate, NMOS_Y + 0.5, gate + 0.35, pair_cut)
        bars.append(gate_bar(top, [gate + 0.175], pair_cut))
    box(top, "met1", AXIS + inp_x - 0.13, bars[0][1], bars[0][2], bars[0][3])
    box(top, "met1", bars[1][0], bars[1][1], AXIS - inp_x + 0.13, bars[1][3])

    # Draw the bar of reset_dp and reset_dn across the axis, with clk_p's via on the axis.
    reset_gates = [AXIS + RESET_X + 0.38, AXIS - RESET_X - 0.38]
    gate_bar(top, reset_gates, reset_cut)
    centre = [(AXIS, NMOS_Y + 0.25, "tail"), (AXIS, reset_cut + 0.085, "clk_p")]

    # buffer clk at the left end: clk1 drives clk_n, clk2 drives clk_p as two fingers
    clk1_x = AXIS - 12.4
    clk2_x = AXIS - 10.83
    outside = []
    outside += place(top, "nfet", clk1_x, 0.5, None, "clk_n", "clk", clk1_x - 0.4)
    outside += place(top, "pfet", clk1_x, 1.0, None, "clk_n", "clk", clk1_x - 0.4)
    outside += place(top, "nfet", clk2_x, 1.0, None, "clk_p", "clk_n", clk2_x - 0.4, fingers=2)
    outside += place(top, "pfet", clk2_x, 2.0, None, "clk_p", "clk_n", clk2_x - 0.4, fingers=2)

    # drive out at the right end, its gate on the contact of rst_nb and rst_pb
    out_x = AXIS + 9.58
    outside += place(top, "nfet", out_x, 1.0, None, "out", "hold_n", AXIS + 9.18)
    outside += place(top, "pfet", out_x, 2.0, None, "out", "hold_n", AXIS + 9.18)
    # The mirrored half already holds the via on that contact.
    outside = [terminal for terminal in outside if abs(terminal[0] - AXIS - 9.18) > 0.01]

    track_of = {"clk_p": "clk_p", "tail": "tail"}
    wire(top, centre + outside, track_of)

    # join clk1's output to clk2's gate in the channel
    metal2(top, "clk_n", clk1_x + 0.625 - 0.13, 5.4, clk2_x - 0.4 + 0.13, 5.7)

    # run the self-symmetric tracks
    for net, reach in (("tail", 3.445), ("clk_p", 10.205)):
        y = TRACK_Y[net]
        box(top, "met3", AXIS - reach - 0.165, y - 0.185, AXIS + reach + 0.165, y + 0.185)

    # Cross decide_p and decide_n, and hold_n and hold_p, at the axis. The net that climbs
    # from left to right crosses on met4 and the other on met3, both as the same Z.
    for low, high in (("decide_low", "decide_high"), ("hold_low", "hold_high")):
        y_low, y_high = TRACK_Y[low], TRACK_Y[high]
        box(top, "met3", AXIS - TWIST, y_high - 0.185, AXIS + 0.15, y_high + 0.185)
        box(top, "met3", AXIS - 0.15, y_low - 0.185, AXIS + 0.15, y_high + 0.185)
        box(top, "met3", AXIS - 0.15, y_low - 0.185, AXIS + TWIST, y_low + 0.185)
        via3(top, AXIS - TWIST, y_low)
        via3(top, AXIS + TWIST, y_high)
        box(top, "met4", AXIS - TWIST, y_low - 0.15, AXIS + 0.15, y_low + 0.15)
        box(top, "met4", AXIS - 0.15, y_low - 0.15, AXIS + 0.15, y_high + 0.15)
        box(top, "met4", AXIS - 0.15, y_high - 0.15, AXIS + TWIST, y_high + 0.15)

    # place the input pins 3.5 um apart on the top edge
    pins = {}
    for name, x in (("inp", -1.75), ("inn", 1.75)):
        pins[name] = (AXIS + x - PIN / 2, PIN_BOTTOM, AXIS + x + PIN / 2, PIN_BOTTOM + PIN)

    # take clk up from clk1's gate and over to its pin
    clk_x = clk1_x - 0.4
    clk_pin = AXIS - 11.5
    vertical(top, "clk", clk_x, 8.0, 9.85)
    metal2(top, "clk", clk_x - 0.13, 9.55, clk_pin + 0.15, 9.85)
    metal2(top, "clk", clk_pin - 0.15, 9.55, clk_pin + 0.15, PIN_BOTTOM)
    pins["clk"] = (clk_pin - PIN / 2, PIN_BOTTOM, clk_pin + PIN / 2, PIN_BOTTOM + PIN)

    # take out up from the output's drains
    out_line = out_x + 0.625
    metal2(top, "out", out_line - 0.13, 8.8, out_line + 0.13, PIN_BOTTOM)
    pins["out"] = (out_line - PIN / 2, PIN_BOTTOM, out_line + PIN / 2, PIN_BOTTOM + PIN)

    # raise vin from the well tap at the right end, and drop vss at the left end
    vin_x = AXIS + 13.75
    rail_y = (vin_rail[1] + vin_rail[3]) / 2
    box(top, "met1", vin_x - 0.3, vin_rail[1], vin_x + 0.13, vin_rail[3])
    via1(top, vin_x, rail_y)
    metal2(top, "vin", vin_x - 0.15, rail_y, vin_x + 0.15, PIN_BOTTOM)
    pins["vin"] = (vin_x - PIN / 2, PIN_BOTTOM, vin_x + PIN / 2, PIN_BOTTOM + PIN)
    vss_x = AXIS - 13.5
    rail_y = (vss_rail[1] + vss_rail[3]) / 2
    box(top, "met1", vss_x - 0.13, vss_rail[1], vss_x + 0.3, vss_rail[3])
    via1(top, vss_x, rail_y)
    metal2(top, "vss", vss_x - 0.15, BOTTOM + PIN, vss_x + 0.15, rail_y)
    pins["vss"] = (vss_x - PIN / 2, BOTTOM, vss_x + PIN / 2, BOTTOM + PIN)

    for name, pin in pins.items():
        metal2(top, name, *pin)
        port(top, "met2", name, *pin)

    # check met2 spacing between nets
    clashes = 0
    for index, (net, left, low, right, high) in enumerate(nets):
        for other, other_left, other_low, other_right, other_high in nets[index + 1:]:
            if net != other and other_left - right < 0.14 and left - other_right < 0.14 and other_low - high < 0.14 and low - other_high < 0.14:
                print("comparator: met2 of %s and %s too close near (%.3f, %.3f)" % (net, other, left, low))
                clashes += 1
    if clashes:
        sys.exit("comparator: %d met2 clashes" % clashes)
    return top
