"""SOPHY output stage drawing, shared by the brown-out and overvoltage stages"""
from draw import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, RING_W, column, cut, cuts_along,
                  gates_and_nodes, label, rect, ring, stack, tie_ring, via1)

# floorplan, bottom up
SUB_X, SUB_Y0, SUB_Y1 = 9.46, 0.1, 7.2  # outer edge of the substrate-tie ring
EDGE_X, EDGE_Y = SUB_X + 0.1, SUB_Y1 + 0.1  # block outline, the ring's p+ implant
NW_X, NW_Y0, NW_Y1 = 8.8, 0.76, 3.75
TIE_X, TIE_Y0, TIE_Y1 = 8.5, 1.06, 1.42  # n+ well-tie strip
TIE_MID = (TIE_Y0 + TIE_Y1) / 2
P_Y0, P_Y1 = 2.1, 3.1    # PMOS row, every unit 1 um wide
N_Y0 = 4.4               # NMOS rows start here
HEAD_Y = 4.1             # gate contacts between the rows, and the cmp and mirn straps
STUB_X = 1.6             # outa left, outb right; the core's upper-row risers sit at the same x
NECK_X = 3.155           # vss contact of each clamp on a neck of the NMOS mirror


def drop(x, y):
    """Metal1 pad on a poly contact up to Metal2."""
    rect(METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via1(x, y)
    rect(METAL2, x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def head(x, y):
    """Poly landing for a contact beside a short gate."""
    rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut(x, y)


def frame():
    """Substrate-tie ring with its vss exit, the NWell with its tie strip and vdd exits on both sides."""
    # draw the substrate-tie ring (vss) with its p+ implant
    tie_ring(SUB_X, SUB_Y0, SUB_Y1)
    ring(PSD, EDGE_X, SUB_Y0 - 0.1, EDGE_Y, RING_W + 0.2)
    via1(0, SUB_Y1 - RING_W / 2)
    rect(METAL2, -0.2, SUB_Y1 - 0.5, 0.2, EDGE_Y)
    label("vss", METAL2, 0, EDGE_Y - 0.1)

    # draw the NWell, its n+ tie strip (vdd) and the PMOS implant
    rect(NWELL, -NW_X, NW_Y0, NW_X, NW_Y1)
    rect(ACTIV, -TIE_X, TIE_Y0, TIE_X, TIE_Y1)
    rect(METAL1, -TIE_X + 0.03, TIE_Y0 + 0.03, TIE_X - 0.03, TIE_Y1 - 0.03)
    for x in cuts_along(-TIE_X, TIE_X):
        cut(x, TIE_MID)
    rect(PSD, -NW_X + 0.15, P_Y0 - 0.3, NW_X - 0.15, P_Y1 + 0.3)

    # take vdd out on both sides
    # A single exit would sit nearer one of the outa and outb stubs and load it more.
    for s in (-1, 1):
        via1(s * 8.3, TIE_MID)
        rect(METAL2, s * 8.15, TIE_MID - 0.15, s * EDGE_X, TIE_MID + 0.15)
        label("vdd", METAL2, s * (EDGE_X - 0.2), TIE_MID)


def pmos_mirror():
    """XMPA on outa (left) and XMPB on outb (right) on a shared vdd source; cmp and mirn run up to the
    NMOS row. Returns the contact columns' x positions."""
    spans, nodes = gates_and_nodes(2.0, 2)
    rect(ACTIV, nodes[0] - 0.15, P_Y0, nodes[-1] + 0.15, P_Y1)
    for s, (x0, x1), net in zip((-1, 1), spans, ("outa", "outb")):
        rect(GATPOLY, x0, P_Y0 - 0.38, x1, P_Y1 + 0.18)
        cut(s * STUB_X, P_Y0 - 0.23)
        stack(s * STUB_X, P_Y0 - 0.23)
        rect(METAL3, s * STUB_X - 0.15, 0, s * STUB_X + 0.15, P_Y0 - 0.23 + 0.145)
        label(net, METAL3, s * STUB_X, 0.4)
    column(0, P_Y0, P_Y1, [TIE_MID])
    for x in (nodes[0], nodes[-1]):  # cmp left, mirn right, straight up to the NMOS mirror
        column(x, P_Y0, P_Y1, [N_Y0 + 0.25])
    return nodes


def nmos_mirror(source_reach):
    """XMND (right) into XMNP (left), gates joined under the row and strapped to mirn; the shared source in
    the middle reaches the y values in source_reach. Returns the contact columns' x positions."""
    spans, nodes = gates_and_nodes(1.0, 2, sd=2.4)
    rect(ACTIV, nodes[0] - 0.15, N_Y0, nodes[-1] + 0.15, N_Y0 + 0.5)
    for x0, x1 in spans:
        rect(GATPOLY, x0, HEAD_Y - 0.15, x1, N_Y0 + 0.5 + 0.18)
    rect(GATPOLY, spans[0][0], HEAD_Y - 0.15, spans[-1][1], HEAD_Y + 0.15)
    cut(1.7, HEAD_Y)
    rect(METAL1, 1.57, HEAD_Y - 0.13, nodes[-1] + 0.13, HEAD_Y + 0.13)
    for x in nodes:
        column(x, N_Y0, N_Y0 + 0.5, source_reach if x == 0 else [])
    label("mirn", METAL1, 2.0, HEAD_Y)
    return nodes


def neck_clamp(s, gate_top):
    """An NMOS clamp of 0.15/0.13 on a neck of the mirror's diffusion (s = -1 cmp, +1 mirn), with a pad of
    its own for the vss contact, because a contact needs 0.3 um of Activ. Its gate runs up to gate_top."""
    rect(ACTIV, s * 2.5, N_Y0 + 0.175, s * 3.05, N_Y0 + 0.325)
    rect(ACTIV, s * 3.005, N_Y0 + 0.1, s * 3.305, N_Y0 + 0.4)
    rect(GATPOLY, s * 2.775, N_Y0 + 0.175 - 0.18, s * 2.905, gate_top)
    cut(s * NECK_X, N_Y0 + 0.25)
    rect(METAL1, s * NECK_X - 0.13, N_Y0 + 0.12, s * NECK_X + 0.13, SUB_Y1 - 0.18)
