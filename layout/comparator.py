import os
import klayout.db as db

# trim switches XSa<k> and XSb<k> (um): one of one finger under every C MIM, as in cells/comparator.sp
SWITCH_W = {0: 0.6, 1: 0.3, 2: 0.3, 3: 0.3, 4: 0.3, 5: 0.3}

layout = db.Layout()
layout.technology_name = "sg13g2"
layer = {name: layout.layer(number, 0) for name, number in {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125,
    "TopMetal1": 126, "NWell": 31, "pSD": 14}.items()}
text = {name: layout.layer(number, 25) for name, number in {"Metal1": 8, "Metal2": 10}.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Pen:
    """Draws into a cell through a transformation, so one function draws a shape and its mirror image."""

    def __init__(self, cell, trans=db.DTrans()):
        self.cell, self.trans = cell, trans

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(layer[name]).insert(self.trans * shape)

    def place(self, device, x, y, rotation=db.DTrans.R0, **params):
        variant = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell.insert(db.DCellInstArray(variant.cell_index(), self.trans * db.DTrans(rotation, x, y)))

    def via(self, number, x, y):
        self.box(f"Via{number}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high>, with a pad of minimum area on each metal between."""
        for number in range(low, high):
            self.via(number, x, y)
            if number + 1 < high:
                self.box(METALS[number], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        if low == 1:
            self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def wire(self, name, points):
        """Manhattan wire 0.2 um wide through points, with a via's end cap (0.145 um) past each point."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            along, across = (0.145, 0.1) if y1 == y2 else (0.1, 0.145)
            self.box(name, min(x1, x2) - along, min(y1, y2) - across, max(x1, x2) + along, max(y1, y2) + across)


# ---- floorplan ----
CORE = 7.5                  # half width of the core between the banks
ROW = 3.78                  # standard cell height
Y_BANK = 5.2                # the banks' lowest MIM
Y_TAIL = 4.85
Y_PAIR = 8.45
Y_DIB, Y_DIA = Y_PAIR + 2.5, Y_PAIR + 3.3    # Metal2 tracks between the pair and the latch
Y_LATCH_N = 12.1
Y_LATCH_P = 14.85
Y_TOP = 16.8                # SR latch row, vdd at its bottom


# ---- trim bank, side A (the side B instance is its mirror image) ----
# A unit is a C MIM (top plate on dia) and its D MIM (top plate on bp, bottom plate on vss),
# bp's TopVia1 between them. Two columns of units, D outside and C inside; the two C columns
# carry one dia TopMetal1 strip each, joined above them, over a vss Metal5 shield between the
# columns' bp plates (without it bp4 and bp5 shared 3 fF, and a bit's weight followed its
# neighbour's state). A bit's D top plates share one TopMetal1 plate, so bits take a wider
# pitch (TopMetal1 space 1.64 um). Every unit has its own switch under it. The C MIM is
# turned a quarter, 1.22 um across and 1.14 um along the column, so both MIMs keep one pitch.
UNIT = 1.75                 # MIM pitch in a bit (MIM.b)
STEP = 3.29                 # MIM pitch across bits: bp plates 1.64 um apart on TopMetal1
C_X = 4.79                  # C MIM: its dia strip (1.64 um wide) 1.65 um from the bp plate
C_ACROSS = 1.22
MIRROR = 2 * C_X + 4.42     # inner column = outer column mirrored; dia strips 1.64 um apart
OUTER = [(2, 2), (5, 16)]                    # bit, slots, from the bottom
INNER = [(0, 3), (3, 4), (4, 8), (1, 1)]     # bit 0: three D MIMs, its C MIM on the highest
LINE_PITCH = 0.42
LINE_LOW = -2.1             # trim lines enter at the bank's bottom edge
BANK_EDGE = 15.6

# Bit 0 starts the inner column and its C MIM starts the inner dia strip, so no strip runs
# beside its other two D plates: with a strip beside them bp0 took 0.66 fF of dia against
# 0.29 fF for a unit, and bit 0 weighed 1.38 steps. dia leaves through the gap above bit 0:
# bp0's plate, its vss frame, the exit pad, a vss bar, then bp3's plate 1 um from the pad.
DIA_V = Y_DIA - Y_BANK
EXIT_PAD = 0.31             # half the exit's Metal5 pad
FRAME = 0.25                # bp0's C plate to its vss frame (Mn.e)
EXIT_V = 1.74 + FRAME + 0.75 + EXIT_PAD     # exit pad above bit 0's C MIM
EXIT_GAP = EXIT_V + EXIT_PAD + 1.0 + 0.6    # bit 0's C MIM to bit 3's first


def slots(bits):
    """(bit, v, has a C MIM) for every D MIM of a column."""
    found, v = [], 0.0
    for bit, count in bits:
        for index in range(count):
            found.append((bit, v, bit != 0 or index == count - 1))
            v += UNIT
        v += EXIT_GAP - UNIT if bit == 0 else STEP - UNIT
    return found


def switch(pen, bit, v, line, to_rail):
    """A unit's switch: drain up to its bp bridge, source and a ptap to the vss plate, gate to the line."""
    width = SWITCH_W[bit]
    x, y = 1.595, v + 0.2
    pen.place("nmos", x, y, w=f"{width}u", l="0.13u", ng=1)
    source, drain, gate = x + 0.15, x + 0.66, x + 0.34

    # gate: poly pad above, contact, Metal1 to the bit's line
    top = y + width + 0.25
    pen.box("GatPoly", gate, y + width, gate + 0.13, top)
    pen.box("GatPoly", gate - 0.085, top, gate + 0.215, top + 0.3)
    pen.box("Cont", gate - 0.015, top + 0.07, gate + 0.145, top + 0.23)
    pen.box("Metal1", line - 0.145, top + 0.02, gate + 0.195, top + 0.28)
    pen.via(1, line, top + 0.15)

    # drain: Metal2 to the bp stack
    low = max(y + width / 2 - 0.195, y)
    pen.box("Metal1", drain - 0.125, low, drain + 0.125, low + 0.39)
    pen.via(1, drain, y + width / 2)
    pen.box("Metal2", drain - 0.145, y + width / 2 - 0.1, 3.49, y + width / 2 + 0.1)
    pen.stack(3.3, y + width / 2, 2, 5)

    # source: Metal1 bar below, a ptap at its end, stack to the vss plate
    pen.box("Metal1", source - 0.08, y - 0.44, source + 0.08, y)
    pen.box("Metal1", x - 0.83, y - 0.44, source + 0.08, y - 0.18)
    pen.place("ptap1", x - 1.0, y - 0.5, w="0.5u", l="0.5u")
    pen.stack(x - 0.3, y - 0.31, 1, 5)
    if to_rail:
        pen.box("Metal1", x - 0.83, ROW - Y_BANK, x - 0.15, y - 0.18)      # down to the vss rail
    return top + 0.295


def unit_column(pen, found, bits, lines, strip):
    """D MIMs at u = 0, C MIMs at C_X, trim lines at negative u."""
    low, high = found[0][1], found[-1][1]
    c_slots = [v for _, v, c in found if c]
    pen.box("Metal5", -0.6, low - 0.6, 1.74, high + 1.75)                  # D bottom plates: vss
    for bit, count in bits:
        own = [v for b, v, _ in found if b == bit]
        own_c = [v for b, v, c in found if b == bit and c]
        end = 0.245 if count == 1 else 0.06                                # TopMetal1 1.64 um wide
        if len(own_c) < len(own):
            # D MIMs with no C beside them: the plate kept 3 um from dia, or it couples as a C
            # would; the part under the TopVia1 runs beside the dia strip no higher than the C MIM
            pen.box("TopMetal1", -0.06, own[0] - end, 1.58, own[-1] + 1.15 + end)
            pen.box("TopMetal1", -0.06, own_c[0] - 0.43, 2.89, own_c[0] + 1.21)
        else:
            pen.box("TopMetal1", -0.06, own[0] - end, 2.89, own[-1] + 1.15 + end)   # D top plates: bp
        pen.box("Metal5", C_X - 0.6, own_c[0] - 0.6, C_X + C_ACROSS + 0.6, own_c[-1] + 1.74)  # C bottom plates: bp
        for v in own:
            pen.place("cmim", 0, v, w="1.14u", l="1.15u")
        for v in own_c:
            pen.place("cmim", C_X + C_ACROSS, v, db.DTrans.R90, w="1.14u", l="1.22u")
            pen.box("Metal5", 1.95, v + 0.2, C_X - 0.5, v + 0.95)               # bp bridge
            pen.box("TopVia1", 2.05, v + 0.365, 2.47, v + 0.785)
            line_top = switch(pen, bit, v, lines[bit], v == c_slots[0])
        pen.box("Metal2", lines[bit] - 0.1, LINE_LOW, lines[bit] + 0.1, line_top)
    pen.box("TopMetal1", C_X - 0.25, strip[0], C_X + 1.39, strip[1])          # C top plates: dia


OUTER_LINES = {2: -0.1, 5: -0.1 - LINE_PITCH}
INNER_LINES = {bit: -0.1 - LINE_PITCH * index for index, (bit, _) in enumerate(INNER)}
LINES = OUTER_LINES | {bit: MIRROR - u for bit, u in INNER_LINES.items()}   # in the bank's frame

# the inner column ends level with the outer one and starts below it
outer = slots(OUTER)
inner = slots(INNER)
inner = [(bit, v + outer[-1][1] - inner[-1][1], c) for bit, v, c in inner]
c_top = outer[-1][1]
strip_top = c_top + 2.21
bank = layout.create_cell("trim_bank")
bank_pen = Pen(bank)
inner_pen = Pen(bank, db.DTrans(db.DTrans.M90, MIRROR, 0))
bit0 = next(v for bit, v, c in inner if bit == 0 and c)
unit_column(bank_pen, outer, OUTER, OUTER_LINES, (-1.7, strip_top))
unit_column(inner_pen, inner, INNER, INNER_LINES, (bit0 - 0.06, strip_top))
bank_pen.box("Metal5", MIRROR / 2 - 0.1, -1.4, MIRROR / 2 + 0.1, c_top + 1.75)   # shield between bp plates
bank_pen.stack(MIRROR / 2, -1.2, 1, 5)
bank_pen.box("Metal1", MIRROR / 2 - 0.15, ROW - Y_BANK, MIRROR / 2 + 0.15, -1.2)

# The dia strips join above the columns, 1 um past bit 1's C MIM, and the outer strip keeps
# the join it had below bit 2: bits 1 and 2, the strips' end units, so keep the coupling to
# dia they had (0.40 and 0.66 fF, where strips ended level with their C MIMs gave 0.34 and
# 0.57 fF).
bank_pen.box("TopMetal1", C_X - 0.25, strip_top - 1.64, MIRROR - C_X + 0.25, strip_top)
bank_pen.box("TopMetal1", C_X - 0.25, -1.7, MIRROR / 2 + 0.5, -0.06)       # over the shield's foot

# bp0's vss frame: Metal5 beside its C plate's two ends. The half unit's lower MIMs share one
# plate and have no switch, bridge or C plate of their own, so bp0 carried 1.9 fF of wiring
# to vss where three units carry 2.9 fF; the frame brings it to 2.95 fF.
for low in (bit0 + 1.74 + FRAME, bit0 - 0.6 - FRAME - 0.5):
    inner_pen.box("Metal5", 1.7, low, C_X + C_ACROSS + 0.6, low + 0.5)

# dia's exit: a pad under the inner strip, a vss bar between it and bp3's plate (so bp3's end
# unit faces vss, as bp0's does), Metal4 under the inner D column's vss plate to the core's
# dia track
exit_v = bit0 + EXIT_V
inner_pen.box("Metal5", 1.7, exit_v + EXIT_PAD + 0.21, C_X + C_ACROSS + 0.6, exit_v + EXIT_PAD + 0.41)
DIA_U = MIRROR - C_X - 0.57
RISER_U = MIRROR - 0.4
bank_pen.box("Metal5", DIA_U - EXIT_PAD, exit_v - EXIT_PAD, DIA_U + EXIT_PAD, exit_v + EXIT_PAD)
bank_pen.box("TopVia1", DIA_U - 0.21, exit_v - 0.21, DIA_U + 0.21, exit_v + 0.21)
bank_pen.via(4, DIA_U, exit_v)
bank_pen.box("Metal4", DIA_U - 0.2, exit_v - 0.15, RISER_U + 0.15, exit_v + 0.15)
bank_pen.box("Metal4", RISER_U - 0.15, exit_v - 0.15, RISER_U + 0.15, DIA_V + 0.15)
bank_pen.box("Metal4", RISER_U - 0.15, DIA_V - 0.15, BANK_EDGE, DIA_V + 0.15)


# ---- core ----
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
kit = db.Layout()
kit.read(KIT)
kit_cells = {}

top = layout.create_cell("comparator")
pen = Pen(top)
X_BANK = CORE + BANK_EDGE
top.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(-X_BANK, Y_BANK)))
top.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(db.DTrans.M90, X_BANK, Y_BANK)))


