#!/usr/bin/env python3
"""SOPHY bias and enable layout"""
import sys

from draw import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, column, cut, cuts_along, frame,
                  gates_and_nodes, label, mirror_row, new_cell, rect, stack, tie_frame, via1, via2, write)

new_cell("sophy_bias")


def pad_gate(x, yc, up, bottom):
    """Contact head of a 0.13 um gate at x, above (up) or below a 0.15 um channel centred on yc; the poly runs
    from the far end cap through the head. Returns the head's centre."""
    hy = yc + 0.55 if up else yc - 0.55
    cap = yc - 0.255 if up else yc + 0.255
    rect(GATPOLY, x - 0.065, min(cap, hy), x + 0.065, max(cap, hy))
    rect(GATPOLY, x - 0.15, hy - 0.15, x + 0.15, hy + 0.15)
    cut(x, hy)
    rect(METAL1, x - 0.15, min(hy - 0.17, bottom), x + 0.15, hy + 0.17)
    return hy


# floorplan, bottom up
SUB_X, SUB_Y0, SUB_Y1 = 14.56, 0.0, 7.95  # outer edge of the substrate-tie ring
EDGE_X, EDGE_Y0, EDGE_Y1 = SUB_X + 0.1, SUB_Y0 - 0.1, SUB_Y1 + 0.1  # block outline
EN_Y = 0.84              # Metal2 en track at the switch's gate contact
SW_Y0, SW_W, SW_L = 1.2, 1.0, 0.45  # hv diode switch, two fingers of 1 um
CHAIN_X, CHAIN_Y = 2.2, 2.8  # series switch and clamp on one narrow diffusion
ENB_Y = 3.35             # Metal2 enb track
VDD_Y = 4.1              # Metal2 vdd stub
FOOT_Y = 5.0             # Metal2 foot track under the diode row
DIODE_Y0, DIODE_W, DIODE_L = 5.6, 1.0, 4.0
NBIAS_Y = 7.25           # Metal2 nbias track over the diode row
NBIAS_STUB_X = -12.0
INV_X, INV_N_Y0, INV_P_Y0 = -4.0, 1.2, 2.55  # enable inverter, gate line at INV_X
NAND_X, OVON_X = 6.0, 8.2  # window gates: NAND2 of en and ov_en, then the ov_on inverter
GATE_N_Y0, GATE_P_Y0 = 1.2, 2.45  # their NMOS and PMOS rows
GATE_HEAD_Y = 2.075      # gate contacts between the rows, and the Metal2 ov_off track
OVON_Y = 2.95            # Metal2 ov_on exit
GATE_TIE_Y = 4.1         # n+ tie strip (vdd) above the PMOS rows, under the vdd track

# substrate-tie ring (vss)
tie_frame(-SUB_X, SUB_Y0, SUB_X, SUB_Y1)
frame(PSD, -EDGE_X, EDGE_Y0, EDGE_X, EDGE_Y1, 0.56)
via1(-8.0, SUB_Y0 + 0.18)
rect(METAL2, -8.18, EDGE_Y0, -7.82, SUB_Y0 + 0.4)
label("vss", METAL2, -8.0, EDGE_Y0 + 0.1)

# diode switch XMDS (2 x 1/0.45), the tail switch's pattern at half width
rect(ACTIV, -1.0, SW_Y0, 1.0, SW_Y0 + SW_W)
rect(THICKGATEOX, -1.4, SW_Y0 - 0.45, 1.4, SW_Y0 + SW_W + 0.4)
rect(GATPOLY, -0.2 - SW_L, SW_Y0 - 0.53, 0.2 + SW_L, SW_Y0 - 0.08)  # joins both gates under the diffusion
for s in (-1, 1):
    rect(GATPOLY, s * 0.2, SW_Y0 - 0.53, s * (0.2 + SW_L), SW_Y0 + SW_W + 0.18)
    column(s * 0.85, SW_Y0, SW_Y0 + SW_W, [SUB_Y0 + 0.18])  # sources on the vss ring
