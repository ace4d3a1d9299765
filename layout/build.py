"""`make layout`: every block drawn once by its region's module, each written to its
own GDS under build/gds, and the slice assembled from them."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import OUT, layout, pya
from tile_array import draw_cell
from column_periphery import draw_lou_pre, TILE_X
from group_periphery import draw_wdrv, draw_sa, draw_dout
from slice_assembly import draw_slice, report
from control_region import draw_ctrl, draw_latch, draw_coldec
from row_decoder import draw_rowdec


def main():
    os.makedirs(OUT, exist_ok=True)
    tile = draw_cell()
    column, height = draw_lou_pre()
    blocks = [draw_wdrv(), draw_sa(), draw_dout()]
    control = [draw_ctrl(), draw_coldec(), draw_latch()]
    slice_cell = draw_slice(tile, column, blocks[0], blocks[1])
    rowdec = draw_rowdec()
    for cell in [tile, column] + blocks + control + [slice_cell, rowdec]:
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(OUT, f"{cell.name}.gds"), options)
    print(f"lou_pre: {TILE_X[1] - TILE_X[0]:.2f} x {height:.2f} um")
    for cell in blocks + control + [rowdec]:
        size = cell.dbbox()
        print(f"{cell.name}: {size.width():.2f} x {size.height():.2f} um")
    report(tile, slice_cell)


main()

