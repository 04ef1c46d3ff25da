#!/usr/bin/env python3
"""Picture of the routed arrayramp_ctrl"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="final GDS of the flow")
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=700, help="width and height in pixels")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"{arguments.gds} is missing")

    # draw every level of the hierarchy with the kit's colours
    print(f"drawing {arguments.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.size, arguments.size)
    print(f"wrote {arguments.png}, {arguments.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
