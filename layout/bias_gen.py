# Bias generator layout

import os
import sys
import traceback

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "bias_gen.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "bias_gen.gds")

# rows, from the ground rail up
# The lower row holds the nmos, the npn and every resistor on ground's rail. Its pins rise to
# one channel of Metal4 tracks, and the pmos row and the MIMs above it drop to the same channel.
GROUND_RAIL = (0.0, 1.0)
LOWER_Y = 2.5
CHANNEL_Y = 35.5
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
TRACK_GAP = 1.0
QUIET = ["sense_cm", "vref_div", "vctl", "d1", "vz"]
CHANNEL_TRACKS = 26
UPPER_GAP = 2.0
PMOS_DROP = 2.0
RAIL_HEIGHT = 1.0

# divider strings in one row of bent units, by slot
# The two sense strings mirror each other about the row's centre and the reference string is
# symmetric about it, so all three share a centroid. The units at sense_cm and the reference's tap
# unit sit at the centre, so the servo's input nets stay short.
STRING_SLOTS = {
    "xrga1": 10, "xrga2": 9, "xrga3": 7, "xrga4": 6, "xrga5": 4, "xrga6": 3, "xrga7": 1,
    "xrgb1": 13, "xrgb2": 14, "xrgb3": 16, "xrgb4": 17, "xrgb5": 19, "xrgb6": 20, "xrgb7": 22,
    "xrvt": 11, "xrvg1": 8, "xrvg2": 5, "xrvg3": 2, "xrvg4": 12, "xrvg5": 15, "xrvg6": 18, "xrvg7": 21,
}
STRING_DUMMIES = [0, 23]
STRING_PITCH = 3.2
CHAIN_PITCH = 2.2

# input pair and mirror rows, single fingers in common-centroid order
PAIR_ROW = ["dummy", "xm1", "xm2", "xm2", "xm1", "dummy"]
MIRROR_ROW = ["dummy", "xm3", "xm4", "xm4", "xm3", "xm3", "xm4", "xm4", "xm3", "dummy"]

# device order along each row
MIRRORS = ["xmref", "xmvref", "xmpd", "xmtail", "xma"]
SWITCHES = ["xmoffref", "xmfoots", "xmfootr", "xmfoott", "xmoffcore", "xmboost"]
PMOS = ["xmout", "xmoffout", "xmoffz", "xmlitup", "xml", "xmpref", "xmpdrv", "xmhold"]
MIMS_LEFT = ["xcpb", "xclit", "xcvb", "xcsc", "xcboost"]
MIMS_RIGHT = ["xcc"]

# spacing
PIN_REACH = 0.75
SLOT_GAP = 1.2
GROUP_GAP = 3.0
NPN_SLOT = 8.0
MIM_GAP = 4.0
STRAP_WIDTH = 0.3
STRAP_CLEARANCE = 0.21
NWELL = (31, 0)
NTAP_PITCH = 8.0


class Pin:
    """A point of a net on one metal, with the pad that its via stack draws there."""

    def __init__(self, net, x, y, metal, pad=(0.4, 0.4)):
        self.net, self.x, self.y, self.metal, self.pad = net, x, y, metal, pad


class Board:
    """The top cell, its pins and the Metal3 straps drawn so far."""

    def __init__(self):
        self.layout, self.cell = kit.new_layout("bias_gen")
        self.pins = []
        self.straps = []

    def frame(self, x=0.0, y=0.0, flip=False, rotation=0):
        return Frame(self, pya.DCplxTrans(1, rotation, flip, x, y))

    def strap(self, pin, y):
        """Join a pin to its track at height y, refusing to touch another net's strap.

        Pins below the channel rise on Metal3 and pins above it drop on Metal5, so the two rows'
        straps never meet.
        """
        metal, joint = ("Metal3", "Metal3") if pin.y < y else ("Metal5", "Metal4")
        half = max(pin.pad[0], 0.4) / 2
        low, high = min(pin.y, y) - 0.2, max(pin.y, y) + 0.2
        for net, other_metal, x, other_half, other_low, other_high in self.straps:
            if net != pin.net and other_metal == metal and abs(x - pin.x) < half + other_half + STRAP_CLEARANCE \
                    and low < other_high and other_low < high:
                raise RuntimeError(f"{metal} strap of {pin.net} at x = {pin.x:.2f} meets {net}'s at x = {x:.2f}")
        self.straps.append((pin.net, metal, pin.x, half, low, high))
        if pin.metal != metal:
            bottom, top = sorted([pin.metal, metal], key=kit.METALS.index)
            kit.via_stack(self.cell, self.layout, pin.x, pin.y, bottom, top, pin.pad)
        kit.box(self.cell, self.layout, metal, pin.x - STRAP_WIDTH / 2, min(pin.y, y),
                pin.x + STRAP_WIDTH / 2, max(pin.y, y))
        bottom, top = sorted(["Metal4", metal], key=kit.METALS.index)
        kit.via_stack(self.cell, self.layout, pin.x, y, bottom, top)


