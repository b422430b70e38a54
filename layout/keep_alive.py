# talon-rail keep-alive regulator

from functools import partial

import devices
from devices import (
    CUT, box, cap_mim_m3_1, gate_bar, label, mos_row, port, rect, res_high_po, snap, tap_strip, via1, via2, via3,
    via_stack12,
)


# Rz as five straight segments joined on met1, w = 0.5 um, 25 um each
RZ_W = 0.5
RZ_SEGMENT_L = 25.0
RZ_SEGMENTS = 5
RZ_PITCH = 1.2

# Cc as one square MIM, and the run capacitor beside it
CC_SIDE = 36.0
RUN_SIDE = 19.0

# width kept for the run capacitor, so Rz and Cc stay where their wiring fits
RUN_SLOT = 20.0

NMOS_Y = 3.0
PMOS_Y = 22.6
PIN = 0.8

# Pair fingers left to right: "r" on vref, "s" on step, "t" on fb_tap, and the nets of the
# columns between them. Two diffusions, so that every shared drain joins fingers of one side.
PAIR_LEFT = ("srt", ["source", "gate", "source", "node_d"])
PAIR_RIGHT = ("sttrs", ["gate", "source", "node_d", "source", "gate", "source"])

# channel tracks on met3, bottom up
TRACKS = ["ibias", "vref", "step", "gate", "node_d", "on", "ka_n", "ka_on", "ok", "ok_n", "run", "run_n"]
TRACK_Y = 12.6
TRACK_PITCH = 0.8

# Risers closer than this must not share any height.
RISER_PITCH = 0.6


