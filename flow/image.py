#!/usr/bin/env python3
# ============================================================================
# image.py : PNG of the routed logic block
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from image import render  # noqa: E402

# layer: fill colour, frame colour, dither pattern
STYLE = {
    (235, 4): (0xffffff, 0x000000, 1),
    (68, 20): (0x6080ff, 0x6080ff, 0),
    (69, 20): (0xe04040, 0xe04040, 0),
    (70, 20): (0x20a020, 0x20a020, 0),
    (71, 20): (0xe0a000, 0xe0a000, 0),
}


def main(gds, png):
    render(gds, png, STYLE, width=560, text=False, scale_um=50.0, gap_um=6.0)


if __name__ == "__main__":
    main(*sys.argv[1:3])
