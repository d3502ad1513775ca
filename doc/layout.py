#!/usr/bin/env python3
"""Layout picture and ring-node capacitance table for the datasheet.

    python3 doc/layout.py caps build/extracted/tunrosc.spice
    $PYTHON_EXE doc/layout.py png build/layout/tunrosc.gds doc/figures/layout.png
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.extracted import net_capacitance
from tunrosc.measure import MeasurementError

# Wire loads the schematic carried before the layout was drawn, fF, and the budget over them.
ESTIMATES = {"stage1_in": 2, "stage2_in": 2, "stage3_in": 2, "n1": 3, "n2": 4, "n3": 3,
             "clk_b": 1, "en_latched": 3}
BUDGET = {"stage": 2, "tap": 1}
TAPS = ["xtrim{stage}_t1", "xtrim{stage}_t3", "xtrim{stage}_t5", "xtrim{stage}_t7", "trim{stage}_out"]


def caps(path):
    totals = net_capacitance(Path(path).read_text())
    rows = [("stage1_in", "stage input"), ("stage2_in", "stage input"), ("stage3_in", "stage input"),
            ("n1", "driver output"), ("n2", "driver output"), ("n3", "driver output"),
            ("clk_b", "buffer output"), ("en_latched", "latched enable")]
    for stage in (1, 2, 3):
        rows += [(tap.format(stage=stage), "trim tap") for tap in TAPS]
    print("| Net | Kind | Extracted (fF) | Schematic estimate (fF) | Over the estimate (fF) | Budget (fF) |")
    print("|---|---|---|---|---|---|")
    for net, kind in rows:
        if net not in totals:
            raise MeasurementError(f"{path}: no capacitance on net {net}")
        extracted = totals[net] * 1e15
        estimate = ESTIMATES.get(net, 0)
        budget = {"stage input": BUDGET["stage"], "trim tap": BUDGET["tap"]}.get(kind, "")
        print(f"| {net} | {kind} | {extracted:.1f} | {estimate} | {extracted - estimate:.1f} | {budget} |")


def png(gds, image):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(image, 900, 760)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "caps":
        caps(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "png":
        png(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
