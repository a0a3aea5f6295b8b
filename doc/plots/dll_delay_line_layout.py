#!/usr/bin/env python3
# ============================================================================
# dll_delay_line_layout.py  -  render the drawn delay line to PNG
# ============================================================================

"""Usage: dll_delay_line_layout.py GDS OUT.PNG"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
MIN_HEIGHT_PX = 300
MAX_HEIGHT_PX = 1000
LEFT_PX = 190
RIGHT_PX = 40
TOP_PX = 40
BOTTOM_PX = 90
GAP_PX = 30
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def read_top_cell(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"{path}: not readable as GDS ({error})") from None

    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise SystemExit(f"{path}: no top cell")
    if len(tops) > 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, expected one ({', '.join(tops[:5])})")
    cell = layout.cell(tops[0])
    ghosts = sorted({layout.cell(index).name for index in cell.called_cells()
                     if layout.cell(index).is_ghost_cell()})
    if ghosts:
        print(f"{path}: warning, cells referenced but not defined: {', '.join(ghosts)}",
              file=sys.stderr)
    if cell.bbox().empty():
        raise SystemExit(f"{path}: top cell {cell.name} is empty")
    return cell.name, cell.dbbox()


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, the sky130A layer properties are needed")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise SystemExit(f"{path}: no such layer properties file")
    return str(path)


def frame(cell_box):
    # Scale the cell into the image inside fixed pixel margins, so the
    # dimension labels fit whatever the cell aspect.
    scale = cell_box.width() / (WIDTH_PX - LEFT_PX - RIGHT_PX)
    height_px = round(cell_box.height() / scale) + TOP_PX + BOTTOM_PX
    height_px = min(MAX_HEIGHT_PX, max(MIN_HEIGHT_PX, height_px))
    scale = max(scale, cell_box.height() / (height_px - TOP_PX - BOTTOM_PX))

    spare_x = (WIDTH_PX - LEFT_PX - RIGHT_PX) * scale - cell_box.width()
    spare_y = (height_px - TOP_PX - BOTTOM_PX) * scale - cell_box.height()
    left = cell_box.left - LEFT_PX * scale - spare_x / 2
    bottom = cell_box.bottom - BOTTOM_PX * scale - spare_y / 2
    target = db.DBox(left, bottom, left + WIDTH_PX * scale, bottom + height_px * scale)
    return target, height_px, GAP_PX * scale


def dimension(view, start, end, text, x_align, y_align):
    ruler = lay.Annotation()
    ruler.p1 = start
    ruler.p2 = end
    ruler.style = lay.Annotation.StyleArrowBoth
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = text
    ruler.main_position = lay.Annotation.PositionCenter
    ruler.main_xalign = x_align
    ruler.main_yalign = y_align
    view.insert_annotation(ruler)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    name, cell_box = read_top_cell(gds)
    properties = layer_properties()

    target, height_px, gap = frame(cell_box)

    # View
    view = lay.LayoutView()
    # The scale bar is drawn only while the grid is on, so the grid stays on
    # with every grid style invisible.
    for key, value in (("background-color", "#ffffff"),
                       ("text-color", "#000000"),
                       ("ruler-color", "#000000"),
                       ("grid-ruler-color", "#000000"),
                       ("grid-visible", "true"),
                       ("grid-style0", "invisible"),
                       ("grid-style1", "invisible"),
                       ("grid-style2", "invisible"),
                       ("grid-show-ruler", "true"),
                       ("default-font-size", "2")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), True)
    view.active_cellview_index = index
    view.load_layer_props(properties)
    view.add_missing_layers()
    view.max_hier()

    # Cell dimensions
    width_um, height_um = cell_box.width(), cell_box.height()
    dimension(view, db.DPoint(cell_box.left, cell_box.bottom - gap),
              db.DPoint(cell_box.right, cell_box.bottom - gap),
              f"{name}  {width_um:.2f} um wide",
              lay.Annotation.AlignCenter, lay.Annotation.AlignDown)
    dimension(view, db.DPoint(cell_box.left - gap, cell_box.bottom),
              db.DPoint(cell_box.left - gap, cell_box.top),
              f"{height_um:.2f} um high",
              lay.Annotation.AlignRight, lay.Annotation.AlignCenter)

    # Image
    try:
        view.save_image_with_options(str(png), WIDTH_PX, height_px, 0, 1, 0, target, False)
    except RuntimeError as error:
        raise SystemExit(f"{png}: not written ({error})") from None
    print(f"{png}: {name}, {width_um:.2f} x {height_um:.2f} um, {WIDTH_PX} x {height_px} px")


if __name__ == "__main__":
    main()
