# --------------------------------------------------------------------------------------------------
# vref_picture.py: PNG of the reference's floorplan
# --------------------------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

# pixels of the picture's longer side
LONGEST = 1000

# whole arrays down to their devices, the routing on top
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (69, 44), (70, 20), (75, 20)}

# PNG files over this size are refused; the docs keep small views only
MOST_BYTES = 200_000


def main(argv):
    if len(argv) != 2:
        print("usage: vref_picture.py GDS PNG", file=sys.stderr)
        return 2
    source, target = argv
    if not Path(source).is_file():
        print(f"vref_picture: no layout {source}", file=sys.stderr)
        return 1
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        print(f"vref_picture: no layer properties {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.box()
    scale = LONGEST / max(box.width(), box.height())
    view.save_image(str(target), round(box.width() * scale), round(box.height() * scale))
    written = Path(target).stat().st_size
    if written > MOST_BYTES:
        Path(target).unlink()
        print(f"vref_picture: {target} came to {written} bytes, over {MOST_BYTES}", file=sys.stderr)
        return 1
    print(f"vref_picture: wrote {target}, {written} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
