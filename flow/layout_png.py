# ---------------------------------------------------------------------------
# layout_png.py : small picture of the routed logic from its GDS
# ---------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 640
HEIGHT = 680
TITLE_LAYER = (255, 0)

# layers shown: cell outlines and M1 to M7, as numbered in the kit's GDS map
LAYERS = {"M1": (19, 0), "M2": (20, 0), "M3": (30, 0), "M4": (40, 0), "M5": (50, 0), "M6": (60, 0),
          "M7": (70, 0), "boundary": (100, 0), "title": TITLE_LAYER}
COLOURS = {"M1": 0x4060c0, "M2": 0x40a040, "M3": 0xc04040, "M4": 0xc0a020, "M5": 0x8040c0,
           "M6": 0x20a0a0, "M7": 0xa06020, "boundary": 0x606060, "title": 0x000000}


def add_title(layout, top, title):
    # klayout draws no free text into a picture, so the title goes in as glyph polygons above the block
    box = top.dbbox()
    height = box.width() / 40
    glyphs = db.TextGenerator.default_generator().text(title, layout.dbu, height)
    shift = db.Trans(db.Point(int(box.left / layout.dbu), int((box.top + height) / layout.dbu)))
    top.shapes(layout.layer(*TITLE_LAYER)).insert(glyphs.transformed(shift))


def main(gds, png, title):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    add_title(layout, top, title)
    for name, (layer, datatype) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = COLOURS[name]
        props.frame_color = COLOURS[name]
        props.dither_pattern = 0 if name == "title" else 5 if name != "boundary" else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS PNG TITLE")
    main(*sys.argv[1:])
