#!/usr/bin/env python3
# ==============================================================================
# switch_bank.py  layout of the eight-channel switch bank
# ==============================================================================
import datetime
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "hvtp": (78, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}
PIN_LAYERS = {"met2": 69, "met3": 70}

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
CHANNELS = 8
PITCH = 10.4                 # shifter pull-downs and the nfet stack share one row
X0 = 4.0                     # channel 0, left of it the supply straps

SD_END = 0.29                # contacted end, licon 0.06 from gate and edge
SD_WIDE = 0.40               # end beside a gate contact pad
SD_SHARED = 0.25             # uncontacted node between stacked gates
DEVICE_W = 0.42

# rows, bottom to top
Y_BOTTOM_TAP = 0.5           # vss tap under the switches
Y_SWITCH = 1.5               # switch diffusion, in side at the bottom
TREE_Y = (2.9, 3.6, 4.3)     # com tree, leaf bars first
Y_HV = 5.0                   # hvi and outer edge of the nwell ring
Y_RING_TAP = 5.7             # ring n-tap, bottom side
Y_OPEN = 6.6                 # isolated p-well opening
Y_WELL_TAP = 6.9             # vneg p-tap row
Y_DRIVE_WIRE = 7.55          # drive li wire, NB and stack gate contacts
Y_CROSS = 8.1                # NA gate contact, driveb li wire
Y_ROW_N = 8.5                # shifter pull-downs and the nfet stack
Y_OPEN_TOP = 9.3
Y_ROW_P1 = 9.65              # PA and PB
Y_IN_CONTACT = 10.47         # inb and inbb gate contacts
Y_ROW_P2 = 11.07             # pfet stack
Y_BAR = 11.82                # pfet stack gate contact, on the inbb track
Y_TOP_TAP = 12.25            # top n-tap row of the ring
Y_HV_TOP = 13.1
Y_ISLAND = 13.6              # cut-node met3 islands, 1.2 from the plate
Y_LV_TAP = 13.6              # vss tap of the input inverters
Y_LV_N = 14.6
Y_LV_MID = 15.5              # inb gate contact between the inverter rows
Y_LV_P = 17.3                # its n-well 4.5 from the deep n-well
Y_SEL = 18.12
Y_LV_NTAP = 18.55
Y_TOP = 19.6
PLATE = (15.1, 18.3)         # MIM bottom plate, vneg
CAP_Y = 15.6                 # capm bottom, 0.2 above the vneg via2

