#!/usr/bin/env python3
"""Draws arbos_bitcell, arbos_colsw and arbos_array on the SG13G2 layers and writes one GDS per cell."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

ROWS = 16
COLUMNS = 16

# bitcell grid, nm; the cell is point-symmetric about its centre but for its VDDC and VDD connections
CELL_W = 3960
CELL_H = 1700
X_LEFT = 700            # left NMOS strip: pull-down and pass gate
X_PU_LEFT = 1700        # left pull-up, and the VDDC rail above it
X_PU_RIGHT = 2260       # right pull-up, and the VDD rail above it
Y_PD = 400              # pull-down gate, lower edge
Y_PG = 1190             # pass gate, lower edge
Y_Q = 760               # storage-node contacts
X_WL = 1165             # word-line contact and its Metal2 jog
Y_WL = CELL_H // 2      # Metal3 word line

# collapse switch row, nm below the array's lower edge
SWITCH_H = 2700
Y_WA = -520
Y_ROW_A = -1130         # MPC and MPH, and the row's VDD rail
Y_WA_N = -1560
Y_ROW_B = -2080         # MPK
Y_SW_VSS = -2480
X_SW_VSS = 950
X_SW_STACK = 1200       # WA and WA_N vias, between the BL and VDDC rails
X_SW_TIE = 2900

CONT = 160
VIA = 190
GATE_L = 130


class Drawing:
    """Rectangles by layer and port labels, in nm."""

    def __init__(self, width, height):
        self.width, self.height = width, height
        self.shapes = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, metal, text, x, y, half=100):
        self.labels.append((metal, text, x, y, half))

    def add_turned(self):
        """Adds every shape drawn so far turned by 180 degrees about the cell's centre."""
        for layer, x1, y1, x2, y2 in list(self.shapes):
            self.shapes.append((layer, self.width - x2, self.height - y2, self.width - x1, self.height - y1))

    def put(self, layout, cell):
        for layer in LAYERS:
            boxes = db.Region([db.Box(*shape[1:]) for shape in self.shapes if shape[0] == layer])
            cell.shapes(layout.layer(*LAYERS[layer])).insert(boxes.merged())
        for metal, text, x, y, half in self.labels:
            cell.shapes(layout.layer(*PIN[metal])).insert(db.Box(x - half, y - half, x + half, y + half))
            cell.shapes(layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(x, y)))
        return cell


def contact(d, x, y, metal=(130, 80)):
    """Cont with its Metal1 landing, metal half-sizes given as (along x, along y)."""
    d.square("Cont", x, y, CONT)
    d.box("Metal1", x - metal[0], y - metal[1], x + metal[0], y + metal[1])


def via1(d, x, y, m1=(105, 145), m2=(100, 145)):
    d.square("Via1", x, y, VIA)
    d.box("Metal1", x - m1[0], y - m1[1], x + m1[0], y + m1[1])
    d.box("Metal2", x - m2[0], y - m2[1], x + m2[0], y + m2[1])


def via2(d, x, y, m2=(100, 145), m3=(145, 100)):
    d.square("Via2", x, y, VIA)
    d.box("Metal2", x - m2[0], y - m2[1], x + m2[0], y + m2[1])
    d.box("Metal3", x - m3[0], y - m3[1], x + m3[0], y + m3[1])


def poly_contact(d, x, y, metal=(80, 130)):
    d.square("GatPoly", x, y, 300)
    contact(d, x, y, metal)


