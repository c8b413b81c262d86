#!/usr/bin/env python3
# ============================================================================
# image.py : PNG of the routed logic block
# ============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# layer: fill colour, frame colour, dither pattern
STYLE = {
    (235, 4): (0xffffff, 0x000000, 1),
    (68, 20): (0x6080ff, 0x6080ff, 0),
    (69, 20): (0xe04040, 0xe04040, 0),
    (70, 20): (0x20a020, 0x20a020, 0),
    (71, 20): (0xe0a000, 0xe0a000, 0),
}


def main(gds, png, width=560):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    for (layer, datatype), (fill, frame, dither) in STYLE.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # 50 um scale bar under the lower left corner
    box = layout.top_cell().dbbox()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 6.0)
    ruler.p2 = db.DPoint(box.left + 50.0, box.bottom - 6.0)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = "50 um"
    view.insert_annotation(ruler)

    frame = box.enlarged(4.0, 12.0)
    view.zoom_box(frame)
    height = int(width * frame.height() / frame.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
