# talon-rail Rz-Cz network

from devices import (
    CUT, DIFF_AROUND_CUT, RES_HEAD, box, cap_mim_m3_1, port, res_high_po, snap, tap_strip, via,
    via2, via3, via_stack,
)


def draw(layout):
    rz_w = 1.41
    rz_l = 55.0
    rz_segments = 3
    rz_gap = 1.3
    cz_units = 4
    cz_w = 50.0
    cz_l = 66.0

    top = layout.create_cell("rzcz")
    gap = 2.0
    stack = 2.0

    # place the Cz units two across on one met3 bottom plate (vin)
    columns = min(cz_units, 2)
    rows = (cz_units + 1) // 2
    plates = [cap_mim_m3_1(top, (unit % 2) * (cz_w + gap), (unit // 2) * (cz_l + gap), cz_w, cz_l) for unit in range(cz_units)]
    box(top, "met3", -0.2, -0.2, columns * cz_w + (columns - 1) * gap + 0.2, rows * cz_l + (rows - 1) * gap + 0.2)

    # join the met4 top plates (zc) across the gaps
    for unit, plate in enumerate(plates):
        middle = plate.center()
        if unit % 2 == 0 and unit + 1 < cz_units:
            box(top, "met4", plate.right, middle.y - 2.5, plates[unit + 1].left, middle.y + 2.5)
        if unit + 2 < cz_units:
            box(top, "met4", middle.x - 2.5, plate.top, middle.x + 2.5, plates[unit + 2].bottom)

    # place Rz on the left in three straight segments joined on met1, gate at the
    # leftmost segment's bottom head and zc at the rightmost segment's top head
    # Keep the stack's met3 2 um from capm, because Magic wants 1.34 um between capm and other met3.
    segment_l = snap(rz_l / rz_segments)
    rz_x = -gap - stack - 1.0 - rz_w
    segment_x = [rz_x - (rz_segments - 1 - index) * (rz_w + rz_gap) for index in range(rz_segments)]
    heads = [res_high_po(top, x, RES_HEAD, rz_w, segment_l) for x in segment_x]
    for index in range(rz_segments - 1):
        side = 1 if index % 2 == 0 else 0
        left, right = heads[index][side], heads[index + 1][side]
        box(top, "met1", left.left, left.bottom, right.right, left.top)
    gate_head, zc_head = heads[0][0], heads[-1][1]
    zc_y = zc_head.center().y - stack / 2
    via_stack(top, -gap - stack, zc_y, stack, ("via", "via2", "via3"))
    box(top, "met1", zc_head.right, zc_head.bottom, -gap - stack, zc_head.top)
    box(top, "met4", -gap - stack, zc_y, plates[0].left, zc_y + stack)

    # tie Rz's body to vin through an nwell tapped 1.5 um below its poly
    tap_cut = -1.5 - DIFF_AROUND_CUT - CUT
    tap_strip(top, "ntap", rz_x, tap_cut, -gap)
    box(top, "nwell", rz_x - 0.6, tap_cut - 0.3, -gap + 0.18, tap_cut + 0.6)
    box(top, "nwell", segment_x[0] - 0.6, tap_cut - 0.3, rz_x + rz_w + 0.6, zc_head.top + 0.6)

    # lift vin from the tap to a met3 strap into the bottom plate
    vin = via_stack(top, -gap - stack, -stack - 1.0, stack, ("via", "via2"))
    box(top, "met3", vin.left, vin.bottom, 1.0, 0.0)

    port(top, "met1", "gate", gate_head.left, gate_head.bottom, gate_head.right, gate_head.top)
    port(top, "met3", "vin", vin.left, vin.bottom, vin.right, vin.top)
    return top
