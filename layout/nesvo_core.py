"""NESVO core layout: bit drivers, tail mirror and their MIMs, then the pairs in deep n-well under the tank, drawn from shapes."""
import argparse
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

# pairs: finger width, length; centroid patterns of two-finger units, A for M1 or M3, B for M2 or M4
M34_W, M34_L, M34_PATTERN = 12.5, 0.15, "ABBABAAB"
M12_W, M12_L, M12_PATTERNS = 10.0, 0.15, ("ABBAABBAAB", "BAABBAABBA")
C1_SIDE = 10.0
CC_SIDE = 38.0
RG_W, RG_L = 0.35, 12.0

# tail: finger widths and counts
MIRROR_W, MIRROR_L, CASCODE_L = 4.0, 0.5, 0.15
CORE_NF = 186                          # xmcore and xmcore_c, in three rows
REF_NF = 2                             # xmref and xmcref, in the middle row
RFILTER_W, RFILTER_L = 1.41, 8.0
BIAS_W, BIAS_L = 4.0, 0.5
CAS_W = 4.0                            # xmbias_c and xmpull, one row
RBIAS_W, RBIAS_L = 0.35, 9.0
CVCB_SIDE, CPBIAS_SIDE, CVBN_SIDE = 60.0, 11.0, 60.0
CGATE_SIDE, CDRAIN_SIDE = 18.0, 7.0
MIM_COLUMN_X, MIM_TRIES = 4.5, 400     # capm's inner edge, clear of the TAIL line on the axis
DRIVER_MIM_X = 30.0                     # beside the pairs and C1, outside the met5 buses
EN_W, EN1P_NF, EN1N_NF, EN2P_NF, EN2N_NF = 4.0, 2, 1, 2, 1
EN_N_L = 0.5                           # xmen1n and xmen2n
SWN_W, SWN_NF, SWP_W, SWP_NF = 5.0, 16, 5.0, 72

# tank
VAR_W, VAR_L, VAR_NF, VAR_ROWS = 5.0, 0.15, 136, 4
CVAR_SIDE = 44.0
RVAR_W, RVAR_L = 0.35, 20.0
BANK_BITS = (0, 1, 1, 2, 2, 2, 2)       # B0 one unit, B1 two, B2 four
BANK_UNITS = ("xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d")   # their schematic instances
CBANK_SIDE = 9.0
SW_W, SW_NF = 5.0, 12
INVN_W, INVP_W, INV2N_W, INV2P_W, BIASN_W, BIASP_W = 0.5, 1.0, 2.0, 4.0, 1.0, 1.0
CON_SIDE, CBIAS_SIDE = 20.0, 10.0
RBANK_W, RBANK_L = 0.35, 20.0
RBANK_X, RBANK_Y = 25.0, 3.6            # node resistors' inner end and height in the unit
BANK_SPACE = 0.8

# TAIL from the mirror to the pairs, a met4 resistor on the axis
TAIL_W = 6.0

# Each tank MIM's top plate meets a met4 column at -BUS_X or +BUS_X, over its inner edge, and OUTP
# and OUTN run on met5 buses from BUS5_IN to BUS5_OUT over those columns, tapped through via4.
BUS_X, BUS_W = 15.5, 2.0
BUS5_IN, BUS5_OUT = 2.0, 28.0
TAP_H = 3.6

