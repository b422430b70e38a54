# talon-rail output bleeder

from devices import CUT, DIFF_AROUND_CUT, NWELL_AROUND_DIFF, SD_METAL_WIDTH, box, mos_row, port, snap, tap_strip, via1

# sink of w = 18 and switch of w = 16 as equal fingers
FINGERS = 2
FINGER_W = 9.0
LENGTH = 2.0
SWITCH_W = 8.0
SWITCH_L = 0.15
PIN = 0.8
PIN_PITCH = 3.5

# substrate tap's end to the switch, for the psdm spacing of 0.38 um between them
TAP_TO_SWITCH = 0.64


def draw(layout):
    top = layout.create_cell("bleeder")

    # tap the substrate below the sink
    tap_cut = 0.3
    sink_y = snap(tap_cut + CUT + DIFF_AROUND_CUT + 0.4)
    sink = mos_row(top, "nfet", 0.0, sink_y, FINGER_W, LENGTH, FINGERS, bars=("top",))
    left, right = sink["diff"][0] - 0.6, sink["diff"][2] + 0.6
    rail = tap_strip(top, "ptap", left, tap_cut, right)
    box(top, "met1", left, rail[1], right, rail[3])

    # draw the switch right of the sink, its well tapped on the same line
    switch_x = snap(right + TAP_TO_SWITCH)
    switch = mos_row(top, "pfet", switch_x, sink_y, SWITCH_W, SWITCH_L, FINGERS, bars=("top",))
    well_right = switch["diff"][2]
    well_rail = tap_strip(top, "ntap", switch_x, tap_cut, well_right)
    box(top, "nwell", switch_x - NWELL_AROUND_DIFF, tap_cut - DIFF_AROUND_CUT - NWELL_AROUND_DIFF, well_right + NWELL_AROUND_DIFF, sink_y + SWITCH_W + NWELL_AROUND_DIFF)

    # tie the sink's even columns to vss, and the switch's to its well
    columns = sink["columns"]
    metal_bottom, metal_top = sink["column_metal"]
    half = SD_METAL_WIDTH / 2
    for x in columns[::2]:
        box(top, "met1", x - half, rail[1], x + half, metal_top)
    switch_columns = switch["columns"]
    switch_top = switch["column_metal"][1]
    for x in switch_columns[::2]:
        box(top, "met1", x - half, well_rail[1], x + half, switch_top)

    # join the sink's drain to the switch's on met2
    middle = snap((metal_bottom + metal_top) / 2)
    for x in (columns[1], switch_columns[1]):
        via1(top, x, middle)
    box(top, "met2", columns[1] - 0.16, middle - 0.13, switch_columns[1] + 0.16, middle + 0.13)

    # take vout from the switch's left source over to its pin
    bar = sink["bars"]["top"]
    top_edge = snap(bar[3] + 2.2)
    strap_y = snap(bar[3] + 0.6)
    ibias_x = left + PIN / 2
    vout_x = snap(max(columns[-2], ibias_x + PIN_PITCH))
    source_x = switch_columns[0]
    source_y = snap(switch_top - 0.16)
    via1(top, source_x, source_y)
    box(top, "met2", source_x - 0.16, source_y, source_x + 0.16, strap_y + 0.2)
    box(top, "met2", vout_x - 0.16, strap_y - 0.2, source_x + 0.16, strap_y + 0.2)

    # bring ibias out past the left end of the gate bar
    bar_y = (bar[1] + bar[3]) / 2
    box(top, "met1", ibias_x - 0.13, bar[1], bar[0], bar[3])
    via1(top, ibias_x, bar_y)

    # bring off out past the right end of the switch's gate bar
    # The via sits 0.045 um up the bar, so its met1 pad stays as far from the source column as the bar does.
    off_x = snap(vout_x + PIN_PITCH + PIN)
    switch_bar = switch["bars"]["top"]
    off_y = snap((switch_bar[1] + switch_bar[3]) / 2 + 0.045)
    box(top, "met1", switch_bar[0], switch_bar[1], off_x + 0.13, switch_bar[3])
    via1(top, off_x, off_y)

    # label the pins on both edges
    bottom_edge = rail[1] - 0.4
    box(top, "met2", ibias_x - 0.16, bar_y, ibias_x + 0.16, top_edge)
    box(top, "met2", vout_x - 0.16, strap_y, vout_x + 0.16, top_edge)
    box(top, "met2", off_x - 0.16, off_y, off_x + 0.16, top_edge)
    vss_x = columns[2]
    via1(top, vss_x, (rail[1] + rail[3]) / 2)
    pins = (("ibias", ibias_x, top_edge - PIN), ("vout", vout_x, top_edge - PIN), ("off", off_x, top_edge - PIN), ("vss", vss_x, bottom_edge))
    for name, x, bottom in pins:
        box(top, "met2", x - PIN / 2, bottom, x + PIN / 2, bottom + PIN)
        port(top, "met2", name, x - PIN / 2, bottom, x + PIN / 2, bottom + PIN)
    return top