def kit_cell(name, x, y, left=False, vdd_below=True):
    """A kit cell in a row from y (vdd there, or vss); left: mirrored, ending at x."""
    if name not in kit_cells:
        kit_cells[name] = layout.create_cell(name)
        kit_cells[name].copy_tree(kit.cell(name))
    if vdd_below:
        trans = db.DTrans(db.DTrans.R180 if left else db.DTrans.M0, x, y + ROW)
    else:
        trans = db.DTrans(db.DTrans.M90 if left else db.DTrans.R0, x, y)
    top.insert(db.DCellInstArray(kit_cells[name].cell_index(), trans))
    return lambda cx, cy: trans * db.DPoint(cx, cy)


def pin_via(point):
    """Via1 onto a kit cell's Metal1 pin, with a Metal2 pad."""
    pen.via(1, point.x, point.y)
    pen.box("Metal2", point.x - 0.1, point.y - 0.145, point.x + 0.1, point.y + 0.145)


def gate_contact(x, y):
    pen.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    pen.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def strip_via(x, y):
    pen.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    pen.via(1, x, y)


# supply rails: bottom row (vdd at 0, vss at ROW), SR latch rows (vdd at Y_TOP, vss, vdd)
EDGE = X_BANK + 0.8
pen.box("Metal1", -EDGE, -0.22, EDGE, 0.22)
pen.box("Metal1", -EDGE, ROW - 0.22, EDGE, ROW + 0.22)
pen.box("NWell", -EDGE, -0.39, EDGE, 2.03)
pen.box("Metal1", -CORE + 0.3, Y_TOP - 0.22, CORE - 0.3, Y_TOP + 0.22)
pen.box("Metal1", -CORE + 0.3, Y_TOP + ROW - 0.22, CORE - 0.3, Y_TOP + ROW + 0.22)
for x, low, high, end in ((-6.7, ROW, Y_TOP + ROW, -5.9), (6.7, 0.0, Y_TOP, 6.7)):   # vss and vdd straps
    pen.box("Metal3", x - 0.1, low - 0.2, x + 0.1, high + 0.2)
    pen.box("Metal3", min(x, end) - 0.1, high - 0.2, max(x, end) + 0.1, high + 0.2)
    pen.stack(x, low, 1, 3)
    pen.stack(end, high, 1, 3)