# varactor arrays from VAR_GAP out on each side; their VTUNE and VMID collectors and the strap
VAR_GAP = 8.0
TUNE_COLLECTOR, MID_COLLECTOR = (5.3, 7.3), (2.5, 4.5)
STRAP_W, STRAP_TAP = 2.0, 1.0
MIM_INNER = BUS_X - BUS_W / 2 - 0.25   # capm edge nearest the axis, so the via3 column sits inside the capm

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "rpm": (86, 20), "via4": (71, 44), "met5": (72, 20), "rm4": (71, 13), "rm5": (72, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, spacing and the enclosure that we keep on every side, by cut layer
CUTS = {
    "licon": (0.17, 0.19, 0.08), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085), "via3": (0.20, 0.20, 0.09), "via4": (0.80, 0.80, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
VIA_OF = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3",
          ("met4", "met5"): "via4"}

GRID = 0.005

PORTS = {
    "core": "outp outn sp sn xp xn tail vtune b2 b1 b0 vg vgx pw ibias en vbn vcb vmid vlo vdd vss",
}
PORTS = {block: set(names.split()) for block, names in PORTS.items()}

# trunk order outwards from the blocks; the tank nets stay local and get no trunk
ORDER = ["xp", "xn", "tail", "vg", "vgx", "pw", "vdd", "vss", "vtune", "vmid", "vlo"]
WIDTHS = {"vdd": 3.0, "vss": 3.0, "tail": 3.0, "xp": 2.0, "xn": 2.0}
LOCAL = {"outp", "outn", "sp", "sn", "vtune", "vmid"}
TRUNK_SPACE, STRAP, STRAP_SPACE = 0.5, 1.2, 0.6


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*number) for key, number in LABELS.items()}
        self.dx = 0.0

    @contextmanager
    def shifted(self, dx):
        """Draw a block centred on x = dx instead of the axis."""
        self.dx = snap(dx)
        try:
            yield
        finally:
            self.dx = 0.0

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1 + self.dx), snap(x2 + self.dx)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, snap(x + self.dx), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2):
        """An array of cuts centred in a box, inside the enclosure that the layer needs."""
        size, space, margin = CUTS[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        if x2 - x1 < size + 2 * margin - 1e-6 or y2 - y1 < size + 2 * margin - 1e-6:
            raise ValueError(f"{layer} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f}")
        left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Metal on every level from lower to upper over the box, with cuts between them."""
        levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for level in levels:
            self.box(level, x1, y1, x2, y2)
        for below, above in zip(levels, levels[1:]):
            self.cuts(VIA_OF[(below, above)], x1, y1, x2, y2)


MOS_PITCH_EXTRA = 0.33        # contact 0.17 and 0.08 to the gate on each side
STRIP_EDGE = 0.145            # island edge to the first contact centre
BAR = 0.45                    # gate contact bar height
SPLIT_GAP = 2.5               # half the opening of a split track
AXIS_GAP = 2.0                # between the halves of a mirrored row, room for the track crossovers


def mos_row(d, x0, y0, w, l, kind, islands, tracks, gate_tracks, gap=0.6, mirror=None, both_ends=False):
    """Islands of fingers side by side from x0, diffusion from y0 to y0 + w, gates contacted above.

    islands: (strips, gates) per island, nets of the nf + 1 source/drain strips and of the nf gates.
    tracks and gate_tracks: net -> (y1, y2) of the met2 tracks across the row and above it.
    mirror: pairs of nets whose tracks trade heights right of the axis, so that the row's right
    half is the mirror image of its left half.
    both_ends: a second contact bar under the diffusion, joined to the top bar by a met1 riser in the
    gap beside the island (the outer gap on each half), for islands whose gates share one net.
    Returns the x extent of the diffusion and the top of the gate contacts.
    """
    right_tracks = {net: tracks[(mirror or {}).get(net, net)] for net in tracks}
    right_gates = {net: gate_tracks[(mirror or {}).get(net, net)] for net in gate_tracks}
    pitch = l + MOS_PITCH_EXTRA
    implant = "nsdm" if kind == "n" else "psdm"
    bar_bottom = y0 + w + 0.28
    x = x0
    for island, (strips, gates) in enumerate(islands):
        nf = len(gates)
        right = x + 2 * STRIP_EDGE + nf * pitch
        d.box("diff", x, y0, right, y0 + w)

        # source and drain strips
        count = int((w - 0.16 - 0.17) / 0.36) + 1
        first = y0 + (w - (count - 1) * 0.36 - 0.17) / 2
        for index, net in enumerate(strips):
            centre = x + STRIP_EDGE + index * pitch
            for row in range(count):
                y = first + row * 0.36
                d.box("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
                d.box("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
            d.box("li", centre - 0.085, first - 0.08, centre + 0.085, first + (count - 1) * 0.36 + 0.25)
            y1, y2 = (right_tracks if centre > 0 else tracks)[net]
            d.box("met1", centre - 0.13, min(first - 0.06, y1), centre + 0.13, first + (count - 1) * 0.36 + 0.23)
            vias = int((y2 - y1 - 0.17 - 0.15) / 0.32) + 1
            bottom = (y1 + y2) / 2 - ((vias - 1) * 0.32 + 0.15) / 2
            for row in range(vias):
                y = bottom + row * 0.32
                d.box("via1", centre - 0.075, y, centre + 0.075, y + 0.15)

        # gates, one contact bar for each run of gates on one net
        for index in range(nf):
            left = x + STRIP_EDGE + 0.165 + index * pitch
            d.box("poly", left, y0 - 0.13, left + l, bar_bottom + 0.01)
        index = 0
        while index < nf:
            end = index
            while end + 1 < nf and gates[end + 1] == gates[index]:
                end += 1
            left = x + STRIP_EDGE + 0.165 + index * pitch
            right_gate = x + STRIP_EDGE + 0.165 + end * pitch + l
            gate_contact(d, left, right_gate, bar_bottom, (right_gates if left > 0 else gate_tracks)[gates[index]])
            index = end + 1
        if both_ends:
            if len(set(gates)) != 1:
                raise ValueError("gates contacted at both ends need one gate net to an island")
            low_bar = y0 - 0.28 - BAR
            first_gate = x + STRIP_EDGE + 0.165
            last_gate = first_gate + (nf - 1) * pitch + l
            for index in range(nf):
                left = first_gate + index * pitch
                d.box("poly", left, low_bar + BAR - 0.01, left + l, y0)
            bar_x1, bar_x2 = gate_bar(d, first_gate, last_gate, low_bar)
            riser = x - gap / 2 if (x + right) / 2 < 0 else right + gap / 2
            d.box("met1", riser - 0.13, low_bar, riser + 0.13, bar_bottom + BAR)
            for level in (low_bar, bar_bottom):
                d.box("met1", min(riser - 0.13, bar_x1), level, max(riser + 0.13, bar_x2), level + BAR)
        x = right + (AXIS_GAP if mirror and island == len(islands) // 2 - 1 else gap)
    d.box(implant, x0 - 0.125, y0 - 0.125, x - gap + 0.125, y0 + w + 0.125)
    return x0, x - gap, bar_bottom + BAR


def gate_contact(d, x1, x2, y, track):
    """Poly bar from x1 to x2 at y with its contacts, and a met1 riser to the gate track."""
    x1, x2 = gate_bar(d, x1, x2, y)
    y1, y2 = track
    d.box("met1", x1, y, x2, max(y + BAR, y2))
    vias = max(1, int((x2 - x1 - 0.17 - 0.15) / 0.32) + 1)
    left = (x1 + x2) / 2 - ((vias - 1) * 0.32 + 0.15) / 2
    for column in range(vias):
        vx = left + column * 0.32
        d.cuts("via1", vx - 0.1, y1, vx + 0.25, y2)


def gate_bar(d, x1, x2, y):
    """Poly bar from x1 to x2 at y, contacted up to met1 along its length. Returns its x extent."""
    if x2 - x1 < 0.33:
        middle = (x1 + x2) / 2
        x1, x2 = middle - 0.165, middle + 0.165
    d.box("poly", x1, y, x2, y + BAR)
    count = max(1, int((x2 - x1 - 0.16 - 0.17) / 0.36) + 1)
    first = (x1 + x2) / 2 - ((count - 1) * 0.36 + 0.17) / 2
    for column in range(count):
        cx = first + column * 0.36
        d.box("licon", cx, y + 0.14, cx + 0.17, y + 0.31)
    d.box("npc", first - 0.1, y + 0.04, first + (count - 1) * 0.36 + 0.27, y + 0.41)
    d.box("li", x1, y + 0.06, x2, y + 0.39)
    count = max(1, int((x2 - x1 - 0.12 - 0.17) / 0.36) + 1)
    first = (x1 + x2) / 2 - ((count - 1) * 0.36 + 0.17) / 2
    for column in range(count):
        cx = first + column * 0.36
        d.box("mcon", cx, y + 0.14, cx + 0.17, y + 0.31)
    d.box("met1", x1, y, x2, y + BAR)
    return x1, x2


def tap_ring(d, x1, y1, x2, y2, kind, width=0.41):
    """A ring of substrate (p) or well (n) taps with contacts up to met1; its inner edge is the box."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x1 - width, y1 - width, x1, y2 + width), (x2, y1 - width, x2 + width, y2 + width),
             (x1, y1 - width, x2, y1), (x1, y2, x2, y2 + width)]
    for index, (a, b, c, e) in enumerate(sides):
        for layer in ("tap", "li", "met1"):
            d.box(layer, a, b, c, e)
        d.box(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        if index < 2:
            d.cuts("licon", a, b + 0.2, c, e - 0.2)
            d.cuts("mcon", a, b + 0.2, c, e - 0.2)
        else:
            d.cuts("licon", a + 0.5, b, c - 0.5, e)
            d.cuts("mcon", a + 0.5, b, c - 0.5, e)


def mim(d, router, x, y, side, bottom, top, exit, top_exit=None, tab=0.0):
    """cap_mim_m3_1 with its capm at (x, y); the plates leave as met2 pins on the exit side, the
    bottom plate from a tab tab um up its side."""
    top_exit = top_exit or exit
    d.box("capm", x, y, x + side, y + side)
    d.box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)

    # bottom plate tab beside the plate, top plate strap up one edge and out above it
    tab_y = tab
    tab = (x - 2.7, x - 0.2) if exit == "L" else (x + side + 0.2, x + side + 2.7)
    riser = (x + 0.1, x + 2.6) if top_exit == "L" else (x + side - 2.6, x + side - 0.1)
    d.via("met2", "met3", tab[0], y - 0.2 + tab_y, tab[1], y + 2.3 + tab_y)
    router.pin(bottom, exit, tab[0] if exit == "R" else tab[1], y - 0.2 + tab_y, y + 2.3 + tab_y)
    d.cuts("via3", riser[0], y + 0.16, riser[1], y + side - 0.16)
    d.box("met4", riser[0], y + 0.1, riser[1], y + side + 4.0)
    d.via("met2", "met4", riser[0], y + side + 1.6, riser[1], y + side + 4.0)
    router.pin(top, top_exit, riser[0] if top_exit == "R" else riser[1], y + side + 1.6, y + side + 4.0)
    return y + side + 4.0


