# talon-rail feedback divider

import klayout.db as db

from devices import (
    CUT, DIFF_AROUND_CUT, RES_HEAD, box, cap_mim_m3_1, cut_grid, port, res_high_po, tap_strip, via1, via_stack,
)


# Rows from the bottom: "a" above the tap, "b" below it, "d" an end dummy on vss
UNIT_ROWS = "dbbbaabbbd"
UNIT_W = 2.85
UNIT_L = 107.5
ROW_GAP = 1.3
CFF = 16.0


def draw(layout):
    top = layout.create_cell("divider")
    pitch = UNIT_W + ROW_GAP
    length = UNIT_L + 2 * RES_HEAD
    rows = [index * pitch for index in range(len(UNIT_ROWS))]

    # draw the units upright in a scratch cell and lay them across by the diagonal mirror,
    # so the cell stays low; heads then sit at the left (x = 0) and right ends of each row
    units = layout.create_cell("divider_units")
    for y in rows:
        res_high_po(units, y, RES_HEAD, UNIT_W, UNIT_L)
    top.insert(db.DCellInstArray(units.cell_index(), db.DTrans(db.DTrans.M45)))
    top.flatten(True)
    left = [(0.0, y, RES_HEAD, y + UNIT_W) for y in rows]
    right = [(length - RES_HEAD, y, length, y + UNIT_W) for y in rows]

    def link(heads, lower, upper):
        box(top, "met1", heads[lower][0], heads[lower][1], heads[lower][2], heads[upper][3])

    # join the string: vout, a5, a4, fb_tap, b3, b2, b1, b8, b7, b6, vss
    link(right, 4, 5)
    link(left, 3, 4)
    link(right, 2, 3)
    link(left, 1, 2)
    link(left, 7, 8)
    link(right, 6, 7)

    # jump from b1 to b8 on met2 over the right heads
    jump_x = length - RES_HEAD / 2
    box(top, "met2", jump_x - 0.4, rows[1] + 0.4, jump_x + 0.4, rows[8] + UNIT_W - 0.4)
    for row in (1, 8):
        cut_grid(top, "via", jump_x - 0.3, rows[row] + 0.5, jump_x + 0.3, rows[row] + UNIT_W - 0.5, 0.15, 0.32)

    # tap the substrate below and above the array, each strip tied to its dummy's heads
    tap_low = -1.5 - DIFF_AROUND_CUT - CUT
    tap_high = rows[-1] + UNIT_W + 1.5 + DIFF_AROUND_CUT
    strips = [tap_strip(top, "ptap", 0.0, cut, length) for cut in (tap_low, tap_high)]
    for heads in (left, right):
        box(top, "met1", heads[0][0], strips[0][1], heads[0][2], heads[0][3])
        box(top, "met1", heads[-1][0], heads[-1][1], heads[-1][2], strips[1][3])

    # run vss, vout and fb_tap on met2 left of the array, each fed by met1 stubs from its heads
    vss_x, vout_x, fb_x = -1.0, -2.6, -6.2
    edge_high = strips[1][3] + 1.5
    stubs = {vss_x: (0, 6, 9), vout_x: (5,), fb_x: (4,)}
    for x, heads in stubs.items():
        for row in heads:
            box(top, "met1", x - 0.4, rows[row] + 0.6, 0.6, rows[row] + UNIT_W - 0.6)
            cut_grid(top, "via", x - 0.3, rows[row] + 0.7, x + 0.3, rows[row] + UNIT_W - 0.7, 0.15, 0.32)
    box(top, "met2", vss_x - 0.4, rows[0] + 0.6, vss_x + 0.4, rows[9] + UNIT_W - 0.6)
    box(top, "met2", vout_x - 0.4, rows[5] + 0.6, vout_x + 0.4, edge_high)
    box(top, "met2", fb_x - 0.4, rows[4] + 0.6, fb_x + 0.4, edge_high)

    # place Cff left of the lines, fb_tap on its met3 plate and vout on its met4 plate
    cff_x = fb_x - 4.3 - CFF
    cff_y = rows[3]
    plate = cap_mim_m3_1(top, cff_x, cff_y, CFF, CFF)
    strap_y = rows[4] + 0.6
    box(top, "met3", cff_x, strap_y, fb_x + 0.4, strap_y + 1.6)
    cut_grid(top, "via2", fb_x - 0.4, strap_y, fb_x + 0.4, strap_y + 1.6, 0.2, 0.4)
    drop = via_stack(top, vout_x - 0.8, cff_y + CFF - 2.4, 1.6, ("via2", "via3"))
    box(top, "met4", plate.right - 1.0, drop.bottom, drop.right, drop.top)

    # bring vss up from the upper strip, so every pin sits on the top edge
    pin_x = 1.0
    via1(top, pin_x, (strips[1][1] + strips[1][3]) / 2)
    box(top, "met2", pin_x - 0.4, strips[1][1], pin_x + 0.4, edge_high)

    port(top, "met2", "vss", pin_x - 0.4, edge_high - 0.8, pin_x + 0.4, edge_high)
    port(top, "met2", "vout", vout_x - 0.4, edge_high - 0.8, vout_x + 0.4, edge_high)
    port(top, "met2", "fb_tap", fb_x - 0.4, edge_high - 0.8, fb_x + 0.4, edge_high)
    return top