class Frame:
    """Drawing steps through one transformation of the board."""

    def __init__(self, board, trans):
        self.board, self.trans = board, trans

    def moved(self, x, y, flip=False, rotation=0):
        return Frame(self.board, self.trans * pya.DCplxTrans(1, rotation, flip, x, y))

    def point(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def box(self, name, x1, y1, x2, y2):
        shape = pya.DBox(x1, y1, x2, y2).transformed(self.trans)
        if name == "NWell":
            self.board.cell.shapes(self.board.layout.layer(*NWELL)).insert(shape)
            return
        kit.box(self.board.cell, self.board.layout, name, shape.left, shape.bottom, shape.right, shape.top)

    def place(self, device, params, x=0.0, y=0.0, rotation=0):
        pcell = self.board.layout.create_cell(device, "SG13_dev", params)
        trans = self.trans * pya.DCplxTrans(1, rotation, False, x, y)
        self.board.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return pcell, trans

    def via1(self, x, y):
        """Via from a 0.16 um MOS strip up to Metal2, on a Metal1 pad that meets the endcap rule."""
        half = kit.VIA_SIZE / 2
        self.box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def wire(self, name, x1, y1, x2, y2, width=0.4):
        half = width / 2
        self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pin(self, net, x, y, metal, pad=(0.4, 0.4)):
        gx, gy = self.point(x, y)
        self.board.pins.append(Pin(net, gx, gy, metal, pad))

    def label(self, metal, text, x, y, size=0.3):
        shape = pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2).transformed(self.trans)
        kit.label(self.board.cell, self.board.layout, metal, text, shape.left, shape.bottom, shape.right, shape.top)


def read_nets(path):
    """Read the nets of every instance of the schematic, in the order of its line."""
    nets = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = next(index for index, word in enumerate(words) if "=" in word) - 1
            nets[words[0].lower()] = words[1:model]
    return nets


def mos_width(size):
    return 0.3 + int(size["ng"]) * (size["l"] + 0.38)


def draw_mos(frame, device, size, drain, gate, source, rail, rail_net):
    """One MOS with its active from y = 0 up and its gate bar above it.

    Sources on the rail's net run down to the rail at local height `rail`; other terminals
    are joined on Metal2 and leave as pins: the source left of the device, the drain right of it
    and the gate above its centre. A dummy has every terminal on the rail's net.
    """
    length, fingers = size["l"], int(size["ng"])
    height = size["w"] / fingers
    pitch = length + 0.38
    width = mos_width(size)
    frame.place(device, {"w": f"{size['w']:.3f}u", "l": f"{length}u", "ng": fingers})
    strips = [0.15 + index * pitch for index in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]

    # gate bar
    centres = [0.34 + length / 2 + index * pitch for index in range(fingers)]
    reach = max(length / 2, 0.15)
    frame.box("GatPoly", centres[0] - reach, height + 0.10, centres[-1] + reach, height + 0.60)
    for x in centres:
        frame.box("Cont", x - 0.08, height + 0.37, x + 0.08, height + 0.53)
    frame.box("Metal1", centres[0] - 0.15, height + 0.30, centres[-1] + 0.15, height + 0.60)

    # dummy, every strip and the gate on the rail
    if drain == gate == source == rail_net:
        for x in strips:
            frame.box("Metal1", x - 0.08, rail, x + 0.08, 0.0)
        frame.box("Metal1", sources[0] - 0.08, height - 0.1, centres[0] + 0.15, height + 0.6)
        return width
    frame.pin(gate, width / 2, height + 0.45, "Metal1")

    # sources and drains, on separate Metal2 bars where the fingers leave room
    low, high = (height * 0.3, height * 0.7) if height >= 1.3 else (height / 2, height / 2)
    low, high = round(low / 0.05) * 0.05, round(high / 0.05) * 0.05
    if height < 1.3 and fingers > 1:
        raise RuntimeError(f"{device} fingers of {height} um leave no room for two bars")
    if source == rail_net:
        for x in sources:
            frame.box("Metal1", x - 0.08, rail, x + 0.08, 0.0)
    else:
        for x in sources:
            frame.via1(x, low)
        frame.wire("Metal2", -PIN_REACH, low, sources[-1], low)
        frame.pin(source, -PIN_REACH, low, "Metal2")
    for x in drains:
        frame.via1(x, high)
    frame.wire("Metal2", drains[0], high, width + PIN_REACH, high)
    frame.pin(drain, width + PIN_REACH, high, "Metal2")
    return width


