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
# Track helpers
# ------------------------------------------------------------------------------
def pin(x, y):
    """li pad carried up to metal 2."""
    mcon(x, y, 0.26, 0.32)
    via1(x, y)


def drop(x, y_from, y_to):
    """Metal-2 riser from a via at y_from to a pin at y_to."""
    via1(x, y_from)
    wire(MET2, x, y_from, x, y_to, 0.26)
    pin(x, y_to)


def track(y, pins):
    """Metal-3 track joining li pins (x, y_pin) through metal-2 risers."""
    xs = [x for x, _ in pins]
    wire(MET3, min(xs), y, max(xs), y, 0.3)
    for x, y_pin in pins:
        pin(x, y_pin)
        wire(MET2, x, y_pin, x, y, 0.28)
        via2(x, y)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The reservoir fills the bottom of the cell, away from the plate drivers and
# the gate windows. The isolated p-well sits above it with one row of nfets
# (window X, the transfer devices, window Y) and the windows' 5 V pfets in the
# top of the n-well ring. The phase inverters and the plate drivers run along
# the 1.8 V band at the top.
Y0         = 65.5          # bottom of the p-well strips
X_TRANSFER = 28.74         # N1, N2, N3
Y_PARK     = Y0 + 1.63     # metal-3 tracks of parkx and parky
Y_WY       = Y0 + 0.98     # metal-3 track of wy
Y_WX       = Y0 - 0.75     # metal-3 track of wx
Y_GXB_LOW  = Y0 - 1.40     # metal-3 track of gxb to QPY
Y_GATE_P   = Y0 + 2.235    # gate contacts above the window pfets
Y_GXB      = Y0 + 3.55     # gxb track between the ring and the 1.8 V band
Y_GYB      = Y0 + 4.05     # gyb track
Y_CAPB     = Y0 + 4.55     # capb track
Y_VSS      = Y0 + 5.805    # 1.8 V band: vss rail
Y_LV_N     = Y0 + 6.5      # nfet row
Y_LV_P     = Y0 + 7.7      # pfet row
Y_VDD      = Y0 + 9.005    # vdd rail
Y_FLY      = Y0 + 3.6      # bottom of C1 and C2
Y_TOP      = Y0 + 11.6     # cap port end
Y_SHIELD   = Y0 + 11.8     # vss shield over the plate straps
Y_GX       = Y0 + 12.4     # gx track and port end
Y_GY       = Y0 + 13.0     # gy track and port end
Y_CAP      = Y0 + 13.6     # cap track
# ------------------------------------------------------------------------------
# Isolated p-well: deep n-well, n-well ring and its taps
# ------------------------------------------------------------------------------
rect(DNWELL, 22.37, Y0 - 2.53, 38.71, Y0 + 2.94)
rect(NWELL, 21.97, Y0 - 2.93, 23.40, Y0 + 3.34)
rect(NWELL, 37.68, Y0 - 2.93, 39.11, Y0 + 3.34)
rect(NWELL, 21.97, Y0 - 2.93, 39.11, Y0 - 1.50)
rect(NWELL, 21.97, Y0 + 1.00, 39.11, Y0 + 3.34)
rect(HVI, 21.97, Y0 - 2.93, 39.11, Y0 + 3.34)
tap_strip("n", 22.30, Y0 - 2.19, 22.71, Y0 + 2.60)
tap_strip("n", 38.37, Y0 - 2.19, 38.78, Y0 + 2.60)
tap_strip("n", 22.30, Y0 - 2.60, 38.78, Y0 - 2.19)
tap_strip("n", 22.30, Y0 + 2.60, 38.78, Y0 + 3.01)
rect(LI, 22.425, Y0 - 2.48, 22.595, Y0 + 2.89)
rect(LI, 38.495, Y0 - 2.48, 38.665, Y0 + 2.89)
rect(LI, 22.425, Y0 - 2.48, 38.665, Y0 - 2.31)
rect(LI, 22.425, Y0 + 2.72, 38.665, Y0 + 2.89)
# ring tied to the vdd riser beside the drivers
for x in (23.0, 28.3, 31.9, 37.3):
    mcon(x, Y0 + 2.805, 0.29, 0.23)
wire(MET1, 22.855, Y0 + 2.805, 40.5, Y0 + 2.805, 0.23)
via1(40.5, Y0 + 2.805)

# p-well tap at vneg
# The vneg sources land on the rail with contacts of their own, and the tap's
# li stops short of them, so the tap reaches vneg through the rail alone.
SOURCES = (X_TRANSFER - 2.97, X_TRANSFER + 2.66, X_TRANSFER + 6.61)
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

# N1 drain, shared with the vss end of window X, up to the vss rail
mcon(T + 0.15, Y0 + 0.21, 0.26, 0.32)
via1(T + 0.15, Y0 + 0.21)
wire(MET2, T + 0.15, Y0 + 0.21, T + 0.15, Y_VSS, 0.2)
via1(T + 0.15, Y_VSS)

# flying nodes up to their capacitor straps
stack(T + 0.93, Y0 + 0.21, "a")
stack(T + 1.71, Y0 + 0.21, "b")