cut(0, EN_Y)
stack(0, EN_Y)
column(0, SW_Y0, SW_Y0 + SW_W, [DIODE_Y0 + 0.5])  # foot, up to the diode row's middle node

# en: Metal3 from the top edge down to the switch, Metal2 across to the other gates
rect(METAL3, -0.15, EN_Y - 0.15, 0.15, EDGE_Y1)
label("en", METAL3, 0, EDGE_Y1 - 0.2)
rect(METAL2, INV_X - 0.9, EN_Y - 0.15, NAND_X - 0.85, EN_Y + 0.15)

# diode row XMD1..4 (1/4) with a dummy at each end
nodes = mirror_row(DIODE_L, 4, DIODE_Y0, DIODE_W, 1, NBIAS_Y, FOOT_Y, NBIAS_Y + 0.145, NBIAS_Y, SUB_X - 0.03)
rect(METAL2, nodes[0] - 0.13, FOOT_Y - 0.15, nodes[-1] + 0.13, FOOT_Y + 0.15)
label("foot", METAL2, 6.0, FOOT_Y)
rect(METAL2, NBIAS_STUB_X - 0.15, NBIAS_Y - 0.15, nodes[-1] + 0.13, NBIAS_Y + 0.15)
rect(METAL2, NBIAS_STUB_X - 0.15, NBIAS_Y - 0.15, NBIAS_STUB_X + 0.15, EDGE_Y1)
label("nbias", METAL2, NBIAS_STUB_X, EDGE_Y1 - 0.2)

# clamp XMC (enb) and series switch XMS (en) on one diffusion: vss | enb | nbias | en | ibias
centres = [CHAIN_X + 0.15, CHAIN_X + 0.72, CHAIN_X + 1.29]
rect(ACTIV, CHAIN_X, CHAIN_Y - 0.075, centres[-1] + 0.15, CHAIN_Y + 0.075)
for x in centres:
    rect(ACTIV, x - 0.15, CHAIN_Y - 0.15, x + 0.15, CHAIN_Y + 0.15)
    cut(x, CHAIN_Y)
    rect(METAL1, x - 0.15, CHAIN_Y - 0.17, x + 0.15, CHAIN_Y + 0.17)
rect(METAL1, centres[0] - 0.15, SUB_Y0 + 0.18, centres[0] + 0.15, CHAIN_Y)  # clamp source on the ring
clamp_gate, switch_gate = CHAIN_X + 0.435, CHAIN_X + 1.005
hy = pad_gate(clamp_gate, CHAIN_Y, True, ENB_Y)
via1(clamp_gate, hy)
pad_gate(switch_gate, CHAIN_Y, False, EN_Y - 0.15)
via1(switch_gate, EN_Y)
for x in centres[1:]:
    via1(x, CHAIN_Y)
    rect(METAL2, x - 0.15, CHAIN_Y - 0.345, x + 0.15, CHAIN_Y + 0.145)
    via2(x, CHAIN_Y)
rect(METAL3, centres[1] - 0.15, CHAIN_Y - 0.15, centres[1] + 0.15, NBIAS_Y + 0.15)  # nbias up to its track
via2(centres[1], NBIAS_Y)
rect(METAL3, centres[2] - 0.15, EDGE_Y0, centres[2] + 0.15, CHAIN_Y + 0.15)  # ibias down to the bottom edge
label("ibias", METAL3, centres[2], EDGE_Y0 + 0.2)