def resistor(d, router, x, y, w, l, bottom, top, exit):
    """res_high_po standing from y, centred on x; its ends leave as met2 pins on the exit side, or on
    the sides of a two-letter exit (bottom end first)."""
    sides = exit * 2 if len(exit) == 1 else exit
    half = w / 2
    body = (y + 2.08, y + 2.08 + l)
    end = body[1] + 2.08
    d.box("poly", x - half, y, x + half, end)
    d.box("polyres", x - half, body[0], x + half, body[1])
    rpm = max(half + 0.2, 0.635)
    d.box("rpm", x - rpm, y - 0.2, x + rpm, end + 0.2)
    d.box("psdm", x - half - 0.11, y - 0.11, x + half + 0.11, end + 0.11)
    d.box("npc", x - half - 0.095, y - 0.095, x + half + 0.095, end + 0.095)
    slots = max(1, int((w - 0.35) / 0.71 + 1e-6) + 1)
    for net, (a, b), exit in ((bottom, (y + 0.08, y + 2.08), sides[0]), (top, (body[1], end - 0.08), sides[1])):
        for slot in range(slots):
            cx = x + (slot - (slots - 1) / 2) * 0.71
            d.box("licon", cx - 0.095, a, cx + 0.095, b)
        d.box("li", x - half, a - 0.08, x + half, b + 0.08)
        d.cuts("mcon", x - half, a - 0.08, x + half, b + 0.08)
        pad = max(half, 0.3)
        d.box("met1", x - pad, a - 0.08, x + pad, b + 0.08)
        d.via("met1", "met2", x - pad, a - 0.08, x + pad, b + 0.08)
        router.pin(net, exit, x - pad if exit == "R" else x + pad, a - 0.08, b + 0.08)
    return end


def lying_resistor(d, x, y, w, l, sign):
    """res_high_po lying along x from x outwards (sign), centred on y. Returns the met2 pads of its
    inner and outer ends as boxes."""
    half = w / 2

    def span(a, b, low, high):
        x1, x2 = sorted((x + sign * a, x + sign * b))
        return x1, y + low, x2, y + high

    end = 2.08 + l + 2.08
    d.box("poly", *span(0, end, -half, half))
    d.box("polyres", *span(2.08, 2.08 + l, -half, half))
    rpm = max(half + 0.2, 0.635)
    d.box("rpm", *span(-0.2, end + 0.2, -rpm, rpm))
    d.box("psdm", *span(-0.11, end + 0.11, -half - 0.11, half + 0.11))
    d.box("npc", *span(-0.095, end + 0.095, -half - 0.095, half + 0.095))
    pads = []
    for a, b in ((0.08, 2.08), (2.08 + l, end - 0.08)):
        d.box("licon", *span(a, b, -0.095, 0.095))
        d.box("li", *span(a - 0.08, b + 0.08, -half, half))
        d.cuts("mcon", *span(a - 0.08, b + 0.08, -half, half))
        pad = max(half, 0.3)
        box = span(a - 0.08, b + 0.08, -pad, pad)
        d.via("met1", "met2", *box)
        pads.append(box)
    return pads


def tap_strip(d, x1, y1, x2, y2, kind):
    for layer in ("tap", "li", "met1"):
        d.box(layer, x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1, y1 - 0.125, x2, y2 + 0.125)
    d.cuts("licon", x1 + 0.5, y1, x2 - 0.5, y2)
    d.cuts("mcon", x1 + 0.5, y1, x2 - 0.5, y2)


def deep_nwell(d, x1, y1, x2, y2):
    """Deep n-well with its n-well ring and the n+ tap ring on its edge."""
    d.box("dnwell", x1, y1, x2, y2)
    out, inner = 0.4, 1.03
    for a, b, c, e in ((x1 - out, y1 - out, x1 + inner, y2 + out), (x2 - inner, y1 - out, x2 + out, y2 + out),
                       (x1 - out, y1 - out, x2 + out, y1 + inner), (x1 - out, y2 - inner, x2 + out, y2 + out)):
        d.box("nwell", a, b, c, e)
    tap_ring(d, x1 + 0.235, y1 + 0.235, x2 - 0.235, y2 - 0.235, "n")


class Router:
    """Met2 pins led out sideways to one met3 trunk for each net, left and right of the blocks.

    Every pin on one side has a height of its own, so a stub crosses only other nets' trunks, on
    another layer. A net with pins on both sides gets a met4 strap below the blocks.
    """

    def __init__(self, d):
        self.d = d
        self.pins = []

    def pin(self, net, side, x, y1, y2):
        self.pins.append((net, side, snap(x + self.d.dx), snap(y1), snap(y2)))

    def take(self, net, side=None, sign=None):
        """Remove a local net's pins from the routing and return them, only those on one side of
        the axis if sign is given."""
        mine = [pin for pin in self.pins if pin[0] == net and side in (None, pin[1])
                and sign in (None, 1 if pin[2] > 0 else -1)]
        if not mine:
            raise ValueError(f"no pins for {net}")
        self.pins = [pin for pin in self.pins if pin not in mine]
        return mine

    def route(self, left_edge, right_edge, order, widths, labels):
        d = self.d
        for side in "LR":
            mine = sorted((pin for pin in self.pins if pin[1] == side), key=lambda pin: pin[3])
            for first, second in zip(mine, mine[1:]):
                if first[0] != second[0] and second[3] < first[4] + 0.3:
                    raise ValueError(f"pins {first} and {second} overlap")
        nets = {pin[0] for pin in self.pins}
        bottom = min(pin[3] for pin in self.pins) - 3.0
        trunks = {}
        for side, edge, sign in (("L", left_edge, -1), ("R", right_edge, 1)):
            used = [net for net in order if any(pin[0] == net and pin[1] == side for pin in self.pins)]
            used += sorted(net for net in nets - set(order) if any(pin[0] == net and pin[1] == side for pin in self.pins))
            both = {net for net in nets if {pin[1] for pin in self.pins if pin[0] == net} == {"L", "R"}}
            columns = []
            x = edge + sign * 2.0
            for net in used:
                width = widths.get(net, 1.0)
                mine = [pin for pin in self.pins if pin[0] == net and pin[1] == side]
                span = (bottom - 100.0 if net in both else min(pin[3] for pin in mine), max(pin[4] for pin in mine))
                for column in columns:
                    if column["width"] >= width and all(span[0] > b + 3.0 or span[1] < a - 3.0 for a, b in column["spans"]):
                        break
                else:
                    column = {"x": x, "width": width, "spans": []}
                    columns.append(column)
                    x += sign * (width + TRUNK_SPACE)
                column["spans"].append(span)
                a = column["x"]
                trunks[(net, side)] = (min(a, a + sign * column["width"]), max(a, a + sign * column["width"]))
        straps = sorted(net for net in nets if (net, "L") in trunks and (net, "R") in trunks)
        strap_y = {net: bottom - index * (STRAP + STRAP_SPACE) for index, net in enumerate(straps)}
        for (net, side), (a, b) in trunks.items():
            mine = [pin for pin in self.pins if pin[0] == net and pin[1] == side]
            low = min(pin[3] for pin in mine)
            high = max(pin[4] for pin in mine)
            if net in strap_y:
                low = strap_y[net] - STRAP
            d.box("met3", a, low, b, high)
            for _, _, x, y1, y2 in mine:
                d.box("met2", min(x, a), y1, max(x, b), y2)
                d.via("met2", "met3", a, y1, b, y2)
            if net in labels:
                d.label("met3", net, (a + b) / 2, high - 0.5)
        for net, y in strap_y.items():
            (a, _), (_, b) = trunks[(net, "L")], trunks[(net, "R")]
            d.box("met4", a, y - STRAP, b, y)
            for side in "LR":
                d.via("met3", "met4", *trunks[(net, side)][:1], y - STRAP, trunks[(net, side)][1], y)
        return min(a for a, _ in trunks.values()), max(b for _, b in trunks.values()), min(strap_y.values(), default=bottom) - STRAP


# The pairs' rows are mirror images about the axis, M1's tracks on the right where M2's are on
# the left, so that both halves meet every common-mode net alike. An EN edge steps TAIL, VG, PW
# and the supplies together, and any difference seeds the tank before the start-up kick.
TAIL_MIRROR = {"xp": "xn", "xn": "xp", "gp": "gn", "gn": "gp"}
COLPITTS_MIRROR = {"outp": "outn", "outn": "outp", "sp": "sn", "sn": "sp"}


