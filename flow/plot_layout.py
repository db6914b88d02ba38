# ==============================================================================
# plot_layout.py  picture of the routed logic from its GDS
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = Path("orfs/results/asap7/tx_logic/base/6_final.gds")
LAYER_PROPERTIES = Path("platforms/asap7/KLayout/asap7.lyp")
PLOT = ROOT / "doc" / "plots" / "logic_layout.png"
PIXELS = 700

# Routing metals M2 to M7 by GDS layer, in solid colours over the black
# background. The cells' own layers and the die's outline would cover them.
METALS = {20: 0x3d7be0, 30: 0x2fb36b, 40: 0xe0a030, 50: 0xd0402f, 60: 0xb050d0, 70: 0xf0f0f0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the routed tx_logic from the flow's GDS")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "flow",
                        help="folder of a flow run (SIGNOFF_DIR of flow.flow)")
    parser.add_argument("--out", type=Path, default=PLOT)
    arguments = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot_layout: the klayout module is missing; run it with $PYTHON_EXE")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("plot_layout: FLOW_HOME is not set")
    gds = arguments.run / GDS
    properties = Path(flow_home) / LAYER_PROPERTIES
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        colour = METALS.get(properties.source_layer) if properties.source_datatype == 0 else None
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
            properties.transparent = True
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), PIXELS, PIXELS)
    print(f"wrote {arguments.out} from {gds}")


if __name__ == "__main__":
    main()