# CLOCK GATE: en_b = !cmp_en, phi0 = !(clk | en_b), phi = buf(phi0)
phi_buffer = kit_cell("sg13g2_buf_4", -0.3, 0.0, left=True)
gate = kit_cell("sg13g2_nor2_1", -4.14, 0.0, left=True)
enable = kit_cell("sg13g2_inv_1", -6.06, 0.0, left=True)
phi0, phi0_in = gate(1.41, 2.7), phi_buffer(2.925, 1.68)
pen.stack(phi0.x, phi0.y, 1, 3)
pen.stack(phi0_in.x, phi0_in.y, 1, 3)
pen.wire("Metal3", [(phi0.x, phi0.y), (phi0_in.x, phi0.y), (phi0_in.x, phi0_in.y)])
en_b, en_b_in = enable(0.97, 0.88), gate(1.41, 1.685)
pin_via(en_b)
pin_via(en_b_in)
pen.wire("Metal2", [(en_b.x, en_b.y), (en_b_in.x, en_b.y), (en_b_in.x, en_b_in.y)])
PORT_X = {"clk": gate(0.515, 1.685).x, "cmp_en": enable(0.47, 1.685).x, "inp": -2.7, "inn": 2.7}
for point in (gate(0.515, 1.685), enable(0.47, 1.685)):
    pin_via(point)
    pen.wire("Metal2", [(point.x, point.y), (point.x, 0.0)])

