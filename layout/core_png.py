# Core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP = 10.0


def main(folder, picture):
    # Place each drawn cell side by side, bottoms aligned
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("core")
    x = 0.0
    for name in ("error_amp", "trim_dac", "ring_vco"):
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            print(f"skipping {name}: {path} is not drawn")
            continue
        print(f"placing {name}")
        part = db.Layout()
        part.read(path)
        cell = sheet.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP

    # Render it with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(write_temporary(sheet), True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1200, 560)
    print(f"wrote {picture}")


def write_temporary(sheet):
    path = os.path.join("build", "layout_png", "core.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    sheet.write(path)
    return path


if __name__ == "__main__":
    main(*sys.argv[1:3])
