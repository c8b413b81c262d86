#!/usr/bin/env python3
# ============================================================================
# image.py : PNG of the ring element layout
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# layer: fill colour, frame colour, dither pattern
STYLE = {
    (64, 20): (0xd0f0d0, 0x60a060, 1),
    (65, 20): (0x40c040, 0x208020, 0),
    (65, 44): (0x80e080, 0x40a040, 0),
    (66, 20): (0xe04040, 0xa02020, 0),
    (67, 20): (0xb080e0, 0x8040c0, 2),
    (68, 20): (0x4060ff, 0x2040c0, 2),
    (69, 20): (0xe0a000, 0xa07000, 3),
    (70, 20): (0x20c0c0, 0x108080, 4),
    (89, 44): (0xff60ff, 0xc000c0, 5),
    (71, 20): (0x808080, 0x404040, 6),
}


def render(gds, png, style, width, text, scale_um, gap_um):
    """Top cell of gds in the given layer style, with a scale bar gap_um under it."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    for (layer, datatype), (fill, frame, dither) in style.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # scale bar under the lower left corner
    box = layout.top_cell().dbbox()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - gap_um)
    ruler.p2 = db.DPoint(box.left + scale_um, box.bottom - gap_um)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{scale_um:g} um"
    view.insert_annotation(ruler)

    frame = box.enlarged(gap_um * 2 / 3, gap_um * 2)
    view.zoom_box(frame)
    height = int(width * frame.height() / frame.width())
    view.save_image(png, width, height)


def main(gds, png):
    render(gds, png, STYLE, width=1000, text=True, scale_um=20.0, gap_um=3.0)


if __name__ == "__main__":
    main(*sys.argv[1:3])
