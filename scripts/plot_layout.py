#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_source  # noqa: E402

ROOT = plot_source.ROOT
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
PIXELS = 700
# Routing metals and the die outline; the cells' own layers hide the routes at this scale
SHOWN = {f"M{index} drawing" for index in range(1, 8)} | {"Die Area"}


def main():
    """Routed rx_logic from a flow bench run: plot_layout.py [RUN] (build/flow by default)."""
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow"
    gds = run / "orfs" / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"
    if not gds.exists():
        print(f"{gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = any(f" {shown} " in f" {properties.name} " for shown in SHOWN)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / "plots" / "logic_layout.png"
    view.save_image(str(out), PIXELS, PIXELS)
    if out.stat().st_size > 200_000:
        print(f"{out} is {out.stat().st_size} bytes, over 200 kB", file=sys.stderr)
        return 1

    command = "python3 benches/flow.py"
    plot_source.note(out, plot_source.describe(gds, "flow bench, the kit's slow and fast libraries",
                                               command, plot_source.run_commit(run / "run.json")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
