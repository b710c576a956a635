#!/usr/bin/env python3
# ==============================================================================
# charge_pump.py  layout of the four-phase negative charge pump
# ==============================================================================
import datetime
import sys

import gdstk

GRID = 0.005

DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
HVI    = (75, 20)
HVTP   = (78, 44)
NPC    = (95, 20)
TEXT   = {MET1: (68, 5), MET2: (69, 5)}

library = gdstk.Library("charge_pump", unit=1e-6, precision=1e-9)
top = library.new_cell("charge_pump")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def centred(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(layer, x0, y0, x1, y1, width):
    """Straight wire between two points, square ends reaching past both."""
    half = width / 2
    rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------
def mcon(x, y, width=0.29, height=0.29):
    centred(MCON, x, y, 0.17, 0.17)
    centred(MET1, x, y, width, height)


def via1(x, y):
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET1, x, y, 0.26, 0.32)
    centred(MET2, x, y, 0.26, 0.32)


def via2(x, y, pad=0.33):
    centred(VIA2, x, y, 0.2, 0.2)
    centred(MET2, x, y, 0.28, 0.37)
    centred(MET3, x, y, pad, pad)


def via3(x, y):
    centred(VIA3, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.32, 0.38)
    centred(MET4, x, y, 0.33, 0.33)


def stack(x, y, name=None):
    """Diffusion contact carried up to a metal-4 landing, for a plate strap."""
    mcon(x, y, 0.26, 0.32)
    via1(x, y)
    via2(x, y)
    centred(MET3, x, y, 0.45, 0.54)
    via3(x, y)
    centred(MET4, x, y, 0.45, 0.54)
    if name:
        label(MET2, name, x, y)


def diffusion_contact(x, y):
    centred(LICON, x, y, 0.17, 0.17)
    centred(LI, x, y, 0.17, 0.33)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
IMPLANT = {"n": NSDM, "p": PSDM}


def mos(kind, y, width, x_left, x_right, gates, contacts):
    """Horizontal strip with vertical gates (x0, length) and contacts at x."""
    rect(DIFF, x_left, y, x_right, y + width)
    rect(IMPLANT[kind], x_left - 0.125, y - 0.125, x_right + 0.125, y + width + 0.125)
    for x0, length in gates:
        rect(POLY, x0, y - 0.13, x0 + length, y + width + 0.13)
    for x in contacts:
        diffusion_contact(x, y + width / 2)


def gate_contact(x0, length, edge, side, gap=0.2, overhang=0.08, upright=False):
    """Poly contact past the diffusion edge, on side +1 (above) or -1 (below).

    A contact beside a p diffusion needs gap=0.235 for its p implant. Between
    the rows, under a facing gate end, overhang=0.05 keeps the poly spacing."""
    rect(POLY, x0, edge, x0 + length, edge + side * (gap + 0.17 + overhang))
    x = x0 + length / 2
    y = edge + side * (gap + 0.085)
    centred(LICON, x, y, 0.17, 0.17)
    centred(NPC, x, y, 0.37, 0.37)
    if upright:
        centred(LI, x, y, 0.17, 0.33)
    else:
        centred(LI, x, y, 0.33, 0.17)
    return x, y


