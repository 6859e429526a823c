#!/usr/bin/env python3
"""SOPHY divider layout"""
import sys

from draw import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, POLYRES, PSD,
                  RING_W, SALBLOCK, THICKGATEOX, TOPMETAL1, TOPVIA1, VIA2, VIA3, VIA4, VMIM, column, cut, cuts_along,
                  frame, label, m1, new_cell, rect, tie_frame, via1, via2, write)

new_cell("sophy_divider")

# block outline, substrate-tie ring just inside it
WIDTH, HEIGHT = 80.5, 87.76

# resistor row: 46 bars of 0.5 x 72 um at a 1 um pitch, contacts 0.28 beyond each end of the body
BAR_W, BAR_L, PITCH, HEAD = 0.5, 72.0, 1.0, 0.28
ROW_X0, ROW_Y0 = 2.0, 6.5
ROW_Y1 = ROW_Y0 + BAR_L
LEFT, MIDDLE, RIGHT = range(1, 18), range(18, 27), range(27, 45)

# Metal2 tracks below the row (n17 crossing, shields and tap) and above it (n26, top)
N17_Y, SHIELD_A_Y, TAP_Y, SHIELD_B_Y = 5.5, 4.9, 4.3, 3.7
N26_Y, TOP_Y = 79.7, 80.3
ENB_X, ENB_Y = 1.0, 82.4  # Metal3 riser from the clamp up to the switch end

# hv switch above the left end of the row, hv clamp below the middle group
SW_X, SW_Y, SW_W, SW_L = 3.5, 83.0, 10.0, 0.45
CL_X, CL_Y, CL_W, CL_L = 15.7, 1.8, 0.5, 4.0

# MIM capacitors beside the row: (left and bottom edge of the MIM, side)
CB, CT, CM = (49.6, 7.6, 28.3), (49.6, 41.5, 14.6), (49.6, 59.3, 9.45)


def bar_x(position):
    return ROW_X0 + position * PITCH


def pad(layer, x, y, half=0.15):
    rect(layer, x - half, y - half, x + half, y + half)


