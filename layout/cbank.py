# cbank2, both tuning banks of integ1 in one common-centroid cmim array
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

# Units, top row first. P is Xcapp (top = vgp, bot = x1n), N is Xcapn (top = vgn, bot = x1p).
# F is a fixed unit, 0 1 2 a unit switched by t0 t1 t2, D a dummy with both plates on vss.
# The sides form a checkerboard, and each unit of P sits at the image of its N unit through the centre.
ARRAY = """
    D  D  D  D  D  D  D  D  D
    D  PF NF PF NF PF NF PF D
    D  N1 P2 N2 P0 N2 P2 N1 D
    D  P1 N2 P2 N0 P2 N2 P1 D
    D  NF PF NF PF NF PF NF D
    D  D  D  D  D  D  D  D  D
"""
ROWS = [line.split() for line in ARRAY.strip().splitlines()][::-1]

# cmim w = l = 12.52u: MIM (0, 0; 12.52, 12.52), Metal5 plate 0.6 larger, TopMetal1 plate 0.04 larger
SIDE = 12.52
PLATE_M5 = 0.6
PLATE_TM1 = 0.04

# Pitches are set by the Metal5 plates, 13.72 wide: beside a line wider than 10 over a run of more than 10, Metal5
# keeps 0.6 (M5.f), so the pitch is 13.72 + 0.6 = 14.32, which also leaves the TopMetal1 plates 1.72 apart (1.64
# needed). The rows that bring their top plates down to Metal5 share a wider gap, because a TopMetal1 tab with its
# TopVia1 must keep 1.64 from the facing plate.
M5_WIDE_SPACE = 0.6
PITCH_X = round(SIDE + 2 * PLATE_M5 + M5_WIDE_SPACE, 3)
PITCH_TIGHT = PITCH_X
PITCH_TAB = 16.05
ROW_GAPS = [PITCH_TIGHT, PITCH_TAB, PITCH_TIGHT, PITCH_TAB, PITCH_TIGHT]
X0 = 1.6
Y0 = 14.6
COLUMN_X = [X0 + PITCH_X * column for column in range(len(ROWS[0]))]
ROW_Y = [Y0 + sum(ROW_GAPS[:row]) for row in range(len(ROWS))]

# tab positions inside a unit: left for tabs going down, right for tabs going up
TAB_LEFT = 4.57
TAB_RIGHT = 11.70
TAB_WIDTH = 1.64
TV1 = 0.42

# left trunks on Metal3 and the ports on the left edge (row, height in the row)
TRUNK_X = {"topp": 2.2, "topn": 3.0, "botp": 3.8, "botn": 4.6}
LEFT_PORTS = {"topp": (4, 9.5), "botp": (3, 9.5), "botn": (2, 2.0), "topn": (1, 2.0)}

# Metal4 lines under each active row (height in the row)
BOTTOM_LINE_Y = {"P": 5.1, "N": 7.5}
TOP_LOW_Y = 12.45             # under the lower row of a tab gap, topn
TOP_HIGH_Y = -0.25            # under the upper row of a tab gap, topp
LINE_WIDTH = 0.5

# switch row heights
RAIL_Y = {"vdd": 1.6, "t0": 2.5, "t1": 3.4, "t2": 4.3, "topn": 11.4, "topp": 12.3, "vss": 14.6}
RAIL_WIDTH = 0.4
NWELL_Y = (5.0, 6.6)
PMOS_Y = 5.6
NMOS_Y = 8.0
GATE_JOG_Y = 6.9
PTAP_Y = 9.0

# bottom edge ports
BOTTOM_PORTS = {"t0": 116.0, "t1": 118.5, "t2": 121.0, "vdd": 123.5, "vss": 126.0}
PORT_WIDTH = 1.2

WIDTH = COLUMN_X[-1] + SIDE + PLATE_M5 + 1.0
HEIGHT = ROW_Y[-1] + SIDE + PLATE_M5 + 1.0


def hline(cell, layer, x1, x2, y, width):
    kit.rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vline(cell, layer, x, y1, y2, width):
    kit.rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def square(cell, layer, x, y, size):
    kit.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layers, x, y):
    """A 0.4 um square on each layer, for the minimum area where a via stack passes a layer without a wire."""
    for layer in layers:
        square(cell, layer, x, y, 0.4)


def top_plate_down(cell, x, y, upward):
    """TopMetal1 tab from a unit's top plate into the tab gap, with TopVia1 onto a Metal5 island.
    Returns the island centre, where the stack continues down."""
    centre = x + (TAB_RIGHT if upward else TAB_LEFT)
    if upward:
        tab_top = y + PITCH_TAB - PLATE_TM1 - 1.66
        island_y = tab_top - 0.45 - TV1 / 2
        kit.rect(cell, "TopMetal1", centre - TAB_WIDTH / 2, y + SIDE, centre + TAB_WIDTH / 2, tab_top)
    else:
        tab_bottom = y - PITCH_TAB + SIDE + PLATE_TM1 + 1.66
        island_y = tab_bottom + 0.44 + TV1 / 2
        kit.rect(cell, "TopMetal1", centre - TAB_WIDTH / 2, tab_bottom, centre + TAB_WIDTH / 2, y)
    square(cell, "TopVia1", centre, island_y, TV1)
    square(cell, "Metal5", centre, island_y, TV1 + 0.2)
    return centre, island_y


