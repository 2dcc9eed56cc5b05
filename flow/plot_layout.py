"""doc/plots/layout.png: the routed cdr_ctrl as the stock flow streamed it (6_final.gds), drawn by
KLayout with the asap7 platform's layer colours. Run with the Python that has the klayout module:

    $PYTHON_EXE flow/plot_layout.py WORK_HOME OUT.png

WORK_HOME is the flow's work folder (skacq.flow's run folder: build/flow/work, or the signoff run's
flow bench folder). Fails when the GDS or the layer colours are missing.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: plot_layout.py WORK_HOME OUT.png")
    gds = Path(argv[0]) / "results" / "asap7" / "cdr_ctrl" / "base" / "6_final.gds"
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set: the asap7 platform's layer colours can't be found")
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for f in (gds, lyp):
        if not f.is_file():
            sys.exit(f"missing: {f}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    # Only the routing metals (ASAP7 GDS layers M1 19, M2 20, M3 30 ... M7 70): the cells'
    # inner layers and the labels would hide the wires.
    # A colour a metal, lower ones drawn under the upper ones.
    metals = {19: 0x606060, 20: 0x3070ff, 30: 0x30c040, 40: 0xff9020, 50: 0xe03030,
              60: 0xb050e0, 70: 0xf0e040}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        keep = lp.source_layer in metals
        lp.visible = keep
        if keep:
            lp.dither_pattern = 0              # solid
            lp.fill_color = lp.frame_color = metals[lp.source_layer]
        view.set_layer_properties(it, lp)
        it.next()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#000000")
    view.zoom_fit()
    view.save_image(argv[1], 640, 640)
    print(f"wrote {argv[1]} from {gds}")


if __name__ == "__main__":
    main(sys.argv[1:])