# local x of the per-channel vertical met2 tracks
X_INB = 1.25
X_CUTA = 1.9
X_VNEG = 2.435
X_CUTB = 2.97
X_INBB = 3.62
X_GATE = 8.135               # met1, down to the switch gate contact

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def pin(self, layer, text, x, y, half=0.15):
        number = PIN_LAYERS[layer]
        self.box(layer, x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                                      layer=number, datatype=16))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=16))

    # --------------------------------------------------------------------------
    # Contacts
    # --------------------------------------------------------------------------
    def licon(self, cx, cy):
        self.square("licon", cx, cy, 0.17)

    def mcon(self, cx, cy):
        self.square("mcon", cx, cy, 0.17)
        self.square("li", cx, cy, 0.17)
        self.box("met1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)

    def via1(self, cx, cy):
        self.square("via1", cx, cy, 0.15)
        self.square("met1", cx, cy, 0.32)
        self.square("met2", cx, cy, 0.32)

    def via2(self, cx, cy):
        self.square("via2", cx, cy, 0.2)
        self.square("met2", cx, cy, 0.37)
        self.square("met3", cx, cy, 0.5)

    def via3(self, cx, cy):
        self.square("via3", cx, cy, 0.2)
        self.square("met3", cx, cy, 0.5)
        self.square("met4", cx, cy, 0.5)

    def li_to_met2(self, cx, cy):
        self.mcon(cx, cy)
        self.via1(cx, cy)

    def poly_contact(self, cx, cy):
        self.square("poly", cx, cy, 0.33)
        self.licon(cx, cy)
        self.square("npc", cx, cy, 0.37)
        self.square("li", cx, cy, 0.33)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    def strip(self, x0, y0, parts, below=None, above=None):
        """Diffusion along x with gates across it, returning gate and contact centres.

        A source or drain is ("sd", length, contact place or None), a gate is
        ("gate", length). below and above extend a gate's poly past the 0.13
        end cap, by gate index.
        """
        below, above = below or {}, above or {}
        y1 = y0 + DEVICE_W
        yc = y0 + DEVICE_W / 2
        x, gates, contacts = x0, [], []
        for part in parts:
            length = part[1]
            if part[0] == "gate":
                index = len(gates)
                self.box("poly", x, y0 - below.get(index, 0.13), x + length, y1 + above.get(index, 0.13))
                gates.append(x + length / 2)
            else:
                where = part[2]
                if where == "row":
                    places = []
                    at = x + 0.06
                    while at + 0.17 <= x + length - 0.06 + 1e-9:
                        places.append(at + 0.085)
                        at += 0.34
                    for place in places:
                        self.licon(place, yc)
                    self.box("li", places[0] - 0.085, yc - 0.23, places[-1] + 0.085, yc + 0.23)
                    contacts.append(places)
                elif where:
                    cx = {"left": x + 0.145, "right": x + length - 0.145, "centre": x + length / 2}[where]
                    self.licon(cx, yc)
                    self.box("li", cx - 0.085, yc - 0.23, cx + 0.085, yc + 0.23)
                    contacts.append(cx)
            x += length
        self.box("diff", x0, y0, x, y1)
        return gates, contacts

    def tap_row(self, x0, x1, y0, kind, height=0.3):
        """A contacted tap strip with li over its full length."""
        self.box("tap", x0, y0, x1, y0 + height)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + height + 0.125)
        cy = y0 + height / 2
        at = x0 + 0.12
        while at + 0.17 <= x1 - 0.12 + 1e-9:
            self.licon(at + 0.085, cy)
            at += 0.51
        self.box("li", x0, cy - 0.085, x1, cy + 0.085)

    def tap_column(self, x0, y0, y1, kind, width=0.3):
        self.box("tap", x0, y0, x0 + width, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
        cx = x0 + width / 2
        at = y0 + 0.6
        while at + 0.17 <= y1 - 0.6 + 1e-9:
            self.licon(cx, at + 0.085)
            at += 0.51
        self.box("li", cx - 0.085, y0, cx + 0.085, y1)

    def mim(self, x0, y0, side=2.5):
        """Top plate on met4 through a via3 array, bottom plate is the met3 below."""
        self.box("capm", x0, y0, x0 + side, y0 + side)
        self.box("met4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
        for i in range(3):
            for j in range(3):
                self.square("via3", x0 + 0.55 + i * 0.7, y0 + 0.55 + j * 0.7, 0.2)


# ------------------------------------------------------------------------------
# One channel
# ------------------------------------------------------------------------------
def channel(d, x, k):
    def at(local):
        return x + local

    # switch, W along x, in below the gate and com above it
    sw0, sw1 = at(3.0), at(7.5)
    y_gate = Y_SWITCH + SD_END
    y_com = y_gate + 0.15
    d.box("diff", sw0, Y_SWITCH, sw1, y_com + SD_END)
    d.box("nsdm", sw0 - 0.125, Y_SWITCH - 0.125, sw1 + 0.125, y_com + SD_END + 0.125)
    d.box("poly", sw0 - 0.13, y_gate, at(X_GATE), y_gate + 0.15)
    y_gate_c = y_gate + 0.075
    d.poly_contact(at(X_GATE), y_gate_c)
    d.mcon(at(X_GATE), y_gate_c)
    y_in_c, y_com_c = Y_SWITCH + 0.145, y_com + 0.145
    places = []
    c = sw0 + 0.06
    while c + 0.17 <= sw1 - 0.06 + 1e-9:
        places.append(c + 0.085)
        c += 0.34
    for cy in (y_in_c, y_com_c):
        for cx in places:
            d.licon(cx, cy)
        d.box("li", places[0] - 0.165, cy - 0.085, places[-1] + 0.165, cy + 0.085)
        for cx in places[::2]:
            d.square("mcon", cx, cy, 0.17)
        d.box("met1", places[0] - 0.145, cy - 0.115, places[-1] + 0.145, cy + 0.115)
    x_in = at(3.6)
    d.via1(x_in, y_in_c)
    d.box("met2", x_in - 0.13, 0.0, x_in + 0.13, y_in_c)
    d.pin("met2", f"in{k}", x_in, 0.2, half=0.13)
    x_leaf = at(5.25)
    d.via1(x_leaf, y_com_c)
    d.box("met2", x_leaf - 0.15, y_com_c, x_leaf + 0.15, TREE_Y[0])

    # gate wire from the pfet stack down to the switch, over the com tree
    d.box("met1", at(X_GATE) - 0.135, y_gate_c, at(X_GATE) + 0.135, Y_ROW_P2 + DEVICE_W / 2)

    # --------------------------------------------------------------------------
    # nfet row in the isolated p-well
    # --------------------------------------------------------------------------
    # shifter pull-downs, drive | NSA | cuta | NA | vneg | NB | cutb | NSB | driveb
    up_to_p1 = Y_IN_CONTACT + 0.165 - (Y_ROW_N + DEVICE_W)
    gates, contacts = d.strip(at(0.6), Y_ROW_N, [
        ("sd", SD_WIDE, "left"), ("gate", 0.5), ("sd", SD_END, "centre"), ("gate", 0.5),
        ("sd", SD_END, "centre"), ("gate", 0.5), ("sd", SD_END, "centre"), ("gate", 0.5),
        ("sd", SD_WIDE, "right")],
        below={1: Y_ROW_N - (Y_CROSS - 0.165), 2: Y_ROW_N - (Y_DRIVE_WIRE - 0.165)},
        above={0: up_to_p1, 3: up_to_p1})
    x_drive, x_cuta, x_vneg, x_cutb, x_driveb = contacts
    g_nsa, g_na, g_nb, g_nsb = gates
    y_n_c = Y_ROW_N + DEVICE_W / 2

    # cross-coupled gates, below the strip
    d.poly_contact(g_na, Y_CROSS)
    d.box("li", g_na, Y_CROSS - 0.085, x_driveb + 0.085, Y_CROSS + 0.085)
    d.box("li", x_driveb - 0.085, Y_CROSS - 0.085, x_driveb + 0.085, y_n_c)
    d.poly_contact(g_nb, Y_DRIVE_WIRE)

    # nfet stack, gate | N3 | n2 | N2 | n1 | N1 | vneg
    stack_x = at(0.6) + 2 * SD_WIDE + 4 * 0.5 + 3 * SD_END + 1.325
    # The gate bar runs on the end caps and its contact sits beside the
    # diffusion, to keep poly off the well under the drive net.
    sgates, scontacts = d.strip(stack_x, Y_ROW_N, [
        ("sd", SD_END, "centre"), ("gate", 1.0), ("sd", SD_SHARED, None), ("gate", 1.0),
        ("sd", SD_SHARED, None), ("gate", 1.0), ("sd", SD_END, "centre")],
        below={0: 0.3, 1: 0.3, 2: 0.3})
    x_stack_gate, x_stack_vneg = scontacts
    x_stack_bar, y_stack_bar = stack_x - 0.395, Y_ROW_N - 0.215
    d.box("poly", x_stack_bar, Y_ROW_N - 0.3, sgates[2] + 0.5, Y_ROW_N - 0.13)
    d.poly_contact(x_stack_bar, y_stack_bar)
    d.box("nsdm", at(0.6) - 0.4, Y_ROW_N - 0.125, stack_x + 4.08 + 0.4, Y_ROW_N + DEVICE_W + 0.125)

    # drive li wire: NB gate, stack gates, up to the PA drain
    d.box("li", x_drive - 0.085, Y_DRIVE_WIRE - 0.085, x_stack_bar + 0.085, Y_DRIVE_WIRE + 0.085)
    d.box("li", x_stack_bar - 0.085, Y_DRIVE_WIRE - 0.085, x_stack_bar + 0.085, y_stack_bar)
    d.box("li", x_drive - 0.085, Y_DRIVE_WIRE - 0.085, x_drive + 0.085, Y_ROW_P1 + DEVICE_W / 2)

    # stack output to the gate wire, stack vneg to the tap row and the plate
    d.mcon(x_stack_gate, y_n_c)
    d.box("met1", x_stack_gate - 0.145, y_n_c - 0.145, at(X_GATE) + 0.135, y_n_c + 0.145)
    d.box("li", x_stack_vneg - 0.085, Y_WELL_TAP, x_stack_vneg + 0.085, y_n_c)
    d.li_to_met2(x_stack_vneg, y_n_c)
    d.box("met2", x_stack_vneg - 0.13, y_n_c, x_stack_vneg + 0.13, PLATE[0] + 0.2)
    d.via2(x_stack_vneg, PLATE[0] + 0.2)

    # pull-down vneg up to the plate
    d.li_to_met2(x_vneg, y_n_c)
    d.box("met2", at(X_VNEG) - 0.13, y_n_c, at(X_VNEG) + 0.13, PLATE[0] + 0.2)
    d.via2(at(X_VNEG), PLATE[0] + 0.2)

    # cut nodes up to their met3 islands
    for node, track in ((x_cuta, X_CUTA), (x_cutb, X_CUTB)):
        d.mcon(node, y_n_c)
        d.box("met1", min(node, at(track)) - 0.145, y_n_c - 0.145, max(node, at(track)) + 0.145, y_n_c + 0.145)
        d.via1(at(track), y_n_c)
        d.box("met2", at(track) - 0.13, y_n_c, at(track) + 0.13, Y_ISLAND)
        d.via2(at(track), Y_ISLAND)
        d.via3(at(track), Y_ISLAND)

    # --------------------------------------------------------------------------
    # pfet rows in the n-well at vdd
    # --------------------------------------------------------------------------
    # drive | PA inb | vdd | PB inbb | driveb, gates in line with NSA and NSB
    d.strip(at(0.6), Y_ROW_P1, [
        ("sd", SD_WIDE, "left"), ("gate", 0.5), ("sd", 1.87, "row"), ("gate", 0.5),
        ("sd", SD_WIDE, "right")], below={0: 0, 1: 0}, above={0: 0, 1: 0})
    d.box("poly", g_nsa - 0.25, Y_ROW_N + DEVICE_W, g_nsa + 0.25, Y_IN_CONTACT)
    d.box("poly", g_nsb - 0.25, Y_ROW_N + DEVICE_W, g_nsb + 0.25, Y_IN_CONTACT)
    for gate, track in ((g_nsa, X_INB), (g_nsb, X_INBB)):
        d.poly_contact(gate, Y_IN_CONTACT)
        d.li_to_met2(at(track), Y_IN_CONTACT)
    d.box("li", x_driveb - 0.085, y_n_c, x_driveb + 0.085, Y_ROW_P1 + DEVICE_W / 2)
    x_p1_vdd = at(2.4)
    d.box("li", x_p1_vdd - 0.085, Y_ROW_P1 + DEVICE_W / 2, x_p1_vdd + 0.085, Y_TOP_TAP + 0.15)

    # pfet stack, vdd | P1 | p1 | P2 | p2 | P3 | gate, bar above on the inbb track
    pgates, pcontacts = d.strip(at(1.2), Y_ROW_P2, [
        ("sd", SD_END, "centre"), ("gate", 1.0), ("sd", SD_SHARED, None), ("gate", 1.0),
        ("sd", SD_SHARED, None), ("gate", 1.0), ("sd", SD_END, "centre")],
        above={0: 0.3, 1: 0.3, 2: 0.3})
    x_p2_vdd, x_p2_gate = pcontacts
    y_p2_c = Y_ROW_P2 + DEVICE_W / 2
    d.box("poly", pgates[0] - 0.5, Y_ROW_P2 + DEVICE_W + 0.13, pgates[2] + 0.5, Y_ROW_P2 + DEVICE_W + 0.3)
    d.poly_contact(at(X_INBB), Y_BAR)
    d.li_to_met2(at(X_INBB), Y_BAR)
    d.box("li", x_p2_vdd - 0.085, y_p2_c, x_p2_vdd + 0.085, Y_TOP_TAP + 0.15)
    d.mcon(x_p2_gate, y_p2_c)
    d.box("met1", x_p2_gate - 0.145, y_p2_c - 0.145, at(X_GATE) + 0.135, y_p2_c + 0.145)
    d.box("psdm", at(0.6) - 0.125, Y_ROW_P1 - 0.125, at(1.2) + 4.08 + 0.125, Y_ROW_P2 + DEVICE_W + 0.125)

    # inb and inbb tracks up to the input inverters
    d.box("met2", at(X_INB) - 0.13, Y_IN_CONTACT, at(X_INB) + 0.13, Y_LV_MID)
    y_inbb_join = 16.15
    d.box("met2", at(X_INBB) - 0.13, Y_IN_CONTACT, at(X_INBB) + 0.13, y_inbb_join)

    # --------------------------------------------------------------------------
    # Cut-node capacitors, top plates on met4
    # --------------------------------------------------------------------------
    cap_a, cap_b = at(0.3), at(3.64)
    d.mim(cap_a, CAP_Y)
    d.mim(cap_b, CAP_Y)
    d.box("met4", at(X_CUTA) - 0.15, Y_ISLAND, at(X_CUTA) + 0.15, CAP_Y + 0.5)
    d.box("met4", at(X_CUTB) - 0.15, Y_ISLAND - 0.15, at(4.5) + 0.15, Y_ISLAND + 0.15)
    d.box("met4", at(4.5) - 0.15, Y_ISLAND - 0.15, at(4.5) + 0.15, CAP_Y + 0.5)

    # --------------------------------------------------------------------------
    # Input inverters, nfets on the substrate and hvt pfets in their own n-well
    # --------------------------------------------------------------------------
    a = at(1.035)
    ngates, ncontacts = d.strip(a, Y_LV_N, [
        ("sd", SD_END, "centre"), ("gate", 0.5), ("sd", 0.79, "centre"), ("gate", 0.5),
        ("sd", SD_WIDE, "right")],
        above={0: Y_LV_P - (Y_LV_N + DEVICE_W), 1: Y_LV_P - (Y_LV_N + DEVICE_W)})
    d.box("nsdm", a - 0.125, Y_LV_N - 0.125, a + 2.48 + 0.125, Y_LV_N + DEVICE_W + 0.125)
    b = a - 0.25
    pg, pc = d.strip(b, Y_LV_P, [
        ("sd", SD_END, "centre"), ("gate", 1.0), ("sd", SD_END, "centre"), ("gate", 1.0),
        ("sd", SD_WIDE, "right")],
        above={0: Y_SEL + 0.165 - (Y_LV_P + DEVICE_W)})
    d.box("psdm", b - 0.125, Y_LV_P - 0.125, b + 2.98 + 0.125, Y_LV_P + DEVICE_W + 0.125)
    d.box("hvtp", b - 0.18, Y_LV_P - 0.18, b + 2.98 + 0.18, Y_LV_P + DEVICE_W + 0.18)
    x_n_inb, x_n_vss, x_n_inbb = ncontacts
    x_p_inb, x_p_vdd, x_p_inbb = pc

    # inb: both drains, the second inverter's gate and the track down
    d.poly_contact(ngates[1], Y_LV_MID)
    d.box("li", x_p_inb - 0.085, Y_LV_MID - 0.085, ngates[1], Y_LV_MID + 0.085)
    d.box("li", x_n_inb - 0.085, Y_LV_N + 0.2, x_n_inb + 0.085, Y_LV_MID)
    d.box("li", x_p_inb - 0.085, Y_LV_MID, x_p_inb + 0.085, Y_LV_P + 0.2)
    d.li_to_met2(at(X_INB), Y_LV_MID)

    # inbb: both drains and the track down
    d.box("li", x_n_inbb - 0.085, Y_LV_N + 0.2, x_n_inbb + 0.085, y_inbb_join + 0.15)
    d.box("li", x_n_inbb - 0.085, y_inbb_join - 0.15, x_p_inbb + 0.085, y_inbb_join + 0.15)
    d.box("li", x_p_inbb - 0.085, y_inbb_join - 0.15, x_p_inbb + 0.085, Y_LV_P + 0.2)
    d.li_to_met2(at(X_INBB), y_inbb_join)

    # supplies of the inverters
    d.box("li", x_n_vss - 0.085, Y_LV_TAP + 0.15, x_n_vss + 0.085, Y_LV_N + 0.2)
    d.box("li", x_p_vdd - 0.085, Y_LV_P + 0.2, x_p_vdd + 0.085, Y_LV_NTAP + 0.15)

    # select input from above
    d.poly_contact(pg[0], Y_SEL)
    d.li_to_met2(pg[0], Y_SEL)
    d.box("met2", pg[0] - 0.13, Y_SEL, pg[0] + 0.13, Y_TOP)
    d.pin("met2", f"sel_n{k}", pg[0], Y_TOP - 0.2, half=0.13)


# ------------------------------------------------------------------------------
# The bank
# ------------------------------------------------------------------------------
def build():
    d = Drawing("switch_bank")
    for k in range(CHANNELS):
        channel(d, X0 + k * PITCH, k)

    x_last = X0 + (CHANNELS - 1) * PITCH
    open_x0, open_x1 = X0, x_last + 10.275
    right = open_x1 + 1.6 + 1.0
    strap_vss, strap_vdd = 0.65, 1.55

    # com tree, equal length from the root to every leaf
    leaves = [X0 + k * PITCH + 5.25 for k in range(CHANNELS)]
    level = leaves
    for y in TREE_Y:
        parents = []
        for i in range(0, len(level), 2):
            d.box("met2", level[i] - 0.15, y - 0.15, level[i + 1] + 0.15, y + 0.15)
            parents.append((level[i] + level[i + 1]) / 2)
        if y != TREE_Y[-1]:
            following = TREE_Y[TREE_Y.index(y) + 1]
            for x in parents:
                d.box("met2", x - 0.15, y, x + 0.15, following)
        level = parents
    d.pin("met2", "com", level[0], TREE_Y[-1])

    # vss taps and rails, switches and inverters
    d.tap_row(X0 - 1.0, right, Y_BOTTOM_TAP, "p")
    d.tap_row(X0 - 1.6, right, Y_LV_TAP, "p")
    for y in (Y_BOTTOM_TAP + 0.15, Y_LV_TAP + 0.15):
        d.box("met1", strap_vss - 0.2, y - 0.2, right, y + 0.2)
        x = X0 - 0.8
        while x < right - 0.3:
            d.square("mcon", x, y, 0.17)
            x += 1.0
        d.via1(strap_vss, y)

    # isolated p-well: deep n-well, n-well ring with its tap at vdd, vneg taps
    d.box("hvi", open_x0 - 1.6, Y_HV, open_x1 + 1.6, Y_HV_TOP)
    d.box("dnwell", open_x0 - 1.1, Y_HV + 0.5, open_x1 + 1.1, Y_HV_TOP - 0.55)
    d.box("nwell", open_x0 - 1.6, Y_HV, open_x0, Y_HV_TOP)
    d.box("nwell", open_x1, Y_HV, open_x1 + 1.6, Y_HV_TOP)
    d.box("nwell", open_x0, Y_HV, open_x1, Y_OPEN)
    d.box("nwell", open_x0, Y_OPEN_TOP, open_x1, Y_HV_TOP)
    d.tap_row(open_x0 - 0.9, open_x1 + 0.9, Y_RING_TAP, "n")
    d.tap_row(open_x0 - 0.9, open_x1 + 0.9, Y_TOP_TAP, "n")
    d.tap_column(open_x0 - 0.9, Y_RING_TAP, Y_TOP_TAP + 0.3, "n")
    d.tap_column(open_x1 + 0.6, Y_RING_TAP, Y_TOP_TAP + 0.3, "n")
    d.tap_row(open_x0 + 0.3, open_x1 - 0.3, Y_WELL_TAP, "p")

    # vdd rails, ring and inverter n-well, joined by the strap
    d.box("nwell", X0 - 1.6, Y_LV_P - 0.2, right, Y_LV_NTAP + 0.55)
    d.tap_row(X0 - 1.0, right - 0.4, Y_LV_NTAP, "n")
    for y in (Y_TOP_TAP + 0.15, Y_LV_NTAP + 0.15):
        d.box("met1", strap_vdd - 0.2, y - 0.2, right, y + 0.2)
        x = X0 - 0.8
        while x < open_x1 + 0.6:
            d.square("mcon", x, y, 0.17)
            x += 1.0
        d.via1(strap_vdd, y)
    d.box("met2", strap_vss - 0.2, Y_BOTTOM_TAP - 0.05, strap_vss + 0.2, Y_LV_TAP + 0.35)
    d.box("met2", strap_vdd - 0.2, Y_TOP_TAP - 0.05, strap_vdd + 0.2, Y_LV_NTAP + 0.35)
    d.pin("met2", "vss", strap_vss, 7.0)
    d.pin("met2", "vdd", strap_vdd, 16.0)

    # MIM bottom plate, vneg
    d.box("met3", X0 + 0.1, PLATE[0], x_last + PITCH - 0.2, PLATE[1])
    d.pin("met3", "vneg", X0 + 8.5, 17.5)
    return d.cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/switch_bank.gds"
    library = gdstk.Library("switch_bank", unit=1e-6, precision=1e-9)
    library.add(build())
    # A fixed time stamp keeps the file identical from run to run.
    library.write_gds(out, timestamp=datetime.datetime(2000, 1, 1))


if __name__ == "__main__":
    main()