# enable inverter XMN_inv (0.5/0.13) under XMP_inv (2/0.13) on one gate line
x_src, x_drn = INV_X - 0.265, INV_X + 0.265
rect(ACTIV, INV_X - 0.415, INV_N_Y0, INV_X + 0.415, INV_N_Y0 + 0.5)
rect(ACTIV, INV_X - 0.415, INV_P_Y0, INV_X + 0.415, INV_P_Y0 + 2.0)
rect(GATPOLY, INV_X - 0.065, INV_N_Y0 - 0.18, INV_X + 0.065, INV_P_Y0 + 2.18)
head_x, head_y = INV_X - 0.75, INV_N_Y0 + 0.85
rect(GATPOLY, head_x - 0.15, head_y - 0.15, INV_X, head_y + 0.15)
cut(head_x, head_y)
rect(METAL1, head_x - 0.15, EN_Y - 0.15, head_x + 0.15, head_y + 0.16)
via1(head_x, EN_Y)
column(x_src, INV_N_Y0, INV_N_Y0 + 0.5, [SUB_Y0 + 0.18])
column(x_drn, INV_N_Y0, INV_N_Y0 + 0.5, [INV_P_Y0 + 0.02])
column(x_drn, INV_P_Y0, INV_P_Y0 + 2.0)
column(x_src, INV_P_Y0, INV_P_Y0 + 2.0)
rect(PSD, INV_X - 0.6, INV_P_Y0 - 0.3, INV_X + 0.6, INV_P_Y0 + 2.3)

# n+ well tie (vdd) beside the PMOS, no pSD
tie_x = INV_X - 0.87
rect(ACTIV, tie_x - 0.18, INV_P_Y0, tie_x + 0.18, INV_P_Y0 + 2.0)
column(tie_x, INV_P_Y0, INV_P_Y0 + 2.0)
rect(METAL1, tie_x - 0.13, INV_P_Y0 + 1.7, x_src + 0.13, INV_P_Y0 + 1.98)
rect(NWELL, INV_X - 1.35, INV_N_Y0 + 0.9, INV_X + 0.8, INV_P_Y0 + 2.35)
via1(tie_x, VDD_Y)
rect(METAL2, -EDGE_X, VDD_Y - 0.15, OVON_X + 0.6, VDD_Y + 0.15)
label("vdd", METAL2, -EDGE_X + 0.3, VDD_Y)

# enb from the inverter to the clamp and out on the left edge
via1(x_drn, ENB_Y)
rect(METAL2, -EDGE_X, ENB_Y - 0.15, clamp_gate + 0.15, ENB_Y + 0.15)
label("enb", METAL2, -EDGE_X + 0.3, ENB_Y)

# gate the window mode: XMN_oven (en, at vss) under XMN_ov (ov_en) in series, XMP_oven and XMP_ov in parallel
# Each gate contact sits outside its row, en on the left and ov_en on the right, and drops to its own
# Metal2 track on the en line under the NMOS row.
spans, nodes = gates_and_nodes(0.13, 2)
rect(ACTIV, NAND_X + nodes[0] - 0.15, GATE_N_Y0, NAND_X + nodes[-1] + 0.15, GATE_N_Y0 + 0.5)
rect(ACTIV, NAND_X + nodes[0] - 0.15, GATE_P_Y0, NAND_X + nodes[-1] + 0.15, GATE_P_Y0 + 0.5)
for s, (x0, x1) in zip((-1, 1), spans):
    rect(GATPOLY, NAND_X + x0, GATE_N_Y0 - 0.18, NAND_X + x1, GATE_P_Y0 + 0.5 + 0.18)
    head_x = NAND_X + s * 1.0
    rect(GATPOLY, min(head_x, NAND_X + x0), GATE_HEAD_Y - 0.065, max(head_x, NAND_X + x1), GATE_HEAD_Y + 0.065)
    rect(GATPOLY, head_x - 0.15, GATE_HEAD_Y - 0.15, head_x + 0.15, GATE_HEAD_Y + 0.15)
    cut(head_x, GATE_HEAD_Y)
    rect(METAL1, head_x - 0.15, EN_Y - 0.145, head_x + 0.15, GATE_HEAD_Y + 0.16)
    via1(head_x, EN_Y)
