#!/usr/bin/env python3
"""SOPHY top cell layout"""
import math
import pathlib
import sys

import gdstk

import draw
from draw import METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3, cut, label, new_cell, rect, write

BLOCKS = ["sophy_divider", "sophy_comparator", "sophy_bias", "sophy_level_shifter", "sophy_output", "sophy_ov_output"]
WIRE = 0.3
PAD = 0.4

folder = pathlib.Path(sys.argv[1]).parent if len(sys.argv) > 1 else pathlib.Path("build/layout")
top = new_cell("sophy")

# read the blocks
blocks = {}
for name in BLOCKS:
    source = gdstk.read_gds(folder / f"{name}.gds")
    cell = next(cell for cell in source.cells if cell.name == name)
    for item in source.cells:
        draw.lib.add(item)
    labels = {}
    for text in cell.labels:
        labels.setdefault(text.text, []).append(((text.layer, 0), *text.origin))
    (x0, y0), (x1, y1) = cell.bounding_box()
    blocks[name] = {"cell": cell, "labels": labels, "box": (x0, y0, x1, y1), "at": None, "mirror": 1}

# the overvoltage core and its output stage are second instances, mirrored left to right
blocks["ov_comparator"] = dict(blocks["sophy_comparator"])
blocks["ov_output"] = dict(blocks["sophy_ov_output"])