def units(pattern, a, b, dummy):
    """Two-finger units (drain, gate, source, gate, drain) in a centroid order, dummies at both ends."""
    nets = {"A": a, "B": b, "D": dummy}
    return [([nets[key][0], nets[key][2], nets[key][0]], [nets[key][1]] * 2) for key in "D" + pattern + "D"]


def stack_tracks(y, names, width, space):
    """Met2 tracks, bottom up from y: net -> (y1, y2)."""
    tracks = {}
    for name in names:
        tracks[name] = (y, y + width)
        y += width + space
    return tracks


def island_width(nf, l):
    return 2 * STRIP_EDGE + nf * (l + MOS_PITCH_EXTRA)


def row_width(islands, l, gap=0.6, mirror=None):
    width = sum(island_width(len(gates), l) for _, gates in islands) + gap * (len(islands) - 1)
    return width + (AXIS_GAP - gap if mirror else 0.0)


def draw_row(d, router, y, w, l, kind, islands, track_nets, gate_nets, exits, track_width, half_span, mirror=None,
             flip=(), split=(), both_ends=False):
    """A centred row with its tracks drawn to +-half_span and led out; returns the row's top.
    mirror: pairs of nets on neighbouring tracks that trade heights at the axis (see mos_row).
    flip: nets whose crossovers are drawn mirrored. split: tracks left open over the crossovers."""
    mirror = mirror or {}
    x0 = -row_width(islands, l, mirror=mirror) / 2
    if w >= 3.0:
        space = (w - 0.8 - len(track_nets) * track_width) / max(1, len(track_nets) - 1)
        tracks = stack_tracks(y + 0.4, track_nets, track_width, space)
    else:
        # narrow devices: the tracks run below the diffusion
        tracks = stack_tracks(y, track_nets, track_width, 0.45)
        y = max(b for _, b in tracks.values()) + 0.6
    # gate tracks that cross over need room for the hop between them
    gates = stack_tracks(y + w + 0.28 + BAR + 0.5, gate_nets, 0.8, 1.0 if mirror else 0.45)
    mos_row(d, x0, y, w, l, kind, islands, tracks, gates, mirror=mirror, both_ends=both_ends)
    spans = list(tracks.items()) + list(gates.items())
    for net, (a, b) in spans:
        if net in split:
            d.box("met2", -half_span, a, -SPLIT_GAP, b)
            d.box("met2", SPLIT_GAP, a, half_span, b)
        elif net not in mirror:
            d.box("met2", -half_span, a, half_span, b)
    for net, (a, b) in spans:
        if net in mirror and (a, b) < (tracks | gates)[mirror[net]]:
            crossover(d, (a, b), (tracks | gates)[mirror[net]], half_span, net in flip)
    for net, (a, b) in spans:
        for side in exits[net]:
            if side == "R" and net in mirror:
                a, b = (tracks | gates)[mirror[net]]
            router.pin(net, side, -half_span if side == "L" else half_span, a, b)
    return max(b for _, b in gates.values()), spans


def crossover(d, low, high, half_span, flip=False):
    """Two neighbouring met2 tracks that trade heights at the axis. One net steps across in met2,
    the other rises into the gap between the tracks on either side and hops over it in met3; the
    hop is kept small because it is the one part that is not mirrored. flip draws the mirror
    image, where the hop belongs to the other net."""
    s = -1 if flip else 1
    jog, inner, outer = 0.15, 0.45, 0.85
    d.box("met2", s * -half_span, high[0], s * jog, high[1])
    d.box("met2", -jog, low[0], jog, high[1])
    d.box("met2", s * -jog, low[0], s * half_span, low[1])
    d.box("met2", s * -half_span, low[0], s * -inner, low[1])
    d.box("met2", s * -outer, low[0], s * -inner, high[0] - 0.2)
    d.box("met2", s * inner, high[0], s * half_span, high[1])
    d.box("met2", s * inner, low[1] + 0.2, s * outer, high[1])
    hop = (low[1] + 0.2, high[0] - 0.2)
    d.box("met3", -outer, hop[0], outer, hop[1])
    d.cuts("via2", -outer, hop[0], -inner, hop[1])
    d.cuts("via2", inner, hop[0], outer, hop[1])


def tie_ring(d, x1, x2, tracks, net):
    """Via1 from a tap ring's side boxes to the tracks of its net that cross them."""
    for name, (a, b) in tracks:
        if name == net:
            for x in (x1, x2):
                d.via("met1", "met2", x - 0.41 if x == x1 else x, a, x if x == x1 else x + 0.41, b)


def draw_pairs(d, router, y):
    """M1/M2 and M3/M4 in the deep n-well; returns its top. The tank nets and the gate and source
    nets leave as pins for local wiring, each on the side of the MIM it meets."""
    tail_rows = [units(pattern, ("xp", "gp", "tail"), ("xn", "gn", "tail"), ("tail", "tail", "tail"))
                 for pattern in M12_PATTERNS]
    colpitts = units(M34_PATTERN, ("outp", "vg", "sp"), ("outn", "vg", "sn"), ("pw", "pw", "pw"))
    widest = max([row_width(row, M12_L, mirror=TAIL_MIRROR) for row in tail_rows]
                 + [row_width(colpitts, M34_L, mirror=COLPITTS_MIRROR)])
    ring_x = widest / 2 + 1.0
    dnw_x = ring_x + 0.41 + 0.6 + 1.03
    half_span = dnw_x + 0.4 + 1.0
    exits = {"xp": "L", "gn": "L", "xn": "R", "gp": "R", "tail": "LR", "outp": "L", "sp": "L", "outn": "R",
             "sn": "R", "vg": "LR", "pw": "LR"}

    # cross-coupled pair in the TAIL well
    dnw_bottom = y
    ring_bottom = dnw_bottom + 1.03 + 0.6 + 0.41
    row_y = ring_bottom + 1.2
    tracks = []
    # the second row's crossovers are the mirror image of the first's, which evens out their hops
    for index, islands in enumerate(tail_rows):
        top, found = draw_row(d, router, row_y, M12_W, M12_L, "n", islands, ["tail", "xp", "xn"],
                              ["tail", "gp", "gn"], exits, 2.0, half_span, mirror=TAIL_MIRROR,
                              flip=set(TAIL_MIRROR) if index % 2 else (), both_ends=True)
        tracks += found
        row_y = top + 1.5
    ring_top = row_y - 1.5 + 0.8
    tap_ring(d, -ring_x, ring_bottom, ring_x, ring_top, "p")
    tie_ring(d, -ring_x, ring_x, tracks, "tail")

    # n-well strip between the two p-wells
    strip = (ring_top + 0.41 + 0.6, ring_top + 0.41 + 0.6 + 2.5)
    d.box("nwell", -dnw_x, strip[0], dnw_x, strip[1])

    # Colpitts pair in the PW well
    ring_bottom = strip[1] + 0.6 + 0.41
    row_y = ring_bottom + 1.2
    # PW reaches its track from the ring on both sides, so the track stops short of the crossovers
    # on either side of it, which would otherwise meet it unequally
    top, found = draw_row(d, router, row_y, M34_W, M34_L, "n", colpitts, ["outp", "outn", "pw", "sp", "sn"],
                          ["vg", "pw"], exits, 1.7, half_span, mirror=COLPITTS_MIRROR, split={"pw"},
                          flip={"sp", "sn"}, both_ends=True)
    ring_top = top + 0.8
    tap_ring(d, -ring_x, ring_bottom, ring_x, ring_top, "p")
    tie_ring(d, -ring_x, ring_x, found, "pw")
    dnw_top = ring_top + 0.41 + 0.6 + 1.03
    deep_nwell(d, -dnw_x, dnw_bottom, dnw_x, dnw_top)

    # the isolated p-wells are the deep n-well less its n-well ring and the strip between them
    inner = dnw_x - 1.03
    d.wells = {"tail": (dnw_bottom + 1.03, strip[0]), "pw": (strip[1], dnw_top - 1.03)}
    d.wells = {net: (2 * inner * (top - bottom), 2 * (2 * inner + top - bottom)) for net, (bottom, top) in d.wells.items()}

    # the ring at VDD, through the n-well strip's height
    vdd = (strip[0] + 0.3, strip[1] - 0.3)
    for sign, side in ((-1, "L"), (1, "R")):
        x1, x2 = side_box(sign, dnw_x - 0.235, dnw_x - 0.235 + 0.41)
        d.via("met1", "met2", x1, vdd[0], x2, vdd[1])
        x1, x2 = side_box(sign, dnw_x - 0.235, half_span)
        d.box("met2", x1, vdd[0], x2, vdd[1])
        router.pin("vdd", side, sign * half_span, *vdd)
    router.take("tail")
    # TAIL runs over every gp/gn crossover, so the hops of both rows see it alike
    d.tail_cover = max(b for net, (_, b) in tracks if net in ("gp", "gn"))
    return dnw_top, [span for net, span in tracks if net == "tail"]


