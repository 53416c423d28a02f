# rbank: input and DAC resistors of both sides, with their switches at the virtual-ground end
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
import pya

# Array order, left to right. X is a dummy and every other entry is one 1 x 233.2 um unit, named by its
# resistor and side. Each positive unit has its negative twin at the mirror position about the centre.
# The base, g0 and DAC units of one side have their centroid exactly at the centre, g1 sits half a pitch
# off and g2 is the centre pair.
ORDER = ("X X "
         "g0n dacn basen g0p dacp basep g0p dacp basep g0n dacn basen g1p g1n g2n "
         "g2p g1p g1n basep dacp g0p basen dacn g0n basen dacn g0n basep dacp g0p "
         "X X").split()

# Positive switch row, one entry per gap between units, starting after the first unit; the negative row
# is its mirror image, so the centre gap stays empty.
ROW = "tap MS0 tap MSB MSD tap MS1a MS1b tap MS2a MS2b MS2c MS2d tap".split()
GATE = {"MSB": "vdd", "MSD": "vdd", "MS0": "g0", "MS1": "g1", "MS2": "g2"}
RESISTOR = {"MSB": "base", "MSD": "dac", "MS0": "g0", "MS1": "g1", "MS2": "g2"}

# Cell frame
WIDTH = 74.6
PITCH = 2.0                # units 1 um apart
FIRST = 3.8                # left edge of the first dummy body
LENGTH = 233.2
TAP_GAP = 0.8              # tap column to the neighbouring body
TRACK = 0.42               # Metal2 tracks 0.2 wide, 0.22 apart
GATE_TRACKS = ["vss", "vdd", "g0", "g1", "g2"]
GATE_TRACK_Y = 1.3
ROW_Y = 3.8
SWITCH_TRACK_Y = 6.5
CENTRE = WIDTH / 2
INPUTS = ("inp", "inn")
EDGE_PORTS = {"left": ["inp", "dacp", "inn", "dacn"], "right": ["vgp", "vgn"]}


def column_x(column):
    return FIRST + column * PITCH


def unit_x(index):
    """Centre of unit INDEX (0 to 29, dummies not counted)."""
    return column_x(index + 2) + 0.5


def gap_x(index):
    """Left edge of a device placed in the gap right of unit INDEX. Its Metal1 risers then pass between the
    drops from the unit heads, which are on the unit centres."""
    return column_x(index + 2) + 1.1


def mirror(x):
    return 2 * CENTRE - x


# Small drawing helpers

def vertical(cell, layer, x, y1, y2, width=0.21):
    kit.rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(cell, layer, x1, x2, y, width=0.2):
    kit.rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def drop(cell, x, y_from, y_track):
    """Metal1 from a device terminal to a Metal2 track, with its via."""
    vertical(cell, "Metal1", x, y_from, y_track)
    kit.via(cell, "Metal1", "Metal2", x, y_track)


def pack(spans, fixed):
    """Tracks for net spans {net: (x1, x2)}: nets in FIXED keep their track, the rest take the lowest free one."""
    tracks = dict(fixed)
    used = {}
    for net, track in fixed.items():
        used.setdefault(track, []).append(spans[net])
    for net in sorted(spans, key=lambda name: spans[name][0]):
        if net in tracks:
            continue
        track = 0
        while any(spans[net][0] < x2 + 0.6 and x1 < spans[net][1] + 0.6 for x1, x2 in used.get(track, [])):
            track += 1
        tracks[net] = track
        used.setdefault(track, []).append(spans[net])
    return tracks


