"""SOPHY drawing helpers"""
import pathlib

import gdstk

# kit layers (sg13g2.map)
ACTIV, GATPOLY, CONT, METAL1, NSD, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (7, 0), (14, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, THICKGATEOX, SALBLOCK, POLYRES, EXTBLOCK = (31, 0), (44, 0), (28, 0), (128, 0), (111, 0)
MIM, VMIM = (36, 0), (129, 0)
# Magic reads labels from the text purpose of the pin layers (datatype 25).
TEXT = 25

GRID = 0.005
RING_W = 0.36

lib = gdstk.Library("sophy", unit=1e-6, precision=1e-9)
cell = None


def new_cell(name):
    """Start a cell; every helper below draws into it."""
    global cell
    cell = lib.new_cell(name)
    return cell


def write(path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return path


def snap(v):
    return round(v / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def frame(layer, x0, y0, x1, y1, w):
    """A ring of width w whose outer edge is the box x0, y0, x1, y1."""
    rect(layer, x0, y0, x1, y0 + w)
    rect(layer, x0, y1 - w, x1, y1)
    rect(layer, x0, y0, x0 + w, y1)
    rect(layer, x1 - w, y0, x1, y1)


def ring(layer, x, y0, y1, w):
    """A ring of width w whose outer edge is x = +-x, y = y0 and y = y1."""
    frame(layer, -x, y0, x, y1, w)


def label(text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


def cut(x, y, layer=CONT, size=0.16):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):  # Metal1 and Metal2 around it come from the wires that it joins
    cut(x, y, VIA1, 0.19)


def via2(x, y):
    cut(x, y, VIA2, 0.19)


def stack(x, y):
    """Metal1 pad on a poly contact up to Metal3."""
    rect(METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via1(x, y)
    rect(METAL2, x - 0.25, y - 0.145, x + 0.25, y + 0.145)
    via2(x, y)


def m1(x, ya, yb, half=0.13):
    rect(METAL1, x - half, ya, x + half, yb)


def cuts_along(a0, a1, pitch=0.5):
    """Centres of contacts along a0..a1, 0.07 in from both ends."""
    n = int((a1 - a0 - 0.14 - 0.16) / pitch + 1e-6) + 1
    start = (a0 + a1) / 2 - (n - 1) * pitch / 2
    return [start + i * pitch for i in range(n)]


def tie_frame(x0, y0, x1, y1, width=RING_W):
    """Activ and Metal1 rings with contacts all round; the implant is drawn apart."""
    frame(ACTIV, x0, y0, x1, y1, width)
    frame(METAL1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03, width - 0.06)
    for along in cuts_along(x0 + width, x1 - width):
        cut(along, y0 + width / 2)
        cut(along, y1 - width / 2)
    for along in cuts_along(y0 + width, y1 - width):
        cut(x0 + width / 2, along)
        cut(x1 - width / 2, along)


def tie_ring(x, y0, y1, width=RING_W):
    tie_frame(-x, y0, x, y1, width)


def column(x, ya, yb, reach=()):
    """Contacts across the diffusion ya..yb at x, under Metal1 that also reaches the y values in reach."""
    ys = cuts_along(ya, yb, 0.34)
    for y in ys:
        cut(x, y)
    m1(x, min([ys[0] - 0.13, *reach]), max([ys[-1] + 0.13, *reach]))


def gate(x0, x1, ya, yb, pad):
    """Poly over the diffusion ya..yb; a contact on the pad side (+1 above, -1 below). Returns its centre."""
    rect(GATPOLY, x0, ya - (0.38 if pad < 0 else 0.18), x1, yb + (0.38 if pad > 0 else 0.18))
    x, y = (x0 + x1) / 2, (yb + 0.23 if pad > 0 else ya - 0.23)
    cut(x, y)
    return x, y


def gates_and_nodes(l, count, sd=0.40):
    """A row symmetric about x = 0 with an even count of gates: gate spans and contact columns, left to right.
    The end columns sit 0.2 from their gate, and the diffusion ends 0.15 beyond them."""
    half = [(sd / 2 + i * (l + sd), sd / 2 + i * (l + sd) + l) for i in range(count // 2)]
    spans = [(-b, -a) for a, b in reversed(half)] + half
    outer = half[-1][1] + 0.2
    nodes = [-outer] + [(-b - sd / 2) for a, b in reversed(half[:-1])] + [0.0] + [b + sd / 2 for a, b in half[:-1]] + [outer]
    return spans, nodes


def nmos_dummy(s, x_in, ya, w, l, pad, ring_x):
    """A dummy island on vss at the end of an NMOS row (s = -1 left, +1 right): drain, source and gate on one
    Metal1 frame, joined to the substrate-tie ring at the row's middle."""
    x_out = x_in + 0.35 + l + 0.35
    rect(ACTIV, s * x_in, ya, s * x_out, ya + w)
    gx, gy = gate(s * (x_in + 0.35), s * (x_in + 0.35 + l), ya, ya + w, pad)
    column(s * (x_in + 0.15), ya, ya + w, [gy])
    column(s * (x_out - 0.15), ya, ya + w, [gy])
    rect(METAL1, s * (x_in + 0.02), gy - 0.13, s * (x_out - 0.02), gy + 0.13)
    rect(METAL1, s * (x_out - 0.28), ya + w / 2 - 0.15, s * ring_x, ya + w / 2 + 0.15)


def mirror_row(l, count, y0, w, pad, gate_y, foot_y, drain_reach, drain_y=None, ring_x=None):
    """A row of NMOS mirror units of length l centred on x = 0, with a dummy at each end.

    Gates reach a Metal2 track at gate_y through Via1, and sources a Metal2 foot track at
    foot_y. Drains run on Metal1 to drain_reach, with Via1 to a track at drain_y where one
    is given. Returns the contact columns' x positions.
    """
    spans, nodes = gates_and_nodes(l, count)
    rect(ACTIV, nodes[0] - 0.15, y0, nodes[-1] + 0.15, y0 + w)
    for x0, x1 in spans:
        gx, gy = gate(x0, x1, y0, y0 + w, pad)
        ends = sorted([(gy, 0.13), (gate_y, 0.145)])
        m1(gx, ends[0][0] - ends[0][1], ends[1][0] + ends[1][1])
        via1(gx, gate_y)
    for i, x in enumerate(nodes):
        if i % 2 == 0:
            column(x, y0, y0 + w, [foot_y - 0.145])
            via1(x, foot_y)
        else:
            column(x, y0, y0 + w, [drain_reach])
            if drain_y is not None:
                via1(x, drain_y)
    for s in (-1, 1):
        nmos_dummy(s, nodes[-1] + 0.15 + 0.21, y0, w, l, pad, ring_x)
    return nodes