def terminals(pcell, trans):
    """Centres of a resistor PCell's two Metal1 end pads, through its placement."""
    layer = pcell.layout().layer(*kit.LAYERS["Metal1"])
    boxes = [shape.dbbox() for shape in pcell.each_shape(layer)]
    if len(boxes) != 2:
        raise RuntimeError(f"{pcell.name}: expected two Metal1 pads, found {len(boxes)}")
    return [trans * box.center() for box in boxes], [box.transformed(trans) for box in boxes]


def draw_chain(frame, board, names, sizes, nets, x):
    """Straight units side by side, joined alternately at the bottom and the top.

    The chain starts at the top of its first unit, and an even count ends at the top too.
    """
    ends = []
    for index, name in enumerate(names):
        size = sizes[name]
        pcell, trans = frame.place("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0},
                                   x + index * CHAIN_PITCH, LOWER_Y + 0.6)
        centres, boxes = terminals(pcell, trans)
        bottom, top = sorted(range(2), key=lambda item: centres[item].y)
        ends.append((boxes[bottom], boxes[top], centres[top]))
    for index in range(len(names) - 1):
        side = 0 if index % 2 == 0 else 1
        left, right = ends[index][side], ends[index + 1][side]
        kit.box(board.cell, board.layout, "Metal1", left.left, left.bottom, right.right, right.top)
    first, last = ends[0][2], ends[-1][2]
    if len(names) % 2:
        raise RuntimeError(f"{names[0]}: a chain needs an even count to end at the top")
    board.pins.append(Pin(nets[names[0]][0], first.x, first.y, "Metal1"))
    board.pins.append(Pin(nets[names[-1]][1], last.x, last.y, "Metal1"))
    return len(names) * CHAIN_PITCH


def draw_npn(frame, board, nets, name, x):
    """One npn13G2 with its collector up, its base beside it and its emitter to the ground rail."""
    centre_y = LOWER_Y + 3.4
    frame.place("npn13G2", {"Nx": 1}, x, centre_y)
    collector, base, emitter = nets[name][:3]
    frame.pin(collector, x - 0.55, centre_y + 1.24, "Metal1")
    frame.pin(base, x + 0.55, centre_y - 1.14, "Metal1", pad=(0.76, 0.20))
    if emitter != "gnd":
        raise RuntimeError(f"{name}: emitter on {emitter}, the rail is gnd")
    frame.box("Metal2", x - 2.8, centre_y - 0.3, x - 0.5, centre_y + 0.3)
    frame.via1(x - 2.6, centre_y)
    frame.box("Metal1", x - 2.75, GROUND_RAIL[1] - 0.1, x - 2.45, centre_y)


def draw_mim(frame, board, nets, sizes, name, x, y):
    """A MIM with its bottom edge at y: the top plate's tab and the bottom plate leave downwards."""
    side = sizes[name]["w"]
    top_net, bottom_net = nets[name][:2]
    frame.place("cmim", {"w": f"{side}u", "l": f"{sizes[name]['l']}u"}, x, y)

    # top plate through a TopMetal1 tab to a Metal5 island below the bottom plate
    tab_x = x + 2.0
    island_y = y - 1.6
    frame.box("TopMetal1", tab_x - 0.82, y - 2.5, tab_x + 0.82, y + 1.2)
    frame.box("Metal5", tab_x - 0.7, island_y - 0.7, tab_x + 0.7, island_y + 0.7)
    frame.box("TopVia1", tab_x - 0.21, island_y - 0.21, tab_x + 0.21, island_y + 0.21)
    frame.pin(top_net, tab_x, island_y, "Metal5")

    # bottom plate from its margin
    frame.pin(bottom_net, x + side - 1.0, y - 0.3, "Metal5")
    return side


