#!/usr/bin/env python3
"""SOPHY comparator core layout"""
import sys

from draw import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, RING_W, THICKGATEOX, column, cut, gate,
                  gates_and_nodes, label, m1, mirror_row, new_cell, nmos_dummy, rect, ring, stack, tie_ring, via1, via2,
                  write)

# Side A's load units as (row, position from the centre line), side B mirrored.
# An empty slot is drawn as a dummy on vdd, and the two slots that share a drain
# (positions 2k and 2k + 1 of one row) must be filled or left empty together.
DIODE_UNITS = 5
CROSS_UNITS = 7
DIODE_SLOTS = [("upper", 0), ("upper", 1), ("upper", 3), ("lower", 1), ("lower", 3)]
CROSS_SLOTS = [("upper", 2), ("upper", 4), ("upper", 5), ("lower", 0), ("lower", 2), ("lower", 4), ("lower", 5)]

new_cell("sophy_comparator")

# floorplan, bottom up
SUB_X, SUB_Y0 = 23.36, 0.0  # outer edge of the substrate-tie ring
SW_Y0, SW_W, SW_L = 1.2, 2.0, 0.45  # hv tail switch, two fingers of 2 um
FOOT_Y, NBIAS_Y = 3.75, 4.35  # Metal2 tracks under the tail row
TAIL_Y0, TAIL_W, TAIL_L = 5.0, 1.0, 4.0
TAILBAR_Y = 6.55         # Metal1 tail bars
INN_T, INP_T = 7.15, 7.75  # Metal2 input tracks under the lower pair row
P2_Y0, P1_Y0, PAIR_W, PAIR_L = 8.5, 12.5, 3.0, 2.0
PBAR_Y = 11.95           # Metal1 tail bar between the pair rows
IN_D = 16.25             # Metal2 input track over the upper pair row (inp left, inn right)
NW_Y0, NW_X = 16.6, 17.96
TIE_X, TIE_Y0, TIE_Y1 = 17.66, 16.9, 24.78  # outer edge of the n+ well-tie ring
CLAMP_Y0, CLAMP_W, CLAMP_L = 17.9, 0.3, 1.0
L_Y0, U_Y0, LOAD_W, LOAD_L = 20.1, 21.9, 0.8, 2.0
BUS = (21.0, 21.8)       # Metal1 vdd bus between the load rows
# outa and outb: Metal2 tracks over the whole load width, each channel the other's mirror
TRACKS = {"upper": {"outa": 23.45, "outb": 24.05}, "lower": {"outb": 19.35, "outa": 18.75}}
STUB_END = {"upper": 24.05 + 0.145, "lower": 18.75 - 0.145}  # every channel stub runs to the far track
SHIELDS = (18.2, 24.6)   # vdd on Metal2 beyond each far track, so both channels see the same outside
NW_Y1 = TIE_Y1 + 0.3
SUB_Y1 = NW_Y1 + 0.3 + RING_W
RISER_TOP = 24.2         # Metal3 risers of the pair drains end on the far outb track

# substrate-tie ring (vss)
tie_ring(SUB_X, SUB_Y0, SUB_Y1)
# p+ implant of the substrate-tie ring, the only p+ substrate tie of the core
ring(PSD, SUB_X + 0.1, SUB_Y0 - 0.1, SUB_Y1 + 0.1, RING_W + 0.2)
label("vss", METAL1, 0, SUB_Y0 + RING_W / 2)

# NWell and its n+ tie ring (vdd)
rect(NWELL, -NW_X, NW_Y0, NW_X, NW_Y1)
tie_ring(TIE_X, TIE_Y0, TIE_Y1)
label("vdd", METAL1, 0, TIE_Y1 - RING_W / 2)

# hv tail switch XMTS (2 x 2/0.45)
rect(ACTIV, -1.0, SW_Y0, 1.0, SW_Y0 + SW_W)
rect(THICKGATEOX, -1.4, SW_Y0 - 0.45, 1.4, SW_Y0 + SW_W + 0.4)
rect(GATPOLY, -0.2 - SW_L, SW_Y0 - 0.53, 0.2 + SW_L, SW_Y0 - 0.08)  # joins both gates under the diffusion
for s in (-1, 1):
    rect(GATPOLY, s * 0.2, SW_Y0 - 0.53, s * (0.2 + SW_L), SW_Y0 + SW_W + 0.18)
    column(s * 0.85, SW_Y0, SW_Y0 + SW_W, [SUB_Y0 + 0.18])  # sources on the vss ring
