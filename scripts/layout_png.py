# meerkat-phase layout pictures
import argparse
import os
import sys
from pathlib import Path

from klayout import lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown, back to front
SHOWN = ["64/20", "65/20", "65/44", "66/20", "86/20", "66/13", "67/20", "68/20", "69/20", "70/20"]


def picture(gds, png, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        source = f"{node.source_layer}/{node.source_datatype}"
        node.visible = source in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().bbox()
    aspect = box.height() / box.width() if box.width() else 1.0
    width = size if aspect <= 1 else int(size / aspect)
    height = int(width * aspect)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of each drawn cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()
    for cell in args.cells:
        gds = Path(args.gds) / f"{cell}.gds"
        png = Path(args.out) / f"layout_{cell}.png"
        picture(gds, png, args.size)
        print(f"picture: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
