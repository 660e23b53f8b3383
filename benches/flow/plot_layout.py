#!/usr/bin/env python3
"""Generates doc/plots/logic_layout.png, the routed logic from the flow's 6_final.gds, drawn by
KLayout with the platform's layer colours.

Reads the routed result that the flow bench keeps for the current inputs, and runs the flow first
when there is none. --gds draws another layout.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_bench  # noqa: E402

ROOT = flow_bench.ROOT
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"
PIXELS = 700
# routing metal above the cells only: their inner layers, the wells and the M1
# rails cover the routing at this size
SHOWN = re.compile(r"^\d+\s*/\s*0\s+M[2-7] drawing$")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="layout to draw (default: the routed result)")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()

    try:
        if args.gds:
            gds = Path(args.gds)
        else:
            work, _ = flow_bench.routed()
            gds = flow_bench.stage_dirs(work)["results"] / "6_final.gds"
        if not gds.is_file():
            raise flow_bench.FlowError(f"no layout {gds}")
        properties = flow_bench.flow_home() / "platforms" / flow_bench.PLATFORM / "KLayout" / "asap7.lyp"
        if not properties.is_file():
            raise flow_bench.FlowError(f"no layer properties {properties}")
    except flow_bench.FlowError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = bool(SHOWN.match(layer.name))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#000000")
    view.max_hier()
    view.zoom_fit()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.out, PIXELS, PIXELS, 0, 1, 0, view.box(), False)
    size = os.path.getsize(args.out)
    print(f"wrote {args.out}, {size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
