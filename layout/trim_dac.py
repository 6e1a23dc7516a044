# Trim DAC layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "trim_dac.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "trim_dac.gds")

# one row of sources, from the centre outwards on each side
# Every source but the rounding unit is drawn as two halves of half its fingers, mirrored
# about the row's centre, so every centroid sits on the centre line. The halves are parallel
# devices of the same finger, which the match merges back into the schematic's instance.
CENTRE = ("xmrnd", "srnd")
HALVES = [("xms1", "s1"), ("xms0", "s0"), ("xmfix", "bias_a"), ("xms2", "s2"), ("xms3", "s3"), ("xms4", "s4")]
DUMMY_FINGERS = 2
SOURCE_GAP = 0.8
FINGER_OVERHANG = 0.38

# steering switches above the tracks, side a on the left and side b its mirror on the right
# The rounding switch mirrors bit 0's lone switch.
SWITCHES = [("xwa1", "xwb1", "s1", "code_n1", "code1"), ("xwrnd", "xwb0", None, "round_en", "code0"),
            ("xwa2", "xwb2", "s2", "code_n2", "code2"), ("xwa3", "xwb3", "s3", "code_n3", "code3"),
            ("xwa4", "xwb4", "s4", "code_n4", "code4")]
SWITCH_START = 3.0
SWITCH_PITCH = 5.0

# Metal3 tracks between the rows, nearest the sources first
TRACKS = ["gnd", "s4", "s3", "s2", "s1", "s0", "srnd", "bias_a", "bias_b"]
TRACK_START = 2.5
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5

# source pins and narrow via pads where two pins sit one gate apart
PIN_TOP = 1.4
NARROW = (0.29, 0.52)
STUB = 0.3

# gate bars below the row
BAR_BOTTOM = -0.78
BAR_TOP = -0.12
BAR_CONTACT = -0.49
CONTACT_HALF = 0.08

RESISTOR_GAP = 3.0
TIE_HEIGHT = 1.0


def size(instance, key):
    return kit.schematic_size(SCHEMATIC, instance, key)


def fingers(instance):
    with open(SCHEMATIC) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == instance:
                return int(line.split("ng=")[1].split()[0])
    raise SystemExit(f"error: no ng for {instance}")


