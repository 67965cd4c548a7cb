#!/usr/bin/env python3
"""Trims a schematic's picture (from xschem/png.tcl) to its drawing and keeps it small: the
margins of the background colour cut off, then 32 colours. Used by `make sch-png`.

    python3 mk/sch_png.py IN.png OUT.png
"""
import sys

from PIL import Image, ImageChops


def main(src, dst):
    image = Image.open(src).convert("RGB")
    background = Image.new("RGB", image.size, image.getpixel((0, 0)))
    box = ImageChops.difference(image, background).getbbox()
    if box is None:
        print(f"error: sch_png.py: {src} holds no drawing", file=sys.stderr)
        return 1
    pad = 12
    box = (max(box[0] - pad, 0), max(box[1] - pad, 0), min(box[2] + pad, image.width), min(box[3] + pad, image.height))
    image.crop(box).quantize(colors=32).save(dst, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else 2)