def resistor_body(d, layer, x1, y1, x2, y2, name):
    """Metal under the kit's resistor marker between two taps; Magic extracts it as
    res_generic_m4 or m5. Returns the segment's name, w and l (current along y)."""
    marker = {"met4": "rm4", "met5": "rm5"}[layer]
    d.box(layer, x1, y1, x2, y2)
    d.box(marker, x1, y1, x2, y2)
    return name, layer, snap(abs(x2 - x1)), snap(abs(y2 - y1))


def draw_tail_line(d, mirror_spans, pair_spans):
    """TAIL on met4 up the axis from the cascode rows to the M1/M2 rows, tapped at every tail
    track on the way, with one resistor segment between the mirror and the pairs."""
    half = TAIL_W / 2
    for a, b in mirror_spans + pair_spans:
        d.via("met2", "met4", -half, a, half, b)
    low = min(a for a, _ in mirror_spans)
    mirror_top = max(b for _, b in mirror_spans)
    pair_bottom = min(a for a, _ in pair_spans)
    high = max(b for _, b in pair_spans)
    d.box("met4", -half, low, half, mirror_top)
    d.box("met4", -half, pair_bottom, half, max(high, d.tail_cover))
    d.label("met4", "tail", 0.0, high - 0.3)
    return [resistor_body(d, "met4", -half, mirror_top, half, pair_bottom, "rtail")]


def fingers(nf, drain, gate, source):
    """One island of nf fingers on shared diffusion, sources outermost."""
    return ([source if index % 2 == 0 else drain for index in range(nf + 1)], [gate] * nf)


def draw_group(d, router, y, kind, rows, exits, well="vdd", collect=None):
    """Rows stacked from y inside one tap ring: n rows in the substrate (ring at VSS), p rows in an
    n-well (ring at VDD). rows: (w, l, islands, track nets, gate nets, track width[, mirror]).
    Returns the top."""
    ring_net = "vss" if kind == "n" else well
    widest = max(row_width(row[2], row[1], mirror=row[6] if len(row) > 6 else None) for row in rows)
    ring_x = widest / 2 + 1.0
    half_span = ring_x + 0.41 + 2.0
    ring_bottom = y + 0.41 + (0.4 if kind == "p" else 0.0)
    row_y = ring_bottom + 1.2
    spans = []
    tap_kind = "p" if kind == "n" else "n"
    for index, (w, l, islands, track_nets, gate_nets, width, *mirror) in enumerate(rows):
        top, found = draw_row(d, router, row_y, w, l, kind, islands, track_nets, gate_nets, exits, width, half_span,
                              mirror=mirror[0] if mirror else None)
        spans += found
        if collect is not None:
            collect += [(net, span) for net, span in found]
        row_y = top + 1.5
        if index < len(rows) - 1:
            # taps between the rows keep every diffusion within the latch-up distance
            tap_strip(d, -ring_x, top + 0.5, ring_x, top + 0.91, tap_kind)
            row_y = top + 2.1
    ring_top = row_y - 1.5 + 0.8
    tap_ring(d, -ring_x, ring_bottom, ring_x, ring_top, "p" if kind == "n" else "n")
    if not any(net == ring_net for net, _ in spans):
        raise ValueError(f"no {ring_net} track to tie the ring to")
    tie_ring(d, -ring_x, ring_x, spans, ring_net)
    top = ring_top + 0.41
    if kind == "p":
        d.box("nwell", -ring_x - 0.81, ring_bottom - 0.41 - 0.4, ring_x + 0.81, top + 0.4)
        top += 0.4
    return top