def draw():
    layout, top = kit.new_layout("trim_dac")
    length = size("xms4", "l")
    finger = size("xms4", "w") / fingers("xms4")
    pitch = length + FINGER_OVERHANG
    pins = {net: [] for net in TRACKS}

    def width(count):
        return count * pitch + 0.3

    def source(count, left, net, drain_outside=False):
        """Place a source of `count` fingers with its left edge at `left`, its outer diffusions on gnd.

        A single finger has its drain on the right, or on the left with `drain_outside`.
        """
        params = {"w": f"{count * finger:.2f}u", "l": f"{length}u", "ng": count}
        kit.place(top, layout, "nmos", params, left, 0)
        for index in range(count + 1):
            x = left + 0.15 + index * pitch
            if count > 1:
                drain = index % 2 == 1
            else:
                drain = index == (0 if drain_outside else 1)
            pins[net if drain and net else "gnd"].append(x)

    # place the sources
    centre_width = width(fingers(CENTRE[0]))
    source(fingers(CENTRE[0]), -centre_width / 2, CENTRE[1])
    edge = centre_width / 2
    for name, net in HALVES:
        count = fingers(name) // 2
        span = width(count)
        source(count, edge + SOURCE_GAP, net)
        source(count, -edge - SOURCE_GAP - span, net, drain_outside=True)
        edge += SOURCE_GAP + span
    sources_edge = edge
    dummy_span = width(DUMMY_FINGERS)
    for side in (1, -1):
        left = edge + SOURCE_GAP if side > 0 else -edge - SOURCE_GAP - dummy_span
        source(DUMMY_FINGERS, left, None)
    row_edge = edge + SOURCE_GAP + dummy_span

    # bring every diffusion up to Metal2
    for net, xs in pins.items():
        for x in xs:
            kit.box(top, layout, "Metal1", x - 0.08, 0, x + 0.08, PIN_TOP)
            kit.via_stack(top, layout, x, PIN_TOP, "Metal1", "Metal2")

    track_y = {net: TRACK_START + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    for net, xs in pins.items():
        for x in xs:
            kit.box(top, layout, "Metal2", x - STUB / 2, PIN_TOP, x + STUB / 2, track_y[net])
            kit.via_stack(top, layout, x, track_y[net], "Metal2", "Metal3")

    # nbias gate bar under the sources, dummies on their own gnd bars
    kit.box(top, layout, "GatPoly", -sources_edge, BAR_BOTTOM, sources_edge, BAR_TOP)
    kit.box(top, layout, "Metal1", -sources_edge, BAR_CONTACT - 0.16, sources_edge, BAR_CONTACT + 0.16)
    contacts = int(2 * sources_edge / 2.0)
    for index in range(contacts):
        x = -sources_edge + 1.0 + index * 2.0
        kit.box(top, layout, "Cont", x - CONTACT_HALF, BAR_CONTACT - CONTACT_HALF, x + CONTACT_HALF,
                BAR_CONTACT + CONTACT_HALF)
    kit.label(top, layout, "Metal1", "nbias", -1.0, BAR_CONTACT - 0.16, 1.0, BAR_CONTACT + 0.16)
    for side in (1, -1):
        inner, outer = side * (sources_edge + SOURCE_GAP), side * row_edge
        contact_x = outer + side * 0.5
        kit.box(top, layout, "GatPoly", inner, BAR_BOTTOM, outer + side * 0.8, BAR_TOP)
        kit.box(top, layout, "Cont", contact_x - CONTACT_HALF, BAR_CONTACT - CONTACT_HALF,
                contact_x + CONTACT_HALF, BAR_CONTACT + CONTACT_HALF)
        strip_x = outer - side * 0.15
        kit.box(top, layout, "Metal1", strip_x - side * 0.08, BAR_CONTACT - 0.16, contact_x + side * 0.2, 0.1)

    # steering switches, side a drawn as the mirror of side b
    switch_y = track_y["bias_b"] + 5.5
    gate_tops = []
    for index, (name_a, name_b, net, gate_a, gate_b) in enumerate(SWITCHES):
        x = SWITCH_START + index * SWITCH_PITCH
        for side, name, gate, shared, output in ((1, name_b, gate_b, net or "s0", "bias_b"),
                                                 (-1, name_a, gate_a, net or "srnd", "bias_a")):
            switch_width = size(name, "w")
            params = {"w": f"{switch_width}u", "l": f"{size(name, 'l')}u", "ng": 1}
            kit.place(top, layout, "nmos", params, side * x, switch_y, mirror=side < 0)

            # source and drain down to their tracks on Metal4
            for offset, target in ((0.15, shared), (0.66, output)):
                pin_x = side * (x + offset)
                pad_y = switch_y - 0.5
                kit.box(top, layout, "Metal1", pin_x - 0.08, pad_y, pin_x + 0.08, switch_y + 0.1)
                kit.via_stack(top, layout, pin_x, pad_y, "Metal1", "Metal4", pad=NARROW)
                kit.box(top, layout, "Metal4", pin_x - NARROW[0] / 2, track_y[target], pin_x + NARROW[0] / 2, pad_y)
                kit.via_stack(top, layout, pin_x, track_y[target], "Metal3", "Metal4", pad=NARROW)
                pins.setdefault(target, []).append(pin_x)

            # gate up to its port
            gate_x = side * (x + 0.405)
            contact_y = switch_y + switch_width + 0.5
            kit.box(top, layout, "GatPoly", gate_x - 0.15, switch_y + switch_width + 0.15, gate_x + 0.15, contact_y + 0.15)
            kit.box(top, layout, "Cont", gate_x - CONTACT_HALF, contact_y - CONTACT_HALF, gate_x + CONTACT_HALF,
                    contact_y + CONTACT_HALF)
            kit.via_stack(top, layout, gate_x, contact_y, "Metal1", "Metal2")
            stub_top = switch_y + 4.0
            kit.box(top, layout, "Metal2", gate_x - 0.2, contact_y, gate_x + 0.2, stub_top)
            kit.label(top, layout, "Metal2", gate, gate_x - 0.2, stub_top - 0.8, gate_x + 0.2, stub_top)
            gate_tops.append(stub_top)

    # unused code_n0 on a stub of its own beside round_en
    stub_x = -(SWITCH_START + SWITCH_PITCH + 2.0)
    kit.box(top, layout, "Metal2", stub_x - 0.2, switch_y + 3.2, stub_x + 0.2, switch_y + 4.0)
    kit.label(top, layout, "Metal2", "code_n0", stub_x - 0.2, switch_y + 3.2, stub_x + 0.2, switch_y + 4.0)

    # trim resistors at the ends, bias below and vb_core above
    resistor_width = size("xrtrim_a", "w")
    resistor_length = size("xrtrim_a", "l")
    resistor_x = row_edge + RESISTOR_GAP
    resistor_y = track_y["bias_a"] + 0.28
    vb_core_y = resistor_y + resistor_length + 0.28
    params = {"w": f"{resistor_width}u", "l": f"{resistor_length}u", "b": 0}
    for side, net in ((1, "bias_b"), (-1, "bias_a")):
        kit.place(top, layout, "rppd", params, side * resistor_x, resistor_y, mirror=side < 0)
        middle = side * (resistor_x + resistor_width / 2)
        kit.via_stack(top, layout, middle, track_y["bias_a"], "Metal1", "Metal3")
        kit.via_stack(top, layout, middle, vb_core_y, "Metal1", "Metal3")
        if net == "bias_b":
            kit.box(top, layout, "Metal3", middle - 0.25, track_y["bias_a"], middle + 0.25, track_y[net])
        pins[net].append(middle)

    # bias_b mirrors bias_a out to the fixed source
    pins["bias_b"].append(-max(pins["bias_a"]))

    # run the tracks
    for net in TRACKS:
        xs = pins[net]
        if net == "gnd":
            xs = xs + [-row_edge - 1.0, row_edge + 1.0]
        y = track_y[net]
        kit.box(top, layout, "Metal3", min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
    kit.box(top, layout, "Metal3", -resistor_x - resistor_width / 2 - 0.25, vb_core_y - TRACK_WIDTH / 2,
            resistor_x + resistor_width / 2 + 0.25, vb_core_y + TRACK_WIDTH / 2)
    for net, y in list(track_y.items()) + [("vb_core", vb_core_y)]:
        if net in ("gnd", "bias_a", "bias_b", "vb_core"):
            x = 0.0 if net in ("gnd", "vb_core") else (-resistor_x + 1.0 if net == "bias_a" else resistor_x - 1.0)
            kit.label(top, layout, "Metal3", net, x - 0.5, y - TRACK_WIDTH / 2, x + 0.5, y + TRACK_WIDTH / 2)

    # substrate ties below the gate bars and above the switch ports
    tie_edge = resistor_x + resistor_width + 1.0
    tie_low = BAR_BOTTOM - 1.2 - TIE_HEIGHT
    tie_high = max(gate_tops) + 1.0
    for y in (tie_low, tie_high):
        kit.place(top, layout, "ptap1", {"w": f"{2 * tie_edge:.2f}u", "l": f"{TIE_HEIGHT}u"}, -tie_edge, y)
    for side in (1, -1):
        x = side * (row_edge + 1.0)
        kit.via_stack(top, layout, x, tie_low + TIE_HEIGHT / 2, "Metal1", "Metal3")
        kit.box(top, layout, "Metal3", x - 0.25, tie_low + TIE_HEIGHT / 2, x + 0.25, track_y["gnd"])
        kit.via_stack(top, layout, x, tie_high + TIE_HEIGHT / 2, "Metal1", "Metal4")
        kit.box(top, layout, "Metal4", x - 0.25, track_y["gnd"], x + 0.25, tie_high + TIE_HEIGHT / 2)
        kit.via_stack(top, layout, x, track_y["gnd"], "Metal3", "Metal4")

    kit.write(layout, top, OUTPUT)


draw()
