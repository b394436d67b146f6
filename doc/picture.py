import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py GDS CELL PNG")
    gds, cell, png = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, 0)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"picture.py: {gds} holds no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 940)


main()
