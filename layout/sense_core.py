#!/usr/bin/env python3
"""Layout of the sense core: one sense_slice and one vref_replica, each its own GDS."""

import sys
from pathlib import Path

import gdstk

# CHANNEL CHARGE DUMMIES
# Widths of xdv and xdr in the sense slice, which set the offset mean. Each is
# drawn as one finger beside the input pair, so a new width needs only its line
# here and make layout.
VREF_DUMMY_W = 5.7      # xdv: gate VREF, source and drain SAE
RBL_DUMMY_W = 4.2       # xdr: gate RBL, source and drain sae_late

# LAYERS
# (layer, datatype) from the calma lines of the cifoutput section of sky130A.tech
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# RULES, um
GRID = 0.005
CONTACT = 0.17          # licon and mcon
PITCH = 0.34            # contacts 0.17 wide at 0.17 spacing
SD = 0.29               # source or drain: 0.055 to the gate, a licon, 0.06 to the diff edge
ENDCAP = 0.13           # poly beyond diff
IMPLANT = 0.125         # nsdm and psdm around diff
LVT = 0.18              # lvtn around the gate
WIRE = 0.17             # li and the narrow met1 and met2 used here


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Transistor:
    """Terminal places of a drawn transistor: regions (x, net) and gates (x0, x1, net)."""

    def __init__(self, regions, gates, y0, y1):
        self.regions, self.gates, self.y0, self.y1 = regions, gates, y0, y1

    def region(self, net, which=0):
        return [x for x, name in self.regions if name == net][which]