# TAIL: XMt, strips S D S D from the left, gates from below; XM11 in the bottom row's n-well
pen.place("nmos", -0.66, Y_TAIL, w="6u", l="0.13u", ng=3)
for x in (-0.51, 0.51):
    pen.box("Metal1", x - 0.08, ROW, x + 0.08, Y_TAIL)
for x in (-0.32, 0.19, 0.70):
    pen.box("GatPoly", x, Y_TAIL - 0.3, x + 0.13, Y_TAIL)
pen.box("GatPoly", -0.405, Y_TAIL - 0.55, 0.915, Y_TAIL - 0.25)
pen.box("Cont", -0.08, Y_TAIL - 0.48, 0.08, Y_TAIL - 0.32)
pen.stack(0.0, Y_TAIL - 0.4, 1, 3)
phi_out = phi_buffer(0.875, 1.78)
pin_via(phi_out)
pen.wire("Metal2", [(phi_out.x, phi_out.y), (0.0, phi_out.y)])
pen.wire("Metal2", [(0.0, 1.4), (0.0, Y_TAIL - 0.4)])
pen.place("pmos", 0.4, 0.45, w="0.5u", l="0.13u", ng=1)
pen.box("Metal1", 0.47, 0.0, 0.63, 0.45)
pen.box("GatPoly", 0.74, 0.95, 0.87, 1.25)
gate_contact(0.805, 1.35)
pen.stack(0.0, 1.4, 1, 2)
pen.box("Metal1", -0.15, 1.22, 0.935, 1.48)
strip_via(1.06, 0.7)
pen.wire("Metal2", [(1.06, 0.7), (1.06, 6.2), (0.0, 6.2)])
strip_via(1.02, 6.2)                                         # the third finger's drain
strip_via(0.0, Y_TAIL + 1.0)
pen.wire("Metal2", [(0.0, Y_TAIL + 1.0), (0.0, Y_PAIR + 0.5)])