def dummy_straps(cell):
    """Join the dummy ring's plates on both metals, with a TopVia1 between them outside the MIM."""
    for row, codes in enumerate(ROWS):
        for column, code in enumerate(codes):
            if code != "D":
                continue
            x, y = COLUMN_X[column], ROW_Y[row]
            if column + 1 < len(codes) and codes[column + 1] == "D":
                x2 = COLUMN_X[column + 1]
                kit.rect(cell, "Metal5", x + SIDE, y - PLATE_M5, x2, y + SIDE + PLATE_M5)
                kit.rect(cell, "TopMetal1", x + SIDE, y - PLATE_TM1, x2, y + SIDE + PLATE_TM1)
                square(cell, "TopVia1", (x + SIDE + x2) / 2, y + SIDE / 2, TV1)
            if row + 1 < len(ROWS) and ROWS[row + 1][column] == "D":
                y2 = ROW_Y[row + 1]
                kit.rect(cell, "Metal5", x - PLATE_M5, y + SIDE, x + SIDE + PLATE_M5, y2)
                kit.rect(cell, "TopMetal1", x - PLATE_TM1, y + SIDE, x + SIDE + PLATE_TM1, y2)
                square(cell, "TopVia1", x + SIDE / 2, (y + SIDE + y2) / 2, TV1)


def switch(cell, x_unit, side, group):
    """NMOS switch and PMOS keeper of one unit, with the unit's node on a Metal3 line at x_unit."""
    x_nmos = x_unit - 0.66
    x_pmos = x_unit - 4.53
    kit.place(cell, "nmos", {"w": "2.6u", "l": "0.13u", "ng": "1"}, x_nmos, NMOS_Y)
    kit.place(cell, "pmos", {"w": "0.3u", "l": "4u", "ng": "1"}, x_pmos, PMOS_Y)

    # node: both drains
    kit.via(cell, "Metal1", "Metal3", x_unit, NMOS_Y + 1.3)
    kit.via(cell, "Metal1", "Metal3", x_unit, PMOS_Y + 0.15)
    pad(cell, ["Metal2"], x_unit, NMOS_Y + 1.3)
    pad(cell, ["Metal1", "Metal2"], x_unit, PMOS_Y + 0.15)

    # source to the top rail
    rail = RAIL_Y["top" + side.lower()]
    kit.rect(cell, "Metal1", x_nmos + 0.07, NMOS_Y + 2.6, x_nmos + 0.23, rail)
    kit.via(cell, "Metal1", "Metal2", x_nmos + 0.15, rail)

    # Both gates to the tuning rail. The PCells draw no gate contact, so the NMOS poly is extended below.
    gate_x = x_pmos + 2.34
    kit.rect(cell, "GatPoly", x_nmos + 0.34, NMOS_Y - 0.6, x_nmos + 0.47, NMOS_Y - 0.18)
    kit.via(cell, "GatPoly", "Metal1", x_nmos + 0.405, NMOS_Y - 0.6)
    kit.via(cell, "GatPoly", "Metal1", gate_x, PMOS_Y + 0.6)
    vline(cell, "Metal1", x_nmos + 0.405, GATE_JOG_Y - 0.08, NMOS_Y - 0.6, 0.16)
    hline(cell, "Metal1", gate_x - 0.08, x_nmos + 0.485, GATE_JOG_Y, 0.16)
    rail = RAIL_Y["t" + group]
    vline(cell, "Metal1", gate_x, rail, GATE_JOG_Y + 0.08, 0.16)
    kit.via(cell, "Metal1", "Metal2", gate_x, rail)

    # keeper source to vdd
    kit.rect(cell, "Metal1", x_pmos + 0.07, RAIL_Y["vdd"], x_pmos + 0.23, PMOS_Y + 0.3)
    kit.via(cell, "Metal1", "Metal2", x_pmos + 0.15, RAIL_Y["vdd"])

    # substrate tap beside the switch, well tap left of the keeper
    kit.place(cell, "ptap1", {}, x_nmos - 1.3, PTAP_Y)
    kit.rect(cell, "Metal1", x_nmos - 1.16, PTAP_Y + 0.09, x_nmos - 0.66, RAIL_Y["vss"])
    kit.via(cell, "Metal1", "Metal2", x_nmos - 0.91, RAIL_Y["vss"])
    x_ntap = x_unit - 6.145
    kit.place(cell, "ntap1", {}, x_ntap, PMOS_Y + 0.15 - 0.39)
    kit.rect(cell, "Metal1", x_ntap + 0.14, RAIL_Y["vdd"], x_ntap + 0.64, PMOS_Y + 0.15 + 0.3)
    kit.via(cell, "Metal1", "Metal2", x_ntap + 0.39, RAIL_Y["vdd"])


