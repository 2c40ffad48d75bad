#!/usr/bin/env python3
# Writes a picture of the drawn matrix for the documents.
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Metal4 and the marker layers would hide the resistors and the tap wires.
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (19, 0), (29, 0)}


def main():
    parser = argparse.ArgumentParser(description="Picture of the drawn matrix.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "ovars_matrix.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "ovars_matrix.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout {args.gds}")
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"no layer properties {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    layout = view.cellview(0).layout()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(node, properties)
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
