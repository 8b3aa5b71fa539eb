"""Picture of the interpolator layout for the documents, run with $PYTHON_EXE."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pi.gds"
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/pi_layout.png")
    if not Path(gds).is_file():
        print(f"plot_layout: no layout at {gds}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Only the layers that show the floorplan, so the picture stays small.
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1000, 1000)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
