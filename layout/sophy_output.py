#!/usr/bin/env python3
"""SOPHY output stage layout"""
import sys

from draw import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, RING_W, column, cut, cuts_along,
                  gates_and_nodes, label, new_cell, rect, ring, stack, tie_ring, via1, write)

new_cell("sophy_output")


def drop(x, y):
    """Metal1 pad on a poly contact up to Metal2."""
    rect(METAL1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via1(x, y)
    rect(METAL2, x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def head(x, y):
    """Poly landing for a contact beside a short gate."""
    rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut(x, y)


# set the floorplan, bottom up
SUB_X, SUB_Y0, SUB_Y1 = 9.46, 0.1, 7.2  # outer edge of the substrate-tie ring
EDGE_X, EDGE_Y = SUB_X + 0.1, SUB_Y1 + 0.1  # block outline, the ring's p+ implant
NW_X, NW_Y0, NW_Y1 = 8.8, 0.76, 3.75
TIE_X, TIE_Y0, TIE_Y1 = 8.5, 1.06, 1.42  # n+ well-tie strip
TIE_MID = (TIE_Y0 + TIE_Y1) / 2
P_Y0, P_Y1 = 2.1, 3.1    # PMOS row, every unit 1 um wide
N_Y0 = 4.4               # NMOS rows start here
HEAD_Y = 4.1             # gate contacts between the rows, and the cmp and mirn straps
BORN_Y = 3.75            # bor_n strap and its Metal2 exit
ENB_BAR = (5.3, 5.6)     # poly joining both clamp gates
ENB_Y = sum(ENB_BAR) / 2
BOR_Y = 6.0              # Metal2 track from the NAND to the inverter
STUB_X = 1.6             # outa left, outb right; the core's upper-row risers sit at the same x
NAND_X, INV_X = -6.0, 6.5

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

# mirror outa (XMPA, left) and outb (XMPB, right) on a shared source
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

# mirror mirn into cmp (XMND right, XMNP left), gates joined under the row
spans, nodes = gates_and_nodes(1.0, 2, sd=2.4)
rect(ACTIV, nodes[0] - 0.15, N_Y0, nodes[-1] + 0.15, N_Y0 + 0.5)
for x0, x1 in spans:
    rect(GATPOLY, x0, HEAD_Y - 0.15, x1, N_Y0 + 0.5 + 0.18)
rect(GATPOLY, spans[0][0], HEAD_Y - 0.15, spans[-1][1], HEAD_Y + 0.15)
cut(1.7, HEAD_Y)
rect(METAL1, 1.57, HEAD_Y - 0.13, nodes[-1] + 0.13, HEAD_Y + 0.13)
for x in nodes:
    column(x, N_Y0, N_Y0 + 0.5, [SUB_Y1 - 0.18] if x == 0 else [])
label("mirn", METAL1, 2.0, HEAD_Y)

# clamp cmp (XMCC, left) and mirn (XMCM, right)
# Each 0.15 um gate sits on a neck of the mirror's diffusion, with a pad of its own for the
# vss contact, because a contact needs 0.3 um of Activ.
for s in (-1, 1):
    rect(ACTIV, s * 2.5, N_Y0 + 0.175, s * 3.05, N_Y0 + 0.325)
    rect(ACTIV, s * 3.005, N_Y0 + 0.1, s * 3.305, N_Y0 + 0.4)
    rect(GATPOLY, s * 2.775, N_Y0 + 0.175 - 0.18, s * 2.905, ENB_BAR[0] + 0.05)
    cut(s * 3.155, N_Y0 + 0.25)
    rect(METAL1, s * 3.155 - 0.13, N_Y0 + 0.12, s * 3.155 + 0.13, SUB_Y1 - 0.18)
rect(GATPOLY, -3.9, ENB_BAR[0], 2.905, ENB_BAR[1])
cut(-3.75, ENB_Y)
drop(-3.75, ENB_Y)
rect(METAL2, -EDGE_X, ENB_Y - 0.15, -3.6, ENB_Y + 0.15)
label("enb", METAL2, -EDGE_X + 0.2, ENB_Y)

# gate cmp with en (NAND2, en gate left), poly shared by both rows
spans, nodes = gates_and_nodes(0.13, 2)
rect(ACTIV, NAND_X + nodes[0] - 0.15, P_Y0, NAND_X + nodes[-1] + 0.15, P_Y1)
rect(ACTIV, NAND_X + nodes[0] - 0.15, N_Y0, NAND_X + nodes[-1] + 0.15, N_Y0 + 1.0)
for x0, x1 in spans:
    rect(GATPOLY, NAND_X + x0, P_Y0 - 0.18, NAND_X + x1, N_Y0 + 1.0 + 0.18)
    head(NAND_X + (x0 + x1) / 2, HEAD_Y)
column(NAND_X + nodes[0], P_Y0, P_Y1, [TIE_MID])          # XMPE source
column(NAND_X + nodes[-1], P_Y0, P_Y1, [TIE_MID])         # XMPC source
column(NAND_X, P_Y0, P_Y1)                                # bor
via1(NAND_X, P_Y0 + 0.5)
column(NAND_X + nodes[0], N_Y0, N_Y0 + 1.0, [SUB_Y1 - 0.18])  # XMNE source
column(NAND_X + nodes[-1], N_Y0, N_Y0 + 1.0, [BOR_Y + 0.15])  # bor, up to its track
via1(NAND_X + nodes[-1], N_Y0 + 0.5)
via1(NAND_X + nodes[-1], BOR_Y)
rect(METAL2, NAND_X - 0.15, P_Y0 + 0.3, NAND_X + 0.15, N_Y0 + 0.65)
rect(METAL2, NAND_X - 0.15, N_Y0 + 0.35, NAND_X + nodes[-1] + 0.15, N_Y0 + 0.65)
# bring en in from the left edge
rect(METAL1, NAND_X - 0.7, HEAD_Y - 0.13, NAND_X - 0.135, HEAD_Y + 0.13)
via1(NAND_X - 0.55, HEAD_Y)
rect(METAL2, -EDGE_X, HEAD_Y - 0.15, NAND_X - 0.4, HEAD_Y + 0.15)
label("en", METAL2, -EDGE_X + 0.2, HEAD_Y)
# strap cmp from the mirror drains
# It stops at x = -1.57, the mirror image of the mirn strap, so outa and outb see the same.
rect(METAL1, NAND_X + 0.135, HEAD_Y - 0.13, -1.57, HEAD_Y + 0.13)
label("cmp", METAL1, -3.5, HEAD_Y)

# carry bor to the inverter
rect(METAL2, NAND_X + nodes[-1] - 0.15, BOR_Y - 0.15, INV_X + 0.15, BOR_Y + 0.15)
label("bor", METAL2, 0, BOR_Y)

# drive the flag: XMPO as four 1/0.5 fingers, XMNO as two 1/0.13, gates on one poly bar
spans, nodes = gates_and_nodes(0.5, 4)
rect(ACTIV, INV_X + nodes[0] - 0.15, P_Y0, INV_X + nodes[-1] + 0.15, P_Y1)
for x0, x1 in spans:
    rect(GATPOLY, INV_X + x0, P_Y0 - 0.18, INV_X + x1, P_Y1 + 0.4)
rect(GATPOLY, INV_X + spans[0][0], P_Y1 + 0.3, INV_X + spans[-1][1], N_Y0 - 0.3)
for i, x in enumerate(nodes):
    column(INV_X + x, P_Y0, P_Y1, [TIE_MID] if i % 2 == 0 else [BORN_Y + 0.13])
spans, nodes = gates_and_nodes(0.13, 2)
rect(ACTIV, INV_X + nodes[0] - 0.15, N_Y0, INV_X + nodes[-1] + 0.15, N_Y0 + 1.0)
for x0, x1 in spans:
    rect(GATPOLY, INV_X + x0, N_Y0 - 0.4, INV_X + x1, 5.87)
rect(GATPOLY, INV_X + spans[0][0], 5.57, INV_X + spans[-1][1], 5.87)
cut(INV_X, 5.72)
rect(METAL1, INV_X - 0.13, 5.59, INV_X + 0.13, BOR_Y + 0.15)
via1(INV_X, BOR_Y)
column(INV_X + nodes[0], N_Y0, N_Y0 + 1.0, [SUB_Y1 - 0.18])
column(INV_X + nodes[-1], N_Y0, N_Y0 + 1.0, [SUB_Y1 - 0.18])
column(INV_X, N_Y0, N_Y0 + 1.0, [BORN_Y - 0.13])
# take bor_n out on the right edge
rect(METAL1, INV_X - 1.03, BORN_Y - 0.13, INV_X + 1.03, BORN_Y + 0.13)
via1(INV_X + 0.45, BORN_Y)
rect(METAL2, INV_X + 0.3, BORN_Y - 0.15, EDGE_X, BORN_Y + 0.15)
label("bor_n", METAL2, EDGE_X - 0.2, BORN_Y)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy_output.gds")
print(f"wrote {out}: {2 * EDGE_X:.2f} x {EDGE_Y:.2f} um")
