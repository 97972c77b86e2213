# Column picture for the design notes

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png):
    # lay the column on its side so the picture reads left to right, sense amplifier first
    source = db.Layout()
    source.read(gds)
    view = lay.LayoutView()
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    layout.dbu = source.dbu
    top = layout.create_cell("picture")
    column = layout.create_cell("column")
    column.copy_tree(source.cell("column"))
    top.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    view.select_cell(top.cell_index(), index)
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    print(f"writing {png}")
    view.save_image(png, 1800, 140)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