def chains():
    """Series order of every resistor, as (unit index, bottom net, top net).

    A chain starts at the unit farthest from its own switch row, so the switch end lands next to the row.
    Consecutive units join at alternating ends, and the last unit's switch node is at the bottom."""
    units = {}
    for index, name in enumerate(ORDER[2:-2]):  # dummies left out
        units.setdefault(name, []).append(index)
    links = []
    for name, indices in units.items():
        resistor, side = name[:-1], name[-1]
        indices.sort(reverse=(side == "p"))
        start = ("dac" if resistor == "dac" else "in") + side
        count = len(indices)
        nodes = [start] + [f"{resistor}{side}_{k}" for k in range(1, count)] + [f"s{resistor}{side}"]
        for k, index in enumerate(indices, start=1):
            if (count - k) % 2 == 0:
                links.append((index, nodes[k], nodes[k - 1]))
            else:
                links.append((index, nodes[k - 1], nodes[k]))
    return links


def draw(layout):
    cell = layout.create_cell("rbank")
    links = chains()

    # Bottom tracks: every net below the array, with the points that drop onto it
    below = {}
    for index, bottom, top in links:
        below.setdefault(bottom, []).append(unit_x(index))
        if top in INPUTS:
            # g2 has a single unit, so its input end is at the top; a Metal3 line over the unit brings it down
            below.setdefault(top, []).append(unit_x(index))
    switches = []
    for position, name in enumerate(ROW):
        for side, flip in (("p", False), ("n", True)):
            x = gap_x(position) if not flip else mirror(gap_x(position))
            switches.append((name, side, flip, x))
    for name, side, flip, x in switches:
        if name == "tap":
            continue
        sign = -1 if flip else 1
        source, drain = x + sign * 0.15, x + sign * 0.66
        below.setdefault("vg" + side, []).append(source)
        below.setdefault(f"s{RESISTOR[name[:3]]}{side}", []).append(drain)
    spans = {net: [min(points), max(points)] for net, points in below.items()}
    for net in EDGE_PORTS["left"]:
        spans[net][0] = 1.35
    for net in EDGE_PORTS["right"]:
        spans[net][1] = WIDTH - 1.35
    # Edge ports are 1 um tall, so their tracks sit three apart
    fixed = {"inp": 0, "vgp": 1, "dacp": 3, "vgn": 4, "inn": 6, "dacn": 9}
    lower = pack(spans, fixed)
    lower_y = {net: SWITCH_TRACK_Y + track * TRACK for net, track in lower.items()}
    array_y = max(lower_y.values()) + 0.75

    # Top tracks: the junctions between units
    above = {}
    for index, bottom, top in links:
        if top not in INPUTS:
            above.setdefault(top, []).append(unit_x(index))
    upper = pack({net: (min(points), max(points)) for net, points in above.items()}, {})
    upper_y = {net: array_y + LENGTH + 0.8 + track * TRACK for net, track in upper.items()}
    height = round(max(upper_y.values()) + 0.1 + 1.2, 1)

    # Resistor array with its dummies and the tap columns either side
    for column in range(len(ORDER)):
        kit.place(cell, "rppd", {"w": "1u", "l": f"{LENGTH}u", "b": "0"}, column_x(column), array_y)
    bottom_head = array_y - 0.28
    top_head = array_y + LENGTH + 0.28
    left_tap = column_x(0) - 0.2 - TAP_GAP - 0.78
    right_tap = column_x(len(ORDER) - 1) + 1.2 + TAP_GAP
    for tap_x, dummies in ((left_tap, (0, 1)), (right_tap, (len(ORDER) - 2, len(ORDER) - 1))):
        kit.place(cell, "ptap1", {"w": "0.78u", "l": f"{LENGTH + 1.2}u"}, tap_x, array_y - 0.6)
        x1 = min(tap_x + 0.39, column_x(dummies[0]) + 0.5)
        x2 = max(tap_x + 0.39, column_x(dummies[1]) + 0.5)
        for head in (bottom_head, top_head):
            horizontal(cell, "Metal1", x1, x2, head, 0.3)
        drop(cell, tap_x + 0.39, array_y, GATE_TRACK_Y)

    # Serpentine straps at both ends of the array
    for net, y in lower_y.items():
        x1, x2 = spans[net]
        horizontal(cell, "Metal2", x1 - 0.15, x2 + 0.15, y)
    for net, y in upper_y.items():
        x1, x2 = min(above[net]), max(above[net])
        horizontal(cell, "Metal2", x1 - 0.15, x2 + 0.15, y)
    for index, bottom, top in links:
        x = unit_x(index)
        drop(cell, x, bottom_head, lower_y[bottom])
        if top in upper_y:
            drop(cell, x, top_head, upper_y[top])
        else:
            # The stack's own Metal2 pad is below the minimum area
            kit.via(cell, "Metal1", "Metal3", x, top_head)
            vertical(cell, "Metal2", x, top_head - 0.45, top_head + 0.1, 0.29)
            vertical(cell, "Metal3", x, lower_y[top], top_head, 0.3)
            kit.via(cell, "Metal2", "Metal3", x, lower_y[top])

    # Switch rows, mirrored about the centre
    gates = {}
    for name, side, flip, x in switches:
        sign = -1 if flip else 1
        if name == "tap":
            kit.place(cell, "ptap1", {"w": "0.78u", "l": "2u"}, x, ROW_Y, rotation=2 if flip else 0,
                      mirror=flip)
            drop(cell, x + sign * 0.39, ROW_Y + 1.0, GATE_TRACK_Y)
            continue
        kit.place(cell, "nmos", {"w": "2u", "l": "0.13u", "ng": "1"}, x, ROW_Y, rotation=2 if flip else 0,
                  mirror=flip)
        drop(cell, x + sign * 0.15, ROW_Y + 1.9, lower_y["vg" + side])
        drop(cell, x + sign * 0.66, ROW_Y + 1.9, lower_y[f"s{RESISTOR[name[:3]]}{side}"])
        gate_x = x + sign * 0.405
        kit.rect(cell, "GatPoly", gate_x - 0.065, ROW_Y - 0.45, gate_x + 0.065, ROW_Y)
        kit.via(cell, "GatPoly", "Metal1", gate_x, ROW_Y - 0.45)
        gates.setdefault((GATE[name[:3]], side), []).append(gate_x)

    # Gate straps per group, joined across the sides on Metal2 below the rows
    gate_y = {net: GATE_TRACK_Y + k * TRACK for k, net in enumerate(GATE_TRACKS)}
    ports_x = {net: CENTRE + (k - 2) * 2.2 for k, net in enumerate(GATE_TRACKS)}
    reach = {"vss": [left_tap + 0.39, right_tap + 0.39]}
    for (net, side), xs in gates.items():
        horizontal(cell, "Metal1", min(xs), max(xs), ROW_Y - 0.45, 0.16)
        drop(cell, xs[0], ROW_Y - 0.45, gate_y[net])
        reach.setdefault(net, []).extend(xs)
    for net, y in gate_y.items():
        xs = reach[net] + [ports_x[net]]
        horizontal(cell, "Metal2", min(xs) - 0.15, max(xs) + 0.15, y)

    # Ports on Metal3 at the outline
    for net, x in ports_x.items():
        kit.via(cell, "Metal2", "Metal3", x, gate_y[net])
        kit.pin(cell, "Metal3", net, x - 0.5, 0, x + 0.5, gate_y[net] + 0.2)
    for net in EDGE_PORTS["left"]:
        y = lower_y[net]
        kit.via(cell, "Metal2", "Metal3", 1.5, y)
        kit.pin(cell, "Metal3", net, 0, y - 0.5, 1.8, y + 0.5)
    for net in EDGE_PORTS["right"]:
        y = lower_y[net]
        kit.via(cell, "Metal2", "Metal3", WIDTH - 1.5, y)
        kit.pin(cell, "Metal3", net, WIDTH - 1.8, y - 0.5, WIDTH, y + 0.5)

    # Outline on prBoundary
    cell.shapes(layout.layer(189, 4)).insert(pya.DBox(0, 0, WIDTH, height))
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "rbank")
