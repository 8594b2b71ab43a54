#----------------------------------------------------------------------
# layout_plot.py  generates doc/core_layout.png from the core GDS
#----------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS  = ["mvx_array", "mvx_pair", "mvx_phit"]
SOURCE = "build/layout/{}.gds"
OUTPUT = "doc/core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SPACE  = 10.0                      # um between cells
WIDTH  = 1400                      # pixels


def main():
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("core")
    label = sheet.layer(63, 0)
    y = 0.0

    # stack the cells, array on top
    for name in CELLS:
        part = db.Layout()
        part.read(SOURCE.format(name))
        cell = sheet.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        y -= box.height()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        top.shapes(label).insert(db.DText(name, db.DTrans(0, y + box.height() + 3.0), 4.0, 0))
        y -= SPACE

    # keep only port and cell names, not the device texts of the PCells
    for cell in sheet.each_cell():
        for index in sheet.layer_indexes():
            if cell.cell_index() != top.cell_index() and sheet.get_info(index).datatype != 25:
                for text in list(cell.shapes(index).each(db.Shapes.STexts)):
                    cell.shapes(index).erase(text)

    # render
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "1.5")
    view.set_config("text-color", "#000000")
    view.show_layout(sheet, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    view.save_image(OUTPUT, WIDTH, height)
    print(f"wrote {OUTPUT}, {os.path.getsize(OUTPUT) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