column(NAND_X + nodes[0], GATE_N_Y0, GATE_N_Y0 + 0.5, [SUB_Y0 + 0.18])    # vss
column(NAND_X + nodes[-1], GATE_N_Y0, GATE_N_Y0 + 0.5, [GATE_HEAD_Y])     # ov_off
column(NAND_X + nodes[0], GATE_P_Y0, GATE_P_Y0 + 0.5, [GATE_TIE_Y])       # vdd
column(NAND_X + nodes[-1], GATE_P_Y0, GATE_P_Y0 + 0.5, [GATE_TIE_Y])      # vdd
column(NAND_X, GATE_P_Y0, GATE_P_Y0 + 0.5, [GATE_HEAD_Y])                 # ov_off
rect(METAL1, NAND_X - 0.13, GATE_HEAD_Y - 0.13, NAND_X + nodes[-1] + 0.13, GATE_HEAD_Y + 0.13)
via1(NAND_X + 0.265, GATE_HEAD_Y)

# bring ov_en in from the right edge on the en track's line
rect(METAL2, NAND_X + 0.85, EN_Y - 0.15, EDGE_X, EN_Y + 0.15)
label("ov_en", METAL2, EDGE_X - 0.3, EN_Y)

# invert ov_off into ov_on: XMN_ovon 0.5/0.13 under XMP_ovon 1/0.5, contacts 0.45 off the gate line
rect(ACTIV, OVON_X - 0.6, GATE_N_Y0, OVON_X + 0.6, GATE_N_Y0 + 0.5)
rect(ACTIV, OVON_X - 0.6, GATE_P_Y0, OVON_X + 0.6, GATE_P_Y0 + 1.0)
rect(GATPOLY, OVON_X - 0.065, GATE_N_Y0 - 0.18, OVON_X + 0.065, GATE_HEAD_Y)
rect(GATPOLY, OVON_X - 0.25, GATE_HEAD_Y - 0.15, OVON_X + 0.25, GATE_P_Y0 + 1.0 + 0.18)
cut(OVON_X, GATE_HEAD_Y)
rect(METAL1, OVON_X - 0.13, GATE_HEAD_Y - 0.2, OVON_X + 0.13, GATE_HEAD_Y + 0.2)
via1(OVON_X, GATE_HEAD_Y)
column(OVON_X - 0.45, GATE_N_Y0, GATE_N_Y0 + 0.5, [SUB_Y0 + 0.18])
column(OVON_X - 0.45, GATE_P_Y0, GATE_P_Y0 + 1.0, [GATE_TIE_Y])
column(OVON_X + 0.45, GATE_N_Y0, GATE_N_Y0 + 0.5, [GATE_P_Y0 + 0.2])
column(OVON_X + 0.45, GATE_P_Y0, GATE_P_Y0 + 1.0)

# take ov_off and ov_on out on the right edge
rect(METAL2, NAND_X + 0.115, GATE_HEAD_Y - 0.15, EDGE_X, GATE_HEAD_Y + 0.15)
label("ov_off", METAL2, EDGE_X - 0.3, GATE_HEAD_Y)
via1(OVON_X + 0.45, OVON_Y)
rect(METAL2, OVON_X + 0.3, OVON_Y - 0.15, EDGE_X, OVON_Y + 0.15)
label("ov_on", METAL2, EDGE_X - 0.3, OVON_Y)

# well, implant and n+ tie strip (vdd) of the window gates
tie_x0, tie_x1 = NAND_X - 0.8, OVON_X + 0.75
rect(ACTIV, tie_x0, GATE_TIE_Y - 0.18, tie_x1, GATE_TIE_Y + 0.18)
rect(METAL1, tie_x0 + 0.03, GATE_TIE_Y - 0.15, tie_x1 - 0.03, GATE_TIE_Y + 0.15)
for x in cuts_along(tie_x0, tie_x1):
    cut(x, GATE_TIE_Y)
for x in (NAND_X, OVON_X):
    via1(x, GATE_TIE_Y)
rect(PSD, NAND_X - 0.9, GATE_P_Y0 - 0.3, OVON_X + 0.8, GATE_P_Y0 + 1.3)
rect(NWELL, NAND_X - 1.2, GATE_P_Y0 - 0.35, OVON_X + 1.1, GATE_TIE_Y + 0.5)

out = write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sophy_bias.gds")
print(f"wrote {out}: {2 * EDGE_X:.2f} x {EDGE_Y1 - EDGE_Y0:.2f} um")
