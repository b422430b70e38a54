# talon-rail StrongARM comparator

import sys

from devices import (
    CUT, box, gate_bar, mos_row, port, snap, tap_strip, via1, via2,
)


# Devices left to right: name, width, drain, gate, source, and the x of the diffusion's
# left edge. A source on a rail is tied to it on met1 and needs no track.
NMOS = [
    ("clk1_n", 0.5, "clk_n", "clk", "vss", 0.0),
    ("clk2_n", 2.0, "clk_p", "clk_n", "vss", 1.57),
    ("tail", 2.0, "tail", "clk_p", "vss", 3.14),
    ("latch_np", 1.0, "decide_p", "decide_n", "node_p", 8.36),
    ("latch_nn", 1.0, "decide_n", "decide_p", "node_n", 9.93),
    ("buf_pn", 0.5, "select_p", "decide_p", "vss", 11.5),
    ("buf_nn", 0.5, "select_n", "decide_n", "vss", 13.07),
    ("set_na", 0.5, "hold_n", "select_p", "vss", 14.64),
    ("set_nb", 0.5, "hold_n", "hold_p", "vss", 16.21),
    ("rst_na", 0.5, "hold_p", "select_n", "vss", 17.78),
    ("rst_nb", 0.5, "hold_p", "hold_n", "vss", 19.35),
    ("out_n", 1.0, "out", "hold_n", "vss", 20.92),
]
PMOS = [
    ("clk1_p", 1.0, "clk_n", "clk", "vin", 0.5),
    ("clk2_p", 4.0, "clk_p", "clk_n", "vin", 2.07),
    ("reset_np", 0.5, "node_p", "clk_p", "vin", 3.64),
    ("reset_dp", 0.5, "decide_p", "clk_p", "vin", 5.21),
    ("latch_pp", 1.0, "decide_p", "decide_n", "vin", 8.86),
    ("reset_dn", 0.5, "decide_n", "clk_p", "vin", 10.43),
    ("latch_pn", 1.0, "decide_n", "decide_p", "vin", 12.0),
    ("reset_nn", 0.5, "node_n", "clk_p", "vin", 13.57),
    ("buf_pp", 1.0, "select_p", "decide_p", "vin", 15.14),
    ("buf_np", 1.0, "select_n", "decide_n", "vin", 16.71),
    ("set_pa", 2.0, "set_mid", "select_p", "vin", 18.28),
    ("set_pb", 2.0, "hold_n", "hold_p", "set_mid", 19.85),
    ("rst_pa", 2.0, "rst_mid", "select_n", "vin", 21.42),
    ("rst_pb", 2.0, "hold_p", "hold_n", "rst_mid", 22.99),
    ("out_p", 2.0, "out", "hold_n", "vin", 24.56),
]
PAIR_X = 5.31

# channel tracks from the bottom, each holding the nets named
TRACKS = [
    ["clk", "tail", "hold_p"],
    ["node_p", "select_p"],
    ["decide_p", "rst_mid"],
    ["decide_n", "out"],
    ["node_n", "hold_n"],
    ["clk_p", "set_mid"],
    ["clk_n", "select_n"],
]
TRACK_PITCH = 0.7
STUB = 0.37


