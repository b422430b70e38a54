# talon-rail analog core

import importlib

import klayout.db as db

from devices import LAYERS, box, label, port, via1, via2

METALS = ["met1", "met2", "met3", "met4", "met5"]
CUTS = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2), "met4": ("via4", 0.8)}

# least square pad of each metal in a tower (um); met4 under a via4 needs more
PAD = {"met1": 0.32, "met2": 0.5, "met3": 0.5, "met4": 0.5, "met5": 1.6}
VIA4_PAD = 1.2
WIDTH = {"met1": 0.3, "met2": 0.3, "met3": 0.3, "met4": 0.5, "met5": 1.6}

# Leaves of the two rows, left to right. The lower row's pins face up into the wiring
# channel and the upper row's face down, so each leaf is mirrored where its pins need it.
LOWER = [("comparator", db.DTrans.R0), ("cal_switches", db.DTrans.R0), ("bleeder", db.DTrans.R0), ("ea", db.DTrans.R0),
         ("trim_dac", db.DTrans.R0), ("pass_device", db.DTrans.R90)]
UPPER = [("divider", db.DTrans.R90), ("keep_alive", db.DTrans.R0), ("brown_out", db.DTrans.M0), ("mid_ref", db.DTrans.R0),
         ("rzcz", db.DTrans.R0)]
GAP = 3.0

# trim_dac sits 3 um low, so its folding buses meet ea's trunks below ea's Cf plate
DROP = {"trim_dac": 3.0}

# met2 edge pins of the drawn leaves that join channel tracks, by net; ea, trim_dac,
# pass_device and rzcz have inner pins and are joined by their own functions below
LOWER_PINS = {"comparator": ["vin", "ea_out", "mid"], "cal_switches": ["vin", "inp", "vref", "ea_out", "cal"],
              "bleeder": ["ibias", "vout"]}
UPPER_PINS = {"divider": ["vout", "vss", "fb_tap"], "keep_alive": ["vss", "vout", "vref", "ibias", "fb_tap"],
              "brown_out": ["vin", "vss", "vref", "ibias"], "mid_ref": ["vin", "mid", "cal", "vss"]}
PIN_NAMES = {("comparator", "ea_out"): "inp", ("comparator", "mid"): "inn"}

# lower-row leaves whose vss pin sits on the bottom edge, over the vss rail
RAIL_VSS = ["bleeder", "comparator", "cal_switches"]

# channel tracks on met4, bottom up
TRACKS = ["gate", "vout", "vin", "vss", "ibias", "vref", "inp", "ea_out", "cal", "mid", "fb_tap"]
TRACK_PITCH = 1.2


