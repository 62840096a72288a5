# ----------------------------------------------------------------------------
# plot.py   small PNG views of the drawn core cells
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

# ---- Layers shown, bottom up --------------------------------------------------
STYLE = [
    ((64, 20), 0xb0d8b0, 2, "nwell"),
    ((65, 20), 0x40a040, 0, "diff"),
    ((65, 44), 0x206020, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9060c0, 3, "li"),
    ((68, 20), 0x3070e0, 4, "met1"),
    ((69, 20), 0xe07020, 8, "met2"),
    ((70, 20), 0x20a0a0, 5, "met3"),
    ((89, 44), 0xa0a020, 9, "capm"),
    ((71, 20), 0x806040, 2, "met4"),
]
PIXELS = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (number, datatype), colour, pattern, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (number, datatype, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().bbox()
    height = max(200, int(PIXELS * box.height() / max(box.width(), 1)))
    view.save_image_with_options(png, PIXELS, height, 0, 0, 0, db.DBox(), False)


def main():
    gds_dir, png_dir = sys.argv[1], sys.argv[2]
    cells = sys.argv[3:] or sorted(name[:-4] for name in os.listdir(gds_dir) if name.endswith(".gds"))
    os.makedirs(png_dir, exist_ok=True)
    for cell in cells:
        plot(os.path.join(gds_dir, cell + ".gds"), os.path.join(png_dir, cell + ".png"))


if __name__ == "__main__":
    main()