# INPUT PAIR: fingers dummy A A B B B B A A dummy on one diffusion, sources shared
pen.place("nmos", -3.55, Y_PAIR, w="20u", l="0.3u", ng=10)
strips = [-3.4 + 0.68 * index for index in range(11)]
gates = [-3.06 + 0.68 * index for index in range(10)]
B_LEVEL, A_LEVEL = Y_PAIR - 0.39, Y_PAIR - 1.21
pen.place("nmos", -5.71, Y_PAIR, w="4u", l="0.3u", ng=2)    # XK1 on inp
pen.place("nmos", 4.05, Y_PAIR, w="4u", l="0.3u", ng=2)     # XK2 on inn
for x, level in ([(gates[index], A_LEVEL) for index in (1, 2, 7, 8)]
                 + [(gates[index], B_LEVEL) for index in (3, 4, 5, 6)]
                 + [(-5.22, A_LEVEL), (-4.54, A_LEVEL), (4.54, B_LEVEL), (5.22, B_LEVEL)]):
    pen.box("GatPoly", x - 0.15, level - 0.15, x + 0.15, Y_PAIR)
    pen.box("Cont", x - 0.08, level - 0.08, x + 0.08, level + 0.08)
pen.box("Metal1", -5.37, A_LEVEL - 0.16, gates[8] + 0.15, A_LEVEL + 0.16)
pen.box("Metal1", gates[3] - 0.15, B_LEVEL - 0.16, 5.37, B_LEVEL + 0.16)
pen.via(1, PORT_X["inp"], A_LEVEL)
pen.via(1, PORT_X["inn"], B_LEVEL)
pen.wire("Metal2", [(PORT_X["inp"], A_LEVEL), (PORT_X["inp"], 0.0)])
pen.wire("Metal2", [(PORT_X["inn"], B_LEVEL), (PORT_X["inn"], 0.0)])
for index in (0, 1, 3, 5, 7, 9, 10):                         # tail
    strip_via(strips[index], Y_PAIR + 0.5)
pen.wire("Metal2", [(strips[0], Y_PAIR + 0.5), (strips[10], Y_PAIR + 0.5)])
for index, y in ((2, Y_DIA), (8, Y_DIA), (4, Y_DIB), (6, Y_DIB)):   # drains up to their tracks
    pen.box("Metal1", strips[index] - 0.08, Y_PAIR + 2.0, strips[index] + 0.08, y)
    strip_via(strips[index], y)

