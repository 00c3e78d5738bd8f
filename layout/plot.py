"""Plot the drawn core as one column, CSA at the top, to a small PNG for the design note."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ("achrun_csa", "achrun_feedback", "achrun_shaper")
GAP_UM = 10.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder with CELL.gds")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    layout = db.Layout()
    top = layout.create_cell("achrun_core_column")
    y = 0.0
    for name in CELLS:
        path = os.path.join(args.gds, f"{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"missing {path}: run make layout first")
        part = db.Layout()
        part.read(path)
        cell = part.cell(name)
        if cell is None:
            raise SystemExit(f"{path} holds no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        y -= box.height()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        y -= GAP_UM

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("achrun_core_column")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
