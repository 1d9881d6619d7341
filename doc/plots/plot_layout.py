"""Generates doc/plots/flow_layout.png from the flow's final layout: $PYTHON_EXE doc/plots/plot_layout.py WORK

WORK is the flow's WORK_HOME, for example build/flow/bench/orfs. KLayout reads 6_final.gds with the
platform's layer colours.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
OUTPUT = ROOT / "doc" / "plots" / "flow_layout.png"
FINAL = Path("results/asap7/kalvex/base/6_final.gds")
PIXELS = 640
LIMIT_BYTES = 150_000

# routing and via layers of the platform's colour file; the cells' own layers are left out
SHOWN = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "V1", "V2", "V3", "V4", "V5", "V6")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    layout = Path(sys.argv[1]) / FINAL
    colours = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for needed in (layout, colours):
        if not needed.is_file():
            sys.exit(f"{needed} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(layout), True)
    view.load_layer_props(str(colours))
    shown = 0
    for layer in view.each_layer():
        # names read like '19 / 0 M1 drawing'
        words = layer.name.split()
        visible = len(words) == 5 and words[3] in SHOWN and words[4] == "drawing"
        layer.visible = visible
        shown += visible
    if not shown:
        sys.exit("no routing layer of the colour file matched the layout")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUTPUT), PIXELS, PIXELS)

    size = OUTPUT.stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"{OUTPUT} has {size} bytes, more than {LIMIT_BYTES}")
    print(f"wrote {OUTPUT} ({size} bytes)")


if __name__ == "__main__":
    main()
