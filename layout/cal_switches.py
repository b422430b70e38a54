# talon-rail calibration switches

import klayout.db as db

from devices import (
    CUT, DIFF_AROUND_CUT, DBU, box, inverter, layer, mos_row, port, snap, tap_column,
    tap_strip, via1, via2,
)

PIN = 0.8
PIN_PITCH = 3.5
TRACK_PITCH = 0.5
JOG_PITCH = 0.7
LINE = 0.26
DNWELL = (64, 18)

# Pocket rules (um): nwell ring 0.4 outside and 1.03 inside the deep n-well, and the p-well's
# n-diffusion 0.34 from the ring. Separate n-wells keep 4.5 um from the deep n-well.
RING_OUT = 0.4
RING_IN = 1.03
POCKET_MARGIN = 0.4
DIVIDER = 0.9
DNWELL_TO_NWELL = 4.5

# isolated NMOS switches, left to right: name, width, length, fingers, nets of the columns
# (the first is the body), gate
POCKETS = [
    ("xfb_n", 8.0, 0.35, 1, ["fb_in", "inp"], "cal_n"),
    ("xref_n", 1.0, 0.35, 1, ["inp", "vref"], "cal_p"),
    ("xiso_n", 2.0, 0.15, 2, ["ea_out", "gate", "ea_out"], "cal_n"),
]

# PMOS switches in wells of their own, each right of its NMOS partner: finger width, fingers,
# nets of the columns, body column, gate, and the columns that carry nets to their pins
WELLS = [
    ("xfb_p", 2.0, 1, ["fb_in", "inp"], 1, "cal_p", {"fb_in": 0, "inp": 1}),
    ("xref_p", 1.0, 1, ["inp", "vref"], 1, "cal_n", {"vref": 1}),
    ("xiso_p", 2.5, 4, ["gate", "ea_out", "gate", "ea_out", "gate"], 4, "cal_p", {"ea_out": 1, "gate": 4}),
]

# least distance between met2 lines that pass each other at a via
LINE_PITCH = 0.5

TRACKS = ["cal_n", "cal_p", "inp", "fb_in", "vref", "ea_out", "gate"]
TOP_PINS = ["fb_in", "inp", "vref", "ea_out", "gate"]


def region(*boxes):
    shapes = db.Region()
    for left, bottom, right, top in boxes:
        shapes.insert(db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU)))
    return shapes


def drop_row(top, drops, row, nets, y, side, gate_net):
    """Drop every column of a row at y, and bring its gate bar out to a drop right of the row."""
    for x, net in zip(row["columns"], nets):
        via1(top, x, y)
        drops[net].append((x, y))
    bar = row["bars"][side]
    gate_x = snap(row["diff"][2] + 0.35)
    bar_y = (bar[1] + bar[3]) / 2
    box(top, "met1", bar[0], bar[1], gate_x + 0.13, bar[3])
    via1(top, gate_x, bar_y)
    drops[gate_net].append((gate_x, bar_y))
    return bar, gate_x