def tower(cell, x, y, low, high, pads=None):
    """Stack one cut a level at (x, y) from metal low up to metal high, each metal with a pad (width, height)."""
    first, last = sorted((METALS.index(low), METALS.index(high)))
    for index in range(first, last + 1):
        metal = METALS[index]
        side = VIA4_PAD if metal == "met4" and index < last else PAD[metal]
        width, height = (pads or {}).get(metal, (side, side))
        box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if index < last:
            cut, size = CUTS[metal]
            box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strap(cell, metal, points, width=None):
    """Draw a Manhattan strap through the points, each leg a box of the given width."""
    half = (width or WIDTH[metal]) / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"strap leg from {(x1, y1)} to {(x2, y2)} is not Manhattan")
        box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Placed:
    """A leaf placed in the top cell, with its pins in top coordinates."""

    def __init__(self, top, cell, x, y, orientation):
        self.cell = cell
        self.trans = db.DTrans(orientation, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.bounds = cell.dbbox().transformed(self.trans)
        self.side_pins = []

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def pins(self, name):
        """Every pin box of a port in top coordinates, with its metal."""
        layout, found = self.cell.layout(), []
        for metal in METALS:
            number, datatype = LAYERS[metal + "_pin"]
            texts = [text.dtext for text in self.cell.shapes(layout.layer(number, 5)).each(db.Shapes.STexts) if text.dtext.string == name]
            for shape in self.cell.shapes(layout.layer(number, datatype)).each():
                if any(shape.dbox.contains(db.DPoint(text.x, text.y)) for text in texts):
                    found.append((shape.dbox.transformed(self.trans), metal))
        if not found:
            raise KeyError(f"{self.cell.name} has no pin {name}")
        return found

    def pin(self, name):
        return self.pins(name)[0][0]


def place_row(top, leaves, row, bottom):
    """Place a row left to right from x = 0, each leaf's bottom edge on the row's, less its drop."""
    placed, x = {}, 0.0
    for name, orientation in row:
        bounds = leaves[name].dbbox().transformed(db.DTrans(orientation, db.DVector()))
        placed[name] = Placed(top, leaves[name], x - bounds.left, bottom - DROP.get(name, 0.0) - bounds.bottom, orientation)
        x = placed[name].bounds.right + GAP
    return placed


class Channel:
    """Tracks on met4 between the rows, each net's drops landing on its own track."""

    def __init__(self, top, bottom):
        self.top = top
        self.y = {net: bottom + 1.0 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
        self.ends = {}

    def land(self, net, x, metal):
        y = self.y[net]
        tower(self.top, x, y, metal, "met4")
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def rise(self, net, x, y, metal="met3"):
        """A drop from a pin of the lower row at (x, y) up to the net's track."""
        strap(self.top, metal, [(x, y), (x, self.y[net])])
        self.land(net, x, metal)

    def lift(self, net, x, start, stop):
        """A met2 stub from a lower-row pin at start up to stop, clear of its leaf, then a drop to the track."""
        strap(self.top, "met2", [(x, start), (x, stop)])
        tower(self.top, x, stop, "met2", "met3")
        self.rise(net, x, stop)

    def fall(self, net, x, y, metal="met2"):
        """A drop from a pin of the upper row at (x, y) down to the net's track."""
        strap(self.top, metal, [(x, y), (x, self.y[net])])
        self.land(net, x, metal)

    def draw_tracks(self):
        for net, (low, high) in self.ends.items():
            strap(self.top, "met4", [(low, self.y[net]), (high, self.y[net])])


def to_rail(top, x, y, rail):
    """Drop a lower-row vss point on met2 to the met3 vss rail under the row."""
    strap(top, "met2", [(x, y), (x, rail)])
    tower(top, x, rail, "met2", "met3")


def edge_pin(top, channel, net, placed, name, lower):
    """Join a met2 pin on a leaf's edge to its net's track.

    A pin that faces the channel drops straight to it (on met3 from the lower row, on met2
    from the upper row). A pin on any other edge is lifted to met5 just outside the leaf and
    crosses over it.
    """
    pin, bounds = placed.pin(name), placed.bounds
    x = pin.center().x
    if lower and abs(pin.top - bounds.top) < 0.05:
        channel.lift(net, x, pin.top - 0.4, pin.top + 0.4)
        return
    if not lower and abs(pin.bottom - bounds.bottom) < 0.05:
        channel.fall(net, x, pin.bottom + 0.4)
        return

    # lift a pin on the far or a side edge to met5 outside the leaf
    y = pin.center().y
    if abs(pin.bottom - bounds.bottom) < 0.05 or abs(pin.top - bounds.top) < 0.05:
        outside = pin.bottom - 1.2 if abs(pin.bottom - bounds.bottom) < 0.05 else pin.top + 1.2
        strap(top, "met2", [(x, y), (x, outside)])
        y = outside
    else:
        # Side pins of one leaf step outward, so their met5 straps keep their spacing.
        side = "left" if abs(pin.left - bounds.left) < 0.05 else "right"
        step = 3.2 * placed.side_pins.count(side)
        placed.side_pins.append(side)
        outside = pin.left - 1.2 - step if side == "left" else pin.right + 1.2 + step
        strap(top, "met2", [(x, y), (outside, y)])
        x = outside
    tower(top, x, y, "met2", "met5")
    strap(top, "met5", [(x, y), (x, channel.y[net])])
    channel.land(net, x, "met5")


def join_ea(top, channel, ea, rail):
    """Lift ea's inner pins to the channel on met3, and tie its bottom tap to the vss rail."""
    for net, x, y in (("vref", 2.73, 20.9), ("inp", 4.06, 20.4), ("ea_out", 12.9, 24.3), ("vout", 31.0, 42.6)):
        point = ea.point(x, y)
        channel.rise(net, point.x, point.y)

    # leave the ibias bar between the pair's buses
    point = ea.point(5.3, 7.95)
    via1(top, point.x, point.y)
    via2(top, point.x, point.y)
    channel.rise("ibias", point.x, point.y)

    # lift the vin bus over the folding sources
    point = ea.point(2.0, 41.8)
    channel.lift("vin", point.x, point.y, ea.bounds.top + 0.5)

    point = ea.point(10.0, 0.145)
    via1(top, point.x, point.y)
    to_rail(top, point.x, point.y, rail)


def join_trim_dac(top, channel, dac, ea, rail):
    """Strap the folding nodes and the unit bias to ea on met4 below its Cf plate, and tie vin and vss."""
    # The unit bias track has the bit 0 sink track 0.15 um away, so its via2 pad is narrow.
    for local, target, metal, pads in (((3.7, 26.295), 6.44, "met3", None), ((4.7, 27.095), 0.35, "met3", None),
                                       ((6.12, 20.85), 21.07, "met2", {"met2": (0.28, 0.37)})):
        start = dac.point(*local)
        x = ea.point(target, 0).x
        tower(top, start.x, start.y, metal, "met4", pads)
        strap(top, "met4", [(start.x, start.y), (x, start.y)], 0.3)
        tower(top, x, start.y, "met3", "met4")
        if target == 6.44:
            label(top, "met4", "fold_b", (start.x + x) / 2, start.y)

    point = dac.point(6.0, 31.14)
    via1(top, point.x, point.y)
    channel.lift("vin", point.x, point.y, dac.bounds.top + 0.5)

    point = dac.point(0.7, -1.2)
    to_rail(top, point.x, point.y, rail)


def join_pass_device(top, channel, device):
    """Rise on met3 from the vin rail, the vout rail and the gate strap, over the pass device.

    The device is turned a quarter, so its vout rail runs along its top edge with the gate
    strap below it, and its vin rail along its bottom edge. The pass device has no met3.
    """
    gate = device.pin("gate").center()

    # climb from the gate pin, where the strap meets the upper gate bar clear of the met2 strips
    tower(top, gate.x, gate.y, "met1", "met3", {"met2": (0.28, 0.5)})
    channel.rise("gate", gate.x, gate.y)

    point = db.DPoint(gate.x + 6.0, device.pin("vin").center().y)
    tower(top, point.x, point.y, "met2", "met3")
    channel.rise("vin", point.x, point.y)

    point = db.DPoint(gate.x + 12.0, device.pin("vout").center().y)
    tower(top, point.x, point.y, "met2", "met3")
    channel.rise("vout", point.x, point.y)


def join_rzcz(top, channel, network):
    point = network.point(-11.12, 1.04)
    tower(top, point.x, point.y, "met1", "met2")
    channel.fall("gate", point.x, point.y)
    point = network.point(-3.0, -2.0)
    channel.fall("vin", point.x, point.y)


def draw(layout):
    leaves = {name: importlib.import_module(name).draw(layout) for name, _ in LOWER + UPPER}
    top = layout.create_cell("ldo_core")
    lower = place_row(top, leaves, LOWER, 0.0)
    row_top = max(one.bounds.top for one in lower.values())
    rail = min(one.bounds.bottom for one in lower.values()) - 3.0
    channel = Channel(top, row_top + 1.5)
    upper = place_row(top, leaves, UPPER, channel.y[TRACKS[-1]] + 2.0)

    # join the edge pins of both rows
    for row, pins, lower_row in ((lower, LOWER_PINS, True), (upper, UPPER_PINS, False)):
        for name, nets in pins.items():
            for net in nets:
                edge_pin(top, channel, net, row[name], PIN_NAMES.get((name, net), net), lower_row)
    join_ea(top, channel, lower["ea"], rail)
    join_trim_dac(top, channel, lower["trim_dac"], lower["ea"], rail)
    join_pass_device(top, channel, lower["pass_device"])
    join_rzcz(top, channel, upper["rzcz"])

    # drop the lower row's bottom vss pins to the rail
    for name in RAIL_VSS:
        pin = lower[name].pin("vss")
        to_rail(top, pin.center().x, pin.top - 0.4, rail)

    # run the vss rail under the lower row and up to its track beside ea
    channel.rise("vss", lower["ea"].bounds.left - GAP / 2, rail)
    left = min(one.bounds.left for one in lower.values())
    right = lower["trim_dac"].bounds.right
    strap(top, "met3", [(left, rail), (right, rail)], 0.5)

    channel.draw_tracks()
    label_ports(top, channel, lower, upper, rail)
    return top


def label_ports(top, channel, lower, upper, rail):
    """Label the core's ports on their metal, and the inner nets that benches force or read."""
    device = lower["pass_device"]
    for name in ("vin", "vout"):
        pin = device.pin(name)
        port(top, "met2", name, pin.left, pin.bottom, pin.right, pin.top)
    port(top, "met3", "vss", device.bounds.left - 20.0, rail - 0.25, device.bounds.left - 18.0, rail + 0.25)
    for net in ("vref", "ibias", "gate"):
        low, _ = channel.ends[net]
        port(top, "met4", net, low - 0.25, channel.y[net] - 0.25, low + 0.25, channel.y[net] + 0.25)
    for net in ("inp", "ea_out", "mid"):
        label(top, "met4", net, channel.ends[net][0], channel.y[net])
    for placed, names in ((lower["trim_dac"], ["trim4", "trim3", "trim2", "trim1", "trim0"]),
                          (upper["divider"], ["fb_tap"]),
                          (upper["keep_alive"], [("vin", "vin_keep"), "ka_on"]),
                          (lower["cal_switches"], ["fb_in", "cal", ("gate", "drive")]),
                          (lower["bleeder"], [("off", "bleed_off")]),
                          (lower["comparator"], [("clk", "cmp_clk"), ("out", "cmp")]),
                          (upper["brown_out"], ["bo", ("bo_out", "brown_out")])):
        for name in names:
            pin_name, port_name = name if isinstance(name, tuple) else (name, name)
            found, metal = placed.pins(pin_name)[0]
            port(top, metal, port_name, found.left, found.bottom, found.right, found.top)
