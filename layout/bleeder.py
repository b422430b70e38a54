# talon-rail output bleeder

from devices import CUT, DIFF_AROUND_CUT, SD_METAL_WIDTH, box, mos_row, port, snap, tap_strip, via1

# sink of w = 18 as equal fingers
FINGERS = 2
FINGER_W = 9.0
LENGTH = 2.0
PIN = 0.8
PIN_PITCH = 3.5


def draw(layout):
    top = layout.create_cell("bleeder")

    # tap the substrate below the sink
    tap_cut = 0.3
    sink_y = snap(tap_cut + CUT + DIFF_AROUND_CUT + 0.4)
    sink = mos_row(top, "nfet", 0.0, sink_y, FINGER_W, LENGTH, FINGERS, bars=("top",))
    left, right = sink["diff"][0] - 0.6, sink["diff"][2] + 0.6
    rail = tap_strip(top, "ptap", left, tap_cut, right)
    box(top, "met1", left, rail[1], right, rail[3])

    # tie the even columns to vss, the odd ones to vout
    columns = sink["columns"]
    metal_bottom, metal_top = sink["column_metal"]
    half = SD_METAL_WIDTH / 2
    for x in columns[::2]:
        box(top, "met1", x - half, rail[1], x + half, metal_top)
    bar = sink["bars"]["top"]
    top_edge = snap(bar[3] + 2.2)
    strap_y = snap(bar[3] + 0.6)
    middle = snap((metal_bottom + metal_top) / 2)
    for x in columns[1::2]:
        via1(top, x, middle)
        box(top, "met2", x - 0.16, middle, x + 0.16, strap_y + 0.2)
    ibias_x = left + PIN / 2
    vout_x = snap(max(columns[-2], ibias_x + PIN_PITCH))
    box(top, "met2", columns[1] - 0.16, strap_y - 0.2, vout_x + 0.16, strap_y + 0.2)

    # bring ibias out past the left end of the gate bar
    bar_y = (bar[1] + bar[3]) / 2
    box(top, "met1", ibias_x - 0.13, bar[1], bar[0], bar[3])
    via1(top, ibias_x, bar_y)

    # label the pins on both edges
    bottom_edge = rail[1] - 0.4
    box(top, "met2", ibias_x - 0.16, bar_y, ibias_x + 0.16, top_edge)
    box(top, "met2", vout_x - 0.16, strap_y, vout_x + 0.16, top_edge)
    vss_x = columns[2]
    via1(top, vss_x, (rail[1] + rail[3]) / 2)
    for name, x, bottom in (("ibias", ibias_x, top_edge - PIN), ("vout", vout_x, top_edge - PIN), ("vss", vss_x, bottom_edge)):
        box(top, "met2", x - PIN / 2, bottom, x + PIN / 2, bottom + PIN)
        port(top, "met2", name, x - PIN / 2, bottom, x + PIN / 2, bottom + PIN)
    return top