def draw(layout):
    top = layout.create_cell("cal_switches")
    drops = {net: [] for net in TRACKS}

    def line(x, bottom, top_edge):
        box(top, "met2", x - LINE / 2, min(bottom, top_edge), x + LINE / 2, max(bottom, top_edge))

    # place the cal buffers with the substrate tap below them
    inv1_x = 0.7
    inv2_x = inv1_x + 1.96
    tap_cut = 0.5
    nmos_y = snap(tap_cut + CUT + DIFF_AROUND_CUT + 0.4)
    pmos_y = nmos_y + 1.1
    ntap_cut = snap(pmos_y + 1.46)
    cal_in, cal_n_x = inverter(top, inv1_x, nmos_y, pmos_y)
    cal_n_in, cal_p_x = inverter(top, inv2_x, nmos_y, pmos_y)
    box(top, "met1", cal_n_x - 0.13, cal_in[1], cal_n_in[2], cal_in[3])

    # pull the gate to vin with one finger beside the buffers
    pull_x = 4.3
    pull = mos_row(top, "pfet", pull_x, pmos_y, 4.0, 0.5, 1, bars=("top",))
    pull_vin, pull_gate = pull["columns"]
    bar = pull["bars"]["top"]
    bar_y = (bar[1] + bar[3]) / 2
    bar_via = snap(pull_vin - 0.4)
    box(top, "met1", bar_via - 0.13, bar[1], bar[2], bar[3])
    via1(top, bar_via, bar_y)
    drops["cal_n"].append((bar_via, bar_y))
    via1(top, pull_gate, pull["column_metal"][1] - 0.16)
    drops["gate"].append((pull_gate, pull["column_metal"][1] - 0.16))

    # tie sources to the rails
    vss_rail = tap_strip(top, "ptap", 0.0, tap_cut, 8.2)
    vin_rail = tap_strip(top, "ntap", 0.0, ntap_cut, pull_x - 0.4)
    box(top, "met1", vin_rail[2] - 0.1, vin_rail[1], pull_vin + 0.13, vin_rail[3])
    for source in (inv1_x + DIFF_AROUND_CUT + CUT / 2, inv2_x + DIFF_AROUND_CUT + CUT / 2):
        box(top, "met1", source - 0.13, vss_rail[1], source + 0.13, nmos_y + 0.3)
        box(top, "met1", source - 0.13, pmos_y + 0.7, source + 0.13, ntap_cut + 0.1)
    for x, net in ((cal_n_x, "cal_n"), (cal_p_x, "cal_p")):
        y = pmos_y + 0.84
        via1(top, x, y)
        drops[net].append((x, y))

    # draw each isolated NMOS in a p-well pocket of its own, its body on a p-tap beside it
    ring_left = 5.8
    hole_left = ring_left + RING_OUT + RING_IN
    pocket_y = 4.2
    holes = []
    pocket_lines = []
    for name, width, length, fingers, nets, gate_net in POCKETS:
        tap_left = hole_left + 0.3
        diff_left = snap(tap_left + 0.29 + 0.4)
        row = mos_row(top, "nfet_lvt", diff_left, pocket_y, width, length, fingers, bars=("bottom",))
        diff = row["diff"]
        tap_column(top, tap_left, diff[1], diff[3])
        tap_middle = tap_left + 0.145
        strap = snap(diff[1] + min(width, 1.0) / 2)
        box(top, "met1", tap_middle - 0.115, strap - 0.15, row["columns"][0] + 0.13, strap + 0.15)

        # run the columns up, and the gate bar out to the right and up
        _, gate_x = drop_row(top, drops, row, nets, row["column_metal"][1] - 0.16, "bottom", gate_net)
        pocket_lines.append((row["columns"][0], gate_x))
        holes.append((hole_left, row["poly"][0] - 0.3, diff[2] + POCKET_MARGIN, diff[3] + POCKET_MARGIN))
        hole_left = diff[2] + POCKET_MARGIN + DIVIDER

    # ring the pockets with deep n-well and an n-well tied to vin, merged with the buffers' well
    hole_bottom = min(hole[1] for hole in holes)
    hole_top = max(hole[3] for hole in holes)
    holes = [(hole[0], hole_bottom, hole[2], hole_top) for hole in holes]
    dnwell = (holes[0][0] - RING_IN, hole_bottom - RING_IN, holes[-1][2] + RING_IN, hole_top + RING_IN)
    top.shapes(layout.layer(*DNWELL)).insert(region(dnwell))
    ring = (dnwell[0] - RING_OUT, dnwell[1] - RING_OUT, dnwell[2] + RING_OUT, dnwell[3] + RING_OUT)
    buffers = (-0.18, pmos_y - 0.18, ring[0], ring[3])
    well = region(ring, buffers) - region(*holes)
    top.shapes(layer(layout, "nwell")).insert(well)

    # draw the PMOS switches in wells tied to their bodies, far enough from the deep n-well
    well_bottom = dnwell[3] + DNWELL_TO_NWELL
    well_y = well_bottom + 0.18
    risers = {}
    ntap_tops = []
    for index, (name, width, fingers, nets, body, gate_net, pins) in enumerate(WELLS):
        # Their drops run down past the pockets' rising lines, so they take the gaps between them.
        well_x = snap(pocket_lines[index][1] + LINE_PITCH - DIFF_AROUND_CUT - CUT / 2)
        row = mos_row(top, "pfet", well_x, well_y, width, 0.15, fingers, bars=("top",))
        diff = row["diff"]
        if index + 1 < len(pocket_lines) and diff[2] + 0.35 + LINE_PITCH > pocket_lines[index + 1][0]:
            raise ValueError(name + " does not fit between the pockets' lines")
        metal_bottom = row["column_metal"][0]
        bar, _ = drop_row(top, drops, row, nets, metal_bottom + 0.16, "top", gate_net)

        # tie the body through an n-tap above the gate bar
        cut = snap(bar[3] + 0.265)
        ntap = tap_strip(top, "ntap", diff[0], cut, diff[2])
        ntap_tops.append(ntap[3])
        body_x = row["columns"][body]
        via1(top, body_x, cut + CUT / 2)
        line(body_x, metal_bottom + 0.16, cut + CUT / 2)
        box(top, "nwell", diff[0] - 0.18, well_bottom, diff[2] + 0.18, cut + CUT + DIFF_AROUND_CUT + 0.18)
        for net, column in pins.items():
            risers[net] = row["columns"][column]

    # join every net's drops on a met1 track between the pockets and the wells
    track_y = {net: snap(ring[3] + 0.4 + index * TRACK_PITCH) for index, net in enumerate(TRACKS)}
    for net, points in drops.items():
        y = track_y[net]
        xs = [x for x, _ in points]
        box(top, "met1", min(xs) - 0.13, y - 0.16, max(xs) + 0.13, y + 0.16)
        for x, start in points:
            line(x, start, y)
            via1(top, x, y)

    # carry the signal nets over the wells on met3 to their pins
    jog_base = snap(max(ntap_tops) + 0.6)
    top_edge = snap(jog_base + (len(TOP_PINS) - 1) * JOG_PITCH + 0.185 + 1.0 + PIN)
    pin_left = ring_left + 0.2
    for index, net in enumerate(TOP_PINS):
        y = jog_base + index * JOG_PITCH
        riser = risers[net]
        pin_x = pin_left + index * PIN_PITCH
        line(riser, track_y[net], y)
        via2(top, riser, y)
        via2(top, pin_x, y)
        box(top, "met3", min(riser, pin_x) - 0.165, y - 0.185, max(riser, pin_x) + 0.165, y + 0.185)
        line(pin_x, y, top_edge)
        box(top, "met2", pin_x - PIN / 2, top_edge - PIN, pin_x + PIN / 2, top_edge)
        port(top, "met2", net, pin_x - PIN / 2, top_edge - PIN, pin_x + PIN / 2, top_edge)

    # bring cal, vin and vss down to the bottom edge
    bottom_edge = snap(min(top.dbbox().bottom, 0.0))
    cal_x = (cal_in[0] + cal_in[2]) / 2
    cal_y = (cal_in[1] + cal_in[3]) / 2
    via1(top, cal_x, cal_y)
    vin_x = snap(cal_x + PIN_PITCH)
    vin_y = ntap_cut + CUT / 2
    via1(top, vin_x, vin_y)
    vss_x = snap(vin_x + PIN_PITCH)
    vss_y = tap_cut + CUT / 2
    via1(top, vss_x, vss_y)
    for net, x, y in (("cal", cal_x, cal_y), ("vin", vin_x, vin_y), ("vss", vss_x, vss_y)):
        line(x, bottom_edge, y)
        box(top, "met2", x - PIN / 2, bottom_edge, x + PIN / 2, bottom_edge + PIN)
        port(top, "met2", net, x - PIN / 2, bottom_edge, x + PIN / 2, bottom_edge + PIN)
    return top