# dummies: gate, source and drain on tail, so LVS drops them as shorted
for gate_x, strip_x in ((gates[0], strips[1]), (gates[9], strips[9])):
    pen.box("GatPoly", gate_x - 0.15, Y_PAIR + 2.0, gate_x + 0.15, Y_PAIR + 2.48)
    pen.box("Cont", gate_x - 0.08, Y_PAIR + 2.25, gate_x + 0.08, Y_PAIR + 2.41)
    pen.box("Metal1", min(gate_x, strip_x) - 0.13, Y_PAIR + 2.2, max(gate_x, strip_x) + 0.13, Y_PAIR + 2.46)
    pen.box("Metal1", strip_x - 0.08, Y_PAIR + 2.0, strip_x + 0.08, Y_PAIR + 2.46)

# kick devices: sources and drains on phi, which comes down both sides of the core
PHI_X = 6.25
for side in (-1, 1):
    for index in range(3):
        strip_via(side * (4.2 + 0.68 * index), Y_PAIR + 1.0)
    pen.wire("Metal2", [(side * 4.2, Y_PAIR + 1.0), (side * PHI_X, Y_PAIR + 1.0)])
    pen.via(2, side * PHI_X, Y_PAIR + 1.0)
    pen.box("Metal3", side * PHI_X - 0.1, Y_PAIR + 0.855, side * PHI_X + 0.1, Y_LATCH_P + 1.505)
pen.box("Metal3", -PHI_X - 0.1, Y_TAIL - 0.5, PHI_X + 0.1, Y_TAIL - 0.3)      # both sides alike, so
for side in (-1, 1):                                                         # inp and inn see the same phi
    pen.box("Metal3", side * PHI_X - 0.1, Y_TAIL - 0.5, side * PHI_X + 0.1, Y_PAIR + 1.0)

# dia and dib tracks, of equal length; out to the banks on Metal4
EXIT = CORE - 0.25
pen.wire("Metal2", [(-EXIT, Y_DIA), (strips[8], Y_DIA)])
pen.wire("Metal2", [(strips[2], Y_DIB), (EXIT, Y_DIB)])
pen.stack(-EXIT, Y_DIA, 2, 4)
pen.stack(EXIT, Y_DIB, 2, 4)
pen.box("Metal4", -CORE - 0.1, Y_DIA - 0.15, -EXIT + 0.19, Y_DIA + 0.15)
pen.box("Metal4", EXIT - 0.19, Y_DIB - 0.19, EXIT + 0.15, Y_DIA + 0.15)
pen.box("Metal4", EXIT - 0.15, Y_DIA - 0.15, CORE + 0.1, Y_DIA + 0.15)

# LATCH: NMOS and PMOS in four columns A B A B on one poly each, gates cross-coupled
LATB, LATA = Y_LATCH_N + 1.33, Y_LATCH_N + 2.39             # Metal1 tracks between N and P
COLUMNS = [-1.95, -0.85, 0.85, 1.95]
for index, x in enumerate(COLUMNS):
    pen.place("nmos", x - 0.44, Y_LATCH_N, w="1u", l="0.2u", ng=1)
    pen.place("pmos", x - 0.44, Y_LATCH_P, w="1u", l="0.2u", ng=1)
    pen.box("GatPoly", x - 0.1, Y_LATCH_N + 1.0, x + 0.1, Y_LATCH_P)
    a_column = index % 2 == 0
    gate_contact(x, LATB if a_column else LATA)
    drain = x - 0.29 if a_column else x + 0.29
    source = x + 0.29 if a_column else x - 0.29
    strip_via(drain, Y_LATCH_N + 0.5)
    strip_via(drain, Y_LATCH_P + 0.5)
    pen.wire("Metal2", [(drain, Y_LATCH_N + 0.5), (drain, Y_LATCH_P + 0.5)])
    pen.via(1, drain, LATA if a_column else LATB)
    track = Y_DIA if a_column else Y_DIB                      # NMOS source to dia or dib
    pen.box("Metal1", source - 0.08, track, source + 0.08, Y_LATCH_N)
    nearest = min((strips[k] for k in ((2, 8) if a_column else (4, 6))), key=lambda strip: abs(strip - source))
    if abs(nearest - source) > 0.5:
        strip_via(source, track)
    else:                                                     # onto the pair's via
        pen.box("Metal1", min(source, nearest) - 0.105, track - 0.145, max(source, nearest) + 0.105, track + 0.145)
    pen.box("Metal1", source - 0.08, Y_LATCH_P + 1.0, source + 0.08, Y_TOP)   # PMOS source to vdd
