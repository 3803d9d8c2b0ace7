"""Writes the small PNG of the routed block for the documentation from the flow's own final image.

usage: python3 flow/image.py RUN PNG, RUN being the output folder of flow/run.sh
"""

import sys
from pathlib import Path

from PIL import Image

SIZE = 640
COLOURS = 64

if len(sys.argv) != 3:
    sys.exit("usage: image.py RUN PNG")
source = Path(sys.argv[1]) / "reports/ihp-sg13g2/rx_logic/base/final_routing.webp.png"
if not source.is_file():
    sys.exit(f"image.py: no final image at {source}")

image = Image.open(source).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
image.quantize(colors=COLOURS).save(sys.argv[2], optimize=True)