def draw(layout):
    top = layout.create_cell("comparator")
    stubs = []

    def metal2(net, left, bottom, right, top_edge):
        box(top, "met2", left, bottom, right, top_edge)
        stubs.append((net, left, bottom, right, top_edge))

    # widen a short stub to its pads, so that no notch is left between them
    def stub(x, terminal, track, net):
        half = 0.13 if abs(track - terminal) > 0.6 else STUB / 2
        metal2(net, x - half, min(terminal, track), x + half, max(terminal, track))
        metal2(net, x - 0.16, terminal - 0.13, x + 0.16, terminal + 0.13)
        metal2(net, x - STUB / 2, track - 0.14, x + STUB / 2, track + 0.14)

    # tap the substrate below the NMOS row
    tap_cut = 0.0
    nmos_y = 0.93
    right_edge = 25.6
    vss_rail = tap_strip(top, "ptap", -1.6, tap_cut, right_edge)

    # place the NMOS row, bars on top
    terminals = []
    for name, width, drain, gate, source, x in NMOS:
        row = mos_row(top, "nfet", x, nmos_y, width, 0.15, 1, bars=("top",))
        source_x, drain_x = row["columns"]
        metal = row["column_metal"]
        middle = (metal[0] + metal[1]) / 2
        bar = row["bars"]["top"]
        gate_x = snap(x - 0.4)
        box(top, "met1", gate_x - 0.13, bar[1], bar[2], bar[3])
        terminals.append(("n", gate_x, (bar[1] + bar[3]) / 2, gate))
        terminals.append(("n", drain_x, middle, drain))
        if source == "vss":
            box(top, "met1", source_x - 0.13, vss_rail[1], source_x + 0.13, metal[1])
        else:
            terminals.append(("n", source_x, middle, source))

    # draw the input pair on one diffusion, node_p, tail, node_n
    pair = mos_row(top, "nfet_lvt", PAIR_X, nmos_y, 0.5, 0.35, 2, bars=())
    columns = pair["columns"]
    metal = pair["column_metal"]
    middle = (metal[0] + metal[1]) / 2
    for x, net in zip(columns, ("node_p", "tail", "node_n")):
        terminals.append(("n", x, middle, net))
    bar_cut = snap(nmos_y + 0.5 + 0.19)
    gate_bars = []
    for gate in pair["gates"]:
        centre = gate + 0.175
        box(top, "poly", gate, nmos_y + 0.5, gate + 0.35, bar_cut)
        gate_bars.append(gate_bar(top, [centre], bar_cut))
    inp_x = snap(columns[0] - 0.545)
    inn_x = snap(columns[2] + 0.545)
    box(top, "met1", inp_x - 0.13, gate_bars[0][1], gate_bars[0][2], gate_bars[0][3])
    box(top, "met1", gate_bars[1][0], gate_bars[1][1], inn_x + 0.13, gate_bars[1][3])
    gate_y = (gate_bars[0][1] + gate_bars[0][3]) / 2

    # Put a dummy poly finger beside each end of the pair, off the diffusion so that it
    # forms no device, tied to vss through a contact below the row.
    pair_right = pair["diff"][2]
    for left in (PAIR_X - 0.65, pair_right + 0.3):
        cut = snap(nmos_y - 0.36)
        box(top, "poly", left, cut, left + 0.35, nmos_y + 0.63)
        contact = gate_bar(top, [left + 0.175], cut)
        box(top, "met1", contact[0], vss_rail[1], contact[2], contact[3])

    # stack the channel tracks above the tallest NMOS bar
    first_track = 3.85
    track_y = {}
    for index, nets in enumerate(TRACKS):
        for net in nets:
            track_y[net] = snap(first_track + index * TRACK_PITCH)
    pmos_y = snap(first_track + (len(TRACKS) - 1) * TRACK_PITCH + 0.8)

    # place the PMOS row, bars below
    pmos_top = pmos_y + max(device[1] for device in PMOS)
    ntap_cut = snap(pmos_top + 0.46)
    vin_rail = tap_strip(top, "ntap", -1.6, ntap_cut, right_edge)
    for name, width, drain, gate, source, x in PMOS:
        row = mos_row(top, "pfet", x, pmos_y, width, 0.15, 1, bars=("bottom",))
        source_x, drain_x = row["columns"]
        metal = row["column_metal"]
        middle = (metal[0] + metal[1]) / 2
        if width >= 2.0:
            middle = metal[0] + 0.4
        bar = row["bars"]["bottom"]
        gate_x = snap(x - 0.4)
        box(top, "met1", gate_x - 0.13, bar[1], bar[2], bar[3])
        terminals.append(("p", gate_x, (bar[1] + bar[3]) / 2, gate))
        terminals.append(("p", drain_x, middle, drain))
        if source == "vin":
            box(top, "met1", source_x - 0.13, metal[0], source_x + 0.13, vin_rail[3])
        else:
            terminals.append(("p", source_x, middle, source))
    box(top, "nwell", -1.78, pmos_y - 0.18, right_edge + 0.18, ntap_cut + 0.23 + 0.18)

    # stub every terminal to its track and run the tracks on met3
    spans = {"clk": (-1.2, -1.2), "out": (26.0, 26.0)}
    # A stub that lands within 0.75 um of another of its net joins the nearest one on met2
    # and shares its via2.
    landed = {}
    for side, x, y, net in terminals:
        via1(top, x, y)
        near = sorted((abs(other - x), other) for other in landed.get(net, []) if abs(other - x) < 0.75)
        near = [other for distance, other in near]
        if near:
            landed[net].append(x)
            half = 0.13 if abs(track_y[net] - y) > 0.6 else STUB / 2
            metal2(net, x - half, min(y, track_y[net]), x + half, max(y, track_y[net]))
            metal2(net, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            metal2(net, min(x, near[0]) - STUB / 2, track_y[net] - 0.14, max(x, near[0]) + STUB / 2, track_y[net] + 0.14)
        else:
            via2(top, x, track_y[net])
            stub(x, y, track_y[net], net)
            landed.setdefault(net, []).append(x)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        y = track_y[net]
        box(top, "met3", low - 0.165, y - 0.185, high + 0.165, y + 0.185)

    # check that tracks sharing a row do not overlap
    for nets in TRACKS:
        ranges = sorted(spans[net] for net in nets)
        for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
            if low_b - high_a < 0.7:
                sys.exit("comparator: tracks overlap in %s" % nets)

    # drop inp, clk and vss to pins below, and raise inn, out and vin to pins above
    pin = 0.8
    bottom = -1.4
    pin_top = snap(ntap_cut + 0.23 + 0.18 + 1.2)
    pins = {}

    def pin_stub(name, x, low, high):
        metal2(name, x - 0.15, low, x + 0.15, high)
        if low <= bottom:
            metal2(name, x - pin / 2, bottom, x + pin / 2, bottom + pin)
            pins[name] = (x - pin / 2, bottom, x + pin / 2, bottom + pin)
        else:
            metal2(name, x - pin / 2, pin_top - pin, x + pin / 2, pin_top)
            pins[name] = (x - pin / 2, pin_top - pin, x + pin / 2, pin_top)
        port(top, "met2", name, *pins[name])

    via1(top, inp_x, gate_y)
    pin_stub("inp", inp_x, bottom, gate_y)
    via1(top, inn_x, gate_y)
    pin_stub("inn", inn_x, gate_y, pin_top)
    for name, x in (("clk", -1.2), ("out", 26.0)):
        via2(top, x, track_y[name])
        if name == "clk":
            pin_stub(name, x, bottom, track_y[name])
        else:
            pin_stub(name, x, track_y[name], pin_top)
    rail_y = (vss_rail[1] + vss_rail[3]) / 2
    via1(top, 10.0, rail_y)
    pin_stub("vss", 10.0, bottom, rail_y)
    rail_y = (vin_rail[1] + vin_rail[3]) / 2
    via1(top, 12.4, rail_y)
    pin_stub("vin", 12.4, rail_y, pin_top)

    # check met2 spacing between nets
    for index, (net, left, low, right, high) in enumerate(stubs):
        for other, other_left, other_low, other_right, other_high in stubs[index + 1:]:
            if net != other and other_left - right < 0.14 and left - other_right < 0.14 and other_low - high < 0.14 and low - other_high < 0.14:
                print("comparator: met2 of %s and %s too close near (%.3f, %.3f)" % (net, other, left, low))
    return top
