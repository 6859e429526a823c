#!/usr/bin/env python3
"""SOPHY level shifter layout"""
import sys

from draw import (ACTIV, GATPOLY, METAL1, METAL2, NWELL, PSD, THICKGATEOX, column, cut, cuts_along, frame,
                  label, new_cell, rect, tie_frame, via1, write)

new_cell("sophy_level_shifter")

# floorplan, bottom up
SUB_X, SUB_Y0, SUB_Y1 = 5.0, 0.0, 8.5  # outer edge of the substrate-tie ring
EDGE_X, EDGE_Y0, EDGE_Y1 = SUB_X + 0.1, SUB_Y0 - 0.1, SUB_Y1 + 0.1  # block outline
N_Y0, N_W, N_L = 1.4, 2.0, 0.45  # hv pull-downs
N_GATES = {"en": (-0.75, -0.3), "enb": (0.3, 0.75)}
N_PAD_Y = N_Y0 - 0.45
BAR_Y = 3.4              # Metal1 drain bars
OUTB_Y, TOP_OFF_Y = 3.9, 4.47  # Metal2 cross-coupling tracks
P_Y0, P_W = 4.7, 0.5     # hv cross-coupled loads, L = 2
P_GATES = {"outb": (-2.2, -0.2), "top_off": (0.2, 2.2)}
P_PAD_X = 1.9            # gate contacts near the outer end of each gate
TIE_Y0, TIE_Y1, TIE_X = 5.7, 6.06, 2.55
# The vddio well keeps 1.9 um to the outline, so any neighbouring NWell on
# another net stays beyond NW.b1 (1.8 um) wherever the block is placed.
NW_X, NW_Y0, NW_Y1 = 3.2, 4.05, 6.7

# substrate-tie ring (vss)
tie_frame(-SUB_X, SUB_Y0, SUB_X, SUB_Y1)
frame(PSD, -EDGE_X, EDGE_Y0, EDGE_X, EDGE_Y1, 0.56)

# thick oxide over every device
rect(THICKGATEOX, -NW_X, N_Y0 - 0.7, NW_X, NW_Y1)

# pull-downs XMN1 (en, top_off) and XMN2 (enb, outb)
rect(ACTIV, -1.1, N_Y0, 1.1, N_Y0 + N_W)
for net, (x0, x1) in N_GATES.items():
    rect(GATPOLY, x0, N_PAD_Y - 0.15, x1, N_Y0 + N_W + 0.18)
    x = (x0 + x1) / 2
    cut(x, N_PAD_Y)
    rect(METAL1, x - 0.15, N_PAD_Y - 0.16, x + 0.15, N_PAD_Y + 0.16)
    via1(x, N_PAD_Y)
    rect(METAL2, x - 0.15, EDGE_Y0, x + 0.15, N_PAD_Y + 0.15)
    label(net, METAL2, x, EDGE_Y0 + 0.2)
column(0, N_Y0, N_Y0 + N_W, [SUB_Y0 + 0.18])                  # sources on the ring
column(-0.95, N_Y0, N_Y0 + N_W, [TOP_OFF_Y + 0.16])           # top_off
column(0.95, N_Y0, N_Y0 + N_W, [OUTB_Y + 0.16])               # outb
via1(-0.95, TOP_OFF_Y)
via1(0.95, OUTB_Y)

# drain bars joining each pull-down to its load
rect(METAL1, -2.53, BAR_Y - 0.14, -0.82, BAR_Y + 0.14)
rect(METAL1, 0.82, BAR_Y - 0.14, 2.53, BAR_Y + 0.14)

# NWell on vddio
rect(NWELL, -NW_X, NW_Y0, NW_X, NW_Y1)

# loads XMP1 (gate outb, top_off) and XMP2 (gate top_off, outb)
rect(ACTIV, -2.55, P_Y0, 2.55, P_Y0 + P_W)
for net, (x0, x1) in P_GATES.items():
    rect(GATPOLY, x0, P_Y0 - 0.38, x1, P_Y0 + P_W + 0.18)
    x = P_PAD_X if x0 > 0 else -P_PAD_X
    cut(x, P_Y0 - 0.23)
    low = OUTB_Y - 0.15 if net == "outb" else TOP_OFF_Y - 0.16
    rect(METAL1, x - 0.15, low, x + 0.15, P_Y0 - 0.07)
    via1(x, OUTB_Y if net == "outb" else TOP_OFF_Y)
column(-2.4, P_Y0, P_Y0 + P_W, [BAR_Y - 0.13])
column(2.4, P_Y0, P_Y0 + P_W, [BAR_Y - 0.13])
column(0, P_Y0, P_Y0 + P_W, [TIE_Y0 + 0.1])                   # sources to the well tie
rect(PSD, -2.75, P_Y0 - 0.5, 2.75, P_Y0 + P_W + 0.4)

# cross-coupling on Metal2; top_off leaves on the right
rect(METAL2, -P_PAD_X - 0.15, OUTB_Y - 0.15, 0.95 + 0.15, OUTB_Y + 0.15)
rect(METAL2, -0.95 - 0.15, TOP_OFF_Y - 0.15, EDGE_X, TOP_OFF_Y + 0.15)
label("top_off", METAL2, EDGE_X - 0.3, TOP_OFF_Y)
label("outb", METAL2, -0.5, OUTB_Y)

# n+ well tie (vddio), no pSD
rect(ACTIV, -TIE_X, TIE_Y0, TIE_X, TIE_Y1)
for x in cuts_along(-TIE_X, TIE_X):
    cut(x, (TIE_Y0 + TIE_Y1) / 2)
rect(METAL1, -TIE_X + 0.03, TIE_Y0 + 0.03, TIE_X - 0.03, TIE_Y1 - 0.03)
via1(0, (TIE_Y0 + TIE_Y1) / 2)
rect(METAL2, -0.15, (TIE_Y0 + TIE_Y1) / 2 - 0.15, 0.15, EDGE_Y1)
label("vddio", METAL2, 0, EDGE_Y1 - 0.2)

# vss stub on the bottom edge
via1(-2.5, SUB_Y0 + 0.18)
rect(METAL2, -2.68, EDGE_Y0, -2.32, SUB_Y0 + 0.4)
label("vss", METAL2, -2.5, EDGE_Y0 + 0.1)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy_level_shifter.gds")
print(f"wrote {out}: {2 * EDGE_X:.2f} x {EDGE_Y1 - EDGE_Y0:.2f} um")
