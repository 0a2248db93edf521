import os
import klayout.db as db

PITCH = 3.0       # row pitch: the MIM plate (2.4 um) and its Metal5 space set it
ROWS = 16
LEFT = -0.6       # row-driver edge, where wl, x and xb end
VSS_STRAP = 12.15
VDD_STRAP = 12.75

layout = db.Layout()
layout.technology_name = "sg13g2"
layer = {name: layout.layer(number, 0) for name, number in {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopMetal1": 126,
    "NWell": 31}.items()}
text = {name: layout.layer(number, 25) for name, number in {
    "Metal2": 10, "Metal3": 30, "TopMetal1": 126}.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, device, x, y, **params):
    variant = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def via(cell, number, x, y):
    box(cell, f"Via{number}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strip_via(cell, x, y):
    """Via1 on a device's Metal1 strip, with a pad large enough for M1.d (0.09 um2)."""
    via(cell, 1, x, y)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.305)


def jumper(cell, x, y1, y2, pad=True):
    """Metal2 from a Via1 at y1 to a Via2 on a Metal3 track at y2, at least 0.75 um long (M2.d)."""
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < 0.75:
        low = (low + high - 0.75) / 2
        high = low + 0.75
    box(cell, "Metal2", x - 0.105, low, x + 0.105, high)
    if pad:
        strip_via(cell, x, y1)
    else:
        via(cell, 1, x, y1)
    via(cell, 2, x, y2)


def gate_pad(cell, gate_x, top):
    """Poly pad with one contact on the trunk level, and the poly up or down to the gate."""
    y = 1.61 if top else 0.29
    box(cell, "GatPoly", gate_x - 0.15, y - 0.15, gate_x + 0.15, y + 0.15)
    box(cell, "GatPoly", gate_x - 0.065, y, gate_x + 0.065, 0.9 if top else 0.6)
    box(cell, "Cont", gate_x - 0.08, y - 0.08, gate_x + 0.08, y + 0.08)


def unit_mims(cell):
    """Two cap_cmim units (w = l = 1.2 um), each with its Via4 below it on the plate's margin."""
    for x in (4.3, 6.1):
        place(cell, "cmim", x, 0.9, w="1.2u", l="1.2u")
        box(cell, "Via4", x + 0.505, 0.505, x + 0.695, 0.695)
    box(cell, "Metal4", 3.005, 0.45, 6.85, 0.75)


# ---- bitcell row ----
row = layout.create_cell("bitcell_row")
Y = 0.55                                       # bottom of every device's Activ
devices = [                                    # name, kind, x, w, dogbone (w = 0.15 um)
    ("PG1", "nmos", 0.0, 0.3, False), ("PD1", "nmos", 1.1, 0.15, True),
    ("N1", "nmos", 2.2, 0.4, False), ("N2", "nmos", 3.3, 0.4, False),
    ("P1", "pmos", 4.8, 0.8, False), ("P2", "pmos", 5.9, 0.8, False),
    ("PU1", "pmos", 7.0, 0.15, True), ("PU2", "pmos", 8.1, 0.15, True),
    ("PD2", "nmos", 9.7, 0.15, True), ("PG2", "nmos", 10.8, 0.3, False)]
left, right, gate, top = {}, {}, {}, {}
for name, kind, x, w, dogbone in devices:
    place(row, kind, x, Y, w=f"{w}u", l="0.13u", ng=1)
    left[name], right[name] = x + 0.15, x + (0.72 if dogbone else 0.66)
    gate[name] = x + (0.435 if dogbone else 0.405)
    top[name] = Y + max(w, 0.3)

# well and ties: the PMOS share one n-well strip along the column; every row has a ptap on
# each side of it and an ntap 1 um wide (NBL.a)
box(row, "NWell", 4.49, 0.0, 9.28, PITCH)
place(row, "ptap1", 1.57, 2.2, w="0.5u", l="0.5u")
place(row, "ptap1", 9.6, 2.2, w="0.5u", l="0.5u")
place(row, "ntap1", 7.485, 2.15, w="1.0u", l="0.6u")
for x in (1.82, 9.85, 7.985):
    via(row, 1, x, 2.45)
for x in (1.82, 9.85):
    box(row, "Metal1", x - 0.15, 2.27, x + 0.15, 2.63)

# q: bottom trunk, gates from below, drains down
box(row, "Metal1", 0.58, 0.21, 10.265, 0.37)
for name in ("N1", "P2", "PU2", "PD2"):
    gate_pad(row, gate[name], top=False)
for x in (right["PG1"], left["PD1"], left["PU1"]):
    box(row, "Metal1", x - 0.08, 0.21, x + 0.08, Y + 0.02)

