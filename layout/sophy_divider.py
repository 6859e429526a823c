#!/usr/bin/env python3
"""SOPHY divider layout"""
import sys

from draw import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, POLYRES, PSD,
                  RING_W, SALBLOCK, THICKGATEOX, TOPMETAL1, TOPVIA1, VIA2, VIA3, VIA4, VMIM, column, cut, cuts_along,
                  frame, label, m1, new_cell, rect, stack, tie_frame, via1, via2, write)

new_cell("sophy_divider")

# block outline, substrate-tie ring just inside it
WIDTH, HEIGHT = 138.8, 87.76

# resistor row: 134 bars of 0.5 x 24 um at a 1 um pitch, contacts 0.28 beyond each end of the body
BAR_W, BAR_L, PITCH, HEAD = 0.5, 24.0, 1.0, 0.28
BARS = 134
ROW_X0, ROW_Y1 = 2.0, 78.5
ROW_Y0 = ROW_Y1 - BAR_L

# row positions of the arms, dummies at 0 and 133
# The 23 lower units sit in the middle and the 4 between the taps beside them, so both lower arms
# share the row's centre within half a pitch (an odd count in an even row can't do better).
UPPER_LEFT, UPPER_RIGHT = range(1, 54), range(81, 133)
MIDDLE_LEFT, MIDDLE_RIGHT = (54, 55), (80, 79)
LOWER = range(78, 55, -1)

# Metal2 tracks under the row: a vss shield, two crossings, ov_tap and tap between vss shields, the feed to XCM
# The shield keeps the long tap and crossing tracks from coupling to every bar head they pass.
HEAD_SHIELD_Y = 53.5
N53_Y, N107_Y = 52.9, 52.3
OV_SHIELD_Y, OV_Y, MID_SHIELD_Y, TAP_Y, TAP_SHIELD_Y, FEED_Y = 51.7, 51.1, 50.5, 49.9, 49.3, 48.7
TOP_Y = 80.3  # above the row, from the first unit to the switch

# tap riser down the right end to the exit near the bottom, between vss shields
RISER_X, RISER_PITCH = 137.0, 0.6
EXIT_Y, EXIT_SHIELD_LOW, EXIT_SHIELD_HIGH = 4.3, 3.7, 4.9
TOP_RISER_X, ENB_X, ENB_Y = 1.7, 1.0, 82.4

# hv switch above the left end of the row, hv tap clamp at the bottom right beside the tap exit
SW_X, SW_Y, SW_W, SW_L = 3.5, 83.0, 10.0, 0.45
CL_X, CL_Y, CL_W, CL_L = 127.5, 1.8, 0.5, 4.0

# hv top clamp beside the switch, its gate on the enb line
TC_X, TC_W, TC_L = 17.5, 4.0, 0.45
TC_Y = ENB_Y - 0.35 - TC_L / 2

# MIM capacitors under the row, top edges aligned: (left edge, side)
# XCB and XCT share the tap's Metal5 plate, XCO and XCOB the ov_tap plate, so every top plate
# (TopMetal1) is on top or vss. Capacitors on one plate stand 1 um apart, which keeps their
# TopMetal1 plates 1.74 um apart (TM1.b asks 1.64).
MIM_TOP = 36.3
SIDES = {"XCB": 28.3, "XCT": 14.8, "XCO": 13.45, "XCOB": 28.3, "XCM": 10.0}
OV_TAB_X, FEED_X = 88.0, 106.25
CB = (5.6, SIDES["XCB"])
CT = (CB[0] + CB[1] + 1.0, SIDES["XCT"])
CO = (CT[0] + CT[1] + 2.7, SIDES["XCO"])
COB = (CO[0] + CO[1] + 1.0, SIDES["XCOB"])
CM = (FEED_X - SIDES["XCM"] / 2, SIDES["XCM"])
TAP_TAB_X = CT[0] + CT[1] - 0.5
STRAP_Y0, STRAP_Y1 = 40.0, 42.0  # TopMetal1 strap joining the top plates
VSS_TAB_Y = 2.4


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