def draw_tail(d, router, y):
    """Core tail mirror with its reference in the middle of the array, bias branch and EN switching,
    with the cascode rows on top. Returns the top and the cascode rows' TAIL tracks."""
    exits = {"ibias": "L", "ref_mid": "L", "vbn": "L", "pbias": "L", "cas_source": "L", "tail": "L",
             "vss": "LR", "en": "R", "en_b": "R", "en_d": "R", "vcb": "R", "vcb_bias": "R",
             "core_mid": "R", "vdd": "R"}
    third = CORE_NF // 3
    mirror = fingers(third, "core_mid", "vbn", "vss")
    cascode = fingers(third, "tail", "vcb", "core_mid")
    half = fingers(third // 2, "core_mid", "vbn", "vss")
    half_c = fingers(third // 2, "tail", "vcb", "core_mid")
    reference = fingers(REF_NF, "ref_mid", "ibias", "vss")
    reference_c = fingers(REF_NF, "ibias", "vcb_bias", "ref_mid")
    # filter and cascode bias resistors in the substrate
    ring_bottom = y + 0.41
    end = resistor(d, router, -3.0, ring_bottom + 1.5, RFILTER_W, RFILTER_L, "ibias", "vbn", "L")
    resistor(d, router, 3.0, ring_bottom + 1.5, RBIAS_W, RBIAS_L, "vss", "cas_source", "R")
    ring_top = max(end, ring_bottom + 1.5 + RBIAS_L + 4.16) + 1.0
    tap_ring(d, -5.0, ring_bottom, 5.0, ring_top, "p")
    d.via("met1", "met2", 5.0, ring_bottom + 6.0, 5.41, ring_bottom + 7.0)
    router.pin("vss", "R", 5.0, ring_bottom + 6.0, ring_bottom + 7.0)
    y = ring_top + 3.0

    rows = [
        (BIAS_W, BIAS_L, [fingers(1, "pbias", "pbias", "vdd"), fingers(1, "vcb_bias", "pbias", "vdd")],
         ["vdd", "pbias", "vcb_bias"], ["pbias"], 0.8),
        (EN_W, 0.15, [fingers(EN1P_NF, "en_b", "en", "vdd"), fingers(EN2P_NF, "en_d", "en_b", "vdd")],
         ["vdd", "en_b", "en_d"], ["en", "en_b"], 0.8),
        (SWP_W, 0.15, [fingers(SWP_NF, "vcb_bias", "en_b", "vcb")], ["vcb", "vcb_bias"], ["en_b"], 1.2),
    ]
    y = draw_group(d, router, y, "p", rows, exits) + 3.0

    rows = [
        (SWN_W, 0.15, [fingers(SWN_NF, "vcb_bias", "en_d", "vcb")], ["vcb", "vcb_bias"], ["en_d"], 1.2),
        (EN_W, EN_N_L, [fingers(EN1N_NF, "en_b", "en", "vss"), fingers(EN2N_NF, "en_d", "en_b", "vss")],
         ["vss", "en_b", "en_d"], ["en", "en_b"], 0.8),
        (CAS_W, 0.15, [fingers(1, "vcb_bias", "vcb_bias", "cas_source"), fingers(1, "vcb", "en_b", "vss")],
         ["cas_source", "vcb_bias", "vss", "vcb"], ["vcb_bias", "en_b"], 0.56),
        (BIAS_W, BIAS_L, [fingers(1, "pbias", "vbn", "vss")], ["vss", "pbias"], ["vbn"], 1.2),
        (MIRROR_W, MIRROR_L, [mirror], ["vss", "core_mid"], ["vbn"], 1.2),
        (MIRROR_W, MIRROR_L, [half, reference, half], ["vss", "core_mid", "ref_mid"], ["vbn", "ibias"], 0.8),
        (MIRROR_W, MIRROR_L, [mirror], ["vss", "core_mid"], ["vbn"], 1.2),
        (MIRROR_W, CASCODE_L, [cascode], ["core_mid", "tail"], ["vcb"], 1.2),
        (MIRROR_W, CASCODE_L, [half_c, reference_c, half_c], ["core_mid", "tail", "ref_mid", "ibias"],
         ["vcb", "vcb_bias"], 0.56),
        (MIRROR_W, CASCODE_L, [cascode], ["core_mid", "tail"], ["vcb"], 1.2),
    ]
    found = []
    y = draw_group(d, router, y, "n", rows, exits, collect=found) + 3.0
    router.take("tail")
    return y, [span for net, span in found if net == "tail"]


def mim_columns(d, router, y, columns, inner_x, mirrored=False):
    """MIMs stacked in a column on each side from y, the capm's inner edge inner_x from the axis,
    over rows that use no metal above met2. Each MIM moves up until its pins clear the pins already
    on its side. columns: side -> (side length, bottom net, top net) from the bottom. mirrored:
    both columns hold the same sizes, placed at the same heights. Returns the top."""
    def clear(side, a, b):
        # pins of the same net keep clear too, or their trunk vias would overlap
        return all(pin[1] != side or pin[3] > b + 0.5 or pin[4] < a - 0.5 for pin in router.pins)

    def place(level_y, items):
        """The first height from level_y, and a tab offset, that clear every side's pins."""
        size = max(item[1][0] for item in items)
        for _ in range(MIM_TRIES):
            tabs = [0.25 * step for step in range(int((size - 2.1) / 0.25) + 1)]
            free = [tab for tab in tabs
                    if all(clear(side, level_y - 0.2 + tab, level_y + 2.3 + tab) for side, _ in items)]
            if free and all(clear(side, level_y + mim_side + 1.6, level_y + mim_side + 4.0)
                            for side, (mim_side, _, _) in items):
                return level_y, free[0]
            level_y += 0.25
        raise ValueError(f"no room for the MIMs {items}")

    def draw(side, level_y, tab, item):
        mim_side, bottom, top = item
        # outer edges aligned, so that every tab and riser lies outside the rows below
        outer = inner_x + max(size for size, _, _ in columns[side])
        x = -outer if side == "L" else outer - mim_side
        return mim(d, router, x, level_y, mim_side, bottom, top, side, tab=tab) + 3.0

    if mirrored:
        if [size for size, _, _ in columns["L"]] != [size for size, _, _ in columns["R"]]:
            raise ValueError("mirrored MIM columns need the same sizes on both sides")
        for left, right in zip(columns["L"], columns["R"]):
            y, tab = place(y, [("L", left), ("R", right)])
            y = max(draw("L", y, tab, left), draw("R", y, tab, right))
        return y
    tops = []
    for side, stack in columns.items():
        column_y = y
        for item in stack:
            column_y, tab = place(column_y, [(side, item)])
            column_y = draw(side, column_y, tab, item)
        tops.append(column_y)
    return max(tops)


# The tail's hold and compensation MIMs over the driver and tail rows, each on the side where its
# nets already leave the rows, so that few nets need trunks on both sides
TAIL_MIMS = {
    "L": [(CVBN_SIDE, "vss", "vbn"), (CVBN_SIDE, "vss", "vbn"), (CVBN_SIDE, "vss", "vbn"),
          (CPBIAS_SIDE, "vdd", "pbias"), (CDRAIN_SIDE, "vbn", "en_b")],
    "R": [(CVCB_SIDE, "vss", "vcb_bias"), (CVBN_SIDE, "vss", "vbn"), (CGATE_SIDE, "vcb_bias", "en_d"),
          (CON_SIDE, "vss", "on1"), (CBIAS_SIDE, "vss", "bias2")],
}
# The bit drivers' hold MIMs beside the pairs and C1, mirrored in size and height, so that the
# pairs' nets meet the same VSS plates on both sides.
DRIVER_MIMS = {
    "L": [(CON_SIDE, "vss", "on0"), (CBIAS_SIDE, "vss", "bias0")],
    "R": [(CON_SIDE, "vss", "on2"), (CBIAS_SIDE, "vss", "bias1")],
}


def tank_mim(d, sign, y, side, taps, name):
    """A tank MIM on one side of the axis, its capm's inner edge under the bus there. The top plate
    is contacted only by a via3 column under the bus, with via4 to the bus at its middle, which is
    the MIM's tap. Returns the bottom plate's box."""
    x1, x2 = sorted((sign * MIM_INNER, sign * (MIM_INNER + side)))
    d.box("capm", x1, y, x2, y + side)
    d.box("met3", x1 - 0.2, y - 0.2, x2 + 0.2, y + side + 0.2)
    column = side_box(sign, BUS_X - BUS_W / 2, BUS_X + BUS_W / 2)
    d.cuts("via3", column[0], y + 0.16, column[1], y + side - 0.16)
    d.box("met4", column[0], y + 0.1, column[1], y + side - 0.1)
    middle = y + side / 2
    d.via("met4", "met5", column[0], middle - TAP_H / 2, column[1], middle + TAP_H / 2)
    taps.append((name, middle - TAP_H / 2, middle + TAP_H / 2))
    return x1 - 0.2, y - 0.2, x2 + 0.2, y + side + 0.2


def join(d, pins, x1, x2, reach=()):
    """A short met3 trunk over x1..x2 for one net's pins, with met2 stubs and via2 from each pin.
    reach: more (y1, y2) spans that the trunk must cover, where a plate or tab meets it."""
    spans = [(y1, y2) for _, _, _, y1, y2 in pins] + list(reach)
    d.box("met3", x1, min(a for a, _ in spans), x2, max(b for _, b in spans))
    for _, _, x, y1, y2 in pins:
        d.box("met2", min(x, x1), y1, max(x, x2), y2)
        d.via("met2", "met3", x1, y1, x2, y2)


def side_box(sign, near, far):
    """x1, x2 of a span from near to far (distances from the axis) on one side."""
    return tuple(sorted((sign * near, sign * far)))


def varactor_rows(gate):
    per_row = VAR_NF // VAR_ROWS
    if per_row * VAR_ROWS != VAR_NF:
        raise ValueError("VAR_NF must split evenly into VAR_ROWS")
    return [(VAR_W, VAR_L, [fingers(per_row, "vtune", gate, "vtune")], ["vmid", "vtune"], [gate], 1.2)] * VAR_ROWS


def group_half_span(rows):
    return max(row_width(row[2], row[1]) for row in rows) / 2 + 1.0 + 0.41 + 2.0


def draw_drivers(d, router, y):
    """Bit drivers; their hold MIMs sit beside the pairs. Returns the top."""
    bits = range(3)
    exits = {"vss": "LR", "vdd": "R", "vlo": "R", "vmid": "L"}
    exits.update({f"b{bit}": "L" for bit in bits})
    exits.update({f"bitb{bit}": "L" for bit in bits})
    exits.update({f"on{bit}": "R" for bit in bits})
    exits.update({f"bias{bit}": "R" for bit in bits})
    bitb = [f"bitb{bit}" for bit in bits]
    on = [f"on{bit}" for bit in bits]
    bias = [f"bias{bit}" for bit in bits]
    rows = [
        (INVN_W, 0.15, [fingers(1, f"bitb{bit}", f"b{bit}", "vss") for bit in bits], ["vss"] + bitb,
         [f"b{bit}" for bit in bits], 0.5),
        (INV2N_W, 0.15, [fingers(1, f"on{bit}", f"bitb{bit}", "vss") for bit in bits], ["vss"] + on, bitb, 0.5),
        (BIASN_W, 0.15, [fingers(1, f"bias{bit}", f"on{bit}", "vlo") for bit in bits], ["vlo"] + bias, on, 0.5),
    ]
    y = draw_group(d, router, y, "n", rows, exits) + 3.0
    rows = [
        (INVP_W, 0.15, [fingers(1, f"bitb{bit}", f"b{bit}", "vdd") for bit in bits], ["vdd"] + bitb,
         [f"b{bit}" for bit in bits], 0.5),
        (INV2P_W, 0.15, [fingers(1, f"on{bit}", f"bitb{bit}", "vdd") for bit in bits], ["vdd"] + on, bitb, 0.5),
    ]
    y = draw_group(d, router, y, "p", rows, exits) + 3.0
    rows = [(BIASP_W, 0.15, [fingers(1, f"bias{bit}", f"on{bit}", "vmid") for bit in bits], ["vmid"] + bias, on, 0.5)]
    return draw_group(d, router, y, "p", rows, exits, well="vmid")


def draw_core(d, router, y):
    """The pairs with the whole tank above them. From the deep n-well up: C1 with the VGX gate
    resistors, Cc, the varactor couplers, the varactors on either
    side of the axis with their strap, then the bank. OUTP and OUTN run on met5 buses over the MIMs'
    inner edges, in resistor segments between the taps. Returns the TAIL spans of the M1/M2 rows
    and the bus segments."""
    dnw_top, pair_spans = draw_pairs(d, router, y)
    driver_mims_top = mim_columns(d, router, y, DRIVER_MIMS, DRIVER_MIM_X, mirrored=True)
    sides = ((-1, "L", "p", "n"), (1, "R", "n", "p"))
    out = {-1: "outp", 1: "outn"}
    taps = {-1: [], 1: []}
    for sign, side, _, _ in sides:
        (_, _, x, y1, y2), = router.take(out[sign])
        far = BUS_X + BUS_W / 2
        x1, x2 = side_box(sign, abs(x), far)
        d.box("met2", x1, y1, x2, y2)
        x1, x2 = side_box(sign, BUS_X - BUS_W / 2, far)
        d.via("met2", "met5", x1, y1, x2, y2)
        taps[sign].append(("m3", y1, y2))

    # C1 and the VGX gate resistors
    y = dnw_top + 3.0
    gate_pins = {}
    for sign, side, mine, other in sides:
        plate = tank_mim(d, sign, y, C1_SIDE, taps[sign], "c1")
        source = f"s{mine}"
        near = MIM_INNER + C1_SIDE + 0.2
        join(d, router.take(source), *side_box(sign, near - 1.0, near), reach=[(plate[1], plate[1] + 1.0)])
        x = sign * 4.0
        end = resistor(d, router, x, y + 3.0, RG_W, RG_L, f"g{other}", "vgx", side)
        tap_ring(d, x - 1.6, y + 2.0, x + 1.6, end + 1.0, "p")
        ring_side = x - 1.6 - 0.41 if side == "L" else x + 1.6
        d.via("met1", "met2", ring_side, y + 6.0, ring_side + 0.41, y + 7.0)
        router.pin("vss", side, ring_side + (0.41 if side == "L" else 0), y + 6.0, y + 7.0)
        gate_pins[sign] = router.take(f"g{other}")
    top = max(y + C1_SIDE + 0.2, end + 1.41)

    # coupling capacitors, each on the side of the tank node that drives it
    y = top + 3.0
    if driver_mims_top > y:
        raise ValueError("the drivers' hold MIMs reach the coupling capacitors")
    for sign, _, _, _ in sides:
        plate = tank_mim(d, sign, y, CC_SIDE, taps[sign], "cc")
        near = MIM_INNER + C1_SIDE + 3.0
        join(d, gate_pins[sign], *side_box(sign, near, near + 1.0), reach=[(plate[1], plate[1] + 1.0)])
    top = y + CC_SIDE + 0.2

    # varactor couplers
    y = top + 3.0
    couplers = {}
    for sign, _, _, _ in sides:
        couplers[sign] = tank_mim(d, sign, y, CVAR_SIDE, taps[sign], "cv")
    y += CVAR_SIDE + 0.2

    # coil ports just above the couplers, where the bank and the rest of the tank weigh about the same
    port_y = y + 1.0
    for sign in (-1, 1):
        taps[sign].append(("port", port_y, port_y + TAP_H))
    y = draw_varactors(d, router, y + 3.0 + TAP_H, couplers) + 3.0

    # bank units: switch on the axis, MIMs under the buses, node resistors lying outside the MIMs
    exits = {"vss": "LR"}
    for unit, bit in enumerate(BANK_BITS):
        nodes = {-1: f"np{unit}", 1: f"nn{unit}"}
        exits.update({nodes[-1]: "L", nodes[1]: "R", f"on{bit}": "LR"})
        # the switch in two mirrored halves, drain and source traded, so both nodes carry the same
        # diffusion and meet VSS and the bit's gate net alike
        halves = [fingers(SW_NF // 2, nodes[-1], f"on{bit}", nodes[1]),
                  fingers(SW_NF // 2, nodes[1], f"on{bit}", nodes[-1])]
        rows = [(SW_W, 0.15, halves, [nodes[-1], nodes[1], "vss"], [f"on{bit}"], 0.8,
                 {nodes[-1]: nodes[1], nodes[1]: nodes[-1]})]
        top = draw_group(d, router, y, "n", rows, exits)
        mim_y = y + 0.5
        for sign, side, _, _ in sides:
            tank_mim(d, sign, mim_y, CBANK_SIDE, taps[sign], f"u{unit}")
            # The node trunk keeps 1.35 um from the capm, because Magic's capm.11 reads any met3
            # nearer than 1.34 um that is not the plate's own surround.
            x1, x2 = side_box(sign, 11.9, MIM_INNER)
            d.box("met3", x1, mim_y + 1.0, x2, mim_y + 3.0)
            # Units of one bit are alike, so LVS cannot tell them apart and their node nets would
            # keep no schematic name. The labels give the extraction those names for the probes.
            d.label("met3", f"xtank_{BANK_UNITS[unit]}_{nodes[sign][:2]}", (x1 + x2) / 2, mim_y + 2.0)
            join(d, router.take(nodes[sign]), *side_box(sign, 11.9, 12.9), reach=[(mim_y + 1.0, mim_y + 3.0)])

            # node resistor, its inner end on a met3 tab from the plate's outer edge
            inner, outer = lying_resistor(d, sign * RBANK_X, y + RBANK_Y, RBANK_W, RBANK_L, sign)
            x1, x2 = side_box(sign, MIM_INNER + CBANK_SIDE, RBANK_X + 2.08)
            d.box("met3", x1, inner[1], x2, inner[3])
            d.cuts("via2", *inner)
            router.pin(f"bias{bit}", side, outer[0] if side == "L" else outer[2], outer[1], outer[3])
        y = top + BANK_SPACE

    # the buses, in one resistor segment between each two taps, and the port labels
    segments = []
    for sign, side, mine, _ in sides:
        x1, x2 = side_box(sign, BUS5_IN, BUS5_OUT)
        ordered = sorted(taps[sign], key=lambda tap: tap[1])
        for name, y1, y2 in ordered:
            d.box("met5", x1, y1, x2, y2)
            if name == "port":
                d.label("met5", out[sign], (x1 + x2) / 2, (y1 + y2) / 2)
        port = [tap[0] for tap in ordered].index("port")
        for index, ((low, _, low_top), (high, high_bottom, _)) in enumerate(zip(ordered, ordered[1:])):
            # each segment is named after the tap farther from the port
            far = low if index < port else high
            segments.append(resistor_body(d, "met5", x1, low_top, x2, high_bottom, f"r{mine}_{far}"))
        near = MIM_INNER + C1_SIDE + 0.2
        d.label("met3", f"s{mine}", sign * (near - 0.5), dnw_top + 1.0)
    return pair_spans, segments


def draw_varactors(d, router, y, couplers):
    """The two varactor arrays on either side of the axis, their gates dropping into the coupler
    plates below and their gate resistors outside them. VTUNE and VMID leave each array on the axis
    side for met3 collectors, which a met4 strap across the axis joins; the ports sit on the
    strap's middle. Returns the top."""
    top = y
    segments = []
    bars = {}
    for sign, side, mine in ((-1, "L", "p"), (1, "R", "n")):
        gate = f"gv{mine}"
        rows = varactor_rows(gate)
        half_span = group_half_span(rows)
        inward, outward = ("R", "L") if side == "L" else ("L", "R")
        exits = {"vmid": inward, "vtune": inward, gate: outward}
        with d.shifted(sign * (VAR_GAP + half_span)):
            group_top = draw_group(d, router, y, "p", rows, exits, well="vmid")
        edge = VAR_GAP + 2 * half_span
        x = sign * (edge + 3.6)
        end = resistor(d, router, x, y, RVAR_W, RVAR_L, gate, "vlo", inward + outward)
        tap_ring(d, x - 1.6, y - 1.0, x + 1.6, end + 1.0, "p")
        plate = couplers[sign]
        join(d, router.take(gate), *side_box(sign, edge + 0.5, edge + 1.5), reach=[(plate[3] - 1.0, plate[3])])
        top = max(top, group_top, end + 1.41)
        bars[sign] = group_top
    strap_y = max(bars.values()) + 1.5
    tune_y, mid_y, feed_y = strap_y, strap_y + STRAP_W + 1.5, strap_y + 2 * (STRAP_W + 1.5)
    for sign in (-1, 1):
        join(d, router.take("vtune", sign=sign), *side_box(sign, *TUNE_COLLECTOR),
             reach=[(tune_y, tune_y + STRAP_W)])
        join(d, router.take("vmid", "R" if sign < 0 else "L", sign), *side_box(sign, *MID_COLLECTOR),
             reach=[(mid_y, mid_y + STRAP_W)])
    for net, bar_y, (inner, outer) in (("vtune", tune_y, TUNE_COLLECTOR), ("vmid", mid_y, MID_COLLECTOR)):
        d.box("met4", -STRAP_TAP, bar_y, STRAP_TAP, bar_y + STRAP_W)
        d.label("met4", net, 0.0, bar_y + STRAP_W / 2)
        for sign, mine in ((-1, "p"), (1, "n")):
            x1, x2 = side_box(sign, inner, outer)
            d.via("met3", "met4", x1, bar_y, x2, bar_y + STRAP_W)
            x1, x2 = side_box(sign, STRAP_TAP, inner)
            name = f"r{net}_{mine}"
            d.box("met4", x1, bar_y, x2, bar_y + STRAP_W)
            d.box("rm4", x1, bar_y, x2, bar_y + STRAP_W)
            segments.append((name, "met4", snap(STRAP_W), snap(x2 - x1)))
    d.strap_segments = segments

    # VMID for the bit drivers, from the trunks to the strap's middle above the VTUNE strap; fed from
    # both sides, so that the buses above meet it alike
    feed_x = VAR_GAP + 2 * group_half_span(varactor_rows("gvp")) + 3.6 + 4.0
    for sign, side in ((-1, "L"), (1, "R")):
        x1, x2 = side_box(sign, feed_x - 1.0, feed_x)
        d.via("met2", "met4", x1, feed_y, x2, feed_y + STRAP_W)
        router.pin("vmid", side, sign * feed_x, feed_y, feed_y + STRAP_W)
    d.box("met4", -feed_x, feed_y, feed_x, feed_y + STRAP_W)
    d.box("met4", -STRAP_TAP / 2, mid_y, STRAP_TAP / 2, feed_y + STRAP_W)
    return max(top, feed_y + STRAP_W)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/nesvo_core.gds")
    parser.add_argument("--test", action="store_true")
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    if not args.test:
        d = Drawing("nesvo_core")
        router = Router(d)
        # the drivers at the bottom, so that the cascode rows sit close under the pairs
        y = draw_drivers(d, router, 0.0)
        y, mirror_spans = draw_tail(d, router, y + 6.0)
        y = max(y, mim_columns(d, router, 0.0, TAIL_MIMS, MIM_COLUMN_X)) + 6.0
        pair_spans, segments = draw_core(d, router, y)
        segments += d.strap_segments + draw_tail_line(d, mirror_spans, pair_spans)
        for name, layer, width, length in segments:
            print(f"{name}: {layer} w={width:g} l={length:g}")
        for net, (area, perimeter) in d.wells.items():
            print(f"{net.upper()} p-well: area {area:.1f} um2, perimeter {perimeter:.1f} um")
        # trunks at equal distances from the axis, so that both halves' stubs are alike
        bbox = d.cell.dbbox()
        edge = max(-bbox.left, bbox.right)
        router.route(-edge, edge, ORDER, WIDTHS, PORTS["core"] - LOCAL)
        d.layout.write(args.out)
        return
    if args.test:
        d = Drawing("devtest")
        islands = [(["d", "s", "d"], ["g", "g"]), (["s", "d", "s", "d", "s"], ["g", "h", "h", "g"])]
        tracks = {"d": (1.0, 2.0), "s": (3.0, 4.0)}
        gates = {"g": (6.0, 6.6), "h": (7.0, 7.6)}
        x1, x2, top = mos_row(d, 0, 0, 5.0, 0.15, "n", islands, tracks, gates)
        for net, (a, b) in {**tracks, **gates}.items():
            d.box("met2", x1 - 1, a, x2 + 1, b)
            d.label("met2", net, x1 - 0.5, (a + b) / 2)
        tap_ring(d, x1 - 1.5, -1.5, x2 + 1.5, 8.5, "p")
        d.label("met1", "b", x1 - 1.7, 0)
        router = Router(d)
        for net, (a, b) in {**tracks, **gates}.items():
            router.pin(net, "L", x1 - 1, a, b)
        mim(d, router, 0, 12, 10, "d", "b", "L")
        resistor(d, router, 14, 12, 0.35, 12, "s", "g", "R")
        resistor(d, router, 14, 30, 1.41, 8, "h", "d", "R")
        tap_ring(d, 12, 10, 16, 44, "p")
        router.route(-4, 22, [], {}, {"b", "d"})
        d.layout.write(args.out)
        return


if __name__ == "__main__":
    main()