pen.box("Metal1", -2.08, LATB - 0.13, 2.95, LATB + 0.13)
pen.box("Metal1", -2.95, LATA - 0.13, 2.08, LATA + 0.13)

# PRECHARGE: XM9 (lata) and XM7 (dia) on side A, XM10 (latb) and XM8 (dib) mirrored
for side in (-1, 1):
    for x, drain_y in ((3.1, LATA - 0.13 if side < 0 else LATB - 0.13), (4.25, Y_DIA if side < 0 else Y_DIB)):
        near = x == 3.1
        pen.place("pmos", side * x - 0.405, Y_LATCH_P, w="1u", l="0.13u", ng=1)
        drain, source = side * (x - 0.255 if near else x + 0.255), side * (x + 0.255 if near else x - 0.255)
        pen.box("Metal1", drain - 0.08, drain_y, drain + 0.08, Y_LATCH_P)
        if not near:
            strip_via(drain, drain_y)
        pen.box("Metal1", source - 0.08, Y_LATCH_P + 1.0, source + 0.08, Y_TOP)
        pad = side * (x - 0.165 if near else x + 0.165)
        pen.box("GatPoly", side * x - 0.065, Y_LATCH_P + 1.0, side * x + 0.065, Y_LATCH_P + 1.2)
        pen.box("GatPoly", min(pad, side * x) - 0.15, Y_LATCH_P + 1.2, max(pad, side * x) + 0.15, Y_LATCH_P + 1.52)
        pen.box("Cont", pad - 0.08, Y_LATCH_P + 1.28, pad + 0.08, Y_LATCH_P + 1.44)
        pen.box("Metal1", pad - 0.16, Y_LATCH_P + 1.2, pad + 0.16, Y_LATCH_P + 1.52)
        pen.via(1, pad, Y_LATCH_P + 1.36)
pen.wire("Metal2", [(-PHI_X, Y_LATCH_P + 1.36), (PHI_X, Y_LATCH_P + 1.36)])
for side in (-1, 1):
    pen.via(2, side * PHI_X, Y_LATCH_P + 1.36)
pen.box("NWell", -CORE + 0.3, Y_LATCH_N + 1.35, CORE - 0.3, Y_TOP)
pen.box("pSD", -4.835, Y_LATCH_P - 0.3, 4.835, Y_LATCH_P + 1.3)        # one implant over the PMOS row

# SR LATCH: lata -> Xia -> sa, latb -> Xib -> sb, each inverter's input at its riser; the
# NOR2 pair and out = !qb in a second row, side by side, so q and qb stay short
RISER = COLUMNS[3] + 0.29
Y_NOR = Y_TOP + ROW                                          # vss at its bottom, shared
SITE = 0.48                                                  # the two rows share a rail: one site grid
xia = kit_cell("sg13g2_inv_1", -4 * SITE, Y_TOP, left=True)
xib = kit_cell("sg13g2_inv_1", 4 * SITE, Y_TOP)


xsr2 = kit_cell("sg13g2_nor2_2", 0.0, Y_NOR, left=True, vdd_below=False)
xsr1 = kit_cell("sg13g2_nor2_2", 0.0, Y_NOR, vdd_below=False)
xob = kit_cell("sg13g2_inv_1", -2.88, Y_NOR, left=True, vdd_below=False)
pen.box("Metal1", -4.32, Y_NOR + ROW - 0.22, CORE - 0.6, Y_NOR + ROW + 0.22)
pen.box("Metal3", 6.6, Y_TOP, 6.8, Y_NOR + ROW + 0.2)       # vdd strap on up
pen.stack(6.7, Y_NOR + ROW, 1, 3)
for side, inverter, nor in ((-1, xia, xsr2), (1, xib, xsr1)):
    point = inverter(0.47, 1.685)
    pen.via(2, side * RISER, Y_LATCH_P + 0.45)
    pen.wire("Metal3", [(side * RISER, Y_LATCH_P + 0.45), (side * RISER, point.y), (point.x, point.y)])
    pen.stack(point.x, point.y, 1, 3)
    out, into = inverter(0.97, 0.98), nor(0.94, 1.685)         # sa or sb
    pin_via(out)
    pin_via(into)
    pen.wire("Metal2", [(out.x, out.y), (out.x, Y_NOR - 0.6), (into.x, Y_NOR - 0.6), (into.x, into.y)])