# ------------------------------------------------------------------------------
# Window nfets, isolated p-well
# ------------------------------------------------------------------------------
# Window X runs into the N1 end of the transfer strip and window Y out of its
# N3 end, so the two share its vss and vneg junctions. All minimum 5 V
# devices, as in the schematic. Each dummy gate has its node on both sides,
# joined by li across it.
# X: parkx | QPX gyb | parkx | NPX wy | vneg | NHX wy | wx | QWX gyb | wx
#    | NEX parkx | NTX gxb | vss
X_NFET = [(T - 4.39 + 0.78 * i, 0.5) for i in range(6)]
mos("n", Y0, 0.42, T - 4.68, T, X_NFET, [T - 4.53, T - 3.75, T - 2.97, T - 2.19, T - 1.41])
# Y: vneg | NHY wx | wy | QWY gxb | wy | NEY parky | NTY gyb | vss
Y_NFET = [(T + 2.80 + 0.78 * i, 0.5) for i in range(4)]
mos("n", Y0, 0.42, T + 2.81, T + 5.93, Y_NFET, [T + 3.44, T + 4.22, T + 5.78])
# vneg | NPY wx | parky | QPY gxb | parky
P_NFET = [(T + 6.75, 0.5), (T + 7.53, 0.5)]
mos("n", Y0, 0.42, T + 6.46, T + 8.32, P_NFET, [T + 6.61, T + 7.39, T + 8.17])
rect(NSDM, T + 5.93, Y0 - 0.125, T + 6.46, Y0 + 0.545)
for left in (T - 4.53, T - 2.19, T + 3.44, T + 7.39):
    rect(LI, left - 0.085, Y0 + 0.125, left + 0.865, Y0 + 0.295)

qpx = (X_NFET[0][0] + 0.25, Y0)
npx, nhx = (gate_contact(x0, l, Y0, -1, upright=True) for x0, l in X_NFET[1:3])
qwx, nex, ntx = (gate_contact(x0, l, Y0 + 0.42, +1, upright=True) for x0, l in X_NFET[3:])
nhy, qwy = (gate_contact(x0, l, Y0, -1, upright=True) for x0, l in Y_NFET[:2])
ney, nty = (gate_contact(x0, l, Y0 + 0.42, +1, upright=True) for x0, l in Y_NFET[2:])
npy, qpy = (gate_contact(x0, l, Y0, -1, upright=True) for x0, l in P_NFET)

# vneg sources down to the well tap
for x in (T - 2.97, T + 6.61):
    rect(LI, x - 0.085, Y0 - 1.18, x + 0.085, Y0 + 0.20)

# vss end of window Y up to the vss rail
pin(T + 5.78, Y0 + 0.21)
wire(MET2, T + 5.78, Y0 + 0.21, T + 5.78, Y_VSS, 0.2)
via1(T + 5.78, Y_VSS)

# ------------------------------------------------------------------------------
# Window pfets, n-well ring at vdd
# ------------------------------------------------------------------------------
# X: vdd | PKX capb | keepx | PHX gy | parkx | PPX gxb | vdd | PWX gxb | wx
# Y: vdd | PKY cap | keepy | PHY gx | parky | PPY gyb | vdd | PWY gyb | wy
# The drains parkx, wx and wy stand over their nfet junctions.
P_GATES = ((0.29, 0.5), (1.07, 0.5), (1.85, 0.5), (2.63, 0.5))
pfet_gates = {}
for side, left in (("x", T - 5.46), ("y", T + 0.17)):
    gates = [(left + x0, length) for x0, length in P_GATES]
    mos("p", Y0 + 1.40, 0.42, left, left + 3.42, gates,
        [left + 0.15, left + 1.71, left + 2.49, left + 3.27])
    pfet_gates[side] = [gate_contact(x0, length, Y0 + 1.82, +1, 0.33, upright=True)
                        for x0, length in gates]
    for x in (left + 0.15, left + 2.49):
        rect(LI, x - 0.085, Y0 + 1.60, x + 0.085, Y0 + 2.80)

# drains down to the nfet row
for x, bottom in ((T - 3.75, Y0 + 0.045), (T - 2.19, Y0 - 0.45), (T + 3.44, Y0 + 0.045)):
    rect(LI, x - 0.085, bottom, x + 0.085, Y0 + 1.775)

# ------------------------------------------------------------------------------
# Window and park nets
# ------------------------------------------------------------------------------
# wx to N1, N3, NHY and NPY, below the strips
track(Y_WX, [(T - 2.19, Y0 - 0.285), (wx_first[0], Y0 - 0.285), nhy, npy])

# wy to NPX and NHX, and from N2 over the strip to window Y
mcon(*npx, 0.23, 0.29)
mcon(*nhx, 0.23, 0.29)
wire(MET1, npx[0], npx[1], nhx[0], nhx[1], 0.23)
track(Y_WY, [npx, wy_gate])
mcon(T + 3.44, Y0 + 0.705, 0.29, 0.23)
wire(MET1, wy_gate[0], Y0 + 0.705, T + 3.44, Y0 + 0.705, 0.23)