def draw(layout):
    cell = layout.create_cell("cbank2")
    lines = {net: [] for net in TRUNK_X}          # heights of the Metal4 lines that land on each trunk
    slots = []                                     # (x of the node line, side, group)

    # units
    for row, codes in enumerate(ROWS):
        for column, code in enumerate(codes):
            kit.place(cell, "cmim", {"w": "12.52u", "l": "12.52u"}, COLUMN_X[column], ROW_Y[row])
    dummy_straps(cell)

    # Bottom plates: a Metal4 line per side under each active row.
    # Top plates: rows 1 and 3 reach up and rows 2 and 4 reach down into the tab gap above row 1 and row 3.
    # Fixed units join the topp and topn lines there, switched units go down to their switches on Metal3.
    right_end = COLUMN_X[-2] + SIDE
    for row in range(1, len(ROWS) - 1):
        y = ROW_Y[row]
        for side in "PN":
            hline(cell, "Metal4", TRUNK_X["bot" + side.lower()] - 0.2, right_end, y + BOTTOM_LINE_Y[side], LINE_WIDTH)
            lines["bot" + side.lower()].append(y + BOTTOM_LINE_Y[side])
        upward = row % 2 == 1
        gap_bottom = y if upward else ROW_Y[row - 1]
        top_y = {"N": gap_bottom + TOP_LOW_Y, "P": gap_bottom + PITCH_TAB + TOP_HIGH_Y}
        if upward:
            for side in "PN":
                hline(cell, "Metal4", TRUNK_X["top" + side.lower()] - 0.2, right_end, top_y[side], LINE_WIDTH)
                lines["top" + side.lower()].append(top_y[side])
        for column in range(1, len(ROWS[row]) - 1):
            code = ROWS[row][column]
            side, kind = code[0], code[1]
            x = COLUMN_X[column]
            kit.via(cell, "Metal4", "Metal5", x + SIDE / 2, y + BOTTOM_LINE_Y[side], 10, 1)
            island_x, island_y = top_plate_down(cell, x, y, upward)
            if kind == "F":
                kit.via(cell, "Metal4", "Metal5", island_x, island_y)
                vline(cell, "Metal4", island_x, min(island_y, top_y[side]), max(island_y, top_y[side]), LINE_WIDTH)
            else:
                kit.via(cell, "Metal3", "Metal5", island_x, island_y)
                pad(cell, ["Metal4"], island_x, island_y)
                vline(cell, "Metal3", island_x, PMOS_Y + 0.05, island_y, 0.3)
                slots.append((island_x, side, kind))

    # switch row
    slots.sort()
    for x_unit, side, group in slots:
        switch(cell, x_unit, side, group)
    nwell_left = slots[0][0] - 6.6
    nwell_right = slots[-1][0] + 0.8
    kit.rect(cell, "NWell", nwell_left, NWELL_Y[0], nwell_right, NWELL_Y[1])
    rail_right = WIDTH - 1.3
    for net, y in RAIL_Y.items():
        left = TRUNK_X[net] - 0.2 if net in TRUNK_X else nwell_left
        hline(cell, "Metal2", left, rail_right, y, RAIL_WIDTH if net != "vss" else 0.6)
    for net in ("topp", "topn"):
        kit.via(cell, "Metal2", "Metal3", TRUNK_X[net], RAIL_Y[net])

    # dummy ring to vss, through the bottom right dummy
    kit.via(cell, "Metal2", "Metal5", COLUMN_X[-1] + 6.0, RAIL_Y["vss"], 2, 1)
    pad(cell, ["Metal3", "Metal4"], COLUMN_X[-1] + 6.0, RAIL_Y["vss"])

    # left ports: Metal3 at the edge, over Metal4 to the trunk
    for net, (row, height) in LEFT_PORTS.items():
        y = ROW_Y[row] + height
        kit.pin(cell, "Metal3", net, 0.0, y, 1.6, y + PORT_WIDTH)
        kit.via(cell, "Metal3", "Metal4", 1.3, y + PORT_WIDTH / 2)
        hline(cell, "Metal4", 1.1, TRUNK_X[net] + 0.2, y + PORT_WIDTH / 2, LINE_WIDTH)
        lines[net].append(y + PORT_WIDTH / 2)

    # trunks
    for net, ys in lines.items():
        ends = ys + [RAIL_Y[net]] if net in RAIL_Y else ys
        vline(cell, "Metal3", TRUNK_X[net], min(ends) - 0.25, max(ends) + 0.25, 0.4)
        for y in ys:
            kit.via(cell, "Metal3", "Metal4", TRUNK_X[net], y)

    # bottom ports: Metal3 from the edge up to the rail
    for net, x in BOTTOM_PORTS.items():
        kit.pin(cell, "Metal3", net, x, 0.0, x + PORT_WIDTH, RAIL_Y[net] + 0.3)
        kit.via(cell, "Metal2", "Metal3", x + PORT_WIDTH / 2, RAIL_Y[net])
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "cbank2")
