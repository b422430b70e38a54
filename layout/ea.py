# talon-rail error amplifier

from devices import (
    CUT, DIFF_AROUND_CUT, RES_HEAD, SD_METAL_WIDTH, box, cap_mim_m3_1, label, mos_row, port,
    res_high_po, snap, tap_strip, via1, via2, via3,
)


def draw(layout):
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
    feed_length = 2.0
    feed_dac = mos_row(top, "pfet", 18.6, cascode_row, 1.0, feed_length, 1, bars=("bottom",))
    # the second feed finger stands above the first, clear of the met2 line at y = 25.2
    feed_dac_b = mos_row(top, "pfet", 18.6, cascode_row + 4.5, 1.0, feed_length, 1, bars=("bottom",))
    box(top, "psdm", -1.125, cascode_row - 0.125, feed_dac["diff"][2] + 0.125, cascode_row + 10.125)
    vcp_bar = cas_a["bars"]["bottom"]
    box(top, "met1", vcp_bar[0], vcp_bar[1], column(diode_cp, 1) + 0.13, vcp_bar[3])
    tie_column(diode_cp, 1, vcp_bar[1], diode_cp["column_metal"][1])
    vbp_bar = bias_pair["bars"]["bottom"]
    box(top, "met1", column(bias_pair, 0) - 0.13, vbp_bar[1], feed_dac["bars"]["bottom"][2], vbp_bar[3])
    tie_column(bias_pair, 0, vbp_bar[1], bias_pair["column_metal"][1])
    feed_gate = feed_dac["gates"][0] + feed_length / 2
    box(top, "met1", feed_gate - 0.15, feed_dac["bars"]["bottom"][1], feed_gate + 0.15, feed_dac_b["bars"]["bottom"][3])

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
    box(top, "nwell", -1.18, cascode_row - 0.18, feed_dac["diff"][2] + 0.18, src["diff"][3] + 0.18)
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
    dac_top_b = (feed_dac_b["column_metal"][0] + feed_dac_b["column_metal"][1]) / 2
    stack(dac_trunk, dac_top)
    stack(dac_trunk, dac_top_b)
    stack(dac_trunk, dac_y)
    vertical(dac_trunk, dac_y - 0.2, dac_top_b + 0.2)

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