class Cell:
    """A gdstk cell with rectangle, contact, device and label helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width=WIRE):
        """A Manhattan path of rectangles through the given points."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, layer, text, x, y, pin=True):
        """Port label on metal, with a pin shape under it."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        if pin:
            self.square(PIN[layer], x, y, 0.14)

    # CONTACTS AND VIAS

    def mcon(self, x, y):
        """li to met1."""
        self.square(MCON, x, y, CONTACT)
        self.square(LI, x, y, CONTACT)
        self.rect(MET1, x - 0.115, y - 0.185, x + 0.115, y + 0.185)

    def via1(self, x, y):
        """met1 to met2, 0.15 via."""
        self.square(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        """met2 to met3, 0.2 via."""
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.square(MET3, x, y, 0.5)

    def via3(self, x, y):
        """met3 to met4, 0.2 via."""
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.5)
        self.square(MET4, x, y, 0.5)

    def stack(self, x, y, top):
        """li up to the named metal at one place."""
        self.mcon(x, y)
        if top in (MET2, MET3, MET4):
            self.via1(x, y)
        if top in (MET3, MET4):
            self.via2(x, y)
        if top == MET4:
            self.via3(x, y)

    def poly_contact(self, x, y):
        """Poly pad with a licon, npc and an li pad, centred at (x, y)."""
        self.rect(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.square(LICON, x, y, CONTACT)
        self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def licons(self, x, y0, y1):
        """licons down a diff region from y0 to y1, with li over them; returns the li span."""
        count = max(1, int((y1 - y0 - 0.12 - CONTACT + 1e-9) // PITCH) + 1)
        span = (count - 1) * PITCH + CONTACT
        first = (y0 + y1) / 2 - span / 2 + CONTACT / 2
        for index in range(count):
            self.square(LICON, x, first + index * PITCH, CONTACT)
        low, high = first - 0.085 - 0.08, first + span - 0.085 + 0.08
        self.rect(LI, x - 0.085, low, x + 0.085, high)
        return low, high

    # DEVICES

    def mos(self, x, y, w, l, nets, gates, kind="n", lvt=False, sizes=None, top=ENDCAP, bottom=ENDCAP,
            bare=()):
        """Gate fingers across one diff strip whose lower left is (x, y).

        nets names the source and drain regions from left to right and gates the fingers
        between them. sizes can widen a region, for example a drain shared by two fingers.
        Gates reach top and bottom beyond the diff. Regions listed in bare get no contacts,
        for a region that another device's contacts already cover.
        """
        sizes = sizes or [SD] * len(nets)
        regions, fingers = [], []
        edge = x
        for index, net in enumerate(nets):
            regions.append((edge + sizes[index] / 2, net))
            edge += sizes[index]
            if index < len(gates):
                fingers.append((edge, edge + l, gates[index]))
                self.rect(POLY, edge, y - bottom, edge + l, y + w + top)
                edge += l
        self.rect(DIFF, x, y, edge, y + w)
        for index, (xc, _) in enumerate(regions):
            if index not in bare:
                self.licons(xc, y, y + w)
        self.rect(NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, edge + IMPLANT, y + w + IMPLANT)
        if lvt:
            self.rect(LVTN, fingers[0][0] - LVT, y - LVT, fingers[-1][1] + LVT, y + w + LVT)
        return Transistor(regions, fingers, y, y + w)

    def tap(self, x0, y0, x1, y1, kind="p"):
        """A substrate (p) or well (n) tie along x, with licons and li."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        yc = (y0 + y1) / 2
        count = max(1, int((x1 - x0 - 0.24 - CONTACT + 1e-9) // PITCH) + 1)
        span = (count - 1) * PITCH + CONTACT
        first = (x0 + x1) / 2 - span / 2 + CONTACT / 2
        for index in range(count):
            self.square(LICON, first + index * PITCH, yc, CONTACT)
        self.rect(LI, first - 0.085 - 0.08, yc - 0.085, first + span - 0.085 + 0.08, yc + 0.085)

    def rail(self, y, x0, x1, kind, net):
        """A met1 supply rail on a tie strip, with mcons every 0.48 um, labelled as a port."""
        self.tap(x0 + 0.1, y - 0.15, x1 - 0.1, y + 0.15, kind)
        self.rect(MET1, x0, y - 0.24, x1, y + 0.24)
        count = int((x1 - x0 - 0.6) // 0.48) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.24
        for index in range(count):
            self.square(MCON, start + index * 0.48, y, CONTACT)
        self.rect(LI, start - 0.085, y - 0.085, start + (count - 1) * 0.48 + 0.085, y + 0.085)
        self.label(MET1, net, (x0 + x1) / 2, y)


# SIZES
# As in cells/sense_slice.spice; LVS holds the two together.
TAIL_W, TAIL_L = 6.0, 0.3          # two fingers
INPUT_W, INPUT_L = 8.4, 0.3        # each device two fingers, in the order A B B A
LATCH_N_W, LATCH_N_L = 4.0, 0.3    # two fingers each
LATCH_P_W, LATCH_P_L = 2.0, 0.35   # one finger each, low Vt
RESET_W, RESET_L = 0.84, 0.15
CHARGE_DUMMY_L = 0.3               # xdv and xdr
DELAY_P1_W, DELAY_P2_W, DELAY_P_L = 1.0, 3.0, 0.35   # low Vt; the second in two fingers
DELAY_N_W, DELAY_N_L = 1.0, 0.15
SR_P_W, SR_KEEP_W, SR_P_L = 2.52, 2.52, 0.35   # NAND pMOS: input, feedback; low Vt
SR_N_W, SR_N_L = 3.36, 0.15                    # NAND nMOS stack
DRIVER_P_W, DRIVER_P_L = 5.0, 0.35             # two fingers, low Vt
DRIVER_N_W, DRIVER_N_L = 1.68, 0.15


def sense_slice():
    cell = Cell("sense_slice")
    width = 8.0
    xc = width / 2

    # RAILS
    cell.rail(0.0, 0.0, width, "p", "VSS")

    # TAIL
    # Sources at both ends to VSS, drain (tail) in the middle, SAE from a bar below
    # whose contact sits left of the diff, away from the source columns.
    finger = TAIL_W / 2
    length = 3 * SD + 2 * TAIL_L
    y = 0.9
    tail = cell.mos(xc - length / 2, y, finger, TAIL_L, ["VSS", "tail", "VSS"], ["SAE", "SAE"], bottom=0.4)
    for x, net in tail.regions:
        if net == "VSS":
            cell.rect(LI, x - 0.085, 0.0, x + 0.085, y + 0.3)
    cell.rect(POLY, tail.gates[0][0], y - 0.4, tail.gates[1][1], y - 0.13)
    sae_tail = (tail.gates[0][0] - 0.6, y - 0.265)
    cell.rect(POLY, sae_tail[0], y - 0.4, tail.gates[0][0], y - 0.13)
    cell.poly_contact(*sae_tail)
    tail_top = y + finger

    # INPUT PAIR
    # A B B A along one diff: A is RBL with drains p at both ends, B is VREF with
    # its drain n in the middle, twice as long so that p and n carry equal junction
    # area (p has the longer perimeter). The tail sources lie between A and B.
    # Dummy poly strips stand beyond both ends. A is joined by a bar below the
    # diff, B by one above. Each bar runs on to the gate of its dummy.
    finger = INPUT_W / 2
    sizes = [SD, SD, 2 * SD, SD, SD]
    length = sum(sizes) + 4 * INPUT_L
    y = tail_top + 1.7
    bar = 0.34 + 0.27
    pair = cell.mos(xc - length / 2, y, finger, INPUT_L, ["p", "tail", "n", "tail", "p"],
                    ["RBL", "VREF", "VREF", "RBL"], sizes=sizes)
    a0, a3 = pair.gates[0], pair.gates[3]
    b1, b2 = pair.gates[1], pair.gates[2]
    pair_top = y + finger
    for x0, x1, _ in (a0, a3):
        cell.rect(POLY, x0, y - bar, x1, y)
    for x0, x1, _ in (b1, b2):
        cell.rect(POLY, x0, pair_top, x1, pair_top + bar)
    strips = (pair.regions[0][0] - 0.6, pair.regions[-1][0] + 0.6)
    for x in strips:
        cell.rect(POLY, x - INPUT_L / 2, y - ENDCAP, x + INPUT_L / 2, pair_top + ENDCAP)

    # CHANNEL CHARGE DUMMIES
    # Mirrored about the centre just outside the dummy strips: xdr on the left,
    # bottom-aligned with the pair so that its gate drops straight onto the RBL
    # bar, and xdv on the right, top-aligned so that its gate rises onto the VREF
    # bar. Source and drain are joined under each diff and fed from below, SAE on
    # the right and sae_late on the left.
    span = 2 * SD + CHARGE_DUMMY_L
    x_left = strips[0] - INPUT_L / 2 - 0.125 - span
    rbl_dummy = cell.mos(x_left, y, RBL_DUMMY_W, CHARGE_DUMMY_L, ["sae_late", "sae_late"], ["RBL"], bottom=bar)
    vref_dummy = cell.mos(2 * xc - x_left - span, pair_top - VREF_DUMMY_W, VREF_DUMMY_W, CHARGE_DUMMY_L, ["SAE", "SAE"],
                          ["VREF"], top=bar)
    cell.rect(POLY, rbl_dummy.gates[0][0], y - bar, a3[1], y - 0.34)
    rbl_gate = (a0[0] - 0.6, y - 0.475)
    cell.poly_contact(*rbl_gate)
    cell.rect(POLY, b1[0], pair_top + 0.34, vref_dummy.gates[0][1], pair_top + bar)
    vref_gate = (b2[1] + 1.15, pair_top + 0.475)
    cell.poly_contact(*vref_gate)
    joins = {}
    for dummy in (rbl_dummy, vref_dummy):
        (x0, net), (x1, _) = dummy.regions
        y_join = dummy.y0 - 0.25
        cell.wire(LI, [(x0, dummy.y0 + 0.1), (x0, y_join), (x1, y_join), (x1, dummy.y0 + 0.1)])
        joins[net] = (x0 if net == "sae_late" else x1, y_join)
        cell.mcon(*joins[net])

    # tail: drain column of the tail up to a met1 bar, sources of the pair down to it
    y_tail = tail_top + 0.45
    cell.rect(LI, xc - 0.085, tail_top - 0.2, xc + 0.085, y_tail + 0.085)
    cell.mcon(xc, y_tail)
    for x in (pair.region("tail", 0), pair.region("tail", 1)):
        cell.rect(LI, x - 0.085, y_tail - 0.085, x + 0.085, y + 0.3)
        cell.mcon(x, y_tail)
    cell.wire(MET1, [(pair.region("tail", 0), y_tail), (pair.region("tail", 1), y_tail)], 0.23)

    # SAE DELAY
    # Two inverters, SAE to sae_mid to sae_late, left of the tail under xdr. The
    # pMOS stand in their own nwell, tied by a tap above them that VDD reaches on
    # met2 from the rail. Each nMOS gate runs straight up into its pMOS gate, and
    # sae_late rises on met1 from the pMOS to the join under xdr.
    y_dn = 1.05
    y_dp = y_dn + DELAY_N_W + 0.7
    y_gap = (y_dn + DELAY_N_W + y_dp) / 2
    finger = DELAY_P2_W / 2
    x_dp = joins["sae_late"][0] - SD / 2 - SD - DELAY_P_L
    bottom = y_dp - y_gap + 0.135

    # pMOS: VDD | sae_late | VDD | sae_mid, the first inverter's device on the right
    # The shared VDD region is widened under the shorter first device only, which
    # keeps the taller diff of the second clear of the SAE gate and leaves room
    # for the sae_mid contact a poly space from it.
    second = cell.mos(x_dp, y_dp, finger, DELAY_P_L, ["VDD", "sae_late", "VDD"], ["sae_mid", "sae_mid"], kind="p",
                      lvt=True, sizes=[SD, SD, SD], bottom=bottom)
    first = cell.mos(x_dp + 2 * SD + 2 * DELAY_P_L, y_dp, DELAY_P1_W, DELAY_P_L, ["VDD", "sae_mid"], ["SAE"],
                     kind="p", lvt=True, sizes=[0.45, SD], bottom=bottom, bare=(0,))
    g2, g1 = second.gates[1], first.gates[0]
    # one lvtn over both, whose own shapes would stand closer than lvtn spacing
    cell.rect(LVTN, second.gates[0][0] - LVT, y_dp - LVT, g1[1] + LVT, y_dp + finger + LVT)

    # nMOS under the pMOS gates they share
    centres = [(g[0] + g[1]) / 2 for g in (g2, g1)]
    middle = centres[1] - centres[0] - DELAY_N_L
    delay_n = cell.mos(centres[0] - DELAY_N_L / 2 - SD, y_dn, DELAY_N_W, DELAY_N_L,
                       ["sae_late", "VSS", "sae_mid"], ["sae_mid", "SAE"], sizes=[SD, middle, SD])
    for x0, x1, _ in delay_n.gates:
        cell.rect(POLY, x0, y_dn + DELAY_N_W, x1, y_gap)
    x = delay_n.region("VSS")
    cell.rect(LI, x - 0.085, 0.0, x + 0.085, y_dn + 0.3)

    # sae_mid and sae_late columns across the gap, sae_mid on to the second gate
    for net, upper in (("sae_late", second), ("sae_mid", first)):
        x_n, x_p = delay_n.region(net), upper.region(net)
        cell.rect(LI, min(x_n, x_p) - 0.085, y_dn + 0.5, max(x_n, x_p) + 0.085, y_dp + 0.5)
    x_mid = g1[0] - 0.21 - 0.165
    cell.rect(POLY, second.gates[0][0], y_gap - 0.135, x_mid, y_gap + 0.135)
    cell.poly_contact(x_mid, y_gap)
    cell.wire(LI, [(x_mid, y_gap), (first.region("sae_mid"), y_gap)])

    # SAE onto the first gate from the met1 line below
    sae_delay = (centres[1], sae_tail[1])
    cell.rect(POLY, delay_n.gates[1][0], sae_delay[1], delay_n.gates[1][1], y_dn)
    cell.poly_contact(*sae_delay)
    cell.mcon(*sae_delay)

    # VDD tap of the delay's nwell
    y_tap = y_dp + finger + 0.42
    x_vdd = second.region("VDD", 1)
    cell.tap(x_dp, y_tap - 0.15, x_vdd + 0.2, y_tap + 0.15, "n")
    for x, net in second.regions:
        if net == "VDD":
            cell.rect(LI, x - 0.085, y_dp + finger - 0.3, x + 0.085, y_tap + 0.085)
    cell.mcon(x_vdd, y_tap)
    cell.via1(x_vdd, y_tap)
    tap_vdd = (x_vdd, y_tap)
    cell.rect(NWELL, x_dp - 0.18, y_dp - 0.35, first.region("sae_mid") + SD / 2 + 0.18, y_tap + 0.33)

    # sae_late up to the join under xdr
    x_late, y_late = joins["sae_late"]
    cell.mcon(x_late, y_dp + finger / 2)
    cell.wire(MET1, [(x_late, y_dp + finger / 2), (x_late, y_late)], 0.23)

    # LATCH NMOS
    # Mirrored about the centre: xlnp (sources p, drain outn, gates outp) on the
    # left, xlnn (sources n, drain outp, gates outn) on the right.
    finger = LATCH_N_W / 2
    length = 3 * SD + 2 * LATCH_N_L
    y = pair_top + 2.2
    left = cell.mos(xc - 0.35 - length, y, finger, LATCH_N_L, ["p", "outn", "p"], ["outp", "outp"])
    right = cell.mos(xc + 0.35, y, finger, LATCH_N_L, ["n", "outp", "n"], ["outn", "outn"])

    # p and n up from the pair: p on a met1 bar, n on li past it to its own bar
    y_p, y_n = pair_top + 0.9, pair_top + 1.4
    for x in (pair.region("p", 0), pair.region("p", 1)):
        cell.rect(LI, x - 0.085, pair_top - 0.3, x + 0.085, y_p + 0.085)
        cell.mcon(x, y_p)
    for x, net in left.regions:
        if net == "p":
            cell.rect(LI, x - 0.085, y_p - 0.085, x + 0.085, y + 0.3)
    cell.wire(LI, [(left.region("p", 0), y_p), (pair.region("p", 0), y_p)])
    cell.mcon(left.region("p", 1), y_p)
    cell.wire(MET1, [(pair.region("p", 0), y_p), (pair.region("p", 1), y_p)], 0.23)
    x = pair.region("n")
    cell.rect(LI, x - 0.085, pair_top - 0.3, x + 0.085, y_n + 0.085)
    cell.mcon(x, y_n)
    for x, net in right.regions:
        if net == "n":
            cell.rect(LI, x - 0.085, y_n - 0.085, x + 0.085, y + 0.3)
            cell.mcon(x, y_n)
    cell.wire(MET1, [(pair.region("n"), y_n), (right.region("n", 1), y_n)], 0.23)
    latch_top = y + finger

    # LATCH PMOS, RESETS AND CROSS-COUPLING
    # Each side is an inverter column: the pMOS drain sits over the nMOS drain, so
    # one li column carries outn (left) or outp (right). The gate bar over each nMOS
    # pair reaches its pMOS gate and a contact near the centre, from which a met1
    # line crosses to the other side's drain.
    y_bar = latch_top + 0.13
    y_gate = y_bar + 0.3
    y_pm = latch_top + 1.6
    y_cross = {-1: latch_top + 0.75, 1: latch_top + 1.2}
    sae_bars = []
    for sign, (nmos, own, other) in ((-1, (left, "outn", "outp")), (1, (right, "outp", "outn"))):
        def at(offset):
            return xc + sign * offset
        x_drain = nmos.region(own)
        fingers = nmos.gates
        cell.rect(POLY, min(fingers[0][0], fingers[1][0]), y_bar, max(fingers[0][1], fingers[1][1]), y_bar + 0.3)
        inner = fingers[1][1] if sign < 0 else fingers[0][0]
        cell.rect(POLY, min(inner, at(0.45)), y_bar, max(inner, at(0.45)), y_bar + 0.3)
        cell.rect(POLY, at(0.45) - 0.165, y_bar, at(0.45) + 0.165, y_gate + 0.135)
        cell.poly_contact(at(0.45), y_gate)

        # pMOS over the nMOS drain
        offset = abs(x_drain - xc)
        nets = [own, "VDD"] if sign < 0 else ["VDD", own]
        x0 = x_drain - SD / 2 if sign < 0 else x_drain + SD / 2 - (2 * SD + LATCH_P_L)
        pmos = cell.mos(x0, y_pm, LATCH_P_W, LATCH_P_L, nets, [other], kind="p", lvt=True)
        gate = pmos.gates[0]
        cell.rect(POLY, gate[0], y_bar, gate[1], y_pm)
        cell.rect(LI, x_drain - 0.085, latch_top - 0.3, x_drain + 0.085, y_pm + 0.3)

        # resets: p or n to VDD and the drain to VDD, SAE on a bar above
        source = "p" if sign < 0 else "n"
        nets = [source, "VDD", own] if sign < 0 else [own, "VDD", source]
        length = 3 * SD + 2 * RESET_L
        x0 = at(3.1) if sign < 0 else at(3.1) - length
        reset = cell.mos(x0, y_pm, RESET_W, RESET_L, nets, ["SAE", "SAE"], kind="p", top=0.4)
        y_reset_top = y_pm + RESET_W
        cell.rect(POLY, reset.gates[0][0], y_reset_top + 0.13, reset.gates[1][1], y_reset_top + 0.4)
        x_sae = reset.gates[0][0] - 0.35 if sign < 0 else reset.gates[1][1] + 0.35
        y_sae = y_reset_top + 0.33
        cell.rect(POLY, min(x_sae, reset.gates[0][0]), y_reset_top + 0.13, max(x_sae, reset.gates[1][1]), y_reset_top + 0.4)
        cell.rect(POLY, x_sae - 0.165, y_reset_top + 0.13, x_sae + 0.165, y_sae + 0.135)
        cell.poly_contact(x_sae, y_sae)
        sae_bars.append((x_sae, y_sae))

        # reset drain to the inverter's drain column, below the diffs
        y_link = y_pm - 0.45
        x_reset = reset.region(own)
        cell.rect(LI, x_reset - 0.085, y_link - 0.085, x_reset + 0.085, y_pm + 0.3)
        cell.wire(LI, [(x_reset, y_link), (x_drain, y_link)])

        # p or n from the latch source to the reset source on met1
        x_source = nmos.region(source, 0 if sign < 0 else 1)
        x_reset_source = reset.region(source)
        y_source = latch_top + 0.25
        cell.rect(LI, x_source - 0.085, latch_top - 0.3, x_source + 0.085, y_source + 0.085)
        cell.mcon(x_source, y_source)
        cell.rect(LI, x_reset_source - 0.085, y_source - 0.085, x_reset_source + 0.085, y_pm + 0.3)
        cell.mcon(x_reset_source, y_source)
        cell.wire(MET1, [(x_source, y_source), (x_reset_source, y_source)], 0.23)

        # cross-coupling: own drain to the other side's gate contact
        y = y_cross[sign]
        cell.mcon(x_drain, y)
        cell.mcon(xc - sign * 0.45, y)
        cell.rect(LI, xc - sign * 0.45 - 0.085, y_gate, xc - sign * 0.45 + 0.085, y + 0.085)
        cell.wire(MET1, [(x_drain, y), (xc - sign * 0.45, y)], 0.23)

        # VDD columns up to the rail
        for x, net in pmos.regions + reset.regions:
            if net == "VDD":
                cell.rect(LI, x - 0.085, y_pm + 0.3, x + 0.085, y_pm + LATCH_P_W + 1.0)

    y_vdd = y_pm + LATCH_P_W + 1.0
    cell.rail(y_vdd, 0.0, width, "n", "VDD")
    cell.rect(PSDM, xc - 0.6, y_pm - IMPLANT, xc + 0.6, y_pm + LATCH_P_W + IMPLANT)
    drains = {"outn": left.region("outn"), "outp": right.region("outp")}
    latch_pmos_top = y_pm + LATCH_P_W

    # SR LATCH AND DOUT DRIVER
    # Two NAND gates mirrored about the centre: q = NAND(qb, outn) on the left and
    # qb = NAND(q, outp) on the right. outn and outp drive the lower nMOS of each
    # stack, whose source is VSS, so that their load does not depend on the state
    # held. The DOUT driver sits between them.
    y_up = y_vdd + 0.75
    y_un = y_up + SR_P_W + 1.7
    gap = (y_up + SR_P_W + y_un) / 2
    nmos_top = y_un + SR_N_W
    y_top = nmos_top + 0.75
    cell.rect(NWELL, -0.2, y_pm - 0.45, width + 0.2, y_up + SR_P_W + 0.4)
    cell.rail(y_top, 0.0, width, "p", "VSS")
    outputs, near_contacts, far_contacts = {}, {}, {}
    for sign in (-1, 1):
        def at(offset):
            return xc + sign * offset
        near, far = ("qb", "outn") if sign < 0 else ("q", "outp")
        own = "q" if sign < 0 else "qb"
        middle = "sq" if sign < 0 else "sqb"

        # pMOS: VDD | far | own | near | VDD from the outside in
        x0 = at(3.5) if sign < 0 else at(3.5) - (2 * SD + SR_P_L)
        if sign < 0:
            outer = cell.mos(x0, y_up, SR_P_W, SR_P_L, ["VDD", own], [far], kind="p", lvt=True)
            inner = cell.mos(x0 + SD + SR_P_L, y_up, SR_KEEP_W, SR_P_L, [own, "VDD"], [near], kind="p", lvt=True,
                             bare=(0,))
        else:
            outer = cell.mos(x0, y_up, SR_P_W, SR_P_L, [own, "VDD"], [far], kind="p", lvt=True)
            inner = cell.mos(x0 - SD - SR_P_L, y_up, SR_KEEP_W, SR_P_L, ["VDD", own], [near], kind="p", lvt=True,
                             bare=(1,))

        # nMOS: VSS | far | middle | near | own from the outside in
        length = 3 * SD + 2 * SR_N_L
        nets = ["VSS", middle, own] if sign < 0 else [own, middle, "VSS"]
        gates = [far, near] if sign < 0 else [near, far]
        x0 = at(3.5) if sign < 0 else at(3.5) - length
        stack = cell.mos(x0, y_un, SR_N_W, SR_N_L, nets, gates)

        # far input: straight poly from the pMOS gate to the lower nMOS gate
        p_far = outer.gates[0]
        n_far = stack.gates[0] if sign < 0 else stack.gates[1]
        edge = min(p_far[0], n_far[0]) if sign < 0 else max(p_far[1], n_far[1]) - SR_N_L
        cell.rect(POLY, edge, y_up + SR_P_W, edge + SR_N_L, y_un)
        cell.rect(POLY, p_far[0], y_up + SR_P_W, p_far[1], y_up + SR_P_W + 0.3)
        x_far = edge + SR_N_L / 2
        cell.rect(POLY, min(x_far, n_far[0]), gap - 0.135, max(x_far, n_far[1]), gap + 0.135)
        cell.poly_contact(x_far, gap)

        # near input: jog from the pMOS gate to the upper nMOS gate
        p_near = inner.gates[0]
        n_near = stack.gates[1] if sign < 0 else stack.gates[0]
        y_jog = gap + 0.6
        cell.rect(POLY, p_near[0], y_up + SR_P_W, p_near[1], y_jog + 0.15)
        cell.rect(POLY, n_near[0], y_jog - 0.15, n_near[1], y_un)
        cell.rect(POLY, min(p_near[0], n_near[0]), y_jog - 0.15, max(p_near[1], n_near[1]), y_jog + 0.15)

        # own output: pMOS drain column and nMOS drain column, joined low in the gap
        x_p = inner.region(own)
        x_n = stack.region(own)
        y_own = gap - 0.45
        cell.rect(LI, x_p - 0.085, y_up + SR_P_W - 0.3, x_p + 0.085, y_own + 0.085)
        cell.rect(LI, x_n - 0.085, y_own - 0.085, x_n + 0.085, y_un + 0.3)
        cell.wire(LI, [(x_p, y_own), (x_n, y_own)])

        # supplies
        for device in (outer, inner):
            for x, net in device.regions:
                if net == "VDD":
                    cell.rect(LI, x - 0.085, y_vdd, x + 0.085, y_up + 0.3)
        x = stack.region("VSS")
        cell.rect(LI, x - 0.085, nmos_top - 0.3, x + 0.085, y_top)
        outputs[own] = (x_p, x_n)
        x_near = at(1.5)
        cell.rect(POLY, min(x_near, p_near[0]), y_jog - 0.15, max(x_near, p_near[1]), y_jog + 0.15)
        cell.rect(POLY, x_near - 0.165, y_jog - 0.135, x_near + 0.165, y_jog + 0.15)
        cell.poly_contact(x_near, y_jog)
        near_contacts[near] = (x_near, y_jog)
        far_contacts[far] = (x_far, gap)

    # DRIVER
    # pMOS of two fingers below, nMOS above, DOUT down the middle
    length = 3 * SD + 2 * DRIVER_P_L
    driver_p = cell.mos(xc - length / 2, y_up, DRIVER_P_W / 2, DRIVER_P_L, ["VDD", "DOUT", "VDD"], ["qb", "qb"],
                        kind="p", lvt=True)
    driver_n = cell.mos(xc - SD / 2 - SD - DRIVER_N_L, y_un, DRIVER_N_W, DRIVER_N_L, ["VSS", "DOUT"], ["qb"])
    p_top = y_up + DRIVER_P_W / 2
    g0, g1 = driver_p.gates
    cell.rect(POLY, g0[0], p_top + 0.13, g1[1], p_top + 0.43)
    n_gate = driver_n.gates[0]
    cell.rect(POLY, n_gate[0], p_top + 0.13, n_gate[1], y_un)
    x_drive = g1[1] + 0.55
    y_drive = p_top + 0.38
    cell.rect(POLY, g1[1], p_top + 0.13, x_drive + 0.165, p_top + 0.43)
    cell.rect(POLY, x_drive - 0.165, p_top + 0.13, x_drive + 0.165, y_drive + 0.135)
    cell.poly_contact(x_drive, y_drive)
    for x, net in driver_p.regions:
        if net == "VDD":
            cell.rect(LI, x - 0.085, y_vdd, x + 0.085, y_up + 0.3)
    x = driver_n.region("VSS")
    cell.rect(LI, x - 0.085, y_un + DRIVER_N_W - 0.3, x + 0.085, y_top)
    cell.rect(LI, xc - 0.085, p_top - 0.3, xc + 0.085, y_un + 0.3)
    y_dout = y_un + DRIVER_N_W + 0.45
    cell.rect(LI, xc - 0.085, y_un + DRIVER_N_W - 0.3, xc + 0.085, y_dout + 0.085)
    cell.mcon(xc, y_dout)
    cell.label(MET1, "DOUT", xc, y_dout)

    # q AND qb
    # q on met1 from the left stack to the right NAND's near input; qb from the
    # right stack to the left NAND's near input and the driver's gate contact.
    y_q, y_qb = gap + 0.25, gap - 0.3
    x_q = outputs["q"][1]
    x_to, y_to = near_contacts["q"]
    cell.rect(LI, x_q - 0.085, y_q - 0.085, x_q + 0.085, y_un + 0.3)
    cell.mcon(x_q, y_q)
    cell.mcon(x_to, y_q)
    cell.rect(LI, x_to - 0.085, y_q - 0.085, x_to + 0.085, y_to)
    cell.wire(MET1, [(x_q, y_q), (x_to, y_q)], 0.23)
    x_qb = outputs["qb"][1]
    x_to, y_to = near_contacts["qb"]
    cell.mcon(x_qb, y_qb)
    cell.mcon(x_to, y_qb)
    cell.rect(LI, x_to - 0.085, y_qb - 0.085, x_to + 0.085, y_to)
    cell.mcon(x_drive, y_qb)
    cell.rect(LI, x_drive - 0.085, y_drive, x_drive + 0.085, y_qb + 0.085)
    cell.wire(MET1, [(x_to, y_qb), (x_qb, y_qb)], 0.23)
    cell.label(LI, "q", x_q, y_un + 0.4, pin=False)
    cell.label(LI, "qb", x_qb, y_un + 0.4, pin=False)

    # outn AND outp
    # From the latch drain columns on met2 across the VDD rail to the far inputs.
    for net, sign in (("outn", -1), ("outp", 1)):
        x = drains[net]
        y_via = latch_pmos_top + 0.3
        cell.rect(LI, x - 0.085, latch_pmos_top - 0.3, x + 0.085, y_via + 0.085)
        cell.mcon(x, y_via)
        cell.via1(x, y_via)
        x_far, y_far = far_contacts[net]
        cell.wire(MET2, [(x, y_via), (x, y_far), (x_far, y_far)], 0.2)
        cell.mcon(x_far, y_far)
        cell.via1(x_far, y_far)
        cell.label(LI, net, x, latch_pmos_top - 0.2, pin=False)

    # SAE
    # met1 along the bottom from the left edge through the delay's and the tail's
    # contacts to xdv, met2 up the left edge to the left reset, and met1 across to
    # the right reset.
    x_edge = 0.35
    x_vref_join, y_vref_join = joins["SAE"]
    cell.mcon(*sae_tail)
    cell.wire(MET1, [(x_edge, sae_tail[1]), (x_vref_join, sae_tail[1]), (x_vref_join, y_vref_join)], 0.23)
    cell.via1(x_edge, sae_tail[1])
    (x_left, y_reset), (x_right, _) = sae_bars
    y_sae = y_reset + 0.3
    cell.wire(MET2, [(x_edge, sae_tail[1]), (x_edge, y_sae)], 0.2)
    cell.via1(x_edge, y_sae)
    for x in (x_left, x_right):
        cell.rect(LI, x - 0.085, y_reset, x + 0.085, y_sae + 0.085)
        cell.mcon(x, y_sae)
    cell.wire(MET1, [(x_edge, y_sae), (x_right, y_sae)], 0.23)
    cell.label(MET2, "SAE", x_edge, sae_tail[1] + 1.0)

    # VDD down to the delay's tap
    cell.wire(MET2, [tap_vdd, (tap_vdd[0], y_vdd)], 0.2)
    cell.via1(tap_vdd[0], y_vdd)

    # RBL AND VREF
    # Each gate contact is stacked up to met4, where the port is labelled.
    x_rbl = rbl_gate[0] + 0.63
    cell.wire(LI, [rbl_gate, (x_rbl, rbl_gate[1])])
    cell.stack(x_rbl, rbl_gate[1], MET4)
    cell.label(MET4, "RBL", x_rbl, rbl_gate[1])
    x_vref, y_vref = vref_gate[0], vref_gate[1] + 0.25
    cell.rect(LI, x_vref - 0.085, vref_gate[1], x_vref + 0.085, y_vref + 0.085)
    cell.stack(x_vref, y_vref, MET4)
    cell.label(MET4, "VREF", x_vref, y_vref)
    return cell


# REPLICA SIZES
# As in cells/vref_replica.spice.
PRECHARGE_W, PRECHARGE_L = 2.0, 0.15
READ_DUMMY_W, READ_DUMMY_L = 13.44, 0.3    # four fingers
DIODE_W, DIODE_L = 1.5, 0.15
HOLD_W = 1.5                               # xhold1 and xhold2, at the diode length
BYPASS_L = 0.2
BYPASS_SLOT = 0.25                         # room left for the bypass gate, which keeps the TM inverter's li clear
INVERTER_W, INVERTER_L = 0.42, 0.15


def vref_replica():
    cell = Cell("vref_replica")
    width = 7.4
    cell.rail(0.0, 0.0, width, "p", "VSS")

    # HOLD
    # A met1 line across the cell, so that abutting replicas join it
    y_hold = 0.7
    cell.rect(MET1, 0.0, y_hold - 0.115, width, y_hold + 0.115)

    # NMOS ROWS
    # The dummy read drains (gate VSS, sources VDD) span both rows on the left.
    # The upper row holds the stack in one diff, xd1, xhold1, xd2 and xd3 from VREF
    # to RVGR with every device in one orientation, and the bypass beside it.
    # xhold2 lies under xhold1 on the same gate poly, so that its drain and source
    # columns run on into those of xhold1. The TM inverter's nMOS closes the lower
    # row on the right.
    y_low = 1.4
    y = y_low + HOLD_W + 0.4
    dummy = cell.mos(0.4, y_low, READ_DUMMY_W / 4, READ_DUMMY_L, ["VDD", "VREF", "VDD", "VREF", "VDD"], ["VSS"] * 4,
                     bottom=0.4)
    x_stack = 0.4 + 5 * SD + 4 * READ_DUMMY_L + 0.3
    stack = cell.mos(x_stack, y, DIODE_W, DIODE_L, ["VREF", "d1", "held", "d2", "RVGR"],
                     ["VREF", "HOLD", "VREF", "VREF"])
    stack_end = x_stack + 5 * SD + 4 * DIODE_L
    bypass = cell.mos(stack_end + 0.4, y, DIODE_W, BYPASS_L, ["d2", "RVGR"], ["tm_b"], top=0.4)
    hold = stack.gates[1]
    switch = cell.mos(hold[0] - SD, y_low, HOLD_W, DIODE_L, ["d1", "held"], ["HOLD"], top=y - y_low - HOLD_W,
                      bottom=y_low - y_hold)
    x_inverter = stack_end + 0.4 + 2 * SD + BYPASS_SLOT + 0.1 - SD
    inverter_n = cell.mos(x_inverter, y_low, INVERTER_W, INVERTER_L, ["VSS", "tm_b"], ["TM"])
    top = y + DIODE_W
    cell.rect(NSDM, 0.4 - IMPLANT, y_low - IMPLANT, x_inverter + 2 * SD + INVERTER_L + IMPLANT, top + IMPLANT)

    # dummy gates to VSS through a bar below
    g = dummy.gates
    cell.rect(POLY, 0.035, y_low - 0.485, g[-1][1], y_low - 0.13)
    cell.poly_contact(0.2, y_low - 0.35)
    cell.rect(LI, 0.115, -0.085, 0.285, y_low - 0.35)
    cell.rect(LI, 0.115, -0.085, 0.45, 0.085)

    # HOLD gate down to the line
    x_hold = (hold[0] + hold[1]) / 2
    cell.poly_contact(x_hold, y_hold)
    cell.mcon(x_hold, y_hold)
    cell.label(MET1, "HOLD", x_hold, y_hold)

    # d1 and held from xhold2 up into the stack
    for net in ("d1", "held"):
        x = stack.region(net)
        cell.rect(LI, x - 0.085, switch.y1 - 0.3, x + 0.085, y + 0.3)

    # diode gates to VREF through a bar above, clear of the end of the HOLD gate
    bar_low, bar_high = top + 0.36, top + 0.63
    for index in (0, 2, 3):
        x0, x1, _ = stack.gates[index]
        cell.rect(POLY, x0, top, x1, bar_high)
    cell.rect(POLY, stack.gates[0][0], bar_low, stack.gates[-1][1], bar_high)
    x_gate = stack.region("d1")
    y_gate = bar_high + 0.2
    cell.rect(POLY, x_gate - 0.165, bar_low, x_gate + 0.165, y_gate + 0.135)
    cell.poly_contact(x_gate, y_gate)

    # bypass gate from tm_b above
    g = bypass.gates[0]
    x_bypass = g[0] - 0.1
    cell.rect(POLY, x_bypass - 0.165, top + 0.13, g[1], top + 0.4)
    cell.rect(POLY, x_bypass - 0.165, top + 0.13, x_bypass + 0.165, top + 0.735)
    cell.poly_contact(x_bypass, top + 0.6)

    # d2 below the upper row on li
    y_d2 = y - 0.45
    for x in (stack.region("d2"), bypass.region("d2")):
        cell.rect(LI, x - 0.085, y_d2 - 0.085, x + 0.085, y + 0.3)
    cell.wire(LI, [(stack.region("d2"), y_d2), (bypass.region("d2"), y_d2)])

    # RVGR and VREF above the rows on met1
    y_line = y_gate + 0.5
    for x in (stack.region("RVGR"), bypass.region("RVGR")):
        cell.rect(LI, x - 0.085, top - 0.3, x + 0.085, y_line + 0.085)
        cell.mcon(x, y_line)
    cell.wire(MET1, [(stack.region("RVGR"), y_line), (bypass.region("RVGR"), y_line)], 0.23)
    cell.label(MET1, "RVGR", bypass.region("RVGR"), y_line)
    vref_columns = [(x, dummy.y1 - 0.3) for x, net in dummy.regions if net == "VREF"]
    vref_columns += [(stack.region("VREF"), top - 0.3), (x_gate, y_gate)]
    for x, bottom in vref_columns:
        cell.rect(LI, x - 0.085, bottom, x + 0.085, y_line + 0.085)
        cell.mcon(x, y_line)
    cell.wire(MET1, [(vref_columns[0][0], y_line), (x_gate, y_line)], 0.23)
    cell.label(MET1, "VREF", stack.region("VREF"), y_line)

    # PMOS ROW
    y_p = y_line + 0.8
    precharge = cell.mos(x_stack, y_p, PRECHARGE_W, PRECHARGE_L, ["VREF", "VDD"], ["PCH_B"], kind="p", top=0.4)
    inverter_p = cell.mos(x_inverter, y_p, INVERTER_W, INVERTER_L, ["VDD", "tm_b"], ["TM"], kind="p")
    y_vdd = y_p + PRECHARGE_W + 1.3
    cell.rail(y_vdd, 0.0, width, "n", "VDD")
    cell.rect(NWELL, -0.2, y_p - 0.4, width + 0.2, y_vdd + 0.6)

    # precharge: VREF down to the line, PCH_B contact above
    x = precharge.region("VREF")
    cell.rect(LI, x - 0.085, y_line, x + 0.085, y_p + 0.3)
    g = precharge.gates[0]
    y_pch = y_p + PRECHARGE_W + 0.6
    x_pch = g[0] - 0.135
    cell.rect(POLY, x_pch - 0.165, y_p + PRECHARGE_W + 0.13, g[1], y_pch + 0.135)
    cell.poly_contact(x_pch, y_pch)
    cell.mcon(x_pch, y_pch)
    cell.label(MET1, "PCH_B", x_pch, y_pch)

    # TM inverter: one gate poly from nMOS to pMOS with its contact under the
    # bypass, tm_b up one li column
    gn = inverter_n.gates[0]
    cell.rect(POLY, gn[0], y_low + INVERTER_W, gn[1], y_p)
    x_tm, y_tm = gn[0] - 0.43, y_d2 - 0.25
    cell.rect(POLY, x_tm, y_tm - 0.135, gn[1], y_tm + 0.135)
    cell.poly_contact(x_tm, y_tm)
    cell.mcon(x_tm, y_tm)
    cell.label(MET1, "TM", x_tm, y_tm)
    x = inverter_n.region("tm_b")
    cell.rect(LI, x - 0.085, y_low + 0.1, x + 0.085, y_p + 0.3)
    y_tmb = top + 0.6
    cell.mcon(x, y_tmb)
    cell.mcon(x_bypass, y_tmb)
    cell.wire(MET1, [(x_bypass, y_tmb), (x, y_tmb)], 0.23)
    x = inverter_n.region("VSS")
    cell.rect(LI, x - 0.085, 0.0, x + 0.085, y_low + 0.3)

    # VDD: dummy sources, precharge and inverter sources up to the rail
    for x, net in dummy.regions:
        if net == "VDD":
            cell.rect(LI, x - 0.085, dummy.y1 - 0.3, x + 0.085, y_vdd)
    for device in (precharge, inverter_p):
        x = device.region("VDD")
        cell.rect(LI, x - 0.085, y_p + 0.3, x + 0.085, y_vdd)
    return cell


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for cell in [sense_slice(), vref_replica()]:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell.cell)
        library.write_gds(out / f"{cell.cell.name}.gds")


if __name__ == "__main__":
    main(sys.argv)