q, qb = xsr1(1.935, 2.47), xsr2(1.955, 0.8)                # q above the inputs, qb below
q_in, qb_in = xsr2(1.96, 1.685), xsr1(1.96, 1.685)
pin_via(q)
pin_via(q_in)
pen.wire("Metal2", [(q.x, q.y), (q_in.x, q.y), (q_in.x, q_in.y)])
pen.via(1, qb.x, qb.y)
pen.box("Metal2", qb.x - 0.145, qb.y - 0.25, qb.x + 0.145, qb.y + 0.25)
pen.via(2, qb.x, qb.y)
pen.stack(qb_in.x, qb_in.y, 1, 3)
pen.wire("Metal3", [(qb.x, qb.y), (qb_in.x, qb.y), (qb_in.x, qb_in.y)])
buffer_in = xob(0.47, 1.685)
pen.stack(buffer_in.x, buffer_in.y, 1, 3)
pen.wire("Metal3", [(qb.x, qb.y), (buffer_in.x, qb.y), (buffer_in.x, buffer_in.y)])
out_pin = xob(0.97, 0.98)
pin_via(out_pin)
pen.wire("Metal2", [(out_pin.x, out_pin.y), (out_pin.x, Y_NOR + ROW)])

# TRIM: side A's lines run down to the ports; a Metal4 bus takes trim<k> to Xtb<k> under bank B,
# whose output climbs to side B's line
line_bottom = Y_BANK + LINE_LOW
inverter_x = {4: 9.6, 3: 11.04, 0: 12.48, 1: 13.92, 5: 19.0, 2: 20.44}
jog_y = {4: 3.3, 3: 3.72, 0: 4.14, 1: 4.56, 5: 3.3, 2: 3.72}
for bit in range(6):
    line_a, line_b = LINES[bit] - X_BANK, X_BANK - LINES[bit]
    pen.box("Metal2", line_a - 0.1, 0.0, line_a + 0.1, line_bottom + 0.1)
    PORT_X[f"trim{bit}"] = line_a
    bus_y = 0.5 + 0.42 * bit
    pen.via(2, line_a, bus_y)
    pen.box("Metal3", line_a - 0.145, bus_y - 0.1, line_a + 0.575, bus_y + 0.1)
    pen.via(3, line_a + 0.43, bus_y)
    inverter = kit_cell("sg13g2_inv_1", inverter_x[bit], 0.0)
    into, out = inverter(0.47, 1.685), inverter(0.97, 0.78)
    pen.wire("Metal4", [(line_a + 0.43, bus_y), (into.x, bus_y)])
    pen.via(3, into.x, bus_y)
    pen.wire("Metal3", [(into.x, bus_y), (into.x, into.y)])
    pen.stack(into.x, into.y, 1, 3)
    pen.box("Metal3", into.x - 0.19, into.y - 0.19, into.x + 0.19, into.y + 0.19)
    pin_via(out)
    pen.wire("Metal2", [(out.x, out.y), (out.x, jog_y[bit])])
    pen.box("Metal2", out.x - 0.19, jog_y[bit] - 0.19, out.x + 0.19, jog_y[bit] + 0.19)
    pen.via(2, out.x, jog_y[bit])
    pen.via(2, line_b, jog_y[bit])
    pen.wire("Metal3", [(out.x, jog_y[bit]), (line_b, jog_y[bit])])
    pen.box("Metal2", line_b - 0.1, jog_y[bit] - 0.145, line_b + 0.1, line_bottom + 0.1)

# ---- ports ----
for name, x in PORT_X.items():
    top.shapes(text["Metal2"]).insert(db.DText(name, x, 0.3))
top.shapes(text["Metal2"]).insert(db.DText("out", out_pin.x, Y_NOR + ROW - 0.3))
top.shapes(text["Metal1"]).insert(db.DText("vdd", -EDGE + 0.5, 0.0))
top.shapes(text["Metal1"]).insert(db.DText("vss", -EDGE + 0.5, ROW))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/comparator.gds")