def draw(layout):
    top = layout.create_cell("keep_alive")

    metal = partial(rect, top)
    vertical = partial(devices.vertical, top)
    horizontal = partial(devices.horizontal, top)
    stack = partial(via_stack12, top)

    def bar_via(bar, x):
        """Drop a via1 onto a gate bar at x and return its height."""
        middle = (bar[1] + bar[3]) / 2
        box(top, "met1", x - 0.13, middle - 0.16, x + 0.13, middle + 0.16)
        box(top, "via", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)
        box(top, "met2", x - 0.16, middle - 0.13, x + 0.16, middle + 0.13)
        return middle

    def widen_bar(bar, x):
        metal("met1", min(bar[0], x - 0.2), bar[1], max(bar[2], x + 0.2), bar[3])

    # keep every vertical met2 run apart from the others
    runs = []

    def met2_run(net, x, low, high, width=0.3):
        low, high = min(low, high), max(low, high)
        for other, at, bottom, top_edge in runs:
            near = abs(at - x) < RISER_PITCH and low < top_edge + 0.4 and bottom < high + 0.4
            if near and not (other == net and at == x):
                raise ValueError(f"met2 {net} at x = {x:.3f} ({low:.2f} to {high:.2f}) meets {other} at x = {at:.3f}")
        runs.append((net, x, low, high))
        vertical("met2", x, low, high, width)

    track_y = {name: TRACK_Y + index * TRACK_PITCH for index, name in enumerate(TRACKS)}
    taps = {name: [] for name in TRACKS}

    def riser(net, x, y):
        """Run met2 from (x, y) to the net's track and via2 onto it."""
        met2_run(net, x, y, track_y[net])
        via2(top, x, track_y[net])
        taps[net].append(x)

    def pin_drop(name, x, y):
        """Run met2 from the bottom edge up to y and put the port's pin on the edge."""
        met2_run(name, x, 0.0, y)
        box(top, "met2", x - PIN / 2, 0.0, x + PIN / 2, PIN)
        port(top, "met2", name, x - PIN / 2, 0.0, x + PIN / 2, PIN)

    # tap the substrate along the bottom
    width = 64.8
    vss_rail = tap_strip(top, "ptap", 0.1, 1.6, width - 0.1)
    rail_y = (vss_rail[1] + vss_rail[3]) / 2

    def to_rail(x, y):
        vertical("met1", x, vss_rail[1], y, 0.26)

    # draw the tail and its switch
    tail = mos_row(top, "nfet", 1.0, NMOS_Y, 0.5, 2.0, 1, bars=("top",))
    tail_on = mos_row(top, "nfet", 4.3, NMOS_Y, 1.0, 0.15, 1, bars=("top",))
    metal("met1", tail["columns"][1] - 0.13, 3.1, tail_on["columns"][0] + 0.13, 3.4)
    widen_bar(tail_on["bars"]["top"], 4.0)
    riser("on", 4.0, bar_via(tail_on["bars"]["top"], 4.0))
    label(top, "met2", "on", 4.0, 6.0)
    tail_gate = (tail["bars"]["top"][0] + tail["bars"]["top"][2]) / 2
    ibias_low = bar_via(tail["bars"]["top"], tail_gate)
    riser("ibias", tail_gate, ibias_low)
    pin_drop("ibias", tail_gate, ibias_low)

    # draw the pair as two diffusions of 6/2 um fingers with a contact head on each gate
    # The fb_tap gates take their heads below the diffusion and the vref-side gates above it.
    left = mos_row(top, "nfet", 6.0, NMOS_Y, 6.0, 2.0, len(PAIR_LEFT[0]), bars=())
    right = mos_row(top, "nfet", snap(left["diff"][2] + 0.4), NMOS_Y, 6.0, 2.0, len(PAIR_RIGHT[0]), bars=())
    metal_bottom, metal_top = left["column_metal"]
    head_top = snap(max(NMOS_Y + 6.0 + 0.19, metal_top + 0.17))
    head_bottom = snap(min(NMOS_Y - 0.19, metal_bottom - 0.17) - CUT)
    fingers = []
    pair_columns = {"source": [], "gate": [], "node_d": []}
    for row, (kinds, nets) in ((left, PAIR_LEFT), (right, PAIR_RIGHT)):
        fingers += list(zip(row["gates"], kinds))
        for column, net in zip(row["columns"], nets):
            pair_columns[net].append(column)

    def head(gates, cut):
        for gate in gates:
            if cut > NMOS_Y:
                box(top, "poly", gate, NMOS_Y + 6.0, gate + 2.0, cut + CUT + 0.05)
            else:
                box(top, "poly", gate, cut - 0.05, gate + 2.0, NMOS_Y)
        return gate_bar(top, [gate + 1.0 for gate in gates], cut)

    heads = {}
    for gate, kind in fingers:
        if kind != "t":
            heads.setdefault(kind, []).append((gate + 1.0, head([gate], head_top)))
    tap_gates = [gate for gate, kind in fingers if kind == "t"]
    head(tap_gates[:1], head_bottom)
    tap_bar = head(tap_gates[1:], head_bottom)
    metal("met1", tap_gates[0] + 1.0 - 0.2, tap_bar[1], tap_bar[2], tap_bar[3])
    fb_tap_x = right["columns"][2]
    pin_drop("fb_tap", fb_tap_x, bar_via(tap_bar, fb_tap_x))

    # lift the vref and step heads to their tracks; the first vref head also drops to the pin
    for kind, net in (("r", "vref"), ("s", "step")):
        for x, bar in heads[kind]:
            height = bar_via(bar, x)
            riser(net, x, height)
            if (kind, x) == ("r", heads["r"][0][0]):
                pin_drop("vref", x, height)

    # join the sources and tail_on's drain on met3
    source_y = 4.0
    for at in pair_columns["source"]:
        stack(at, source_y)
    tail_drain = tail_on["columns"][1]
    via1(top, tail_drain, 3.5)
    vertical("met2", tail_drain, 3.5, source_y, 0.37)
    via2(top, tail_drain, source_y)
    horizontal("met3", source_y, tail_drain - 0.165, pair_columns["source"][-1] + 0.165)

    # join the node_d drains on met3 and lift them from the right one
    node_d_y = 5.0
    for at in pair_columns["node_d"]:
        stack(at, node_d_y)
    horizontal("met3", node_d_y, pair_columns["node_d"][0] - 0.165, pair_columns["node_d"][-1] + 0.165)
    riser("node_d", pair_columns["node_d"][-1], node_d_y)

    # lift each gate drain to its track
    for at in pair_columns["gate"]:
        via1(top, at, 8.5)
        riser("gate", at, 8.5)

    # draw the run sink above the pair as one diffusion, two 0.5/20 um gates in series
    sink = mos_row(top, "nfet", 1.0, 10.3, 0.5, 20.0, 2, bars=("top",))
    sink_ground, run_mid, run_sink = sink["columns"]
    to_rail(sink_ground, 10.55)
    sink_gate = sink["gates"][0] + 10.0
    riser("ibias", sink_gate, bar_via(sink["bars"]["top"], sink_gate))

    def small(kind, x, w, l, gate, source, drain):
        """Draw one device with its bar towards the channel, its source on a rail or a riser."""
        nmos = kind == "nfet"
        y = NMOS_Y if nmos else PMOS_Y
        side = "top" if nmos else "bottom"
        row = mos_row(top, kind, x, y, w, l, 1, bars=(side,))
        bar = row["bars"][side]
        middle = y + w / 2
        source_x, drain_x = row["columns"]
        if source in ("vss", "vin"):
            gate_x = snap(x - 0.35)
            if nmos:
                to_rail(source_x, middle)
            else:
                vertical("met1", source_x, middle, well[3], 0.26)
        else:
            gate_x = snap(drain_x + 0.625)
            stub = snap(x - 0.5)
            metal("met1", stub - 0.13, middle - 0.16, source_x + 0.13, middle + 0.16)
            via1(top, stub, middle)
            if source != "run_sink":
                riser(source, stub, middle)
        widen_bar(bar, gate_x)
        gate_y = bar_via(bar, gate_x)
        riser(gate, gate_x, gate_y)
        via1(top, drain_x, middle)
        riser(drain, drain_x, middle)
        return gate_x, gate_y

    # tap the well above the PMOS row before the PMOS sources reach for it
    well_cut = PMOS_Y + 9.6
    well = tap_strip(top, "ntap", 6.6, well_cut, width - 0.3)

    # draw the bias-present stack beside the pair
    ok_bias = mos_row(top, "nfet", 26.6, NMOS_Y, 1.0, 2.0, 1, bars=("top",))
    ok_ref = mos_row(top, "nfet", 29.6, NMOS_Y, 1.0, 1.0, 1, bars=("top",))
    to_rail(ok_bias["columns"][0], NMOS_Y + 0.5)
    metal("met1", ok_bias["columns"][1] - 0.13, 3.35, ok_ref["columns"][0] + 0.13, 3.65)
    for row, net in ((ok_bias, "ibias"), (ok_ref, "vref")):
        bar = row["bars"]["top"]
        centre = (bar[0] + bar[2]) / 2
        riser(net, centre, bar_via(bar, centre))
    via1(top, ok_ref["columns"][1], 3.5)
    riser("ok_n", ok_ref["columns"][1], 3.5)

    # draw the small NMOS devices
    small("nfet", 32.4, 0.42, 0.15, "ok_n", "vss", "ok")
    ka_on_pin = small("nfet", 34.4, 0.42, 0.15, "ka_on", "vss", "ka_n")
    small("nfet", 36.4, 0.42, 0.15, "run_n", "vss", "on")
    small("nfet", 38.4, 0.42, 0.15, "ka_n", "vss", "step")
    small("nfet", 40.4, 0.42, 0.15, "ka_on", "vref", "step")
    small("nfet", 43.2, 0.42, 0.15, "ka_n", "run_sink", "run")
    pin_drop("ka_on", *ka_on_pin)

    # join the sink's end to run_on's source
    sink_middle = 10.55
    sink_reach = snap(43.2 - 0.5)
    metal("met1", run_sink - 0.13, sink_middle - 0.16, sink_reach + 0.13, sink_middle + 0.16)
    via1(top, sink_reach, sink_middle)
    met2_run("run_sink", sink_reach, NMOS_Y + 0.21, sink_middle)

    # draw the first run inverter's long NMOS
    # Its gate and drain rise where the PMOS of the same nets come down.
    run_down = mos_row(top, "nfet", 45.6, NMOS_Y, 0.5, 8.0, 1, bars=("top",))
    to_rail(run_down["columns"][0], NMOS_Y + 0.25)
    run_bar = run_down["bars"]["top"]
    widen_bar(run_bar, 50.025)
    riser("run", 50.025, bar_via(run_bar, 50.025))
    via1(top, run_down["columns"][1], NMOS_Y + 0.25)
    riser("run_n", run_down["columns"][1], NMOS_Y + 0.25)

    # cover the NMOS row with one implant
    box(top, "nsdm", 0.875, NMOS_Y - 0.125, run_down["diff"][2] + 0.125, NMOS_Y + 6.125)

    # draw the PMOS loads as D O O D, under the long pull-ups
    load_d_a = mos_row(top, "pfet", 7.0, PMOS_Y, 4.0, 4.0, 1, bars=("bottom",))
    load_o = mos_row(top, "pfet", 12.3, PMOS_Y, 4.0, 4.0, 2, bars=("bottom",))
    load_d_b = mos_row(top, "pfet", 21.9, PMOS_Y, 4.0, 4.0, 1, bars=("bottom",))
    box(top, "lvtn", 6.82, PMOS_Y - 0.18, load_d_b["diff"][2] + 0.18, PMOS_Y + 4.18)

    # draw the long pull-ups: run inverter, then weak_ref and weak_bias
    run_long = mos_row(top, "pfet", 7.0, PMOS_Y + 5.1, 0.42, 8.0, 1, bars=("top",))
    weak_ref = mos_row(top, "pfet", 7.0, PMOS_Y + 7.0, 0.42, 20.0, 1, bars=("bottom",))
    weak_bias = mos_row(top, "pfet", 7.0, PMOS_Y + 8.0, 0.42, 20.0, 1, bars=("top",))

    # cover the mirror and the long pull-ups with one implant
    box(top, "psdm", 6.875, PMOS_Y - 0.125, weak_bias["diff"][2] + 0.125, PMOS_Y + 8.545)

    # tie the loads' and pull-ups' vin sources to the well tap
    for at in (load_d_a["columns"][0], load_o["columns"][0], load_o["columns"][2], load_d_b["columns"][1]):
        vertical("met1", at, PMOS_Y + 0.3, well[3], 0.26)

    # join the load gates and the node_d drains on one met1 line under the loads
    node_d_bar = (load_d_a["bars"]["bottom"][0], load_d_a["bars"]["bottom"][1], load_d_b["bars"]["bottom"][2], load_d_a["bars"]["bottom"][3])
    metal("met1", *node_d_bar)
    for at in (load_d_a["columns"][1], load_d_b["columns"][0]):
        vertical("met1", at, node_d_bar[1], PMOS_Y + 0.5, 0.26)
    riser("node_d", 13.0, bar_via(node_d_bar, 13.0))

    # take the mirror output to the gate track
    gate_column = load_o["columns"][1]
    via1(top, gate_column, PMOS_Y + 1.0)
    riser("gate", gate_column, PMOS_Y + 1.0)
    label(top, "met2", "gate", gate_column, PMOS_Y + 1.5)

    # reach the long gates and drains from the channel
    for row, side, net, at in ((run_long, "top", "run", 10.2), (weak_ref, "bottom", "vref", 17.6), (weak_bias, "top", "ibias", 19.3)):
        bar = row["bars"][side]
        widen_bar(bar, at)
        riser(net, at, bar_via(bar, at))
    via1(top, run_long["columns"][1], PMOS_Y + 5.31)
    riser("run_n", run_long["columns"][1], PMOS_Y + 5.31)
    ok_n_x = weak_ref["columns"][1]
    vertical("met1", ok_n_x, PMOS_Y + 7.05, PMOS_Y + 8.37, 0.26)
    via1(top, ok_n_x, PMOS_Y + 7.7)
    riser("ok_n", ok_n_x, PMOS_Y + 7.7)

    # draw the pass device, 4 fingers of 6/0.15 um
    passing = mos_row(top, "pfet", 28.6, PMOS_Y, 6.0, 0.15, 4, bars=("bottom",))
    for at in passing["columns"][0::2]:
        vertical("met1", at, PMOS_Y + 0.3, well[3], 0.26)
    pass_gate = passing["columns"][2]
    riser("gate", pass_gate, bar_via(passing["bars"]["bottom"], pass_gate))

    # draw the small PMOS devices
    small("pfet", 45.4, 0.42, 0.15, "ok_n", "vin", "ok")
    small("pfet", 47.4, 0.42, 0.15, "ka_on", "vin", "ka_n")
    small("pfet", 49.4, 0.42, 0.15, "ka_n", "vin", "run")
    small("pfet", 51.4, 0.42, 0.15, "on", "vin", "node_d")
    small("pfet", 54.425, 0.42, 0.15, "run_n", "vin", "on")
    small("pfet", 56.2, 0.42, 1.0, "on", "vin", "gate")
    small("pfet", 58.7, 0.42, 1.0, "ok", "vin", "gate")
    small("pfet", 61.3, 1.0, 0.15, "ka_n", "vref", "step")
    box(top, "nwell", 6.42, PMOS_Y - 0.18, width - 0.12, well_cut + 0.41)

    # carry vout from the pass drains to the right edge on met3
    vout_y = PMOS_Y + 3.0
    vout_x = width - 1.0
    for at in passing["columns"][1::2]:
        stack(at, vout_y)
    horizontal("met3", vout_y, passing["columns"][1] - 0.165, vout_x + 0.15)
    via2(top, vout_x, vout_y)
    pin_drop("vout", vout_x, vout_y)

    # place the run capacitor, Rz and Cc above the devices
    # Keep other met3 1.34 um from capm and every via2 0.7 um from it, as Magic wants.
    cap_y = well_cut + 2.4
    run_x = 1.5
    run_plate = cap_mim_m3_1(top, run_x, cap_y, RUN_SIDE, RUN_SIDE)

    # reach the run plate from below through met4 and a via3 clear of capm
    run_reach = (snap(run_x + 8.0), snap(cap_y - 1.7))
    via3(top, *run_reach)
    metal("met3", run_reach[0] - 0.25, run_reach[1] - 0.25, run_reach[0] + 0.25, run_reach[1] + 0.25)
    metal("met4", run_reach[0] - 0.5, run_reach[1] - 0.165, run_reach[0] + 0.5, run_plate.bottom + 1.0)
    via2(top, *run_reach)
    riser("run", run_reach[0], run_reach[1])

    # tie the run capacitor's bottom plate to vss through a tab on the left
    vss_x = 0.6
    tab_y = cap_y + 1.0
    metal("met3", vss_x - 0.2, tab_y - 0.2, run_x, tab_y + 0.2)
    via2(top, vss_x, tab_y)
    via1(top, vss_x, rail_y)
    met2_run("vss", vss_x, rail_y, tab_y)

    # draw Rz, the gate at the first segment's top head and comp at the last one's bottom head
    # Comp then meets Cc's top plate near its lower edge, which holds for any size of Cc.
    rz_x = run_x + RUN_SLOT + 2.2
    rz_y = cap_y + 2.1
    rz_heads = [res_high_po(top, rz_x + index * RZ_PITCH, rz_y, RZ_W, RZ_SEGMENT_L) for index in range(RZ_SEGMENTS)]
    for index in range(RZ_SEGMENTS - 1):
        side = index % 2
        first, second = rz_heads[index][side], rz_heads[index + 1][side]
        metal("met1", first.left, first.bottom, second.right, first.top)
    rz_start = rz_heads[0][1].center()
    via1(top, rz_start.x, rz_start.y)
    riser("gate", rz_start.x, rz_start.y)

    # place Cc right of Rz, bottom plate vout, top plate comp
    cc_x = snap(rz_x + (RZ_SEGMENTS - 1) * RZ_PITCH + RZ_W + 2.3)
    plate = cap_mim_m3_1(top, cc_x, cap_y, CC_SIDE, CC_SIDE)
    rz_end = rz_heads[-1][0].center()
    stack(rz_end.x, rz_end.y)
    via3(top, rz_end.x, rz_end.y)
    metal("met3", rz_end.x - 0.25, rz_end.y - 0.25, rz_end.x + 0.25, rz_end.y + 0.25)
    horizontal("met4", rz_end.y, rz_end.x - 0.165, plate.left + 1.0, 1.0)

    # join vout to the bottom plate at its lower left corner, which holds for any size of Cc
    vertical("met3", cc_x + 1.0, vout_y, cap_y, 0.4)

    # lay each track over the span of its risers
    for name, at in track_y.items():
        horizontal("met3", at, min(taps[name]) - 0.165, max(taps[name]) + 0.165)

    # drop vss and vin to their pins
    pin_drop("vss", 5.9, rail_y)
    via1(top, 5.9, rail_y)
    vin_x = 25.95
    via1(top, vin_x, (well[1] + well[3]) / 2)
    pin_drop("vin", vin_x, (well[1] + well[3]) / 2)
    return top