def place(name, x, y, mirror=False):
    blocks[name]["at"] = (x, y)
    blocks[name]["mirror"] = -1 if mirror else 1
    origin = (draw.snap(x), draw.snap(y))
    if mirror:
        top.add(gdstk.Reference(blocks[name]["cell"], origin, rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(blocks[name]["cell"], origin))


def edge(name, side):
    x0, y0, x1, y1 = blocks[name]["box"]
    x, y = blocks[name]["at"]
    if blocks[name]["mirror"] < 0:
        x0, x1 = -x1, -x0
    return {"left": x + x0, "bottom": y + y0, "right": x + x1, "top": y + y1}[side]


def pin(name, net, pick=min):
    """Label position of a block's port in the top frame; pick chooses among several by x in the top frame."""
    x, y = blocks[name]["at"]
    mirror = blocks[name]["mirror"]
    found = blocks[name]["labels"].get(net)
    if not found:
        sys.exit(f"{name} has no {net} label")
    layer, px, py = pick(found, key=lambda item: mirror * item[1])
    return layer, x + mirror * px, y + py


def wire(layer, xa, ya, xb, yb, width=WIRE):
    """A straight horizontal or vertical wire, carried half a width past both ends."""
    if xa != xb and ya != yb:
        sys.exit(f"wire from ({xa}, {ya}) to ({xb}, {yb}) is not straight")
    half = width / 2
    rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(lower, x, y):
    """A via from the metal given up to the next one, with pads on both."""
    cuts = {METAL1: (VIA1, METAL2), METAL2: (VIA2, METAL3), METAL3: (VIA3, METAL4)}
    layer, upper = cuts[lower]
    for metal in (lower, upper):
        rect(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    cut(x, y, layer, 0.19)


def path(layer, points, width=WIRE):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        wire(layer, xa, ya, xb, yb, width)


def to_output(net, x, start):
    """A Metal3 riser at x from start up to the output stage's port, and Metal2 across to it."""
    _, ox, oy = pin("sophy_output", net)
    wire(METAL3, x, start, x, oy)
    via(METAL2, x, oy)
    wire(METAL2, x, oy, ox, oy)


def to_shifter(net, x, drop):
    """The level shifter's port on Metal2 down to drop below the block and across to the riser at x."""
    _, sx, sy = pin("sophy_level_shifter", net)
    turn = edge("sophy_level_shifter", "bottom") - drop
    path(METAL2, [(sx, sy), (sx, turn), (x, turn)])
    via(METAL2, x, turn)


# place the blocks: divider, then bias, core and output stacked beside it on one centre line
GAP = 1.0
CHANNEL = 6.0  # between divider and core, for the shielded tap and the en and enb risers to the output stage
place("sophy_divider", 0.0, 0.0)
core_x = edge("sophy_divider", "right") + CHANNEL - blocks["sophy_comparator"]["box"][0]
place("sophy_bias", core_x, edge("sophy_divider", "bottom") - blocks["sophy_bias"]["box"][1])
place("sophy_comparator", core_x, edge("sophy_bias", "top") + GAP - blocks["sophy_comparator"]["box"][1])
place("sophy_output", core_x, edge("sophy_comparator", "top") + GAP - blocks["sophy_output"]["box"][1])
OV_GAP = 2.0  # between the two stacks, for the Metal4 crossing of ov_on
place("ov_comparator", core_x, edge("sophy_output", "top") + OV_GAP - blocks["ov_comparator"]["box"][1], mirror=True)
place("ov_output", core_x, edge("ov_comparator", "top") + GAP - blocks["ov_output"]["box"][1], mirror=True)
shifter_y = pin("sophy_divider", "top_off")[2] - blocks["sophy_level_shifter"]["labels"]["top_off"][0][2]
place("sophy_level_shifter", -3.0 - blocks["sophy_level_shifter"]["box"][2], shifter_y)

# routing channels and rails
below_core = (edge("sophy_comparator", "bottom") + edge("sophy_bias", "top")) / 2
left_en, left_enb = edge("sophy_divider", "left") - 2.2, edge("sophy_divider", "left") - 1.4
riser_en, riser_enb = edge("sophy_comparator", "left") - 1.0, edge("sophy_comparator", "left") - 2.0
tap_x = edge("sophy_divider", "right") + 1.4
vdd_x = edge("sophy_comparator", "right") + 1.0
ov_on_x, ov_off_x, ov_nbias_x = vdd_x + 1.0, vdd_x + 2.0, vdd_x + 3.0
right = vdd_x + 4.0
en_y, enb_y, vdd_y = [edge("sophy_bias", "bottom") - offset for offset in (2.5, 1.5, 3.5)]
bottom = edge("sophy_bias", "bottom") - 4.5
vddio_y = max(edge("sophy_divider", "top"), edge("sophy_level_shifter", "top")) + 1.0

def shielded_tap(net, core, port):
    """A divider tap between vss shields, across the channel and up to a core input on its left side."""
    _, tx, ty = pin("sophy_divider", net)
    _, ix, iy = pin(core, port)
    path(METAL2, [(tx, ty), (tap_x, ty), (tap_x, iy), (ix, iy)])
    label(net, METAL2, tap_x, (ty + iy) / 2)
    ring_x = edge(core, "left") + 0.28
    for offset in (-0.6, 0.6):
        path(METAL2, [(tx, ty + offset), (tap_x - offset, ty + offset), (tap_x - offset, iy + offset),
                      (ix - 0.9, iy + offset)])
        via(METAL1, ring_x, iy + offset)


# both taps, the overvoltage one to the mirrored core's inn
shielded_tap("tap", "sophy_comparator", "inp")
shielded_tap("ov_tap", "ov_comparator", "inn")

# reference to both cores, joined at the right edge
_, nx, ny = pin("sophy_comparator", "inn")
wire(METAL2, nx, ny, right, ny)
label("vref", METAL2, right - 0.2, ny)
_, px, py = pin("ov_comparator", "inp", max)
wire(METAL2, px, py, right, py)
vref_x = right - 0.3
for y in (ny, py):
    via(METAL2, vref_x, y)
wire(METAL3, vref_x, ny, vref_x, py)

# load nodes up to the output stages, as mirror images
for core, stage in (("sophy_comparator", "sophy_output"), ("ov_comparator", "ov_output")):
    riser_top = edge(core, "top") - 1.64
    for net in ("outa", "outb"):
        _, ox, oy = pin(stage, net)
        wire(METAL3, ox, riser_top, ox, oy)

# flag to the right edge
_, fx, fy = pin("sophy_output", "bor_n")
wire(METAL2, fx, fy, right, fy)
label("bor_n", METAL2, right - 0.2, fy)

# en: from the pin under the divider to the channel, the bias and core on Metal3, and the output stage
_, ex, ey = pin("sophy_bias", "en")
_, cx, cy = pin("sophy_comparator", "en")
wire(METAL3, ex, ey, cx, edge("sophy_comparator", "bottom") + 1.0)
via(METAL3, ex, below_core + 0.2)
wire(METAL4, riser_en, below_core + 0.2, ex, below_core + 0.2)
via(METAL3, riser_en, below_core + 0.2)
to_output("en", riser_en, en_y)
via(METAL2, riser_en, en_y)
wire(METAL2, left_en, en_y, riser_en, en_y)
via(METAL2, left_en, en_y)
wire(METAL3, left_en, bottom, left_en, edge("sophy_level_shifter", "bottom") - 2.0)
label("en", METAL3, left_en, bottom + 0.2)

# en to the level shifter
# Its Metal2 turn passes under the end of the enb stub beside it.
to_shifter("en", left_en, 2.0)

# enb from the bias, down under the bias and along under the divider
_, bx, by = pin("sophy_bias", "enb")
drop_x = edge("sophy_bias", "left") - 0.8
wire(METAL2, bx, by, drop_x, by)
via(METAL2, drop_x, by)
wire(METAL3, drop_x, by, drop_x, enb_y)
via(METAL2, drop_x, enb_y)
wire(METAL2, left_enb, enb_y, drop_x, enb_y)
via(METAL2, left_enb, enb_y)
wire(METAL3, left_enb, enb_y, left_enb, pin("sophy_divider", "enb")[2])

# enb to the output stage
via(METAL2, riser_enb, enb_y)
to_output("enb", riser_enb, enb_y)

# enb to the level shifter and to the divider's clamp
to_shifter("enb", left_enb, 1.0)
_, dx, dy = pin("sophy_divider", "enb")
wire(METAL3, left_enb, dy, dx, dy)

# top_off straight across
_, sx, sy = pin("sophy_level_shifter", "top_off")
_, dx, dy = pin("sophy_divider", "top_off")
wire(METAL2, sx, sy, dx, dy)
label("top_off", METAL2, (sx + dx) / 2, sy)

# nbias from the bias round the core's tail row
_, bx, by = pin("sophy_bias", "nbias")
_, nx, ny = pin("sophy_comparator", "nbias")
path(METAL2, [(bx, by), (bx, below_core - 0.2), (nx - 0.5, below_core - 0.2), (nx - 0.5, ny), (nx, ny)])
label("nbias", METAL2, (bx + nx) / 2, below_core - 0.2)

# bias current from the bottom edge
_, bx, by = pin("sophy_bias", "ibias")
wire(METAL3, bx, by, bx, bottom)
label("ibias", METAL3, bx, bottom + 0.2)

# vddio rail over the level shifter and the divider's switch end
_, sx, sy = pin("sophy_level_shifter", "vddio")
_, dx, dy = pin("sophy_divider", "vddio")
gap_x = edge("sophy_divider", "left") - 0.6
path(METAL2, [(sx, sy), (sx, vddio_y), (gap_x, vddio_y), (gap_x, dy), (dx, dy)])
label("vddio", METAL2, (sx + gap_x) / 2, vddio_y)

# vdd rail on Metal3 beside the core: the core's shield, the output stage, and the bias from below
_, cx, cy = pin("sophy_comparator", "vdd")
core_vdd_x = cx + 17.5
wire(METAL2, core_vdd_x, cy, right, cy)
label("vdd", METAL2, right - 0.2, cy)
_, ox, oy = pin("sophy_output", "vdd", max)
wire(METAL2, ox, oy, vdd_x, oy)
for y in (cy, oy):
    via(METAL2, vdd_x, y)
wire(METAL3, vdd_x, vdd_y, vdd_x, oy)
_, bx, by = pin("sophy_bias", "vdd")
bias_vdd_x = drop_x - 1.0
wire(METAL2, bx, by, bias_vdd_x, by)
via(METAL2, bias_vdd_x, by)
wire(METAL3, bias_vdd_x, by, bias_vdd_x, vdd_y)
for x in (bias_vdd_x, vdd_x):
    via(METAL3, x, vdd_y)
wire(METAL4, bias_vdd_x, vdd_y, vdd_x, vdd_y)

# window mode: ov_en from the bottom edge to the bias
_, bx, by = pin("sophy_bias", "ov_en")
ov_en_x = edge("sophy_bias", "right") + 0.8
wire(METAL2, bx, by, ov_en_x, by)
via(METAL2, ov_en_x, by)
wire(METAL3, ov_en_x, by, ov_en_x, bottom)
label("ov_en", METAL3, ov_en_x, bottom + 0.2)

# ov_on and ov_off up the right side to the overvoltage core and its output stage
for net, x in (("ov_on", ov_on_x), ("ov_off", ov_off_x)):
    _, bx, by = pin("sophy_bias", net)
    _, sx, sy = pin("ov_output", net, max)
    wire(METAL2, bx, by, x, by)
    via(METAL2, x, by)
    wire(METAL3, x, by, x, sy)
    via(METAL2, x, sy)
    wire(METAL2, x, sy, sx, sy)
    label(net, METAL3, x, (by + sy) / 2)
gap_y = (edge("sophy_output", "top") + edge("ov_comparator", "bottom")) / 2
_, cx, cy = pin("ov_comparator", "en")
via(METAL3, ov_on_x, gap_y)
wire(METAL4, cx, gap_y, ov_on_x, gap_y)
via(METAL3, cx, gap_y)
wire(METAL3, cx, gap_y, cx, edge("ov_comparator", "bottom") + 1.0)

# nbias on to the overvoltage core, round the right side
_, bx, by = pin("sophy_bias", "nbias")
_, nx, ny = pin("ov_comparator", "nbias", max)
path(METAL2, [(bx, below_core - 0.2), (ov_nbias_x, below_core - 0.2)])
via(METAL2, ov_nbias_x, below_core - 0.2)
wire(METAL3, ov_nbias_x, below_core - 0.2, ov_nbias_x, ny)
via(METAL2, ov_nbias_x, ny)
wire(METAL2, nx, ny, ov_nbias_x, ny)

# overvoltage flag from the left of its stage, over it and out to the right edge
_, fx, fy = pin("ov_output", "ov_n")
flag_x = edge("ov_output", "left") - 0.8
flag_y = edge("ov_output", "top") + 0.8
wire(METAL2, fx, fy, flag_x, fy)
via(METAL2, flag_x, fy)
wire(METAL3, flag_x, fy, flag_x, flag_y)
via(METAL2, flag_x, flag_y)
wire(METAL2, flag_x, flag_y, right, flag_y)
label("ov_n", METAL2, right - 0.2, flag_y)

# vdd to the overvoltage stack from the same spine
_, cx, cy = pin("ov_comparator", "vdd")
wire(METAL2, cx + 17.5, cy, vdd_x, cy)
_, ox, oy = pin("ov_output", "vdd", max)
wire(METAL2, ox, oy, vdd_x, oy)
for y in (cy, oy):
    via(METAL2, vdd_x, y)
wire(METAL3, vdd_x, pin("sophy_output", "vdd", max)[2], vdd_x, oy)

# vss: Metal1 straps between the substrate rings, and the pin at the bottom
strap_y = pin("sophy_comparator", "inp")[2] + 6.0
rect(METAL1, edge("sophy_divider", "right") - 0.3, strap_y - 0.5, edge("sophy_comparator", "left") + 0.3, strap_y + 0.5)
strap_y = edge("sophy_level_shifter", "bottom") + 1.0
rect(METAL1, edge("sophy_level_shifter", "right") - 0.3, strap_y - 0.5, edge("sophy_divider", "left") + 0.3,
     strap_y + 0.5)
stacked = ["sophy_bias", "sophy_comparator", "sophy_output", "ov_comparator", "ov_output"]
for dx in (-8.0, 8.0):
    x = core_x + dx
    for lower, upper in zip(stacked, stacked[1:]):
        rect(METAL1, x - 0.5, edge(lower, "top") - 0.3, x + 0.5, edge(upper, "bottom") + 0.3)
_, vx, vy = pin("sophy_bias", "vss")
wire(METAL2, vx, vy, vx, bottom)
label("vss", METAL2, vx, bottom + 0.2)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy.gds")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