# park nodes to NEX, NEY and NPY
track(Y_PARK, [(T - 3.75, Y0 + 1.61), nex])
track(Y_PARK, [(T + 1.88, Y0 + 1.61), ney, (T + 7.39, Y0 + 0.21)])

# gyb to QPX over the strip in poly, from the QWX gate
rect(POLY, qpx[0] - 0.25, Y0 + 0.42, qpx[0] + 0.25, Y0 + 0.95)
rect(POLY, qpx[0] - 0.25, Y0 + 0.80, qwx[0] + 0.25, Y0 + 0.95)
rect(POLY, qwx[0] - 0.25, Y0 + 0.42, qwx[0] + 0.25, Y0 + 0.95)

# gxb to QPY below the strips, from the QWY gate
track(Y_GXB_LOW, [qwy, qpy])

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
# Phase inverters
# ------------------------------------------------------------------------------
# hvt pfets 1 um long and nfets 0.5 um, as in the schematic
def inverter(centre, top, bottom):
    left, right = centre - 0.64, centre + 0.64
    mos("n", Y_LV_N, 0.42, left - 0.15, right + 0.15, [(centre - 0.25, 0.5)], [left, right])
    mos("p", Y_LV_P, 0.42, left - 0.15, right + 0.15, [(centre - 0.5, 1.0)], [left, right])
    rect(HVTP, left - 0.33, Y_LV_P - 0.18, right + 0.33, Y_LV_P + 0.60)
    rect(POLY, centre - 0.25, Y_LV_N + 0.42, centre + 0.25, Y_LV_P)
    gate = gate_contact(centre - 0.5, 1.0, Y_LV_P + 0.42, +1, 0.235)

    # sources to the rails, drains joined between the rows
    rect(LI, left - 0.085, Y_VSS, left + 0.085, Y_LV_N + 0.20)
    rect(LI, left - 0.085, Y_LV_P + 0.20, left + 0.085, Y_VDD)
    rect(LI, right - 0.085, Y_LV_N + 0.045, right + 0.085, Y_LV_P + 0.375)

    # input up to its track, output down to its track
    pin(*gate)
    wire(MET2, gate[0], gate[1], gate[0], top, 0.2)
    via1(gate[0], top)
    pin(right, Y_LV_N + 0.21)
    wire(MET2, right, Y_LV_N + 0.21, right, bottom, 0.2)
    via1(right, bottom)
    return gate[0], right


cap_input, capb_output = inverter(T - 2.74, Y_CAP, Y_CAPB)
gx_input, gxb_output = inverter(T + 3.19, Y_GX, Y_GXB)
gy_input, gyb_output = inverter(T + 5.76, Y_GY, Y_GYB)
label(MET2, "gx", gx_input, Y_GX)
label(MET2, "gy", gy_input, Y_GY)

# gxb, gyb and capb along the ring to the window gates
px, py = pfet_gates["x"], pfet_gates["y"]
for y, output, targets in (
        (Y_GXB, gxb_output, (px[2], px[3], ntx, qwy)),
        (Y_GYB, gyb_output, (py[2], py[3], qwx, nty)),
        (Y_CAPB, capb_output, (px[0],))):
    xs = [x for x, _ in targets] + [output]
    wire(MET1, min(xs), y, max(xs), y, 0.23)
    for x, y_gate in targets:
        drop(x, y, y_gate)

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

# gx and gy over the top, gx down to P2W and PHY
wire(MET1, py[1][0], Y_GX, 44.20, Y_GX, 0.23)
drop(py[1][0], Y_GX, py[1][1])
via1(44.20, Y_GX)
wire(MET2, 44.20, Y_GX, 44.20, p2w_gate[1], 0.2)
via1(44.20, p2w_gate[1])
mcon(*p2w_gate, 0.29, 0.23)
wire(MET1, 44.20, p2w_gate[1], p2w_gate[0], p2w_gate[1], 0.23)

# gy down to PHX, P1W and the gy inverter
wire(MET1, px[1][0], Y_GY, 54.90, Y_GY, 0.23)
drop(px[1][0], Y_GY, px[1][1])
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

# cap over the top to its inverter and to PKY
wire(MET2, cap_gate[0], Y_TOP, cap_gate[0], Y_CAP, 0.2)
via1(cap_gate[0], Y_CAP)
wire(MET1, cap_input, Y_CAP, cap_gate[0], Y_CAP, 0.23)
drop(py[0][0], Y_CAP, py[0][1])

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
# Reservoir tie to vneg
# ------------------------------------------------------------------------------
# The reservoir's metal-4 top reaches up to a metal-3 plate under the p-well
# tap rail.
rect(MET3, 28.70, Y0 - 3.80, 31.30, Y0 - 1.50)
wire(MET1, 30.0, Y0 - 1.095, 30.0, Y0 - 1.75, 0.26)
via1(30.0, Y0 - 1.75)
via2(30.0, Y0 - 1.75)

# ------------------------------------------------------------------------------
# Reservoir
# ------------------------------------------------------------------------------
# Four 29.5 um squares for 7.0 pF on one vss plate.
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
