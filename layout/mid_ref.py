# talon-rail mid-supply reference

from devices import (
    RES_HEAD, box, cap_mim_m3_1, inverter, mos_row, port, res_high_po, tap_strip, via1, via2,
    via_stack,
)


# Segment order across the array: "a" belongs to the upper leg (top to mid), "b" to the
# lower leg (mid to bottom), "d" is a dummy with both heads on vss.
SEGMENTS = "dabbaabbad"
SEGMENT_W = 0.35
SEGMENT_L = 50.0
SEGMENT_PITCH = 1.0


def draw(layout):
    top = layout.create_cell("mid_ref")
    pin = 0.8

    def pin_drop(name, x, y):
        box(top, "met2", x - 0.15, 0.0, x + 0.15, y)
        box(top, "met2", x - pin / 2, 0.0, x + pin / 2, pin)
        port(top, "met2", name, x - pin / 2, 0.0, x + pin / 2, pin)

    def met2_line(x0, y0, x1, y1, width=0.26):
        box(top, "met2", min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)

    def met3_line(y, left, right):
        box(top, "met3", left - 0.165, y - 0.15, right + 0.165, y + 0.15)

    def up(x, y):
        via1(top, x, y)
        via2(top, x, y)

    # tap the substrate along the whole bottom
    tap_cut = 1.2
    vss_rail = tap_strip(top, "ptap", -1.3, tap_cut, 24.7)

    # draw both legs and the end dummies as straight segments
    base = 2.7 + RES_HEAD
    heads = [res_high_po(top, index * SEGMENT_PITCH, base, SEGMENT_W, SEGMENT_L) for index in range(len(SEGMENTS))]
    bottom_heads = [pair[0] for pair in heads]
    top_heads = [pair[1] for pair in heads]
    centres = [head.center().x for head in bottom_heads]

    def join(row, first, second):
        a, b = row[first], row[second]
        box(top, "met1", a.left, a.bottom, b.right, a.top)

    # chain the upper leg: top at 1, then 1-4, 4-5, 5-8, mid at 8
    link_top = top_heads[0].bottom + 0.72
    for first, second in ((1, 4), (5, 8)):
        via1(top, centres[first], link_top)
        via1(top, centres[second], link_top)
        met2_line(centres[first], link_top, centres[second], link_top)
    join(bottom_heads, 4, 5)

    # chain the lower leg: mid at 7, then 7-6, 6-3, 3-2, bottom at 2
    join(top_heads, 6, 7)
    join(top_heads, 2, 3)
    link_bottom = bottom_heads[0].bottom + 1.75
    via1(top, centres[3], link_bottom)
    via1(top, centres[6], link_bottom)
    met2_line(centres[3], link_bottom, centres[6], link_bottom)
    join(bottom_heads, 7, 8)

    # tie both dummies to vss, on a rail left of the array and through the bottom tap
    dummy_link = top_heads[0].bottom + 1.62
    box(top, "met1", -1.2, vss_rail[1], -0.9, top_heads[0].top)
    box(top, "met1", -1.2, top_heads[0].bottom, top_heads[0].right, top_heads[0].top)
    via1(top, centres[0], dummy_link)
    via1(top, centres[-1], dummy_link)
    met2_line(centres[0], dummy_link, centres[-1], dummy_link)
    for head in (bottom_heads[0], bottom_heads[-1]):
        box(top, "met1", head.left, vss_rail[1], head.right, head.bottom)

    # buffer cal twice beside the array, then the two end switches
    nmos_y = 1.85
    pmos_y = nmos_y + 2.0
    ntap_cut = 6.31
    first, first_out = inverter(top, 12.0, nmos_y, pmos_y)
    second, second_out = inverter(top, 14.0, nmos_y, pmos_y)
    switch_low = mos_row(top, "nfet", 16.0, nmos_y, 1.0, 0.15, 1, bars=("top",))
    switch_high = mos_row(top, "pfet", 18.0, pmos_y, 2.0, 0.15, 1, bars=("bottom",))
    vin_rail = tap_strip(top, "ntap", 11.3, ntap_cut, 20.6)
    box(top, "nwell", 11.12, pmos_y - 0.18, 20.78, ntap_cut + 0.23 + 0.18)

    # tie the sources to the rails
    for x in (12.145, 14.145):
        box(top, "met1", x - 0.13, vss_rail[1], x + 0.13, nmos_y + 0.3)
        box(top, "met1", x - 0.13, pmos_y + 0.7, x + 0.13, vin_rail[3])
    low_source = switch_low["columns"][0]
    box(top, "met1", low_source - 0.13, vss_rail[1], low_source + 0.13, switch_low["column_metal"][1])
    high_source = switch_high["columns"][0]
    box(top, "met1", high_source - 0.13, switch_high["column_metal"][0], high_source + 0.13, vin_rail[3])

    # cal_n drives the second inverter and the upper switch
    box(top, "met1", first_out - 0.13, first[1], second[2], first[3])
    high_bar = switch_high["bars"]["bottom"]
    cal_n_x = 17.5
    box(top, "met1", cal_n_x - 0.2, high_bar[1], high_bar[2], high_bar[3])
    cal_n_y = 5.0
    via1(top, first_out, 4.6)
    met2_line(first_out, 4.6, first_out, cal_n_y, 0.37)
    via2(top, first_out, cal_n_y)
    via1(top, cal_n_x, (high_bar[1] + high_bar[3]) / 2)
    met2_line(cal_n_x, (high_bar[1] + high_bar[3]) / 2, cal_n_x, cal_n_y, 0.37)
    via2(top, cal_n_x, cal_n_y)
    met3_line(cal_n_y, first_out, cal_n_x)

    # cal_p drives the lower switch
    low_bar = switch_low["bars"]["top"]
    box(top, "met1", second_out - 0.13, low_bar[1], low_bar[2], low_bar[3])

    # join the switches to the legs' outer ends on met3
    top_y, bottom_y = 4.3, 3.2
    high_drain = switch_high["columns"][1]
    up(centres[1], top_y)
    up(high_drain, top_y)
    met3_line(top_y, centres[1], high_drain)
    low_drain = switch_low["columns"][1]
    up(centres[2], bottom_y)
    via1(top, low_drain, 2.35)
    met2_line(low_drain, 2.35, low_drain, bottom_y, 0.37)
    via2(top, low_drain, bottom_y)
    met3_line(bottom_y, centres[2], low_drain)

    # hold mid on the MIM, bottom plate on vss through a stack down to the tap
    capm_x, capm_y, capm_side = 13.0, 9.0, 10.0
    plate = cap_mim_m3_1(top, capm_x, capm_y, capm_side, capm_side)
    box(top, "met3", capm_x + capm_side, capm_y - 0.2, 24.4, capm_y + 1.0)
    via_stack(top, 23.6, capm_y + 0.1, 0.8, ("via", "via2"))
    box(top, "met1", 23.75, vss_rail[1], 24.25, capm_y + 0.9)

    # Keep the mid stack's met3 2 um from capm (Magic's capm.11 asks for 1.34 um).
    mid_x = (centres[7] + centres[8]) / 2
    mid_y = capm_y + capm_side / 2
    via1(top, mid_x, 3.0)
    stack = via_stack(top, 10.2, mid_y - 0.4, 0.8, ("via2", "via3"))
    met2_line(mid_x, mid_y, stack.left, mid_y, 0.3)
    box(top, "met4", stack.left, stack.bottom, plate.left + 0.5, stack.top)

    # drop every port to a met2 pin on the bottom edge
    pin_drop("vss", 3.0, tap_cut + 0.085)
    via1(top, 3.0, tap_cut + 0.085)
    pin_drop("mid", mid_x, mid_y)
    pin_drop("cal", 11.68, (first[1] + first[3]) / 2)
    via1(top, 11.68, (first[1] + first[3]) / 2)
    pin_drop("vin", 20.2, ntap_cut + 0.085)
    via1(top, 20.2, ntap_cut + 0.085)
    return top