def stack_down(x, y, bottom=METAL2):
    """Via stack from Metal5 down to bottom (Metal2 or Metal1) at x, y. The pads are 0.4 um square because the
    middle metals need 0.144 um2 of area."""
    metals = [METAL5, METAL4, METAL3, METAL2, METAL1]
    cuts = [VIA4, VIA3, VIA2, None]
    for upper, lower, via in zip(metals, metals[1:], cuts):
        pad(upper, x, y, 0.2)
        if via is None:
            via1(x, y)
        else:
            rect(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pad(lower, x, y, 0.2 if lower != METAL1 else 0.15)
        if lower == bottom:
            break


def top_via(x, y):
    """TopVia1 with its Metal5 landing; the TopMetal1 around it belongs to the wire."""
    rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    pad(METAL5, x, y, 0.35)


def rppd_bar(position):
    """One rppd unit from the kit's layers; implants and markers are drawn once over the whole row."""
    x = bar_x(position)
    rect(GATPOLY, x, ROW_Y0 - 0.43, x + BAR_W, ROW_Y1 + 0.43)
    rect(POLYRES, x, ROW_Y0, x + BAR_W, ROW_Y1)
    for y in (ROW_Y0 - HEAD, ROW_Y1 + HEAD):
        rect(CONT, x + 0.07, y - 0.08, x + BAR_W - 0.07, y + 0.08)
        rect(METAL1, x + 0.02, y - 0.15, x + BAR_W - 0.02, y + 0.15)


def cmim(x0, y0, side):
    """cap_cmim: MIM on a Metal5 bottom plate, TopMetal1 top plate joined through Vmim."""
    rect(MIM, x0, y0, x0 + side, y0 + side)
    rect(METAL5, x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    rect(TOPMETAL1, x0 + 0.37, y0 + 0.37, x0 + side - 0.37, y0 + side - 0.37)
    count = int((side - 2 * 0.79 - 0.42) / 1.26 + 1e-6) + 1
    start = x0 + (side - (count - 1) * 1.26) / 2, y0 + (side - (count - 1) * 1.26) / 2
    for i in range(count):
        for j in range(count):
            pad(VMIM, start[0] + i * 1.26, start[1] + j * 1.26, 0.21)


# draw the substrate-tie ring (vss) with its p+ implant
tie_frame(0.1, 0.1, WIDTH - 0.1, HEIGHT - 0.1)
frame(PSD, 0.0, 0.0, WIDTH, HEIGHT, RING_W + 0.2)

# order the chain: the upper arm from the left end inward, over the middle group and out to the right end, then
# back over both to the lower arm, which runs left to right in the middle
# Every unit enters on the end where the unit before it left, so both Metal2 crossings run under the row.
order = list(LEFT) + list(RIGHT) + list(MIDDLE)
nets = ["top"] + [f"n{i}" for i in range(1, 35)] + ["tap"] + [f"n{i}" for i in range(36, 44)] + ["vss"]
heads = {"bottom": {0: "vss", 45: "vss"}, "top": {0: "vss", 45: "vss"}}
enters_top = True
for unit, position in enumerate(order):
    first, second = nets[unit], nets[unit + 1]
    heads["top"][position], heads["bottom"][position] = (first, second) if enters_top else (second, first)
    enters_top = not enters_top

# draw the bars, dummies at both ends of the row
for position in range(46):
    rppd_bar(position)
row_x1 = bar_x(45) + BAR_W
# cover the row with one implant and one set of markers
rect(PSD, ROW_X0 - 0.18, ROW_Y0 - 0.61, row_x1 + 0.18, ROW_Y1 + 0.61)
rect(SALBLOCK, ROW_X0 - 0.2, ROW_Y0, row_x1 + 0.2, ROW_Y1)
rect(EXTBLOCK, ROW_X0 - 0.18, ROW_Y0 - 0.61, row_x1 + 0.18, ROW_Y1 + 0.61)
rect(EXTBLOCK, ROW_X0 - 0.2, ROW_Y0, row_x1 + 0.2, ROW_Y1)

# link neighbouring heads of one net on Metal1
for end, y in (("bottom", ROW_Y0 - HEAD), ("top", ROW_Y1 + HEAD)):
    for position in range(45):
        if heads[end][position] == heads[end][position + 1] != "vss":
            rect(METAL1, bar_x(position) + 0.02, y - 0.15, bar_x(position + 1) + BAR_W - 0.02, y + 0.15)


def head_stub(position, end, y):
    """Metal1 from a head out to y, with Via1 onto the Metal2 track there."""
    x = bar_x(position) + BAR_W / 2
    head = ROW_Y0 - HEAD if end == "bottom" else ROW_Y1 + HEAD
    m1(x, min(head, y - 0.15), max(head, y + 0.15))
    pad(METAL1, x, y)
    via1(x, y)
    return x


def find(end, net):
    return [p for p, n in heads[end].items() if n == net]


# tie the dummies and the lower arm's foot to vss
for y in (ROW_Y0 - HEAD, ROW_Y1 + HEAD):
    rect(METAL1, 0.13, y - 0.15, bar_x(0) + BAR_W - 0.02, y + 0.15)
for position in [p for p in find("top", "vss") if p != 0]:
    x = bar_x(position) + BAR_W / 2
    m1(x, ROW_Y1 + 0.13, HEIGHT - 0.13)
head_stub(45, "bottom", SHIELD_A_Y)

# cross the middle group with n17 on Metal2 below the row
n17 = [head_stub(p, "bottom", N17_Y) for p in find("bottom", "n17")]
rect(METAL2, min(n17) - 0.15, N17_Y - 0.15, max(n17) + 0.15, N17_Y + 0.15)

# run the tap from the right group's end back to the middle group and out to the right edge between vss shields
taps = [head_stub(p, "bottom", TAP_Y) for p in find("bottom", "tap")]
rect(METAL2, min(taps) - 0.15, TAP_Y - 0.15, WIDTH, TAP_Y + 0.15)
for y in (SHIELD_A_Y, SHIELD_B_Y):
    rect(METAL2, min(taps) - 0.75, y - 0.15, WIDTH, y + 0.15)
    pad(METAL1, WIDTH - 0.28, y)
    via1(WIDTH - 0.28, y)
rect(METAL2, min(taps) - 0.75, SHIELD_B_Y - 0.15, min(taps) - 0.45, SHIELD_A_Y + 0.15)
label("tap", METAL2, WIDTH - 0.5, TAP_Y)
label("vss", METAL2, WIDTH - 0.5, SHIELD_B_Y)

# take n26 and top above the row towards the capacitors
n26 = [head_stub(p, "top", N26_Y) for p in find("top", "n26")]
top_x = [head_stub(p, "top", TOP_Y) for p in find("top", "top")]

# draw the hv switch XMS: two 10 um fingers with horizontal gates, sources outside and the drain between them
rect(NWELL, SW_X - 2.4, SW_Y - 1.9, SW_X + SW_W + 2.4, SW_Y + 3.9)
tie_frame(SW_X - 2.0, SW_Y - 1.5, SW_X + SW_W + 2.0, SW_Y + 3.5)
rect(ACTIV, SW_X, SW_Y, SW_X + SW_W, SW_Y + 2.0)
rect(THICKGATEOX, SW_X - 1.0, SW_Y - 0.5, SW_X + SW_W + 0.7, SW_Y + 2.5)
rect(PSD, SW_X - 0.5, SW_Y - 0.5, SW_X + SW_W + 0.5, SW_Y + 2.5)
for y0 in (SW_Y + 0.35, SW_Y + 1.2):
    rect(GATPOLY, SW_X - 0.53, y0, SW_X + SW_W + 0.18, y0 + SW_L)
rect(GATPOLY, SW_X - 0.53, SW_Y + 0.35, SW_X - 0.08, SW_Y + 1.65)  # joins both gates beside the diffusion
cut(SW_X - 0.305, SW_Y + 1.0)
rect(METAL1, SW_X - 0.455, SW_Y + 0.84, SW_X - 0.155, SW_Y + 1.16)
via1(SW_X - 0.305, SW_Y + 1.0)
rect(METAL2, 0.0, SW_Y + 0.85, SW_X - 0.155, SW_Y + 1.15)
label("top_off", METAL2, 0.3, SW_Y + 1.0)

# join both sources to the well-tie ring on the left and the drain to the top track
for y in (SW_Y + 0.15, SW_Y + 1.85):
    for x in cuts_along(SW_X, SW_X + SW_W, 0.34):
        cut(x, y)
    rect(METAL1, SW_X - 1.9, y - 0.13, SW_X + SW_W - 0.02, y + 0.13)
for x in cuts_along(SW_X + 0.5, SW_X + SW_W, 0.34):
    cut(x, SW_Y + 1.0)
rect(METAL1, SW_X + 0.5, SW_Y + 0.87, SW_X + SW_W + 0.95, SW_Y + 1.13)
pad(METAL1, SW_X + SW_W + 0.8, SW_Y + 1.0)
via1(SW_X + SW_W + 0.8, SW_Y + 1.0)
rect(METAL2, SW_X + SW_W + 0.65, TOP_Y - 0.15, SW_X + SW_W + 0.95, SW_Y + 1.15)

# bring vddio out from the well-tie ring
via1(SW_X - 1.82, SW_Y + 2.8)
rect(METAL2, 0.0, SW_Y + 2.65, SW_X - 1.67, SW_Y + 2.95)
label("vddio", METAL2, 0.3, SW_Y + 2.8)

# draw the hv clamp XMC under the middle group, source on the ring and drain up to the tap
rect(ACTIV, CL_X, CL_Y, CL_X + CL_L + 0.7, CL_Y + CL_W)
rect(THICKGATEOX, CL_X - 0.5, CL_Y - 0.75, CL_X + CL_L + 1.2, CL_Y + CL_W + 0.5)
rect(GATPOLY, CL_X + 0.35, CL_Y - 0.38, CL_X + 0.35 + CL_L, CL_Y + CL_W + 0.18)
gate_x, gate_y = CL_X + 0.35 + CL_L / 2, CL_Y - 0.23
cut(gate_x, gate_y)
rect(METAL1, gate_x - 0.15, gate_y - 0.16, gate_x + 0.15, gate_y + 0.16)
via1(gate_x, gate_y)
column(CL_X + 0.15, CL_Y, CL_Y + CL_W, [0.2])
column(CL_X + CL_L + 0.55, CL_Y, CL_Y + CL_W, [TAP_Y])

# lead enb up the left edge to the switch end, where the level shifter sits
rect(METAL2, ENB_X - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
via2(ENB_X, gate_y)
rect(METAL3, ENB_X - 0.15, gate_y - 0.15, ENB_X + 0.15, ENB_Y + 0.15)
rect(METAL3, 0.0, ENB_Y - 0.15, ENB_X + 0.15, ENB_Y + 0.15)
label("enb", METAL3, 0.3, ENB_Y)

# place the capacitors: XCB tap to vss, XCT top to tap, XCM top to n26
for x0, y0, side in (CB, CT, CM):
    cmim(x0, y0, side)

# tie XCB's bottom plate to the ring on the right
rect(METAL5, CB[0] + CB[2], 20.0, WIDTH - 0.1, 21.0)
stack_down(WIDTH - 0.28, 20.5, METAL1)

# join XCB's top plate to XCT's bottom plate, and bring it down onto the tap track
rect(TOPMETAL1, 56.0, CB[1] + CB[2] - 1.0, 58.0, CT[1] - 1.5)
rect(METAL5, 55.5, CT[1] - 3.0, 58.5, CT[1])
top_via(57.0, CT[1] - 2.3)
rect(TOPMETAL1, 60.0, TAP_Y - 0.8, 62.0, CB[1] + 1.0)
top_via(61.0, TAP_Y)
stack_down(61.0, TAP_Y)

# join the top plates of XCT and XCM on TopMetal1 and bring them down to the top track
rect(TOPMETAL1, 52.0, CT[1] + CT[2] - 1.0, 54.0, TOP_Y + 0.8)
top_via(53.0, TOP_Y)
stack_down(53.0, TOP_Y)
rect(METAL2, min(top_x) - 0.15, TOP_Y - 0.15, 53.15, TOP_Y + 0.15)

# lead XCM's bottom plate up to the n26 track
rect(METAL5, 50.0, CM[1] + CM[2], 51.0, N26_Y + 0.35)
stack_down(50.5, N26_Y)
rect(METAL2, min(n26) - 0.15, N26_Y - 0.15, 50.65, N26_Y + 0.15)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy_divider.gds")
print(f"wrote {out}: {WIDTH:.2f} x {HEIGHT:.2f} um")