def tap_strip(kind, x0, y0, x1, y1, pitch=0.5):
    """Tap with one row of contacts along its long side, covered by li."""
    rect(TAP, x0, y0, x1, y1)
    rect(IMPLANT[kind], x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    start, end = (x0, x1) if horizontal else (y0, y1)
    across = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    count = int((end - start - 0.41) / pitch) + 1
    first = start + ((end - start) - (count - 1) * pitch) / 2
    for i in range(count):
        along = snap(first + i * pitch)
        if horizontal:
            centred(LICON, along, across, 0.17, 0.17)
        else:
            centred(LICON, across, along, 0.17, 0.17)
    if horizontal:
        rect(LI, first - 0.165, across - 0.085, first + (count - 1) * pitch + 0.165, across + 0.085)
    else:
        rect(LI, across - 0.085, first - 0.165, across + 0.085, first + (count - 1) * pitch + 0.165)


def mim(x0, y0, x1, y1, vias):
    """Capacitor: capm on a metal-3 plate, vias x vias of via3 to the metal-4 top."""
    rect(CAPM, x0, y0, x1, y1)
    rect(MET3, x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    rect(MET4, x0, y0, x1, y1)
    for i in range(vias):
        for j in range(vias):
            x = x0 + (x1 - x0) * (i + 0.5) / vias
            y = y0 + (y1 - y0) * (j + 0.5) / vias
            centred(VIA3, snap(x), snap(y), 0.2, 0.2)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The reservoir fills the bottom of the cell, away from the plate drivers and
# the gate windows. The isolated p-well sits above it with the level shifters'
# thick-oxide halves on both sides of the transfer devices, and the 1.8 V
# band with the shifter inputs and the plate drivers runs along the top.
Y0         = 65.5          # bottom of the p-well strips
X_SHIFT_X  = 24.0          # window X shifter, drawn mirrored
X_TRANSFER = 28.74         # N1, N2, N3
X_SHIFT_Y  = 32.54         # window Y shifter
Y_VSS      = Y0 + 5.805    # 1.8 V band: vss rail
Y_LV_N     = Y0 + 6.5      # nfet row
Y_LV_P     = Y0 + 7.7      # pfet row
Y_VDD      = Y0 + 9.005    # vdd rail
Y_FLY      = Y0 + 3.6      # bottom of C1 and C2
Y_TOP      = Y0 + 11.6     # cap port end
Y_SHIELD   = Y0 + 11.8     # vss shield over the plate straps
Y_GX       = Y0 + 12.4     # gx track and port end
Y_GY       = Y0 + 13.0     # gy track and port end

# ------------------------------------------------------------------------------
# Isolated p-well: deep n-well, n-well ring and its taps
# ------------------------------------------------------------------------------
rect(DNWELL, 22.37, Y0 - 2.53, 37.91, Y0 + 2.94)
rect(NWELL, 21.97, Y0 - 2.93, 23.40, Y0 + 3.34)
rect(NWELL, 36.88, Y0 - 2.93, 38.31, Y0 + 3.34)
rect(NWELL, 21.97, Y0 - 2.93, 38.31, Y0 - 1.50)
rect(NWELL, 21.97, Y0 + 1.00, 38.31, Y0 + 3.34)
rect(HVI, 21.97, Y0 - 2.93, 38.31, Y0 + 3.34)
tap_strip("n", 22.30, Y0 - 2.19, 22.71, Y0 + 2.60)
tap_strip("n", 37.57, Y0 - 2.19, 37.98, Y0 + 2.60)
tap_strip("n", 22.30, Y0 - 2.60, 37.98, Y0 - 2.19)
tap_strip("n", 22.30, Y0 + 2.60, 37.98, Y0 + 3.01)
rect(LI, 22.425, Y0 - 2.48, 22.595, Y0 + 2.89)
rect(LI, 37.695, Y0 - 2.48, 37.865, Y0 + 2.89)
rect(LI, 22.425, Y0 - 2.48, 37.865, Y0 - 2.31)
rect(LI, 22.425, Y0 + 2.72, 37.865, Y0 + 2.89)
# ring tied to the vdd riser beside the drivers
for x in (23.0, 28.3, 31.9, 37.3):
    mcon(x, Y0 + 2.805, 0.29, 0.23)
wire(MET1, 22.855, Y0 + 2.805, 40.5, Y0 + 2.805, 0.23)
via1(40.5, Y0 + 2.805)

# p-well tap at vneg
# The vneg sources land on the rail with contacts of their own, and the tap's
# li stops short of them, so the tap reaches vneg through the rail alone.
SOURCES = (X_SHIFT_X + 1.87, X_TRANSFER + 2.66, X_SHIFT_Y + 1.87)
rect(TAP, 23.53, Y0 - 1.30, 36.75, Y0 - 0.89)
rect(PSDM, 23.405, Y0 - 1.425, 36.875, Y0 - 0.765)
for low, high in zip((23.75,) + tuple(x + 0.42 for x in SOURCES),
                     tuple(x - 0.42 for x in SOURCES) + (36.545,)):
    count = int((high - low) / 0.5 + 1e-6) + 1
    for i in range(count):
        centred(LICON, low + i * 0.5, Y0 - 1.095, 0.17, 0.17)
    rect(LI, low - 0.165, Y0 - 1.18, low + (count - 1) * 0.5 + 0.165, Y0 - 1.01)
    mcon(snap(low + (count // 2) * 0.5), Y0 - 1.095, 0.29, 0.23)
for x in SOURCES:
    mcon(x, Y0 - 1.095, 0.29, 0.23)
wire(MET1, 23.855, Y0 - 1.095, 36.445, Y0 - 1.095, 0.23)
label(MET1, "vneg", 35.0, Y0 - 1.095)

# ------------------------------------------------------------------------------
# Level shifters, thick-oxide half
# ------------------------------------------------------------------------------
# Local x runs from the strip's left end; the X shifter is mirrored so that
# its output faces the transfer devices.
SHIFTER_N_GATES = ((0.29, 0.5), (1.07, 0.5), (2.17, 0.5), (2.95, 0.5))
SHIFTER_N_CONTACTS = (0.15, 0.93, 1.87, 2.81, 3.595)
SHIFTER_P_GATES = ((0.29, 0.5), (2.95, 0.5))
SHIFTER_P_CONTACTS = (0.15, 1.87, 3.595)
SHIFTER_LENGTH = 3.74


def shifter_high(origin, mirrored):
    def at(local):
        return snap(origin + (SHIFTER_LENGTH - local if mirrored else local))

    def gates(pairs):
        return [(at(x0 + length) if mirrored else at(x0), length) for x0, length in pairs]

    n_gates = gates(SHIFTER_N_GATES)
    p_gates = gates(SHIFTER_P_GATES)
    # minimum 5 V devices, W 0.42 and L 0.5 as in the schematic
    mos("n", Y0, 0.42, origin, origin + SHIFTER_LENGTH, n_gates,
        [at(x) for x in SHIFTER_N_CONTACTS])
    mos("p", Y0 + 1.40, 0.42, origin, origin + SHIFTER_LENGTH, p_gates,
        [at(x) for x in SHIFTER_P_CONTACTS])

    # inputs: one poly line through both strips, contact above the pfets
    for x0, length in p_gates:
        rect(POLY, x0, Y0 + 0.42, x0 + length, Y0 + 1.40)
    input_contacts = [gate_contact(x0, length, Y0 + 1.82, +1, 0.235) for x0, length in p_gates]

    # out: left column to the upper cross gate
    out_x, outb_x = at(0.15), at(3.595)
    cross_up = gate_contact(*n_gates[2], Y0 + 0.42, +1)
    cross_down = gate_contact(*n_gates[1], Y0, -1)
    rect(LI, out_x - 0.085, Y0 - 0.37, out_x + 0.085, Y0 + 1.775)
    rect(LI, min(out_x, cross_up[0]) - 0.165, Y0 + 0.62, max(out_x, cross_up[0]) + 0.165, Y0 + 0.79)

    # outb: right column to the lower cross gate, on metal 1
    rect(LI, outb_x - 0.085, Y0 - 0.37, outb_x + 0.085, Y0 + 1.775)
    mcon(outb_x, Y0 - 0.285, 0.29, 0.23)
    mcon(cross_down[0], Y0 - 0.285, 0.29, 0.23)
    wire(MET1, outb_x, Y0 - 0.285, cross_down[0], Y0 - 0.285, 0.23)

    # vneg source down to the well tap, vdd source up to the ring tap
    middle = at(1.87)
    rect(LI, middle - 0.085, Y0 - 1.18, middle + 0.085, Y0 + 0.20)
    rect(LI, middle - 0.085, Y0 + 1.60, middle + 0.085, Y0 + 2.80)

    # cut nodes up to their capacitors
    stack(at(0.93), Y0 + 0.21)
    stack(at(2.81), Y0 + 0.21)
    return {
        "out": out_x,
        "inb": input_contacts[0],
        "inbb": input_contacts[1],
        "cuta": at(0.93),
        "cutb": at(2.81),
    }


high_x = shifter_high(X_SHIFT_X, True)
high_y = shifter_high(X_SHIFT_Y, False)

# ------------------------------------------------------------------------------
# Transfer devices N1, N2, N3
# ------------------------------------------------------------------------------
# One strip, so that a and b are the two shared junctions between the gates.
T = X_TRANSFER
mos("n", Y0, 0.42, T, T + 2.81,
    [(T + 0.29, 0.5), (T + 1.07, 0.5), (T + 1.85, 0.5)],   # minimum 5 V devices
    [T + 0.15, T + 0.93, T + 1.71, T + 2.66])
wx_first = gate_contact(T + 0.29, 0.5, Y0, -1)
wx_second = gate_contact(T + 1.85, 0.5, Y0, -1)
wy_gate = gate_contact(T + 1.07, 0.5, Y0 + 0.42, +1)
rect(LI, wx_first[0] - 0.165, Y0 - 0.37, wx_second[0] + 0.165, Y0 - 0.20)
rect(LI, T + 2.575, Y0 - 1.18, T + 2.745, Y0 + 0.20)

# wx from the X shifter output, below the strips
mcon(high_x["out"], Y0 - 0.285, 0.29, 0.23)
mcon(wx_first[0], Y0 - 0.285, 0.29, 0.23)
wire(MET1, high_x["out"], Y0 - 0.285, wx_first[0], Y0 - 0.285, 0.23)

# wy from the Y shifter output, above the strips
mcon(wy_gate[0], Y0 + 0.705, 0.29, 0.23)
mcon(high_y["out"], Y0 + 0.705, 0.29, 0.23)
wire(MET1, wy_gate[0], Y0 + 0.705, high_y["out"], Y0 + 0.705, 0.23)

# N1 drain up to the vss rail
mcon(T + 0.15, Y0 + 0.21, 0.26, 0.32)
via1(T + 0.15, Y0 + 0.21)
wire(MET2, T + 0.15, Y0 + 0.21, T + 0.15, Y_VSS, 0.2)
via1(T + 0.15, Y_VSS)

# flying nodes up to their capacitor straps
stack(T + 0.93, Y0 + 0.21, "a")
stack(T + 1.71, Y0 + 0.21, "b")

# ------------------------------------------------------------------------------
# 1.8 V band: wells, rails and taps
# ------------------------------------------------------------------------------
# 4.5 um between the deep n-well and this n-well
rect(NWELL, 22.0, Y_VDD - 1.505, 57.40, Y_VDD + 0.495)
tap_strip("n", 22.30, Y_VDD - 0.205, 57.10, Y_VDD + 0.205)
for x in (23.0, 30.0, 38.0, 44.0, 52.0, 56.6):
    mcon(x, Y_VDD, 0.29, 0.23)
wire(MET1, 22.855, Y_VDD, 56.745, Y_VDD, 0.23)
label(MET1, "vdd", 39.0, Y_VDD)
via1(40.5, Y_VDD)

tap_strip("p", 21.60, Y_VSS - 0.205, 57.60, Y_VSS + 0.205)
for x in (21.9, 30.0, 38.0, 44.0, 52.0, 57.3):
    mcon(x, Y_VSS, 0.29, 0.23)
wire(MET1, 21.755, Y_VSS, 57.445, Y_VSS, 0.23)
label(MET1, "vss", 39.0, Y_VSS)

# vdd riser to the ring and to the long driver gates
wire(MET2, 40.5, Y_VDD, 40.5, Y0 - 1.085, 0.2)

# ------------------------------------------------------------------------------
# Level shifters, 1.8 V inputs
# ------------------------------------------------------------------------------
# The inverters share their gates between the rows. The hvt pfets are 1 um
# long and the nfets 0.5 um, as in the schematic.
def shifter_low(first_gate, mirrored, centre, port, high, top):
    def at(x):
        return snap(2 * centre - x if mirrored else x)

    c1, c2 = first_gate, first_gate + 1.28
    left, middle, right = c1 - 0.64, c1 + 0.64, c2 + 0.81
    xs = sorted((at(left - 0.15), at(right + 0.15)))
    contacts = [at(left), at(middle), at(right)]
    mos("n", Y_LV_N, 0.42, xs[0], xs[1],
        [(at(c) - 0.25, 0.5) for c in (c1, c2)], contacts)
    mos("p", Y_LV_P, 0.42, xs[0], xs[1],
        [(at(c) - 0.5, 1.0) for c in (c1, c2)], contacts)
    rect(HVTP, xs[0] - 0.18, Y_LV_P - 0.18, xs[1] + 0.18, Y_LV_P + 0.60)
    for c in (c1, c2):
        rect(POLY, at(c) - 0.25, Y_LV_N + 0.42, at(c) + 0.25, Y_LV_P)

    # in on top of the pfet, inb between the rows
    gate_in = gate_contact(at(c1) - 0.5, 1.0, Y_LV_P + 0.42, +1, 0.235)
    gate_inb = gate_contact(at(c2) - 0.25, 0.5, Y_LV_N + 0.42, +1)
    rect(LI, at(left) - 0.085, Y_LV_N + 0.045, at(left) + 0.085, Y_LV_P + 0.375)
    rect(LI, min(at(left), gate_inb[0]) - 0.165, Y_LV_N + 0.62,
         max(at(left), gate_inb[0]) + 0.165, Y_LV_N + 0.79)
    rect(LI, at(right) - 0.085, Y_LV_N + 0.045, at(right) + 0.085, Y_LV_P + 0.375)

    # sources to the rails
    rect(LI, at(middle) - 0.085, Y_VSS, at(middle) + 0.085, Y_LV_N + 0.20)
    rect(LI, at(middle) - 0.085, Y_LV_P + 0.20, at(middle) + 0.085, Y_VDD)

    # port up, inb and inbb down to the thick-oxide gates
    mcon(gate_in[0], gate_in[1], 0.26, 0.32)
    via1(*gate_in)
    wire(MET2, gate_in[0], gate_in[1], gate_in[0], top, 0.2)
    label(MET2, port, gate_in[0], top)
    for node, x in (("inb", at(left)), ("inbb", at(right))):
        mcon(x, Y_LV_N + 0.21, 0.26, 0.32)
        via1(x, Y_LV_N + 0.21)
        target = high[node]
        wire(MET2, x, Y_LV_N + 0.21, x, target[1], 0.2)
        via1(x, target[1])
        mcon(target[0], target[1], 0.29, 0.23)
        wire(MET1, x, target[1], target[0], target[1], 0.23)
    return gate_in


gx_port = shifter_low(33.72, True, 30.14, "gx", high_x, Y_GX)
gy_port = shifter_low(33.72, False, 0.0, "gy", high_y, Y_GY)

# ------------------------------------------------------------------------------
# Plate drivers
# ------------------------------------------------------------------------------
# Series devices share one strip with an uncontacted node between the gates.
# p2 stage: P2U (L 4), P2G and P2P in one pfet strip, P2W and P2N below,
# P2D and P2E (L 6)
mos("p", Y_LV_P, 0.42, 40.25, 46.50, [(40.54, 4.0), (44.79, 0.5), (45.54, 0.5)],
    [40.40, 46.35])
mos("n", Y_LV_N, 0.42, 44.50, 46.50, [(44.79, 0.5), (45.54, 0.5)], [44.65, 46.35])
rect(POLY, 45.54, Y_LV_N + 0.42, 46.04, Y_LV_P)
# p1 stage: P1U (L 8) and P1P, P1W and P1N, P1E and P1D (L 6), mirrored
mos("p", Y_LV_P, 0.42, 47.50, 57.00, [(47.79, 8.0), (56.04, 0.5)], [47.65, 56.85])
mos("n", Y_LV_N, 0.42, 55.00, 57.00, [(55.29, 0.5), (56.04, 0.5)], [55.15, 56.85])
rect(POLY, 56.04, Y_LV_N + 0.42, 56.54, Y_LV_P)
# GYP and GYN, the gy inverter, 0.42/0.5 as in the schematic
mos("p", Y_LV_P, 0.42, 38.00, 39.08, [(38.29, 0.5)], [38.15, 38.93])
mos("n", Y_LV_N, 0.42, 38.00, 39.08, [(38.29, 0.5)], [38.15, 38.93])
rect(POLY, 38.29, Y_LV_N + 0.42, 38.79, Y_LV_P)

# long 5 V limiters in the substrate, gates at vdd
rect(HVI, 40.60, Y0 - 1.60, 54.30, Y0 + 2.40)
for y, side in ((Y0 + 1.20, +1), (Y0 - 0.80, -1)):
    mos("n", y, 0.42, 41.00, 53.83, [(41.29, 6.0), (47.54, 6.0)], [41.15, 53.68])
    edge = y + 0.42 if side > 0 else y
    contacts = [gate_contact(x0, 6.0, edge, side) for x0 in (41.29, 47.54)]
    for x, yc in contacts:
        mcon(x, yc, 0.29, 0.23)
    wire(MET1, 40.5, contacts[0][1], contacts[1][0], contacts[0][1], 0.23)
    via1(40.5, contacts[0][1])

# pfet sources up to the vdd tap, nfet source and limiter gates down to vss
for x in (40.40, 47.65, 38.15):
    rect(LI, x - 0.085, Y_LV_P + 0.20, x + 0.085, Y_VDD)
rect(LI, 38.065, Y_VSS, 38.235, Y_LV_N + 0.20)
# The contacts of the long gates stay narrow to clear the window gates.
for x0 in (42.29, 51.54):
    x, y = gate_contact(x0, 0.5, Y_LV_P, -1, 0.235)
    rect(LI, x - 0.085, Y_VSS, x + 0.085, y)

# cap, gy and p2 to the gates, outputs joined between the rows
cap_gate = gate_contact(45.54, 0.5, Y_LV_N + 0.42, +1)
p2_gate = gate_contact(56.04, 0.5, Y_LV_P + 0.42, +1, 0.235)
inverter_gate = gate_contact(38.29, 0.5, Y_LV_N + 0.42, +1, upright=True)
for x in (46.35, 56.85):
    rect(LI, x - 0.085, Y_LV_N + 0.045, x + 0.085, Y_LV_P + 0.375)
mcon(cap_gate[0], cap_gate[1], 0.26, 0.32)
via1(*cap_gate)
wire(MET2, cap_gate[0], cap_gate[1], cap_gate[0], Y_TOP, 0.2)
label(MET2, "cap", cap_gate[0], Y_TOP)

# limiter drains: p2d and p1d between the strips
for x_low, x_high, y_high in ((44.65, 41.15, Y0 + 1.41), (55.15, 53.68, Y0 - 0.59)):
    mcon(x_low, Y_LV_N + 0.21, 0.26, 0.32)
    via1(x_low, Y_LV_N + 0.21)
    wire(MET2, x_low, Y_LV_N + 0.21, x_low, y_high, 0.2)
    via1(x_low, y_high)
    mcon(x_high, y_high, 0.29, 0.23)
    wire(MET1, x_low, y_high, x_high, y_high, 0.23)

# limiter sources to vss; the lower one also feeds the reservoir plate
for x, y in ((53.68, Y0 + 1.41), (41.15, Y0 - 0.59)):
    mcon(x, y, 0.26, 0.32)
    via1(x, y)
    wire(MET2, x, y, x, Y_VSS, 0.2)
    via1(x, Y_VSS)
wire(MET2, 41.15, 60.45, 41.15, Y0 - 0.59, 0.2)

# ------------------------------------------------------------------------------
# Window switches
# ------------------------------------------------------------------------------
# The gate contacts between the rows sit under the pfet gate ends, so their
# poly stops 0.05 um past the contact to keep 0.21 um of poly spacing.
p2w_gate = gate_contact(44.79, 0.5, Y_LV_N + 0.42, +1, overhang=0.05)
p1w_gate = gate_contact(55.29, 0.5, Y_LV_N + 0.42, +1, overhang=0.05)
p2g_gate = gate_contact(44.79, 0.5, Y_LV_P + 0.42, +1, 0.235)

# gx and gy over the top, gx down to P2W
for port, y in ((gx_port, Y_GX), (gy_port, Y_GY)):
    via1(port[0], y)
wire(MET1, gx_port[0], Y_GX, 44.20, Y_GX, 0.23)
via1(44.20, Y_GX)
wire(MET2, 44.20, Y_GX, 44.20, p2w_gate[1], 0.2)
via1(44.20, p2w_gate[1])
mcon(*p2w_gate, 0.29, 0.23)
wire(MET1, 44.20, p2w_gate[1], p2w_gate[0], p2w_gate[1], 0.23)

# gy down to P1W and to the inverter
wire(MET1, gy_port[0], Y_GY, 54.90, Y_GY, 0.23)
for x, y in ((54.90, p1w_gate[1]), inverter_gate):
    via1(x, Y_GY)
    wire(MET2, x, Y_GY, x, y, 0.2)
    via1(x, y)
mcon(*inverter_gate, 0.26, 0.32)
mcon(*p1w_gate, 0.29, 0.23)
wire(MET1, 54.90, p1w_gate[1], p1w_gate[0], p1w_gate[1], 0.23)

# gyb from the inverter to P2G, above the pfets
rect(LI, 38.845, Y_LV_N + 0.045, 39.015, p2g_gate[1] + 0.085)
mcon(38.93, p2g_gate[1], 0.29, 0.23)
mcon(*p2g_gate, 0.29, 0.23)
wire(MET1, 38.93, p2g_gate[1], p2g_gate[0], p2g_gate[1], 0.23)

# p2 to the p1 stage, over the top beside the plate strap
mcon(*p2_gate, 0.26, 0.32)
via1(*p2_gate)
wire(MET2, p2_gate[0], p2_gate[1], p2_gate[0], Y_FLY + 7.0, 0.2)
via1(p2_gate[0], Y_FLY + 7.0)
wire(MET1, 46.35, Y_FLY + 7.0, p2_gate[0], Y_FLY + 7.0, 0.23)

# vss shields below p2 and above p1
# The plates float between their windows, so the window tracks stay behind a
# vss line and the plates keep their own capacitance to vss.
for x0, y in ((36.00, Y_FLY + 6.4), (23.00, Y_SHIELD)):
    wire(MET1, x0, y, 57.30, y, 0.23)
    via1(57.30, y)
wire(MET2, 57.30, Y_VSS, 57.30, Y_SHIELD, 0.2)
via1(57.30, Y_VSS)

# ------------------------------------------------------------------------------
# Flying capacitors C1 and C2
# ------------------------------------------------------------------------------
# 6.5 um squares for 84.5 fF, above the shifters' 1.8 V half
mim(22.90, Y_FLY, 29.40, Y_FLY + 6.5, 3)
mim(30.90, Y_FLY, 37.40, Y_FLY + 6.5, 3)
rect(MET4, 29.00, Y_FLY, 29.82, Y_FLY + 0.6)
rect(MET4, 29.52, Y0 - 0.06, 29.82, Y_FLY + 0.6)
rect(MET4, 30.30, Y_FLY, 31.30, Y_FLY + 0.6)
rect(MET4, 30.30, Y0 - 0.06, 30.60, Y_FLY + 0.6)

# bottom plates: p1 to C1, p2 to C2, over the top edge
for x_plate, x_driver, y in ((23.90, 56.85, Y_FLY + 7.6), (36.50, 46.35, Y_FLY + 7.0)):
    rect(MET3, x_plate - 0.30, Y_FLY + 6.5, x_plate + 0.30, Y_FLY + 7.25)
    via2(x_plate, Y_FLY + 7.0)
    wire(MET2, x_plate, Y_FLY + 7.0, x_plate, y, 0.2)
    via1(x_plate, y)
    wire(MET1, x_plate, y, x_driver, y, 0.23)
    via1(x_driver, y)
    mcon(x_driver, Y_LV_P + 0.21, 0.26, 0.32)
    via1(x_driver, Y_LV_P + 0.21)
    wire(MET2, x_driver, Y_LV_P + 0.21, x_driver, y, 0.2)

# ------------------------------------------------------------------------------
# Cut-node capacitors of the shifters
# ------------------------------------------------------------------------------
# 2.5 um squares for 12.5 fF on one vneg plate below the p-well, kept 1.34 um
# from the landings of the straps.
rect(MET3, 22.16, Y0 - 4.09, 37.84, Y0 - 1.31)
for x0 in (22.30, 25.64, 31.86, 35.20):
    mim(x0, Y0 - 3.95, x0 + 2.5, Y0 - 1.45, 2)
rect(MET4, 24.00, Y0 - 2.50, 25.005, Y0 - 1.45)
rect(MET4, 24.705, Y0 - 2.50, 25.005, Y0 + 0.20)
for x in (high_x["cuta"], high_y["cuta"], high_y["cutb"]):
    rect(MET4, x - 0.15, Y0 - 1.60, x + 0.15, Y0 + 0.20)

# plate tied to the p-well tap rail
wire(MET1, 30.0, Y0 - 1.095, 30.0, Y0 - 1.75, 0.26)
via1(30.0, Y0 - 1.75)
via2(30.0, Y0 - 1.75)

# ------------------------------------------------------------------------------
# Reservoir
# ------------------------------------------------------------------------------
# Four 29.5 um squares for 7.0 pF on one vss plate; their shared metal-4 top
# reaches up to the vneg plate of the cut-node capacitors.
rect(MET3, 0.0, 0.0, 60.12, 60.12)
for x0 in (0.14, 30.48):
    for y0 in (0.14, 30.48):
        mim(x0, y0, x0 + 29.5, y0 + 29.5, 4)
rect(MET4, 0.14, 0.14, 59.98, 59.98)
rect(MET4, 28.70, 59.0, 31.30, Y0 - 2.00)
for x in (29.2, 29.8, 30.4):
    for y in (Y0 - 3.5, Y0 - 2.9, Y0 - 2.3):
        centred(VIA3, x, y, 0.2, 0.2)
rect(MET3, 40.80, 59.80, 41.50, 60.75)
via2(41.15, 60.45)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The epoch as the time stamp, so that every run writes the same bytes.
library.write_gds(sys.argv[1], timestamp=datetime.datetime(1970, 1, 1))
