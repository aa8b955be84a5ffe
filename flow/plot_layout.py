# ---------------------------------------------------------------------------------------------
# plot_layout.py: the control logic's final layout as a PNG
# ---------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/sky130hd/jolt_ctrl/base/6_final.gds"
FLOW_HOME = os.environ.get("FLOW_HOME") or sys.exit("plot_layout.py: $FLOW_HOME not set: the layer "
                                                     "colours are read from there")
LYP = Path(FLOW_HOME) / "platforms/sky130hd/sky130hd.lyp"
PIXELS = 640
METALS = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}   # li1, met1 to met5


def main(out):
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LYP))
    view.set_config("text-visible", "false")   # pin and net names
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        node.visible = (node.source_layer, node.source_datatype) in METALS
        view.set_layer_properties(props, node)
        props.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), PIXELS, PIXELS)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/plots/flow_layout.png")