def draw():
    board = Board()
    sizes = kit.read_sizes(SCHEMATIC)
    nets = read_nets(SCHEMATIC)
    lower = board.frame()
    rail_local = GROUND_RAIL[1] - 0.1 - LOWER_Y
    x = 1.0

    # lit resistor, then the divider strings with the input pair beside their centre
    x += draw_chain(lower, board, [f"xrlit{index}" for index in range(1, 15)], sizes, nets, x) + GROUP_GAP
    x = draw_strings(board, sizes, nets, x)
    x = draw_nmos_row(lower, sizes, nets, PAIR_ROW, x, rail_local) + GROUP_GAP

    # Miller zero, reference filter unit and the boost's rhigh, lying flat
    for name, device in (("xrz", "rppd"), ("xrvf", "rppd"), ("xrboost", "rhigh")):
        size = sizes[name]
        params = {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0}
        pcell, trans = lower.place(device, params, x + size["l"] + 0.43, LOWER_Y + 1.0, rotation=90)
        centres, _ = terminals(pcell, trans)
        for net, centre in zip(nets[name][:2], sorted(centres, key=lambda point: point.x)):
            board.pins.append(Pin(net, centre.x, centre.y, "Metal1"))
        x += size["l"] + 0.86 + GROUP_GAP

    # pull-down on vb_core, ground end on the rail
    size = sizes["xrpd"]
    pcell, trans = lower.place("rppd", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0}, x, LOWER_Y + 0.6)
    centres, boxes = terminals(pcell, trans)
    bottom, top = sorted(range(2), key=lambda item: centres[item].y)
    kit.box(board.cell, board.layout, "Metal1", boxes[bottom].left, GROUND_RAIL[1] - 0.1,
            boxes[bottom].right, boxes[bottom].top)
    if nets["xrpd"][1] != "gnd":
        raise RuntimeError("xrpd: its lower end is drawn on the rail")
    board.pins.append(Pin(nets["xrpd"][0], centres[top].x, centres[top].y, "Metal1"))
    x += size["w"] + GROUP_GAP

    # xqdark's base resistor
    x += draw_chain(lower, board, [f"xrdark{index}" for index in range(1, 5)], sizes, nets, x) + GROUP_GAP

    # nmos mirrors from iref, the sink's cascode and the power-down switches
    x = draw_nmos_row(lower, sizes, nets, MIRRORS + ["xmvc"] + SWITCHES, x, rail_local) + GROUP_GAP

    # npn, replica and dark detector
    for name in ("xqrd", "xqdark"):
        draw_npn(lower, board, nets, name, x + NPN_SLOT / 2)
        x += NPN_SLOT
    lower_right = x

    # ground rail and its substrate tie
    lower.place("ptap1", {"w": f"{lower_right + 2.0:.2f}u", "l": f"{GROUND_RAIL[1] - GROUND_RAIL[0]:.2f}u"}, 0, 0)
    lower.box("Metal1", 0.08, GROUND_RAIL[0] + 0.03, lower_right + 1.92, GROUND_RAIL[1] - 0.03)
    lower.label("Metal1", "gnd", 0.6, 0.5)
    board.pins.append(Pin("gnd", lower_right + 1.0, 0.5, "Metal1"))

    # upper row position from the channel's height
    upper_y = CHANNEL_Y + CHANNEL_TRACKS * TRACK_PITCH + UPPER_GAP
    draw_upper(board, sizes, nets, upper_y)
    route(board)
    kit.write(board.layout, board.cell, OUTPUT)


def draw_strings(board, sizes, nets, x):
    """The divider strings' row of bent units, turned so that both ends face the channel."""
    unit = sizes["xrga1"]
    slots = {slot: name for name, slot in STRING_SLOTS.items()}
    if sorted(slots) != sorted(set(range(24)) - set(STRING_DUMMIES)):
        raise RuntimeError("the string row does not fill its slots")
    for slot in range(24):
        name = slots.get(slot)
        if name and (sizes[name]["w"], sizes[name]["l"]) != (unit["w"], unit["l"]):
            raise RuntimeError(f"{name} differs from the strings' unit")
        params = {"w": f"{unit['w']}u", "l": f"{unit['l']}u", "b": int(unit["b"])}
        pcell = board.layout.create_cell("rppd", "SG13_dev", params)
        body = pcell.dbbox()
        trans = pya.DCplxTrans(1, 180, False, x + slot * STRING_PITCH + body.right - 0.2, LOWER_Y + body.top - 0.2)
        board.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        centres, _ = terminals(pcell, trans)
        ends = nets[name][:2] if name else ["gnd", "gnd"]
        for net, centre in zip(ends, sorted(centres, key=lambda point: point.x)):
            board.pins.append(Pin(net, centre.x, centre.y, "Metal1"))
    return x + 24 * STRING_PITCH + GROUP_GAP


def draw_nmos_row(frame, sizes, nets, names, x, rail_local):
    """Nmos devices side by side; a name that repeats is one finger of a split device, and a dummy
    is a finger of the row's first device."""
    for name in names:
        device = name if name != "dummy" else next(other for other in names if other != "dummy")
        size = sizes[device]
        if names.count(device) > 1:
            if names.count(device) != size["ng"]:
                raise RuntimeError(f"the row does not hold every finger of {device}")
            size = dict(size, w=size["w"] / size["ng"], ng=1)
        terminal = ["gnd"] * 3 if name == "dummy" else nets[name][:3]
        width = draw_mos(frame.moved(x + PIN_REACH, LOWER_Y), "nmos", size, *terminal, rail_local, "gnd")
        x += width + 2 * PIN_REACH + SLOT_GAP
    return x


