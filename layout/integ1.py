# integ1: the resistor bank, OTA1 and both tuning banks side by side, joined across on Metal3 and along on Metal4
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import cbank  # noqa: E402
import kit  # noqa: E402
import ota1  # noqa: E402
import rbank  # noqa: E402

GAP = 14.0
WIRE = 0.6
RAIL = 3.0
PITCH = 2.0

layout = kit.new_layout()
top = layout.create_cell("integ1")


# blocks, each with its outline's lower-left corner at its origin, bottoms aligned
origin = {}
outline = {}
blocks = {}
x = 0.0
for name, module in (("rbank", rbank), ("ota1", ota1), ("cbank2", cbank)):
    blocks[name] = module.draw(layout)
    kit.insert(top, blocks[name], x, 0)
    origin[name] = (x, 0.0)
    outline[name] = (module.WIDTH, getattr(module, "HEIGHT", blocks[name].dbbox().top))
    x += module.WIDTH + GAP
width = x - GAP
height = max(h for _, h in outline.values())


def port(block, net):
    metal, box = kit.pins(blocks[block])[net]
    dx, dy = origin[block]
    return metal, box.moved(dx, dy)


def right_of(block):
    return origin[block][0] + outline[block][0]


def segment(x1, y1, x2, y2, width=WIRE):
    half = width / 2
    if y1 == y2:
        kit.rect(top, "Metal3", min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif x1 == x2:
        kit.rect(top, "Metal4", x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError(f"segment ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def route(points, start="Metal3", end="Metal3", width=WIRE, vias=2):
    """A Manhattan path: across on Metal3, along on Metal4, a via wherever the two meet."""
    layers = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        segment(x1, y1, x2, y2, width)
        layers.append("Metal3" if y1 == y2 else "Metal4")
    joints = [start] + layers + [end]
    for point, (below, above) in zip(points, zip(joints, joints[1:])):
        if below != above:
            kit.via(top, "Metal3", "Metal4", point[0], point[1], vias, vias)


def centre(box):
    return box.center().x, box.center().y


def side_port(block, net, track):
    """From a port on a block's left or right edge across to a vertical track; returns the joint."""
    _, box = port(block, net)
    px, py = centre(box)
    route([(px, py), (track, py)], end="Metal4")
    return track, py


# virtual grounds: rbank to the OTA inputs in the first gap, and over the top to the tuning banks in the second
first = right_of("rbank")
second = right_of("ota1")
channel = height + 4.0
for k, (net, ota_input, bank_top) in enumerate((("vgp", "inp", "topp"), ("vgn", "inn", "topn"))):
    near = first + 4.0 + k * PITCH
    far = second + 4.0 + k * PITCH
    lane = channel + k * PITCH
    _, ya = side_port("rbank", net, near)
    _, ota_box = port("ota1", ota_input)
    ox, oy = centre(ota_box)
    _, bank_box = port("cbank2", bank_top)
    bx, by = centre(bank_box)
    route([(near, ya), (near, lane), (far, lane), (far, by), (bx, by)], start="Metal4")
    route([(ox, oy), (near, oy)], end="Metal4")
    segment(near, min(ya, oy), near, max(ya, oy))

# outputs: the OTA to the tuning banks' bottom plates in the second gap, then up to the top edge
summit = channel + 3 * PITCH + 4.0
for k, (net, ota_output, bank_bottom) in enumerate((("x1p", "outp", "botn"), ("x1n", "outn", "botp"))):
    track = second + 4.0 + (2 + k) * PITCH
    _, oy = side_port("ota1", ota_output, track)
    _, bank_box = port("cbank2", bank_bottom)
    bx, by = centre(bank_box)
    route([(track, summit), (track, by), (bx, by)], start="Metal4")
    segment(track, min(oy, by), track, summit)
    kit.pin(top, "Metal4", net, track - WIRE / 2, summit - 1.0, track + WIRE / 2, summit + WIRE / 2)

# supply rails below the blocks, and the control and bias ports at the bottom edge
vss_rail = -4.0
vdd_rail = -4.0 - RAIL - 1.0
floor = vdd_rail - RAIL / 2 - 3.0
kit.pin(top, "Metal3", "vss", 0, vss_rail - RAIL / 2, width, vss_rail + RAIL / 2)
kit.pin(top, "Metal3", "vdd", 0, vdd_rail - RAIL / 2, width, vdd_rail + RAIL / 2)
for block in blocks:
    for net in kit.pins(blocks[block]):
        _, box = port(block, net)
        px, py = centre(box)
        if box.bottom > 0.5:
            continue
        if net in ("vdd", "vss"):
            rail = vss_rail if net == "vss" else vdd_rail
            route([(px, py), (px, rail)], start="Metal3", end="Metal3", width=1.0)
        else:
            route([(px, py), (px, floor)], start="Metal3", end="Metal3")
            kit.pin(top, "Metal3", net, px - 0.5, floor - 0.5, px + 0.5, floor + 0.5)

# inputs and DAC ports stay where the resistor bank brings them, on its left edge
for net in ("inp", "inn", "dacp", "dacn"):
    metal, box = port("rbank", net)
    kit.pin(top, metal, net, box.left, box.bottom, box.right, box.top)

kit.label_pins(top, "inp inn dacp dacn x1p x1n g0 g1 g2 t0 t1 t2 ibn vdd vss".split())
print(kit.write(top, "integ1"), f"{width:.1f} x {summit - floor:.1f} um")
