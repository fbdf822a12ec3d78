"""Writes doc/delay_cell_layout.png from build/layout/hs_delay_cell.gds (run with $PYTHON_EXE after make layout)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the implant, marker and cut layers hide the devices at this size, so only drawn conductors are shown
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (64, 16), (67, 5), (68, 5),
         (69, 5), (70, 5), (71, 5)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/hs_delay_cell.gds"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/delay_cell_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.zoom_fit()
    view.save_image(str(output), 360, 780)


if __name__ == "__main__":
    main()
