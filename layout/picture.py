# Column and sense-amplifier pictures for the design notes

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from shapes import Sheet  # noqa: E402
import sense_amp as amplifier  # noqa: E402


def view_of(gds, name, turn=db.Trans.R270):
    """A view of one cell, laid on its side so that it reads left to right."""
    source = db.Layout()
    source.read(gds)
    view = lay.LayoutView()
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    layout.dbu = source.dbu
    top = layout.create_cell("picture")
    copy = layout.create_cell(name)
    copy.copy_tree(source.cell(name))
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(turn, 0, 0)))
    view.select_cell(top.cell_index(), index)
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view, top


def column(gds, png):
    view, _ = view_of(gds, "column")
    view.zoom_fit()
    print(f"writing {png}")
    view.save_image(png, 1800, 140)


def sense_amp(gds, png):
    """The amplifier on its side, top at the left, each block named and a 5 um scale bar."""
    view, top = view_of(gds, "sense_amp", db.Trans.R90)
    scratch = db.Layout()
    scratch.dbu = 0.001
    sheet = Sheet(scratch, "scratch")
    amplifier.draw(sheet, amplifier.WIDTH, 0.0)
    height = top.dbbox().right
    # after R90 a point (x, y) of the amplifier lies at (-y, x): its top is at the left
    above = amplifier.WIDTH + 0.6
    for name, upper, lower in sheet.blocks:
        note = lay.Annotation()
        note.p1 = db.DPoint(-upper, above)
        note.p2 = db.DPoint(-lower, above)
        note.style = lay.Annotation.StyleArrowBoth
        note.outline = lay.Annotation.OutlineDiag
        note.fmt = name
        view.insert_annotation(note)
    bar = lay.Annotation()
    bar.p1 = db.DPoint(0.0, -0.8)
    bar.p2 = db.DPoint(5.0, -0.8)
    bar.style = lay.Annotation.StyleRuler
    bar.outline = lay.Annotation.OutlineDiag
    bar.fmt = "5 um"
    view.insert_annotation(bar)
    box = db.DBox(-1.0, -1.8, height + 1.0, amplifier.WIDTH + 1.6)
    view.zoom_box(box)
    print(f"writing {png}")
    view.save_image(png, 2400, int(round(2400 * box.height() / box.width())))


if __name__ == "__main__":
    if len(sys.argv) == 3:
        column(sys.argv[1], sys.argv[2])
    else:
        {"column": column, "sense_amp": sense_amp}[sys.argv[1]](sys.argv[2], sys.argv[3])