# qb: top trunk, gates from above, drains up
box(row, "Metal1", 1.405, 1.53, left["PG2"] + 0.08, 1.69)
for name in ("PD1", "N2", "P1", "PU1"):
    gate_pad(row, gate[name], top=True)
for name, x in (("PU2", right["PU2"]), ("PD2", right["PD2"]), ("PG2", left["PG2"])):
    box(row, "Metal1", x - 0.08, top[name] - 0.02, x + 0.08, 1.69)

# shared drains: bp of each TG pair, vdd of the pull-ups
for a, b, y in (("N1", "N2", 0.75), ("P1", "P2", 0.95), ("PU1", "PU2", 0.70)):
    box(row, "Metal1", right[a] - 0.08, y - 0.145, left[b] + 0.08, y + 0.145)

# word line: PG1 from above, PG2 from below, both to Metal3
gate_pad(row, gate["PG1"], top=True)
gate_pad(row, gate["PG2"], top=False)
box(row, "Metal1", gate["PG1"] - 0.13, 1.53, 1.0, 1.74)
box(row, "Metal1", 10.6, 0.16, gate["PG2"] + 0.13, 0.37)
jumper(row, 0.85, 1.635, 1.02, pad=False)
jumper(row, 10.75, 0.265, 1.02, pad=False)

# Metal3 tracks: wl, x, xb under the MIM plate; vss under the gap between plates
box(row, "Metal3", LEFT, 0.92, 10.9, 1.12)                  # wl
box(row, "Metal3", LEFT, 1.34, 5.1, 1.54)                   # x
box(row, "Metal3", LEFT, 1.76, 6.71, 1.96)                  # xb
box(row, "Metal3", 7.835, 2.18, VDD_STRAP + 0.15, 2.48)     # vdd
box(row, "Metal3", 1.67, 2.70, VSS_STRAP + 0.15, 3.00)      # vss
jumper(row, left["N1"], 0.75, 1.44)
jumper(row, left["P1"], 0.95, 1.44)
jumper(row, right["N2"], 0.75, 1.86)
jumper(row, right["P2"], 0.95, 1.86)
jumper(row, right["PD1"], 0.70, 2.85)
jumper(row, left["PD2"], 0.70, 2.85)
jumper(row, 7.985, 0.70, 2.33, pad=False)
box(row, "Metal2", 7.88, 2.3, 8.09, 2.6)                    # on to the ntap
via(row, 2, VSS_STRAP, 2.85)
via(row, 2, VDD_STRAP, 2.33)

# bit lines
strip_via(row, left["PG1"], 0.70)
strip_via(row, right["PG2"], 0.70)

# bottom plate: both TG pairs to the Metal4 bar under the plate
for x, y in ((3.155, 0.75), (5.755, 0.95)):
    jumper(row, x, y, 0.6, pad=False)
    box(row, "Metal3", x - 0.4, 0.5, x + 0.4, 0.7)
    via(row, 3, x, 0.6)
unit_mims(row)

# ---- dummy row: the same units, bottom plates to vss ----
dummy = layout.create_cell("dummy_row")
unit_mims(dummy)
box(dummy, "Metal3", 2.755, 0.45, VSS_STRAP + 0.15, 0.75)
via(dummy, 3, 3.155, 0.6)
via(dummy, 2, VSS_STRAP, 0.6)

# ---- array ----
array = layout.create_cell("array")
for i in range(-1, ROWS + 1):
    cell = row if 0 <= i < ROWS else dummy
    array.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, i * PITCH)))
bottom, end = -PITCH, (ROWS + 1) * PITCH
box(array, "Metal2", 0.05, bottom, 0.25, end)                        # bl
box(array, "Metal2", 11.36, bottom, 11.56, end)                      # blb
box(array, "Metal2", VSS_STRAP - 0.15, bottom, VSS_STRAP + 0.15, end)
box(array, "Metal2", VDD_STRAP - 0.15, bottom, VDD_STRAP + 0.15, end)
box(array, "TopMetal1", 4.27, bottom + 0.87, 7.33, end - 0.87)       # col

# ---- ports ----
for name, x, y, metal in (("bl", 0.15, bottom + 0.2, "Metal2"), ("blb", 11.46, bottom + 0.2, "Metal2"),
                          ("vss", VSS_STRAP, bottom + 0.2, "Metal2"), ("vdd", VDD_STRAP, bottom + 0.2, "Metal2"),
                          ("col", 5.8, ROWS * PITCH / 2, "TopMetal1")):
    array.shapes(text[metal]).insert(db.DText(name, x, y))
for i in range(ROWS):
    for name, y in (("wl", 1.02), ("x", 1.44), ("xb", 1.86)):
        array.shapes(text["Metal3"]).insert(db.DText(f"{name}{i}", LEFT + 0.1, i * PITCH + y))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/array.gds")