def bitcell():
    w, h = CELL_W, CELL_H
    d = Drawing(w, h)

    # substrate tie column on the cell edge, shared with the mirrored neighbour
    d.box("Activ", -150, -150, 150, h + 150)
    d.box("pSD", -180, -180, 180, h + 180)
    d.box("Metal1", -105, -105, 105, h + 105)
    for y in (0, h):
        contact(d, 0, y)
        via1(d, 0, y)
        d.square("Metal2", 0, y, 380)
        via2(d, 0, y)
    d.box("Metal1", -150, -105, X_LEFT + 130, 105)
    d.box("Metal3", -190, -150, w + 190, 150)

    # left NMOS strip: source on VSS at the lower edge, bit line at the upper edge
    d.box("Activ", X_LEFT - 200, -150, X_LEFT + 200, Y_Q + 150)
    d.box("Activ", X_LEFT - 100, Y_Q + 150, X_LEFT + 100, h - 150)
    d.box("Activ", X_LEFT - 150, h - 150, X_LEFT + 150, h + 150)
    contact(d, X_LEFT, 0)
    contact(d, X_LEFT, Y_Q)
    contact(d, X_LEFT, h, (105, 80))
    d.box("Metal1", X_LEFT - 105, h - 220, X_LEFT + 105, h + 220)
    via1(d, X_LEFT, h)
    d.box("Metal2", X_LEFT - 100, -145, X_LEFT + 100, h + 145)

    # left pull-up: dog-bone, 0.15 um at the gate and 0.30 um under the contacts
    d.box("Activ", X_PU_LEFT - 150, -150, X_PU_LEFT + 150, 150)
    d.box("Activ", X_PU_LEFT - 75, 150, X_PU_LEFT + 75, Y_Q - 150)
    d.box("Activ", X_PU_LEFT - 150, Y_Q - 150, X_PU_LEFT + 150, Y_Q + 150)
    d.box("pSD", X_PU_LEFT - 375, -330, X_PU_LEFT + 375, Y_Q + 330)
    contact(d, X_PU_LEFT, Y_Q)

    # gate of the left inverter, with its contact beside the right pull-up's drain
    d.box("GatPoly", X_LEFT - 380, Y_PD, X_PU_RIGHT, Y_PD + GATE_L)
    poly_contact(d, X_PU_RIGHT, Y_PD + GATE_L // 2)

    # pass gate and its word-line contact
    d.box("GatPoly", X_LEFT - 280, Y_PG, X_WL, Y_PG + GATE_L)
    poly_contact(d, X_WL, Y_PG + GATE_L // 2)
    via1(d, X_WL, Y_PG + GATE_L // 2, m1=(150, 150))
    d.box("Metal2", X_WL - 120, Y_WL - 145, X_WL + 120, Y_PG + GATE_L // 2 + 145)
    via2(d, X_WL, Y_WL)

    # node Q: NMOS drain, PMOS drain and the right inverter's gate
    d.box("Metal1", X_LEFT - 130, Y_Q - 80, X_PU_LEFT + 80, Y_Q + 80)
    d.box("Metal1", X_PU_LEFT - 80, Y_Q - 130, X_PU_LEFT + 80, h - Y_PD - GATE_L // 2 + 130)

    # the right half is the left one turned about the centre; supplies and ties below are drawn once
    d.add_turned()

    # cell supply: the left source rises to the VDDC rail, the right one jogs over to it in Metal1
    contact(d, X_PU_LEFT, 0)
    via1(d, X_PU_LEFT, 0, m1=(105, 220))
    contact(d, X_PU_RIGHT, h)
    d.box("Metal1", X_PU_LEFT - 145, h - 105, X_PU_RIGHT + 130, h + 105)
    via1(d, X_PU_LEFT, h)
    d.box("Metal2", X_PU_LEFT - 100, -145, X_PU_LEFT + 100, h + 145)

    # n-well tie under the VDD rail, shared with the cell below
    d.box("Activ", X_PU_RIGHT - 150, -210, X_PU_RIGHT + 150, 210)
    contact(d, X_PU_RIGHT, 0, (150, 150))
    via1(d, X_PU_RIGHT, 0)
    d.box("Metal2", X_PU_RIGHT - 100, -145, X_PU_RIGHT + 100, h + 145)
    d.box("NWell", X_PU_LEFT - 460, -460, X_PU_RIGHT + 460, h + 460)

    # word line
    d.box("Metal3", 0, Y_WL - 100, w, Y_WL + 100)

    d.label("Metal2", "BL", X_LEFT, h // 2)
    d.label("Metal2", "BLB", w - X_LEFT, h // 2)
    d.label("Metal3", "WL", w // 2, Y_WL)
    d.label("Metal2", "VDDC", X_PU_LEFT, h // 2)
    d.label("Metal2", "VDD", X_PU_RIGHT, h // 2)
    d.label("Metal3", "VSS", w // 2, 0)
    return d


def column_switch():
    """Drawn below its column, from y = 0 down; MPC and MPH share the VDDC contact under the VDDC rail."""
    w = CELL_W
    d = Drawing(w, SWITCH_H)

    # substrate tie columns, continuing those of the bitcells
    for x in (0, w):
        d.box("Activ", x - 150, -SWITCH_H + 70, x + 150, -30)
        d.box("pSD", x - 180, -SWITCH_H + 40, x + 180, 0)
        d.box("Metal1", x - 105, Y_SW_VSS - 105, x + 105, 0)
        contact(d, x, Y_SW_VSS)
        via1(d, x, Y_SW_VSS)
        d.square("Metal2", x, Y_SW_VSS, 380)
        via2(d, x, Y_SW_VSS, m3=(145, 150))
    contact(d, 0, Y_ROW_A)
    d.box("Metal3", -190, Y_SW_VSS - 150, w + 190, Y_SW_VSS + 150)

    # row A: VSS | MPC | VDDC | MPH | VDD; the dog-bone steps keep 70 nm from the MPC gate (Gat.d)
    x_mpc = X_PU_LEFT - 370
    d.box("Activ", X_SW_VSS - 150, Y_ROW_A - 150, X_SW_VSS + 150, Y_ROW_A + 150)
    d.box("Activ", X_SW_VSS + 150, Y_ROW_A - 75, X_PU_LEFT - 150, Y_ROW_A + 75)
    d.box("Activ", X_PU_LEFT - 150, Y_ROW_A - 300, X_PU_RIGHT + 150, Y_ROW_A + 300)
    for x in (X_SW_VSS, X_PU_LEFT, X_PU_RIGHT):
        contact(d, x, Y_ROW_A)
    d.box("Metal1", -105, Y_ROW_A - 80, X_SW_VSS + 80, Y_ROW_A + 80)

    # MPC gate, WA_N, contacted below row A
    d.box("GatPoly", x_mpc - 150, Y_WA_N - 150, x_mpc + 150, Y_ROW_A + 75 + 180)
    contact(d, x_mpc, Y_WA_N, (80, 80))
    d.box("Metal1", X_SW_STACK - 145, Y_WA_N - 105, x_mpc + 130, Y_WA_N + 105)
    via1(d, X_SW_STACK, Y_WA_N, m2=(145, 250))
    via2(d, X_SW_STACK, Y_WA_N)
    d.box("Metal3", 0, Y_WA_N - 100, w, Y_WA_N + 100)

    # MPH gate, WA, contacted above row A
    x_mph = (X_PU_LEFT + X_PU_RIGHT) // 2
    d.box("GatPoly", x_mph - GATE_L // 2, Y_ROW_A - 300 - 180, x_mph + GATE_L // 2, Y_WA)
    poly_contact(d, x_mph, Y_WA)
    d.box("Metal1", X_SW_STACK - 145, Y_WA - 105, x_mph + 80, Y_WA + 105)
    via1(d, X_SW_STACK, Y_WA, m2=(145, 250))
    via2(d, X_SW_STACK, Y_WA)
    d.box("Metal3", 0, Y_WA - 100, w, Y_WA + 100)

    # row B: MPK from VDDC to VDD, gate on VSS
    x_vddc, x_mpk = 1420, 1640
    x_vdd = x_mpk + 1000 + 230
    d.box("Activ", x_vddc - 150, Y_ROW_B - 150, x_vddc + 150, Y_ROW_B + 150)
    d.box("Activ", x_vddc + 150, Y_ROW_B - 75, x_vdd - 150, Y_ROW_B + 75)
    d.box("Activ", x_vdd - 150, Y_ROW_B - 150, x_vdd + 150, Y_ROW_B + 150)
    contact(d, x_vddc, Y_ROW_B)
    contact(d, x_vdd, Y_ROW_B)
    d.box("Metal1", x_vddc - 80, Y_ROW_B - 80, X_PU_LEFT + 105, Y_ROW_B + 80)
    d.box("Metal1", X_PU_RIGHT - 105, Y_ROW_B - 80, x_vdd + 80, Y_ROW_B + 80)
    d.box("GatPoly", x_mpk, Y_ROW_B - 75 - 180, x_mpk + 1000, Y_ROW_B + 75 + 180)
    poly_contact(d, X_PU_RIGHT + 140, Y_SW_VSS, (80, 80))
    d.box("Metal1", X_PU_RIGHT + 10, Y_SW_VSS - 105, w, Y_SW_VSS + 105)

    # n-well tie beside MPH, on the VDD contact's metal
    d.box("Activ", X_SW_TIE - 150, Y_ROW_A - 210, X_SW_TIE + 150, Y_ROW_A + 210)
    contact(d, X_SW_TIE, Y_ROW_A)
    d.box("Metal1", X_PU_RIGHT, Y_ROW_A - 80, X_SW_TIE + 130, Y_ROW_A + 80)

    # rails from the column, and the row's VDD
    via1(d, X_PU_LEFT, Y_ROW_A, m1=(150, 150))
    via1(d, X_PU_RIGHT, Y_ROW_A)
    via1(d, X_PU_LEFT, Y_ROW_B)
    via1(d, X_PU_RIGHT, Y_ROW_B, m1=(145, 105))
    d.box("Metal2", X_PU_LEFT - 100, Y_ROW_B - 145, X_PU_LEFT + 100, 0)
    d.box("Metal2", X_PU_RIGHT - 100, Y_ROW_B - 145, X_PU_RIGHT + 100, 0)
    via2(d, X_PU_RIGHT, Y_ROW_A)
    d.box("Metal3", 0, Y_ROW_A - 100, w, Y_ROW_A + 100)

    # wells and implant; the strip above MPH joins the bitcells' implant so that no gap under 0.31 um is left
    d.box("NWell", 420, Y_ROW_B - 460, w - 390, -460)
    d.box("pSD", X_SW_VSS - 330, Y_ROW_A - 600, X_PU_RIGHT + 330, -530)
    d.box("pSD", x_vddc - 330, Y_ROW_B - 380, x_vdd + 330, Y_ROW_B + 380)
    d.box("pSD", X_PU_LEFT - 375, -530, X_PU_LEFT + 375, -330)

    d.label("Metal2", "VDDC", X_PU_LEFT, (Y_WA + Y_ROW_A) // 2)
    d.label("Metal3", "WA", w - 900, Y_WA)
    d.label("Metal3", "WA_N", w - 900, Y_WA_N)
    d.label("Metal3", "VDD", w - 900, Y_ROW_A)
    d.label("Metal3", "VSS", w - 900, Y_SW_VSS)
    return d


def array(layout, bitcell_cell, switch_cell):
    top = layout.create_cell("arbos_array")
    w, h = CELL_W, CELL_H
    for column in range(COLUMNS):
        mirrored = column % 2 == 1
        x = (column + 1) * w if mirrored else column * w
        top.insert(db.CellInstArray(switch_cell.cell_index(), db.Trans(db.Trans.M90 if mirrored else db.Trans.R0, x, 0)))
        for row in range(ROWS):
            flipped = row % 2 == 1
            y = (row + 1) * h if flipped else row * h
            rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                        (False, True): db.Trans.M0, (True, True): db.Trans.R180}[mirrored, flipped]
            top.insert(db.CellInstArray(bitcell_cell.cell_index(), db.Trans(rotation, x, y)))

    # bit lines through the switch row, labelled at the array's foot; labels on stubs of the top cell's own metal
    d = Drawing(COLUMNS * w, ROWS * h)
    for column in range(COLUMNS):
        left, right = column * w, (column + 1) * w
        for name, offset in (("BL", X_LEFT), ("BLB", w - X_LEFT)):
            x = right - offset if column % 2 else left + offset
            d.box("Metal2", x - 100, -SWITCH_H, x + 100, 0)
            d.label("Metal2", f"{name}{column}", x, -SWITCH_H + 150)
    for row in range(ROWS):
        y = row * h + Y_WL
        d.box("Metal3", 0, y - 100, 400, y + 100)
        d.label("Metal3", f"WL{row}", 200, y)
    for name, y in (("WA", Y_WA), ("WA_N", Y_WA_N), ("VDD", Y_ROW_A), ("VSS", Y_SW_VSS)):
        d.box("Metal3", 0, y - 100, 400, y + 100)
        d.label("Metal3", name, 200, y)
    return d.put(layout, top)


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = bitcell().put(layout, layout.create_cell("arbos_bitcell"))
    switch = column_switch().put(layout, layout.create_cell("arbos_colsw"))
    top = array(layout, cell, switch)
    for each in (cell, switch, top):
        each.write(str(out / f"{each.name}.gds"))


if __name__ == "__main__":
    main()
