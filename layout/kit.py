# SG13G2 layers and the few drawing calls that every block of integ1 uses
import os

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def place(parent, device, params, x, y, rotation=0, mirror=False):
    """Place one kit PCell with its parameters given as strings; returns the device cell."""
    layout = parent.layout()
    cell = layout.create_cell(device, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"PCell {device} not found in {LIBRARY}")
    parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))
    return cell


def insert(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """A via stack from bottom to top (GatPoly, Metal1 ... TopMetal1), centred on (x, y)."""
    return place(cell, "via_stack", {"b_layer": bottom, "t_layer": top,
                                     "vn_columns": columns, "vn_rows": rows,
                                     "vt1_columns": columns, "vt1_rows": rows}, x, y)


PINS = {}


def pin(cell, name, net, x1, y1, x2, y2):
    """A port's metal. It is recorded for the level above and labelled only by label_pins, because a block's
    labels would name nets of the top cell after flattening."""
    rect(cell, name, x1, y1, x2, y2)
    PINS.setdefault(cell.name, {})[net] = (name, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pins(cell):
    """The recorded ports of a drawn block: net -> (metal layer name, DBox in the block's own frame)."""
    return PINS[cell.name]


def label_pins(cell, order=None):
    """Pin shapes and labels on every recorded port of the top cell, in the given order of nets."""
    layout = cell.layout()
    ports = PINS[cell.name]
    if order is not None and sorted(order) != sorted(ports):
        raise ValueError(f"ports {sorted(ports)} differ from the order given, {sorted(order)}")
    for net in order or list(ports):
        name, box = ports[net]
        cell.shapes(layer(layout, name, PIN)).insert(box)
        cell.shapes(layer(layout, name, TEXT)).insert(pya.DText(net, pya.DTrans(box.center().x, box.center().y)))


def write(cell, name):
    """Write the cell with its hierarchy to build/layout/NAME.gds, or to $LAYOUT_OUT."""
    path = os.environ.get("LAYOUT_OUT") or os.path.join("build", "layout", name + ".gds")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    cell.layout().write(path)
    return path


def standalone(draw, name):
    """Draw one block on its own, label its ports and write build/layout/NAME.gds, for its own DRC and LVS."""
    layout = new_layout()
    block = draw(layout)
    label_pins(block)
    print(write(block, name))
    for net, (metal, box) in pins(block).items():
        print(net, metal, box)