def draw_upper(board, sizes, nets, upper_y):
    """MIMs either side of the pmos row, which hangs from the vcc rail."""
    mims = board.frame()
    x = 1.0
    for name in MIMS_LEFT:
        x += draw_mim(mims, board, nets, sizes, name, x, upper_y + 3.0) + MIM_GAP
    x += 1.0
    tallest = max(sizes[name]["w"] / sizes[name]["ng"] for name in PMOS + ["xm3"])
    rail_bottom = upper_y + PMOS_DROP + tallest + 1.0
    upper = board.frame(0, rail_bottom, flip=True)
    rail_local = -0.1 - PMOS_DROP
    start = x

    # mirror, ABBAABBA with a dummy at each end, then the output device, replica mirror and switches
    mirror = sizes["xm3"]
    if MIRROR_ROW.count("xm3") != mirror["ng"]:
        raise RuntimeError("the mirror row does not hold every finger of xm3")
    finger = dict(mirror, w=mirror["w"] / mirror["ng"], ng=1)
    for name in MIRROR_ROW + PMOS:
        size = finger if name in ("dummy", "xm3", "xm4") else sizes[name]
        terminal = ["vcc"] * 3 if name == "dummy" else nets[name][:3]
        width = draw_mos(upper.moved(x + PIN_REACH, PMOS_DROP), "pmos", size, *terminal, rail_local, "vcc")
        x += width + 2 * PIN_REACH + SLOT_GAP
        if name == MIRROR_ROW[-1]:
            x += GROUP_GAP
    end = x

    # n-well over the row, tied along the rail
    well_bottom = PMOS_DROP + tallest + 1.0 + 0.6
    upper.box("NWell", start - 0.6, -1.6, end + 0.6, well_bottom)
    upper.box("Metal1", start - 0.3, -1.25, end + 1.5, -0.05)
    tap = start
    while tap + 1.0 < end:
        upper.place("ntap1", {"w": "1u", "l": "1u"}, tap, -1.15)
        tap += NTAP_PITCH
    upper.label("Metal1", "vcc", start + 0.5, -0.65)
    board.pins.append(Pin("vcc", end + 1.0, rail_bottom + 0.65, "Metal1"))

    # Miller capacitor beyond the rail's end
    x = end + GROUP_GAP + 2.0
    for name in MIMS_RIGHT:
        x += draw_mim(mims, board, nets, sizes, name, x, upper_y + 3.0) + MIM_GAP


def route(board):
    """One Metal4 track a net in the channel, packed from the bottom, and a strap from every pin."""
    spans = {}
    for pin in board.pins:
        left, right = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    # the servo's high-impedance nets first, each on a track of its own with an empty one beside it
    rows = {net: 2 * index for index, net in enumerate(QUIET)}
    tracks = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in rows:
            continue
        for index, end in enumerate(tracks):
            if end + TRACK_GAP < left:
                tracks[index] = right
                rows[net] = 2 * len(QUIET) + index
                break
        else:
            rows[net] = 2 * len(QUIET) + len(tracks)
            tracks.append(right)
    tracks += [None] * (2 * len(QUIET))
    if len(tracks) > CHANNEL_TRACKS:
        raise RuntimeError(f"the channel needs {len(tracks)} tracks, it holds {CHANNEL_TRACKS}")
    print(f"routing {len(spans)} nets on {len(tracks)} tracks, {len(board.pins)} pins")

    # tracks, with the port labels at their left ends
    ports = ["iref", "vref", "sense_cm", "vb_core", "vb_drv", "pd", "pd_n"]
    for net, (left, right) in spans.items():
        y = CHANNEL_Y + rows[net] * TRACK_PITCH
        kit.box(board.cell, board.layout, "Metal4", left - 0.2, y - TRACK_WIDTH / 2, right + 0.2, y + TRACK_WIDTH / 2)
        if net in ports:
            kit.label(board.cell, board.layout, "Metal4", net, left - 0.2, y - TRACK_WIDTH / 2, left + 0.2,
                      y + TRACK_WIDTH / 2)
    for pin in board.pins:
        y = CHANNEL_Y + rows[pin.net] * TRACK_PITCH
        board.strap(pin, y)


try:
    draw()
except Exception:
    traceback.print_exc()
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(1)
