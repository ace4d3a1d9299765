"""Tile and array: the 6T cell tile."""

from primitives import *


# CELL TILE
# Even-row orientation, NMOS half at the bottom edge. Rows 2k and 2k+1 face with
# their PMOS halves and rows 2k+1 and 2k+2 with their NMOS halves, so the strips of
# two facing tiles and the vertical strips at both edges close one ring per well.
# Bitlines on Metal2, wordline on Metal1, VDD and VSS on Metal3 rails. The cross
# couple crosses the strips on Metal2.

TILE_X = (-0.90, 3.70)
TILE_Y = (-0.84, 3.49)
P_STRIP = (1.15, 1.45)
N_STRIP = (1.93, 2.23)
NWELL_BOTTOM = 1.69
EDGE_STRIPS = ((-0.60, -0.30), (3.10, 3.40))
WL_Y = (-0.68, -0.52)
VSS_RAIL = (0.10, 0.48)
VDD_RAIL = (2.65, 3.03)
BL_X, BLB_X, Q_X, QB_X = 0.09, 2.85, 0.675, 1.68
PMOS_Y = 2.69


def draw_cell():
    cell = layout.create_cell("lou_cell")
    x_left, x_right = TILE_X
    y_bottom, y_top = TILE_Y

    # NMOS HALF
    # BL | PG0 | Q | PD0 | VSS | PD1 | QB | PG1 | BLB in one diffusion. The pass
    # gates' inner pads lie on the pull-downs' outer ones, wherever their widths put
    # the pass gates' other pads.
    sizes = {name: values[4:] for name, values in netlist("lou_cell").items()}
    pass_gate = pcell("nmos", *sizes["XPG0"])[1]
    transistor(cell, "nmos", *sizes["XPG0"], 0.51 - pass_gate["d"] + 0.15, 0.0)
    transistor(cell, "nmos", *sizes["XPD0"], 0.51, 0.0)
    transistor(cell, "nmos", *sizes["XPD1"], 1.02, 0.0)
    transistor(cell, "nmos", *sizes["XPG1"], 1.53, 0.0)

    # wordline
    box(cell, "m1", x_left, WL_Y[0], x_right, WL_Y[1])
    for gate in (0.375, 1.965):
        box(cell, "poly", gate - 0.065, WL_Y[0] - 0.07, gate + 0.065, -0.13)
        poly_contact(cell, gate, sum(WL_Y) / 2)

    # QB to PD0 below the diffusion
    box(cell, "poly", 0.85, -0.41, 0.98, -0.18)
    poly_contact(cell, 0.915, -0.26)
    box(cell, "m1", 0.785, -0.34, 1.76, -0.18)
    box(cell, "m1", 1.60, -0.34, 1.76, 0.65)

    # Q to PD1 above the diffusion
    box(cell, "poly", 1.36, 0.83, 1.49, 1.08)
    poly_contact(cell, 1.425, 0.93)
    box(cell, "m1", 0.58, 0.85, 1.555, 1.01)
    box(cell, "m1", 0.58, 0.65, 0.74, 1.01)

    # bitlines
    via(cell, "via1", BL_X, 0.15, along_x=False, below="land", above="land")
    box(cell, "m2", BL_X - 0.10, y_bottom, BL_X + 0.10, y_top)
    box(cell, "m1", 2.17, 0.005, 2.955, 0.295)
    via(cell, "via1", BLB_X, 0.15, along_x=False, below="land")
    box(cell, "m2", BLB_X - 0.10, y_bottom, BLB_X + 0.10, y_top)

    # VSS and the lower ends of Q and QB
    stack(cell, 1.17, 0.325, "m3", along_x=False)
    via(cell, "via1", Q_X, 0.325, along_x=False)
    via(cell, "via1", QB_X, 0.325, along_x=False)

    # STRIPS
    # p+ strip and the p+ edges of the p-region; the edges carry no contacts beside
    # the wordline, which crosses them on Metal1.
    left, right = EDGE_STRIPS[0][0], EDGE_STRIPS[1][1]
    tap(cell, "p", left, P_STRIP[0], right, P_STRIP[1])
    box(cell, "m1", left + 0.07, P_STRIP[0] + 0.07, right - 0.07, P_STRIP[1] - 0.07)
    for x1, x2 in EDGE_STRIPS:
        tap(cell, "p", x1, y_bottom, x2, P_STRIP[1], contacts=(x1, WL_Y[1] + 0.13, x2, P_STRIP[0] - 0.11))
        box(cell, "m1", x1 + 0.07, WL_Y[1] + 0.18, x2 - 0.07, P_STRIP[1] - 0.07)

    # n-well, continued past the top edge so that the mirrored tile's strips stay enclosed
    box(cell, "nwell", left - 0.24, NWELL_BOTTOM, right + 0.24, y_top + 0.24)
    tap(cell, "n", left, N_STRIP[0], right, N_STRIP[1])
    box(cell, "m1", left + 0.07, N_STRIP[0] + 0.07, right - 0.07, N_STRIP[1] - 0.07)
    for x1, x2 in EDGE_STRIPS:
        tap(cell, "n", x1, N_STRIP[0], x2, y_top, contacts=(x1, N_STRIP[1] + 0.11, x2, y_top - 0.02))
        box(cell, "m1", x1 + 0.07, N_STRIP[0] + 0.07, x2 - 0.07, y_top)

    # CROSS COUPLE
    box(cell, "m2", Q_X - 0.10, 0.18, Q_X + 0.10, 2.985)
    box(cell, "m2", QB_X - 0.10, 0.18, QB_X + 0.10, 1.80)
    box(cell, "m2", QB_X - 0.10, 1.60, 2.455, 1.80)
    box(cell, "m2", 2.255, 1.60, 2.455, 2.985)

    # PMOS HALF
    # Q | PU0 | VDD | PU1 | QB
    transistor(cell, "pmos", *sizes["XPU0"], 0.525, PMOS_Y)
    transistor(cell, "pmos", *sizes["XPU1"], 1.365, PMOS_Y)
    via(cell, "via1", Q_X, PMOS_Y + 0.15)
    via(cell, "via1", 2.355, PMOS_Y + 0.15)
    via(cell, "via1", 1.515, PMOS_Y + 0.15, below="land", above="land")
    via(cell, "via2", 1.515, PMOS_Y + 0.15, below=None)

    # Q to PU1 below the diffusion
    box(cell, "poly", 1.735, 2.30, 2.135, PMOS_Y - 0.10)
    box(cell, "cont", 1.855, 2.37, 2.015, 2.53)
    box(cell, "m1", 0.595, 2.37, 2.065, 2.53)
    box(cell, "m1", 0.595, 2.37, 0.755, PMOS_Y + 0.28)

    # QB to PU0 above the diffusion
    box(cell, "poly", 0.895, PMOS_Y + 0.40, 1.295, 3.40)
    box(cell, "cont", 1.015, 3.17, 1.175, 3.33)
    box(cell, "m1", 0.965, 3.17, 2.435, 3.33)
    box(cell, "m1", 2.275, PMOS_Y + 0.02, 2.435, 3.33)

    # RAILS AND PORTS
    box(cell, "m3", x_left, VSS_RAIL[0], x_right, VSS_RAIL[1])
    box(cell, "m3", x_left, VDD_RAIL[0], x_right, VDD_RAIL[1])
    label(cell, "m2", "BL", BL_X, 1.6)
    label(cell, "m2", "BLB", BLB_X, 1.6)
    label(cell, "m1", "WL", 0.0, sum(WL_Y) / 2)
    label(cell, "m3", "VDD", 0.0, sum(VDD_RAIL) / 2)
    label(cell, "m3", "VSS", 0.0, sum(VSS_RAIL) / 2)
    label(cell, "m1", "PW", 1.0, sum(P_STRIP) / 2)
    label(cell, "m1", "NW", 1.0, sum(N_STRIP) / 2)
    label(cell, "m1", "Q", 0.66, 0.5)
    label(cell, "m1", "QB", 1.68, 0.5)
    return cell