cut(0, SW_Y0 - 0.36)
stack(0, SW_Y0 - 0.36)   # en, clear of the foot strap above
column(0, SW_Y0, SW_Y0 + SW_W, [TAIL_Y0 + 0.5])  # foot, up to the tail row's middle node

# tail mirror row XMT1..8 (1/4)
nodes = mirror_row(TAIL_L, 8, TAIL_Y0, TAIL_W, -1, NBIAS_Y, FOOT_Y, TAILBAR_Y + 0.15, ring_x=SUB_X - 0.03)
for s in (-1, 1):
    rect(METAL1, s * 4.27, TAILBAR_Y - 0.15, s * 13.33, TAILBAR_Y + 0.15)
rect(METAL2, -nodes[-1] - 0.13, FOOT_Y - 0.15, nodes[-1] + 0.13, FOOT_Y + 0.15)
rect(METAL2, -22.0, NBIAS_Y - 0.15, 22.0, NBIAS_Y + 0.15)
label("foot", METAL2, 8.8, FOOT_Y)
label("nbias", METAL2, -21.5, NBIAS_Y)
label("tail", METAL1, 8.8, TAILBAR_Y)

# input pair XM1A..D, XM2A..D (3/2), AABB over BBAA
spans, nodes = gates_and_nodes(PAIR_L, 4)
for y0, order, pad in ((P1_Y0, "AABB", 1), (P2_Y0, "BBAA", -1)):
    y1, far = y0 + PAIR_W, (IN_D + 0.145 if pad > 0 else INN_T - 0.145)
    rect(ACTIV, nodes[0] - 0.15, y0, nodes[-1] + 0.15, y1)
    for side, (x0, x1) in zip(order, spans):
        gx, gy = gate(x0, x1, y0, y1, pad)
        m1(gx, min(gy - 0.13, far), max(gy + 0.13, far))
        via1(gx, IN_D if pad > 0 else (INP_T if side == "A" else INN_T))
    for i in (0, 2, 4):  # tail: to the bar between the rows; the lower row's ends also to the tail bars below
        column(nodes[i], y0, y1, [PBAR_Y] + ([TAILBAR_Y - 0.15] if pad < 0 and i != 2 else []))
    for i in (1, 3):     # drains: Via1, a Metal2 jog over the gate and a Metal3 riser to the load channels
        x, ym = nodes[i], y0 + PAIR_W / 2
        column(x, y0, y1)
        jog = x + (0.8 if pad > 0 else -0.8) * (1 if x < 0 else -1)
        via1(x, ym)
        rect(METAL2, min(x, jog) - 0.15, ym - 0.2, max(x, jog) + 0.15, ym + 0.2)
        via2(jog, ym)
        rect(METAL3, jog - 0.15, ym - 0.145, jog + 0.15, RISER_TOP)
        net = "outa" if order[i - 1] == "A" else "outb"
        for row in ("upper", "lower"):
            via2(jog, TRACKS[row][net])
    for s in (-1, 1):
        nmos_dummy(s, nodes[-1] + 0.15 + 0.21, y0, PAIR_W, PAIR_L, pad, SUB_X - 0.03)
rect(METAL1, nodes[0] - 0.13, PBAR_Y - 0.15, nodes[-1] + 0.13, PBAR_Y + 0.15)
rect(METAL2, -21.15, IN_D - 0.15, spans[1][0] + 1.2, IN_D + 0.15)     # inp over the upper row
rect(METAL2, spans[2][1] - 1.2, IN_D - 0.15, 21.15, IN_D + 0.15)     # inn
rect(METAL2, -21.15, INP_T - 0.15, spans[3][1] - 0.8, INP_T + 0.15)  # inp under the lower row
rect(METAL2, spans[0][0] + 0.8, INN_T - 0.15, 21.15, INN_T + 0.15)   # inn
rect(METAL2, -21.15, INP_T - 0.15, -20.85, IN_D + 0.15)  # inp enters on the left
rect(METAL2, 20.85, INN_T - 0.15, 21.15, IN_D + 0.15)    # inn enters on the right
label("inp", METAL2, -21.0, 12.0)
label("inn", METAL2, 21.0, 12.0)

