# ota1 for integ1: transistor rows and capacitors on the left, one resistor array on the right
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import pya  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def wire(cell, layer, net, x1, y1, x2, y2):
    """A wire; net only names it for the reader."""
    kit.rect(cell, layer, x1, y1, x2, y2)


def hwire(cell, layer, net, x1, x2, y, width=0.3):
    wire(cell, layer, net, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, net, x, y1, y2, width=0.3):
    wire(cell, layer, net, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(cell, net, x, y, bottom, top):
    """A via stack with 0.5 um pads on the metals in between, since the kit's pads alone are under minimum area."""
    kit.via(cell, bottom, top, x, y)
    low = METALS.index(bottom) + 1 if bottom in METALS else 1
    for layer in METALS[low:METALS.index(top)]:
        wire(cell, layer, net, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def up(cell, net, x, y1, y2, bottom="Metal2", top="Metal2"):
    """A Metal3 riser at x from a wire on `bottom` at y1 to one on `top` at y2."""
    for y, layer in ((y1, bottom), (y2, top)):
        if layer != "Metal3":
            stack(cell, net, x, y, layer, "Metal3")
    vwire(cell, "Metal3", net, x, y1, y2)


# MOS devices

class Mos:
    """A kit MOS PCell at x with its Activ from y up, or from y down when flip (gate contact below)."""

    def __init__(self, cell, kind, w, l, ng, x, y, flip=False):
        self.cell, self.w, self.l, self.ng, self.x, self.y, self.flip = cell, w, l, ng, x, y, flip
        kit.place(cell, kind, {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y, mirror=flip)
        pitch = l + 0.38
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gate_x1 = x + 0.34
        self.gate_x2 = x + 0.34 + (ng - 1) * pitch + l
        self.right = x + ng * pitch + 0.30

    def Y(self, local):
        return self.y - local if self.flip else self.y + local

    def gate(self, net, x1=None, x2=None):
        """Poly bar over every finger end, one contact, and a Metal1 gate line from x1 to x2."""
        w = self.w
        kit.rect(self.cell, "GatPoly", self.gate_x1, self.Y(w + 0.18), self.gate_x2, self.Y(w + 0.58))
        y = self.Y(w + 0.38)
        kit.via(self.cell, "GatPoly", "Metal1", (self.gate_x1 + self.gate_x2) / 2, y)
        x1 = self.gate_x1 if x1 is None else x1
        x2 = self.gate_x2 if x2 is None else x2
        wire(self.cell, "Metal1", net, x1, self.Y(w + 0.21), x2, self.Y(w + 0.55))
        return y

    def strip(self, index, net, y_to):
        """Extend one source/drain strip on Metal1 out of the Activ to y_to."""
        x = self.strips[index]
        edge = self.Y(0) if abs(y_to - self.Y(0)) < abs(y_to - self.Y(self.w)) else self.Y(self.w)
        wire(self.cell, "Metal1", net, x - 0.08, edge, x + 0.08, y_to)

    def diode(self, index, net):
        self.strip(index, net, self.Y(self.w + 0.55))

    def rail(self, indices, net, fraction, extra=(), y=None):
        """A Metal2 rail across the device at fraction of w (or at y), with a Via1 on each strip given."""
        y = self.Y(fraction * self.w) if y is None else y
        xs = [self.strips[i] for i in indices]
        for x in xs:
            kit.via(self.cell, "Metal1", "Metal2", x, y)
        hwire(self.cell, "Metal2", net, min(xs + list(extra)) - 0.15, max(xs + list(extra)) + 0.15, y)
        return y


def even(device):
    return list(range(0, device.ng + 1, 2))


def odd(device):
    return list(range(1, device.ng + 1, 2))


def tap_rail(cell, tap, net, x1, x2, y, taps=None, step=4.0):
    """A 1 um Metal1 rail from x1 to x2 at y, with a tap every step within taps (default the rail)."""
    wire(cell, "Metal1", net, x1, y, x2, y + 1.0)
    t1, t2 = taps or (x1 + 0.1, x2 - 0.1)
    count = int((t2 - t1 - 1.0) // step) + 1
    for i in range(count):
        x = t1 + i * step
        if tap == "ptap1":
            kit.place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x, y + 0.11)
        else:
            kit.place(cell, "ntap1", {"w": "1u", "l": "1u"}, x, y)


def row(cell, kind, specs, x, gap, top=None, bottom=None, at=None):
    """Devices side by side from x, Activ tops aligned on top or bottoms on bottom.
    specs are (name, w per finger, l, fingers); at gives a fixed x for some of them."""
    devices = {}
    for name, w, l, ng in specs:
        x = (at or {}).get(name, x)
        devices[name] = Mos(cell, kind, w, l, ng, x, top - w if bottom is None else bottom)
        x = devices[name].right + gap
    return devices


# Resistor array: D dummy, A and B the sense units of outp and outn, C the reference divider
ARRAY = "D" + "ABBA" * 5 + "C" * 12 + "D"
PITCH = 1.4  # SalBlock of neighbours 0.5 apart (Sal.b)
UNIT_L = 196.6

# Input pair: A is XMP1 (inp, d1p), B is XMP2 (inn, d1n), one 20u finger each
PAIR = "ABBABAAB"
PAIR_PITCH = 4.0

WIDTH, HEIGHT = 119.0, 207.5


def draw(layout):
    cell = layout.create_cell("ota1")

    # NMOS bias and loads, gates on ibn, tops aligned
    tap_rail(cell, "ptap1", "vss", 1.2, 117.0, 1.5)
    a = row(cell, "nmos", (("MNB", 4, 4, 2), ("MNM", 3.2, 4, 2), ("MF3a", 3, 4, 2), ("MF4a", 3, 4, 2),
                           ("MF4b", 3, 4, 2), ("MF3b", 3, 4, 2)), 3.2, 0.6, top=7.3)
    for device in a.values():
        y_ibn = device.gate("ibn", x2=device.right + 0.6 + 0.34)
        for i in even(device):
            device.strip(i, "vss", 2.5)
    a["MNB"].diode(1, "ibn")
    y_a = 5.8
    a["MNM"].rail([1], "pb", 0, y=y_a)
    a["MF3a"].rail([1], "s1p", 0, y=y_a)
    a["MF3b"].rail([1], "s1p", 0, y=y_a)
    a["MF4a"].rail([1], "s1n", 0, y=y_a, extra=[a["MF4b"].strips[1]])
    a["MF4b"].rail([1], "s1n", 0, y=y_a)

    # NMOS mirrors, cascodes and second-stage drivers
    # MC4 and MN5 at fixed places, under the risers of the tracks above
    tap_rail(cell, "ptap1", "vss", 1.2, 56.0, 10.6)
    b = row(cell, "nmos", (("MND2", 2, 4, 1), ("MN3", 2, 4, 1), ("MND1", 2, 4, 1), ("MN4", 2, 4, 1),
                           ("MNCB", 0.8, 8, 1), ("MC3", 4, 0.5, 2), ("MC4", 4, 0.5, 2), ("MN5", 3, 2, 2),
                           ("MN6", 3, 2, 2)), 3.2, 0.8, top=16.2, at={"MC4": 39.22, "MN5": 43.84})
    y_b = b["MN3"].gate("cmc", x2=b["MN4"].gate_x2)
    b["MND1"].gate("cmc")
    b["MN4"].gate("cmc", x1=b["MN3"].gate_x1)
    b["MND2"].gate("cmr", x2=b["MND2"].strips[1] + 0.1)
    b["MNCB"].gate("ncb", x2=b["MC4"].gate_x2)
    b["MC3"].gate("ncb")
    b["MC4"].gate("ncb")
    b["MN5"].gate("d1p")
    b["MN6"].gate("d1n")
    for name in ("MND2", "MN3", "MND1", "MN4", "MNCB", "MN5", "MN6"):
        for i in even(b[name]):
            b[name].strip(i, "vss", 11.6)
    for name in ("MND2", "MND1", "MNCB"):
        b[name].diode(1, {"MND2": "cmr", "MND1": "cmc", "MNCB": "ncb"}[name])
    y_lo, y_hi = 14.8, 15.6
    b["MN3"].rail([1], "s1p", 0.7, extra=[13.0])
    b["MN4"].rail([1], "s1n", 0.7)
    b["MC3"].rail(even(b["MC3"]), "s1p", 0, y=y_lo)
    b["MC3"].rail(odd(b["MC3"]), "d1p", 0, y=y_hi, extra=[36.0])
    b["MC4"].rail(even(b["MC4"]), "s1n", 0, y=y_lo, extra=[42.64])
    b["MC4"].rail(odd(b["MC4"]), "d1n", 0, y=y_hi, extra=[41.64])
    b["MN5"].rail([1], "outp", 0.8, extra=[44.5])
    b["MN6"].rail([1], "outn", 0.8, extra=[54.1])

    # PMOS current sources on pb, bodies on vdd, tops aligned for one gate line
    # ntaps 1.3 um inside the well: the deck derives nBuLay from wide NWell, and a tap across its edge leaves a notch
    tap_rail(cell, "ntap1", "vdd", 1.2, 60.6, 22.0, taps=(2.3, 59.6))
    wire(cell, "Metal1", "vdd", 60.0, 22.0, 62.3, 23.0)
    kit.rect(cell, "NWell", 1.0, 21.5, 60.9, 36.01)
    # MP5, MP6 and MPET at fixed places, each drain strip under its riser
    p = row(cell, "pmos", (("MPB", 2, 1, 2), ("MPC", 2, 1, 1), ("MPT", 8, 1, 2), ("MP5", 12, 1, 2),
                           ("MP6", 12, 1, 2), ("MPET", 2, 1, 2)), 3.2, 0.8, top=35.7,
            at={"MP5": 42.97, "MP6": 52.57, "MPET": 57.0})
    for name, device in p.items():
        y_pb = device.gate("pb", x2=p["MPET"].gate_x2 if name == "MPB" else None)
        for i in even(device):
            device.strip(i, "vdd", 23.0)
    p["MPB"].diode(1, "pb")
    y_p = 35.1
    for name, net in (("MPC", "ncb"), ("MPT", "tail"), ("MP5", "outp"), ("MP6", "outn"), ("MPET", "etail")):
        p[name].rail(odd(p[name]), net, 0, y=y_p)

    # Input pair, one row in one NWell on tail, gates down to the input tracks
    # taps above and below, since a 20 um finger is longer than the latch-up reach of one tap row
    for y in (38.5, 63.0):
        tap_rail(cell, "ntap1", "tail", 2.9, 34.7, y, taps=(3.7, 33.9))
    kit.rect(cell, "NWell", 2.4, 38.0, 35.2, 64.5)
    y_inp, y_inn = 40.0, 41.4
    y_d1p, y_d1n = 52.0, 53.4
    pair = [Mos(cell, "pmos", 20, 2, 1, 3.2 + k * PAIR_PITCH, 62.3, flip=True) for k in range(len(PAIR))]
    ends = {}
    for device, side in zip(pair, PAIR):
        gate_net, y_gate_track, drain_net, y_drain = (
            ("inp", y_inp, "d1p", y_d1p) if side == "A" else ("inn", y_inn, "d1n", y_d1n))
        y_gate = device.gate(gate_net)
        x_stub = device.x + 1.34
        vwire(cell, "Metal1", gate_net, x_stub, y_gate, y_gate_track)
        kit.via(cell, "Metal1", "Metal2", x_stub, y_gate_track)
        kit.via(cell, "Metal1", "Metal2", device.strips[1], y_drain)
        device.strip(0, "tail", 63.0)
        ends.setdefault(gate_net, []).append(x_stub)
        ends.setdefault(drain_net, []).append(device.strips[1])
    hwire(cell, "Metal2", "inp", 1.35, max(ends["inp"]), y_inp)
    hwire(cell, "Metal2", "inn", 1.35, max(ends["inn"]), y_inn)
    hwire(cell, "Metal2", "d1p", min(ends["d1p"]), 36.0, y_d1p)
    hwire(cell, "Metal2", "d1n", min(ends["d1n"]), 41.64, y_d1n)

    # Error pair in its own NWell on etail
    tap_rail(cell, "ntap1", "etail", 47.4, 56.5, 37.5, taps=(48.2, 55.6))
    kit.rect(cell, "NWell", 46.9, 37.0, 56.9, 43.51)
    e1 = Mos(cell, "pmos", 4, 0.5, 2, 47.6, 39.2)
    e2 = Mos(cell, "pmos", 4, 0.5, 2, 52.2, 39.2)
    y_cms, y_vref = 44.5, 45.1
    for device, net, y_track in ((e1, "cms", y_cms), (e2, "vref", y_vref)):
        y_gate = device.gate(net)
        x_stub = (device.gate_x1 + device.gate_x2) / 2
        vwire(cell, "Metal1", net, x_stub, y_gate, y_track)
        kit.via(cell, "Metal1", "Metal2", x_stub, y_track)
        for i in even(device):
            device.strip(i, "etail", 38.5)
    y_etail = e1.rail(even(e1), "etail", 0.3, extra=[e2.strips[0]])
    e2.rail(even(e2), "etail", 0.3)
    y_cmc = e1.rail(odd(e1), "cmc", 0.7)
    y_cmr = e2.rail(odd(e2), "cmr", 0.7, extra=[55.0])
    hwire(cell, "Metal2", "cms", (e1.gate_x1 + e1.gate_x2) / 2, 64.4, y_cms)
    hwire(cell, "Metal2", "vref", (e2.gate_x1 + e2.gate_x2) / 2, 65.2, y_vref)

    # Loads and cascodes: s1p on 9.0 and s1n on 9.6 between the NMOS rows
    hwire(cell, "Metal2", "s1p", 13.0, a["MF3b"].strips[1], 9.0)
    hwire(cell, "Metal2", "s1n", 24.0, 42.64, 9.6)
    up(cell, "s1p", a["MF3a"].strips[1], y_a, 9.0)
    up(cell, "s1p", a["MF3b"].strips[1], y_a, 9.0)
    up(cell, "s1p", 13.0, y_hi, 9.0)
    up(cell, "s1p", 35.0, y_lo, 9.0)
    up(cell, "s1n", 38.0, y_a, 9.6)
    up(cell, "s1n", 24.0, y_hi, 9.6)
    up(cell, "s1n", 42.64, y_lo, 9.6)

    # Tracks between the NMOS and PMOS rows
    hwire(cell, "Metal2", "ncb", 8.6, 28.0, 17.3)
    hwire(cell, "Metal2", "d1p", 36.0, 46.0, 17.3)
    hwire(cell, "Metal2", "d1n", 41.64, 52.6, 17.9)
    hwire(cell, "Metal2", "outp", 44.5, 62.8, 18.5)
    hwire(cell, "Metal2", "outn", 54.1, 63.6, 19.1)
    hwire(cell, "Metal2", "cmc", 21.0, 48.6, 19.7)
    hwire(cell, "Metal2", "cmr", 5.5, 55.0, 20.3)
    hwire(cell, "Metal2", "etail", 50.0, 58.5, 28.0)
    up(cell, "ncb", 8.6, 17.3, y_p)
    up(cell, "ncb", 28.0, y_b, 17.3, bottom="Metal1")
    up(cell, "pb", 17.4, y_a, y_pb, top="Metal1")
    up(cell, "tail", 11.0, y_p, 63.5, top="Metal1")
    stack(cell, "tail", 11.0, 39.0, "Metal1", "Metal3")
    up(cell, "outp", 44.5, b["MN5"].Y(2.4), y_p)
    stack(cell, "outp", 44.5, 18.5, "Metal2", "Metal3")
    up(cell, "outn", 54.1, b["MN6"].Y(2.4), y_p)
    stack(cell, "outn", 54.1, 19.1, "Metal2", "Metal3")
    up(cell, "d1p", 46.0, y_b, 17.3, bottom="Metal1")
    up(cell, "d1n", 52.6, y_b, 17.9, bottom="Metal1")
    up(cell, "cmc", 21.0, y_b, 19.7, bottom="Metal1")
    up(cell, "cmc", 48.6, 19.7, y_cmc)
    up(cell, "cmr", 5.5, y_b, 20.3, bottom="Metal1")
    up(cell, "cmr", 55.0, 20.3, y_cmr)
    up(cell, "etail", 58.5, y_p, 28.0)
    up(cell, "etail", 50.0, 28.0, y_etail)

    # First-stage outputs from the pair's drain tracks down to the cascodes and up to the Miller capacitors
    up(cell, "d1p", 36.0, y_hi, y_d1p)
    stack(cell, "d1p", 36.0, 17.3, "Metal2", "Metal3")
    up(cell, "d1p", 10.0, y_d1p, 63.0, top="Metal3")
    up(cell, "d1n", 41.64, y_hi, 63.0, top="Metal3")
    for y in (17.9, y_d1n):
        stack(cell, "d1n", 41.64, y, "Metal2", "Metal3")

    # Miller capacitors, top plates on d1p and d1n from below, bottom plates out at the top
    for x, x_top, x_bottom, y_bottom, net_top, net_bottom in ((3.5, 10.0, 20.0, 90.2, "d1p", "zp"),
                                                              (29.5, 41.64, 46.0, 91.0, "d1n", "zn")):
        kit.place(cell, "cmim", {"w": "22u", "l": "22u"}, x, 66.0)
        wire(cell, "TopMetal1", net_top, x_top - 1.5, 62.0, x_top + 1.5, 67.0)
        stack(cell, net_top, x_top, 63.0, "Metal3", "TopMetal1")
        wire(cell, "Metal5", net_bottom, x_bottom - 1.0, 88.0, x_bottom + 1.0, y_bottom + 0.8)
        stack(cell, net_bottom, x_bottom, y_bottom, "Metal2", "Metal5")

    # Nulling resistors
    for x, net_bottom, y_bottom, net_top, y_top in ((54.5, "zp", 90.2, "outp", 179.5),
                                                    (57.0, "zn", 91.0, "outn", 180.3)):
        kit.place(cell, "rppd", {"w": "1u", "l": "85u", "b": "0"}, x, 93.0)
        vwire(cell, "Metal1", net_bottom, x + 0.5, y_bottom, 92.7)
        kit.via(cell, "Metal1", "Metal2", x + 0.5, y_bottom)
        vwire(cell, "Metal1", net_top, x + 0.5, 178.3, y_top)
        kit.via(cell, "Metal1", "Metal2", x + 0.5, y_top)
    hwire(cell, "Metal2", "zp", 20.0, 55.0, 90.2)
    hwire(cell, "Metal2", "zn", 46.0, 57.5, 91.0)
    hwire(cell, "Metal2", "outp", 55.0, 62.8, 179.5)
    hwire(cell, "Metal2", "outn", 57.5, 63.6, 180.3)
    wire(cell, "Metal1", "vss", 59.4, 94.0, 60.2, 176.0)
    for i in range(9):
        kit.place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, 59.41, 95.0 + 10.0 * i)
    hwire(cell, "Metal1", "vss", 60.0, 67.0, 135.0, width=0.6)

    # Sense capacitors, top plates out at the top, bottom plates on cms below
    for x, x_top, y_top, net_top, x_bottom in ((3.5, 9.25, 112.0, "outp", 12.0), (19.0, 24.75, 113.0, "outn", 27.0)):
        kit.place(cell, "cmim", {"w": "11.5u", "l": "11.5u"}, x, 98.0)
        wire(cell, "TopMetal1", net_top, x_top - 1.25, 109.0, x_top + 1.25, y_top + 1.0)
        stack(cell, net_top, x_top, y_top, "Metal2", "TopMetal1")
        hwire(cell, "Metal2", net_top, x_top, 62.8 if net_top == "outp" else 63.6, y_top)
        wire(cell, "Metal5", "cms", x_bottom - 1.0, 94.5, x_bottom + 1.0, 98.0)
        stack(cell, "cms", x_bottom, 95.2, "Metal2", "Metal5")
    hwire(cell, "Metal2", "cms", 12.0, 64.4, 95.2)

    # Resistor array, chains joined at alternate ends: next neighbours on Metal1, jumps on Metal2
    x0, y0 = 68.5, 7.5
    bottom_head, top_head = y0 - 0.28, y0 + UNIT_L + 0.28
    y_strap = {"bottom": 6.3, "top": 205.3}
    for i in range(len(ARRAY)):
        kit.place(cell, "rppd", {"w": "0.5u", "l": f"{UNIT_L:g}u", "b": "0"}, x0 + i * PITCH, y0)
    xc = [x0 + i * PITCH + 0.25 for i in range(len(ARRAY))]
    chains = {side: [i for i, s in enumerate(ARRAY) if s == side] for side in "ABC"}
    start = {"A": "bottom", "B": "bottom", "C": "top"}
    nets = {"A": "rsp", "B": "rsn", "C": "rt"}
    for side, units in chains.items():
        for k in range(len(units) - 1):
            i, j = units[k], units[k + 1]
            end = ("top" if k % 2 == 0 else "bottom") if start[side] == "bottom" else (
                "bottom" if k % 2 == 0 else "top")
            y = bottom_head if end == "bottom" else top_head
            net = f"{nets[side]}{k + 1}"
            if side == "C" and k == 6:
                net = "vref"
            if j == i + 1:
                hwire(cell, "Metal1", net, xc[i], xc[j], y)
            else:
                for n in (i, j):
                    vwire(cell, "Metal1", net, xc[n], y, y_strap[end])
                    kit.via(cell, "Metal1", "Metal2", xc[n], y_strap[end])
                hwire(cell, "Metal2", net, xc[i], xc[j], y_strap[end])
    # dummies and the divider's foot to the tap columns
    for y in (bottom_head, top_head):
        hwire(cell, "Metal1", "vss", 67.0, xc[0], y)
        hwire(cell, "Metal1", "vss", xc[-1], 116.6, y)
    hwire(cell, "Metal1", "vss", chains["C"][-1] * PITCH + xc[0], xc[-1], top_head)
    for x in (66.61, 116.21):
        wire(cell, "Metal1", "vss", x - 0.01, 1.5, x + 0.79, top_head + 0.5)
        for i in range(21):
            kit.place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x, 9.0 + 9.7 * i)
    # array terminals on Metal2 below the bottom straps
    terminals = (("outp", chains["A"][0], 5.7), ("outn", chains["B"][0], 5.1), ("cms", chains["A"][-1], 4.5),
                 ("vref", chains["C"][6], 3.9))
    hwire(cell, "Metal1", "cms", xc[chains["B"][-1]], xc[chains["A"][-1]], bottom_head)
    for net, i, y in terminals:
        vwire(cell, "Metal1", net, xc[i], bottom_head, y)
        kit.via(cell, "Metal1", "Metal2", xc[i], y)
    hwire(cell, "Metal2", "outp", 62.8, WIDTH - 1.0, 5.7)
    hwire(cell, "Metal2", "outn", 63.6, 116.3, 5.1)
    hwire(cell, "Metal2", "cms", 64.4, xc[chains["A"][-1]], 4.5)
    hwire(cell, "Metal2", "vref", 65.2, xc[chains["C"][6]], 3.9)
    vdd_unit = chains["C"][0]
    vwire(cell, "Metal1", "vdd", xc[vdd_unit], top_head, 205.9)
    kit.via(cell, "Metal1", "Metal2", xc[vdd_unit], 205.9)
    hwire(cell, "Metal2", "vdd", 62.0, xc[vdd_unit], 205.9)

    # Channel between the left part and the array
    up(cell, "vdd", 62.0, 0.5, 205.9, bottom="Metal3")
    stack(cell, "vdd", 62.0, 22.5, "Metal1", "Metal3")
    up(cell, "outp", 62.8, 5.7, 179.5)
    for y in (18.5, 112.0):
        stack(cell, "outp", 62.8, y, "Metal2", "Metal3")
    up(cell, "outn", 63.6, 5.1, 180.3)
    for y in (19.1, 113.0):
        stack(cell, "outn", 63.6, y, "Metal2", "Metal3")
    up(cell, "cms", 64.4, 4.5, 95.2)
    stack(cell, "cms", 64.4, y_cms, "Metal2", "Metal3")
    up(cell, "vref", 65.2, 3.9, y_vref)

    # Ports
    kit.pin(cell, "Metal3", "inp", 0.0, y_inp - 0.5, 2.0, y_inp + 0.5)
    stack(cell, "inp", 1.6, y_inp, "Metal2", "Metal3")
    kit.pin(cell, "Metal3", "inn", 0.0, y_inn - 0.5, 2.0, y_inn + 0.5)
    stack(cell, "inn", 1.6, y_inn, "Metal2", "Metal3")
    kit.pin(cell, "Metal3", "outp", WIDTH - 2.0, 5.2, WIDTH, 6.2)
    stack(cell, "outp", WIDTH - 1.3, 5.7, "Metal2", "Metal3")
    kit.pin(cell, "Metal3", "outn", 115.8, 2.8, WIDTH, 3.8)
    up(cell, "outn", 116.3, 3.3, 5.1, bottom="Metal3")
    kit.pin(cell, "Metal3", "ibn", 4.5, 0.0, 5.5, 1.0)
    up(cell, "ibn", 5.0, 0.5, y_ibn, bottom="Metal3", top="Metal1")
    kit.pin(cell, "Metal3", "vss", 1.6, 0.0, 2.6, 1.0)
    up(cell, "vss", 2.1, 0.5, 11.1, bottom="Metal3", top="Metal1")
    stack(cell, "vss", 2.1, 2.0, "Metal1", "Metal3")
    kit.pin(cell, "Metal3", "vdd", 61.5, 0.0, 62.5, 1.0)

    # outline, so that the cell's box is the block's and not that of its metal
    cell.shapes(layout.layer(189, 4)).insert(pya.DBox(0, 0, WIDTH, HEIGHT))  # prBoundary
    return cell


if __name__ == "__main__":
    kit.standalone(draw, "ota1")
