# talon-rail pass device

from devices import (
    CUT, DIFF_AROUND_CUT, IMPLANT_AROUND_DIFF, NWELL_AROUND_DIFF, box, mos_row, port, sd_column, snap, via_column,
)

# The implants of a tap and its neighbouring group meet halfway across the gap between them.
TAP_WIDTH = CUT + 2 * DIFF_AROUND_CUT
TAP_GAP = 0.27
IMPLANT_REACH = TAP_GAP / 2


def tap_column(cell, x, bottom, top):
    """Draw a vertical well tap centred on x, contacted like a source column but 0.12 um inside its ends."""
    half = TAP_WIDTH / 2
    box(cell, "tap", x - half, bottom, x + half, top)
    box(cell, "nsdm", x - half - IMPLANT_REACH, bottom - IMPLANT_AROUND_DIFF, x + half + IMPLANT_REACH, top + IMPLANT_AROUND_DIFF)
    sd_column(cell, x, bottom + 0.06, top - 0.06)


def draw(layout):
    groups = 5
    group_fingers = 10
    length = 0.15

    # Fifty fingers of 50 um keep the 2.5 mm width while every whole-circuit run
    # evaluates 50 instances instead of 250. A wide pass device has no matching to
    # lose, and each group sits between two well taps, so no diffusion is more than
    # 3 um from one.
    finger_width = 50.0

    # Rails are met2, sized at the kit's 2.8 mA/um for met2 at Tj = 90 C
    # (technology LEF), so 10 mA needs 3.6 um
    rail_width = 5.0

    # Source and drain strips alternate along the fingers, so no column carries
    # its current further than one strip on met1.
    strips = 8
    strip_gap = 0.4
    top = layout.create_cell("pass_device")

    # draw the groups between well taps
    rows, taps, x = [], [], 0.0
    for index in range(groups + 1):
        taps.append(snap(x + TAP_WIDTH / 2))
        x = snap(x + TAP_WIDTH + TAP_GAP)
        if index == groups:
            break
        row = mos_row(top, "pfet", x, 0, finger_width, length, group_fingers)
        rows.append(row)
        right = row["diff"][2]
        box(top, "psdm", right, -IMPLANT_AROUND_DIFF, right + IMPLANT_REACH, finger_width + IMPLANT_AROUND_DIFF)
        box(top, "psdm", x - IMPLANT_REACH, -IMPLANT_AROUND_DIFF, x, finger_width + IMPLANT_AROUND_DIFF)
        x = snap(right + TAP_GAP)
    for tap in taps:
        tap_column(top, tap, 0, finger_width)
    right = taps[-1] + TAP_WIDTH / 2
    bars = rows[0]["bars"]
    bottom_edge = bars["bottom"][1] - 0.3
    top_edge = bars["top"][3] + 0.3
    box(top, "nwell", -NWELL_AROUND_DIFF, bottom_edge, right + NWELL_AROUND_DIFF, top_edge)

    # join gate bars across the groups, and the two bars by met1 trunks at both sides
    gate_left, gate_right = -0.7, -0.4
    strap_left, strap_right = right + 0.4, right + 0.7
    box(top, "met1", gate_left, bottom_edge, gate_right, top_edge)
    box(top, "met1", strap_left, bottom_edge, strap_right, top_edge)
    for side in ("bottom", "top"):
        bar = bars[side]
        box(top, "met1", gate_left, bar[1], strap_right, bar[3])

    # run alternating met2 strips over the fingers, vin to the left rail and vout to the right
    vin_left = gate_left - 0.6 - rail_width
    vout_left = strap_right + 0.6
    pitch = finger_width / strips
    column_bottom, column_top = rows[0]["column_metal"]
    for index in range(strips):
        low = snap(index * pitch + strip_gap / 2)
        high = snap((index + 1) * pitch - strip_gap / 2)
        source = index % 2 == 0
        if source:
            box(top, "met2", vin_left, low, right, high)
        else:
            box(top, "met2", 0, low, vout_left, high)
        low, high = max(low, column_bottom) + 0.085, min(high, column_top) - 0.085
        for row in rows:
            for column, centre in enumerate(row["columns"]):
                if (column % 2 == 0) == source:
                    via_column(top, centre, low, high)
        if source:
            for tap in taps:
                via_column(top, tap, low, high)
    box(top, "met2", vin_left, bottom_edge, vin_left + rail_width, top_edge)
    box(top, "met2", vout_left, bottom_edge, vout_left + rail_width, top_edge)

    # label ports, the gate where the right strap meets the upper bar, clear of the met2 strips
    upper = bars["top"]
    port(top, "met2", "vin", vin_left, bottom_edge, vin_left + rail_width, bottom_edge + rail_width)
    port(top, "met2", "vout", vout_left, bottom_edge, vout_left + rail_width, bottom_edge + rail_width)
    port(top, "met1", "gate", strap_left, upper[1], strap_right, upper[3])
    return top
