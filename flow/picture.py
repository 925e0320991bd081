"""The routed marxo_ctl for the datasheet: the stock flow's routing picture, scaled down."""

import sys
from pathlib import Path

from PIL import Image

WIDTH = 480


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py FLOW_WORK OUT.png")
    source = Path(argv[1]) / "reports/ihp-sg13g2/marxo_ctl/base/final_routing.webp.png"
    if not source.is_file():
        sys.exit(f"picture: missing {source}")
    with Image.open(source) as image:
        height = round(image.height * WIDTH / image.width)
        small = image.convert("RGB").resize((WIDTH, height), Image.LANCZOS)
        small.quantize(64).save(argv[2], optimize=True)


if __name__ == "__main__":
    main(sys.argv)
