"""The slice assembled from the tile and the column and group blocks, with its ring cost."""

from primitives import *
from tile_array import *
from column_periphery import *
from group_periphery import *


# SLICE
# Column 15 is the group's fourth column, mirrored in x as every odd column is. From
# the bottom: amplifier and write driver across the group, the band of CS tracks, the
# precharge and mux leg, then the sixteen tiles. Row r sits in n-well r/2 and
# p-region (r+1)/2, and extra p+ strips close the bottom and top p-regions. Metal4
# drops join what the blocks leave on Metal3 at different heights; VSS takes the
# free Q position above the amplifier, since Q runs in the output latch alone.

GAP = 0.60
TILE_HEIGHT = TILE_Y[1] - TILE_Y[0]
RING_VIAS = (-0.45, 3.30)
MIRROR_X = 17.50                    # column 3's frame 13.80 to 18.40
DROPS = {"WE": 14.60, "VSS": 15.60, "PCHB": 16.80}
CS_TRACKS = [16.04 + 0.46 * index for index in range(8)]    # CS0 to CS3, then CSB0 to CSB3
PRE_LINES = {"VSS": 0.34, "DL": 1.35, "DLB": 2.05, "VDD": 3.06, "PCHB": 5.725}


def column_x(x):
    return MIRROR_X - x


def drop(cell, x, y1, y2, taps):
    """Metal4 from y1 to y2 with a via3 at each y in taps; a tap at y1 gets its end cap."""
    box(cell, "m4", x - 0.15, y1 - (0.145 if y1 in taps else 0.0), x + 0.15, y2)
    for y in taps:
        via(cell, "via3", x, y, below="tight", above=None)