# clamps XM7 (left, outa) and XM8 (right, outb)
rect(GATPOLY, -0.7 - CLAMP_L, CLAMP_Y0 - 0.4, 0.7 + CLAMP_L, CLAMP_Y0 - 0.08)  # joins both gates under the diffusion
cut(0, CLAMP_Y0 - 0.23)
stack(0, CLAMP_Y0 - 0.23)  # en
rect(METAL3, -0.15, SW_Y0 - 0.51, 0.15, CLAMP_Y0 - 0.08)    # en between switch and clamps
label("en", METAL3, 0, 10.0)
for s, net in ((-1, "outa"), (1, "outb")):
    rect(ACTIV, s * 0.35, CLAMP_Y0, s * 2.05, CLAMP_Y0 + CLAMP_W)
    rect(GATPOLY, s * 0.7, CLAMP_Y0 - 0.4, s * (0.7 + CLAMP_L), CLAMP_Y0 + CLAMP_W + 0.18)
    column(s * 1.9, CLAMP_Y0, CLAMP_Y0 + CLAMP_W, [TIE_Y0 + 0.18])   # source on the well-tie ring
    column(s * 0.5, CLAMP_Y0, CLAMP_Y0 + CLAMP_W, [TRACKS["lower"]["outb"] + 0.145])
    via1(s * 0.5, TRACKS["lower"][net])

# PMOS loads XM3..XM6 (0.8/2) in two rows
kinds = {slot: "diode" for slot in DIODE_SLOTS[:DIODE_UNITS]} | {slot: "cross" for slot in CROSS_SLOTS[:CROSS_UNITS]}
spans, nodes = gates_and_nodes(LOAD_L, 14)
rect(METAL1, -TIE_X + 0.03, BUS[0], TIE_X - 0.03, BUS[1])
label("outa", METAL2, -8.0, TRACKS["upper"]["outa"])
label("outb", METAL2, 8.0, TRACKS["upper"]["outb"])
for row, y0, pad in (("upper", U_Y0, 1), ("lower", L_Y0, -1)):
    y1 = y0 + LOAD_W
    rect(ACTIV, nodes[0] - 0.15, y0, nodes[-1] + 0.15, y1)
    rect(METAL2, -17.0, TRACKS[row]["outa"] - 0.15, 17.0, TRACKS[row]["outa"] + 0.15)
    rect(METAL2, -17.0, TRACKS[row]["outb"] - 0.15, 17.0, TRACKS[row]["outb"] + 0.15)
    bus = BUS[0] + 0.1 if pad > 0 else BUS[1] - 0.1

    def unit(k):
        """(side, kind) of gate k; the two end gates are dummies."""
        if k in (0, 13):
            return None, "dummy"
        left, position = k <= 6, (6 - k if k <= 6 else k - 7)
        side = "A" if left == (row == "upper") else "B"
        return side, kinds.get((row, position), "dummy")

    for k, (x0, x1) in enumerate(spans):
        side, kind = unit(k)
        own, other = ("outa", "outb") if side == "A" else ("outb", "outa")
        net = {"diode": own, "cross": other, "dummy": "vdd"}[kind]
        gx, gy = gate(x0, x1, y0, y1, pad if net != "vdd" else -pad)
        if net == "vdd":
            m1(gx, min(gy - 0.13, bus), max(gy + 0.13, bus))
        else:
            m1(gx, min(gy - 0.13, STUB_END[row]), max(gy + 0.13, STUB_END[row]))
            via1(gx, TRACKS[row][net])
    for j, x in enumerate(nodes):
        if j in (6, 8, 4, 10, 2, 12):  # drains, each shared by two units of one side
            pair = [unit(j - 1), unit(j)]
            if len({kind == "dummy" for _, kind in pair}) > 1:
                sys.exit(f"{row} row: a dummy shares its drain with a unit at node {j}; fill slots in pairs")
            net = "vdd" if pair[0][1] == "dummy" else ("outa" if pair[0][0] == "A" else "outb")
        else:
            net = "vdd"
        if net == "vdd":
            column(x, y0, y1, [bus])
        else:
            column(x, y0, y1, [STUB_END[row]])
            via1(x, TRACKS[row][net])
rect(PSD, -17.15, CLAMP_Y0 - 0.3, 17.15, U_Y0 + LOAD_W + 0.3)  # p+ implant of the loads and clamps
for y in SHIELDS:  # vdd shields, tied to the well-tie ring at both ends
    rect(METAL2, -TIE_X + 0.03, y - 0.15, TIE_X - 0.03, y + 0.15)
    for s in (-1, 1):
        via1(s * (TIE_X - RING_W / 2), y)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy_comparator.gds")
print(f"wrote {out}: {2 * (SUB_X + 0.1):.2f} x {SUB_Y1 - SUB_Y0 + 0.2:.2f} um")