def cmim(x0, side):
    """cap_cmim hanging from MIM_TOP: MIM on a Metal5 bottom plate, TopMetal1 top plate joined through Vmim."""
    y0 = MIM_TOP - side
    rect(MIM, x0, y0, x0 + side, y0 + side)
    rect(METAL5, x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    rect(TOPMETAL1, x0 + 0.37, y0 + 0.37, x0 + side - 0.37, y0 + side - 0.37)
    count = int((side - 2 * 0.79 - 0.42) / 1.26 + 1e-6) + 1
    start = x0 + (side - (count - 1) * 1.26) / 2, y0 + (side - (count - 1) * 1.26) / 2
    for i in range(count):
        for j in range(count):
            pad(VMIM, start[0] + i * 1.26, start[1] + j * 1.26, 0.21)


def node(below_top):
    """String node by its count of units below the top, named as in the schematic."""
    names = {0: "top", 105: "tap", 109: "ov_tap", 132: "vss"}
    return names.get(below_top, f"n{below_top}")


# draw the substrate-tie ring (vss) with its p+ implant
tie_frame(0.1, 0.1, WIDTH - 0.1, HEIGHT - 0.1)
frame(PSD, 0.0, 0.0, WIDTH, HEIGHT, RING_W + 0.2)

# order the chain: the upper arm from the left end inward, across the middle to the right group and out to
# the right end, then back along the tap track to the middle pair on the left, across to the pair on the
# right, and inward over the lower arm to ground
# Every unit enters on the end where the unit before it left, and every crossing runs under the row.
order = [*UPPER_LEFT, *UPPER_RIGHT, *MIDDLE_LEFT, *MIDDLE_RIGHT, *LOWER]
heads = {"bottom": {0: "vss", BARS - 1: "vss"}, "top": {0: "vss", BARS - 1: "vss"}}
enters_top = True
for unit, position in enumerate(order):
    first, second = node(unit), node(unit + 1)
    heads["top"][position], heads["bottom"][position] = (first, second) if enters_top else (second, first)
    enters_top = not enters_top

# draw the bars, dummies at both ends of the row
for position in range(BARS):
    rppd_bar(position)
row_x1 = bar_x(BARS - 1) + BAR_W

# cover the row with one implant and one set of markers
rect(PSD, ROW_X0 - 0.18, ROW_Y0 - 0.61, row_x1 + 0.18, ROW_Y1 + 0.61)
rect(SALBLOCK, ROW_X0 - 0.2, ROW_Y0, row_x1 + 0.2, ROW_Y1)
rect(EXTBLOCK, ROW_X0 - 0.18, ROW_Y0 - 0.61, row_x1 + 0.18, ROW_Y1 + 0.61)
rect(EXTBLOCK, ROW_X0 - 0.2, ROW_Y0, row_x1 + 0.2, ROW_Y1)

# link neighbouring heads of one net on Metal1
for end, y in (("bottom", ROW_Y0 - HEAD), ("top", ROW_Y1 + HEAD)):
    for position in range(BARS - 1):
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


def track(y, x0, x1):
    rect(METAL2, x0, y - 0.15, x1, y + 0.15)


def to_ring(y):
    """Via1 from a vss track onto the ring at the right edge."""
    pad(METAL1, WIDTH - 0.28, y)
    via1(WIDTH - 0.28, y)


# tie the dummies to the ring, and the lower arm's foot up to it
for y in (ROW_Y0 - HEAD, ROW_Y1 + HEAD):
    rect(METAL1, 0.13, y - 0.15, bar_x(0) + BAR_W - 0.02, y + 0.15)
    rect(METAL1, bar_x(BARS - 1) + 0.02, y - 0.15, WIDTH - 0.13, y + 0.15)
for position in [p for p in find("top", "vss") if 0 < p < BARS - 1]:
    m1(bar_x(position) + BAR_W / 2, ROW_Y1 + 0.13, HEIGHT - 0.13)

# shield the bottom heads from the tracks below
track(HEAD_SHIELD_Y, ROW_X0 + 0.25, WIDTH - 0.13)
to_ring(HEAD_SHIELD_Y)

# cross the middle under the row with n53 and n107
for net, y in (("n53", N53_Y), ("n107", N107_Y)):
    xs = [head_stub(p, "bottom", y) for p in find("bottom", net)]
    track(y, min(xs) - 0.15, max(xs) + 0.15)

# run the tap from the right end back to the middle pair, between vss shields
taps = [head_stub(p, "bottom", TAP_Y) for p in find("bottom", "tap")]
tap_x0 = TAP_TAB_X - 0.2
track(TAP_Y, tap_x0, RISER_X + 0.15)
shield_x0 = tap_x0 - 0.6
track(TAP_SHIELD_Y, shield_x0, RISER_X - RISER_PITCH + 0.15)
track(MID_SHIELD_Y, shield_x0, WIDTH)
rect(METAL2, shield_x0, TAP_SHIELD_Y - 0.15, shield_x0 + 0.3, MID_SHIELD_Y + 0.15)

# take ov_tap out to the right edge between vss shields
ov_taps = [head_stub(p, "bottom", OV_Y) for p in find("bottom", "ov_tap")]
ov_x0 = min(ov_taps) - 0.15
track(OV_Y, ov_x0, WIDTH)
track(OV_SHIELD_Y, ov_x0 - 0.6, WIDTH)
rect(METAL2, ov_x0 - 0.6, MID_SHIELD_Y - 0.15, ov_x0 - 0.3, OV_SHIELD_Y + 0.15)
for y in (OV_SHIELD_Y, MID_SHIELD_Y):
    to_ring(y)
label("ov_tap", METAL2, WIDTH - 0.5, OV_Y)

# lead the tap down the right end to the exit near the bottom, shields on both sides
rect(METAL2, RISER_X - 0.15, EXIT_Y - 0.15, RISER_X + 0.15, TAP_Y + 0.15)
left, right = RISER_X - RISER_PITCH, RISER_X + RISER_PITCH
rect(METAL2, left - 0.15, EXIT_SHIELD_HIGH - 0.15, left + 0.15, TAP_SHIELD_Y + 0.15)
rect(METAL2, right - 0.15, EXIT_SHIELD_HIGH - 0.15, right + 0.15, MID_SHIELD_Y + 0.15)

# feed n77 down to XCM
head_stub(min(find("bottom", "n77")), "bottom", FEED_Y)

# take top from the first unit to the switch and down the left end to the capacitors
top_x = [head_stub(p, "top", TOP_Y) for p in find("top", "top")]
track(TOP_Y, TOP_RISER_X - 0.15, SW_X + SW_W + 0.95)
rect(METAL2, TOP_RISER_X - 0.15, STRAP_Y0 + 0.85, TOP_RISER_X + 0.15, TOP_Y + 0.15)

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

# draw the hv top clamp XMT: one 4 um finger with a horizontal gate, drain below to the top track and source
# above to the ring
rect(ACTIV, TC_X, TC_Y, TC_X + TC_W, TC_Y + 0.7 + TC_L)
rect(THICKGATEOX, TC_X - 1.0, TC_Y - 0.5, TC_X + TC_W + 0.7, TC_Y + 0.7 + TC_L + 0.5)
rect(GATPOLY, TC_X - 0.53, TC_Y + 0.35, TC_X + TC_W + 0.18, TC_Y + 0.35 + TC_L)
cut(TC_X - 0.305, ENB_Y)
stack(TC_X - 0.305, ENB_Y)
drain_y, source_y = TC_Y + 0.15, TC_Y + 0.55 + TC_L
for y in (drain_y, source_y):
    for x in cuts_along(TC_X + 0.3, TC_X + TC_W, 0.34):
        cut(x, y)
    rect(METAL1, TC_X + 0.3, y - 0.13, TC_X + TC_W - 0.02, y + 0.13)
tc_drain_x = TC_X + TC_W - 0.3
m1(tc_drain_x, TOP_Y - 0.15, drain_y)
pad(METAL1, tc_drain_x, TOP_Y)
via1(tc_drain_x, TOP_Y)
track(TOP_Y, SW_X + SW_W + 0.8, tc_drain_x + 0.15)
m1(TC_X + TC_W / 2, source_y, HEIGHT - 0.13)

# bring vddio out from the well-tie ring
via1(SW_X - 1.82, SW_Y + 2.8)
rect(METAL2, 0.0, SW_Y + 2.65, SW_X - 1.67, SW_Y + 2.95)
label("vddio", METAL2, 0.3, SW_Y + 2.8)

# draw the hv tap clamp XMC beside the tap exit, source on the ring and drain up to the tap
rect(ACTIV, CL_X, CL_Y, CL_X + CL_L + 0.7, CL_Y + CL_W)
rect(THICKGATEOX, CL_X - 0.5, CL_Y - 0.75, CL_X + CL_L + 1.2, CL_Y + CL_W + 0.5)
rect(GATPOLY, CL_X + 0.35, CL_Y - 0.38, CL_X + 0.35 + CL_L, CL_Y + CL_W + 0.18)
gate_x, gate_y = CL_X + 0.35 + CL_L / 2, CL_Y - 0.23
cut(gate_x, gate_y)
rect(METAL1, gate_x - 0.15, gate_y - 0.16, gate_x + 0.15, gate_y + 0.16)
via1(gate_x, gate_y)
column(CL_X + 0.15, CL_Y, CL_Y + CL_W, [0.2])
drain_x = CL_X + CL_L + 0.55
column(drain_x, CL_Y, CL_Y + CL_W, [EXIT_Y + 0.15])
pad(METAL1, drain_x, EXIT_Y)
via1(drain_x, EXIT_Y)

# take the tap out at the right edge between vss shields, closed on the clamp side
exit_x0 = drain_x - 0.15
closure_x0 = exit_x0 - 0.55
track(EXIT_Y, exit_x0, WIDTH)
track(EXIT_SHIELD_LOW, closure_x0, WIDTH)
track(EXIT_SHIELD_HIGH, closure_x0, left + 0.15)
track(EXIT_SHIELD_HIGH, right - 0.15, WIDTH)
rect(METAL2, closure_x0, EXIT_SHIELD_LOW - 0.15, closure_x0 + 0.3, EXIT_SHIELD_HIGH + 0.15)
for y in (EXIT_SHIELD_LOW, EXIT_SHIELD_HIGH):
    to_ring(y)
label("tap", METAL2, WIDTH - 0.5, EXIT_Y)
label("vss", METAL2, WIDTH - 0.5, EXIT_SHIELD_LOW)

# lead enb along the bottom and up the left edge to the switch end, where the level shifter sits
rect(METAL2, ENB_X - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
via2(ENB_X, gate_y)
rect(METAL3, ENB_X - 0.15, gate_y - 0.15, ENB_X + 0.15, ENB_Y + 0.15)
rect(METAL3, 0.0, ENB_Y - 0.15, TC_X - 0.305 + 0.15, ENB_Y + 0.15)
label("enb", METAL3, 0.3, ENB_Y)

# place the capacitors: XCB tap to vss, XCT top to tap, XCO top to ov_tap, XCOB ov_tap to vss, XCM top to n77
for x0, side in (CB, CT, CO, COB, CM):
    cmim(x0, side)

# lift each Metal5 plate to its track
plate_top = MIM_TOP + 0.6
for x, y in ((TAP_TAB_X, TAP_Y), (OV_TAB_X, OV_Y), (FEED_X, FEED_Y)):
    rect(METAL5, x - 0.5, plate_top - 0.1, x + 0.5, y + 0.2)
    stack_down(x, y)

# join the top plates of XCT, XCO and XCM on TopMetal1 and bring them to the top riser
tabs = [x0 + side / 2 for x0, side in (CT, CO, CM)]
for x in tabs:
    rect(TOPMETAL1, x - 1.0, MIM_TOP - 1.0, x + 1.0, STRAP_Y1)
rect(TOPMETAL1, TOP_RISER_X - 1.0, STRAP_Y0, max(tabs) + 1.0, STRAP_Y1)
top_via(TOP_RISER_X, STRAP_Y0 + 1.0)
stack_down(TOP_RISER_X, STRAP_Y0 + 1.0)

# tie the top plates of XCB and XCOB down to the ring
for x0, side in (CB, COB):
    x = x0 + side / 2
    rect(TOPMETAL1, x - 1.0, VSS_TAB_Y - 0.65, x + 1.0, MIM_TOP - side + 1.0)
    top_via(x, VSS_TAB_Y)
    rect(METAL5, x - 0.2, 0.08, x + 0.2, VSS_TAB_Y)
    stack_down(x, 0.28, METAL1)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy_divider.gds")
print(f"wrote {out}: {WIDTH:.2f} x {HEIGHT:.2f} um")