def draw_slice(tile, pre, wdrv, sa):
    cell = layout.create_cell("lou_slice")
    cell.insert(pya.CellInstArray(sa.cell_index(), pya.Trans()))
    wdrv_y = sa.dbbox().top
    cell.insert(pya.CellInstArray(wdrv.cell_index(), pya.Trans(pya.Vector(0, um(wdrv_y)))))
    band_y = wdrv_y + wdrv.dbbox().top
    pre_y = CS_TRACKS[-1] + 0.40
    cell.insert(pya.CellInstArray(pre.cell_index(), pya.Trans(pya.Trans.M90, pya.Vector(um(MIRROR_X), um(pre_y)))))
    base = pre_y + pre.dbbox().top + GAP

    # tiles
    vss_taps, vdd_taps = [], []
    for row in range(16):
        if row % 2 == 0:
            origin = base + row * TILE_HEIGHT - TILE_Y[0]
            place = pya.Trans(pya.Trans.M90, pya.Vector(um(MIRROR_X), um(origin)))
            local = lambda value: origin + value
        else:
            origin = base + (row + 1) * TILE_HEIGHT + TILE_Y[0]
            place = pya.Trans(pya.Trans.R180, pya.Vector(um(MIRROR_X), um(origin)))
            local = lambda value: origin - value
        cell.insert(pya.CellInstArray(tile.cell_index(), place))
        label(cell, "m1", f"WL{row}", column_x(TILE_X[0] + 0.10), local(sum(WL_Y) / 2))
        for taps, rail in ((vss_taps, VSS_RAIL), (vdd_taps, VDD_RAIL)):
            rail_y = local(sum(rail) / 2)
            taps.append(rail_y)
            for strip_x in RING_VIAS:
                via(cell, "via1", column_x(strip_x), rail_y, along_x=False, above="long")
                via(cell, "via2", column_x(strip_x), rail_y, along_x=False, below=None)
    top = base + 16 * TILE_HEIGHT
    x1, x2 = column_x(EDGE_STRIPS[1][1]), column_x(EDGE_STRIPS[0][0])
    for strip_y in (base - 0.30, top):
        tap(cell, "p", x1, strip_y, x2, strip_y + 0.30, contacts=(x1 + 0.05, strip_y, x2 - 0.05, strip_y + 0.30))
        box(cell, "m1", x1 + 0.07, strip_y + 0.07, x2 - 0.07, strip_y + 0.23)

    # bitlines across the gap
    for net, x in (("BL", BL_X), ("BLB", BLB_X)):
        box(cell, "m2", column_x(x) - 0.10, base - GAP - 0.05, column_x(x) + 0.10, base + 0.05)
        label(cell, "m2", net, column_x(x), base - GAP / 2)

    # column selects into the band
    for net, x, track in (("CS", 1.01, CS_TRACKS[3]), ("CSB", 1.47, CS_TRACKS[7])):
        box(cell, "m3", 0.0, track - 0.105, GROUP_WIDTH, track + 0.105)
        box(cell, "m2", column_x(x) - 0.10, track - 0.10, column_x(x) + 0.10, pre_y + 0.05)
        via(cell, "via2", column_x(x), track, below="tight", above=None)
        label(cell, "m3", net, 1.0, track)

    # data lines from the group's straps to the column's mux leg
    for net in ("DL", "DLB"):
        y = pre_y + PRE_LINES[net]
        box(cell, "m3", STRAPS[net] - 0.24, y - 0.105, column_x(3.40) + 0.20, y + 0.105)
        drop(cell, STRAPS[net], band_y, y + 0.145, [y])
        label(cell, "m4", net, STRAPS[net], band_y - 1.0)

    # supplies and control lines between blocks
    sa_lines = {"WE": 3.67, "PCHB": 8.79}
    drop(cell, DROPS["WE"], sa_lines["WE"], wdrv_y + 0.80 + 0.145, [sa_lines["WE"], wdrv_y + 0.80])
    drop(cell, DROPS["PCHB"], sa_lines["PCHB"], pre_y + PRE_LINES["PCHB"] + 0.145,
         [sa_lines["PCHB"], pre_y + PRE_LINES["PCHB"]])
    drop(cell, DROPS["VSS"], wdrv_y + 0.34, vss_taps[-1] + 0.145,
         [wdrv_y + 0.34, pre_y + PRE_LINES["VSS"]] + vss_taps)
    drop(cell, STRAPS["VDD"], band_y, vdd_taps[-1] + 0.145, [pre_y + PRE_LINES["VDD"]] + vdd_taps)

    # ports
    for net, y in (("WE", sa_lines["WE"]), ("PCHB", sa_lines["PCHB"]), ("SAE", 3.22)):
        label(cell, "m3", net, 1.0, y)
    for net, y in (("VSS", 5.0), ("D", wdrv_y + 2.5), ("SO", 5.0), ("VDD", 5.0)):
        label(cell, "m4", net, STRAPS[net], y)
    return cell



# RING COST
# Without rings the strips' band between the NMOS and PMOS halves would close to a
# poly space, from PD1's upper gate contact to PU1's lower one, and the tile's sides
# would sit half an Activ space outside BL's pad and half a Metal2 space outside BLB.

STRIP_BAND = (1.08, 2.30)
BARE_TILE = ((BLB_X + 0.10 + 0.105) - (-0.06 - 0.105),
             TILE_HEIGHT - (STRIP_BAND[1] - STRIP_BAND[0] - 0.18))




def report(tile, slice_cell):
    tile_area = (TILE_X[1] - TILE_X[0]) * TILE_HEIGHT
    bare = BARE_TILE[0] * BARE_TILE[1]
    column = (TILE_X[1] - TILE_X[0]) * (16 * TILE_HEIGHT + 0.60)
    size = slice_cell.dbbox()
    print(f"slice: {size.width():.2f} x {size.height():.2f} um, {size.area():.1f} um2, "
          f"ring strips {tap_area(slice_cell):.1f} um2")
    print(f"tile: {TILE_X[1] - TILE_X[0]:.2f} x {TILE_HEIGHT:.2f} um, {tile_area:.2f} um2 "
          f"with rings, {BARE_TILE[0]:.2f} x {BARE_TILE[1]:.2f} um, {bare:.2f} um2 without, "
          f"{tile_area / bare:.2f} times")
    print(f"column of 16 tiles: {column:.1f} um2 with rings, {16 * bare:.1f} um2 without, "
          f"{column / (16 * bare):.2f} times")
