#!/usr/bin/env python3
"""Layout picture, ring-node capacitance and coupling tables for the datasheet.

    python3 doc/layout.py caps build/extracted/tunrosc.spice
    $PYTHON_EXE doc/layout.py png build/layout/tunrosc.gds doc/figures/layout.png
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.extracted import coupling, net_capacitance, worst_pairs
from tunrosc.measure import MeasurementError

STAGES = (1, 2, 3)
INTERNAL = ["xstage{stage}_edge_b", "xstage{stage}_edge"]
TAPS = ["xtrim{stage}_t2", "xtrim{stage}_t4", "xtrim{stage}_t6", "xtrim{stage}_t8", "trim{stage}_out"]

# budgets in fF, each on the sum of the net's extracted capacitors
BUDGET = {"stage internal": 1.5, "stage input": 5, "driver output": 8, "trim tap": 3}
PAIR_BUDGET = 0.5
LISTED_PAIRS = 10


def stage_nets(stage):
    """Ring nodes of one stage with their kinds, input first."""
    nets = [(f"stage{stage}_in", "stage input")]
    nets += [(net.format(stage=stage), "stage internal") for net in INTERNAL]
    if stage == 1:
        nets.append(("xstage1_stack", "stage internal"))
    nets.append((f"n{stage}", "driver output"))
    nets += [(tap.format(stage=stage), "trim tap") for tap in TAPS]
    return nets


def owner(net):
    for stage in STAGES:
        if net in dict(stage_nets(stage)):
            return stage
    raise MeasurementError(f"{net} is not a ring node")


def pair_budget(pair):
    """Coupling limit of a pair of ring nodes in farads, or None."""
    first, second = pair
    if owner(first) != owner(second):
        return PAIR_BUDGET * 1e-15
    stage = owner(first)
    if set(pair) in ({f"stage{stage}_in", f"xstage{stage}_edge_b"}, {f"stage{stage}_in", f"n{stage}"}):
        return PAIR_BUDGET * 1e-15
    return None


def met(value, budget):
    return "" if budget is None else ("yes" if value <= budget else "no")


def caps(path):
    text = Path(path).read_text()
    totals = net_capacitance(text)
    rows = [net for stage in STAGES for net in stage_nets(stage)]
    rows.sort(key=lambda row: list(BUDGET).index(row[1]))
    rows += [("clk_b", "buffer output"), ("en_latched", "latched enable")]
    missing = [net for net, _ in rows if net not in totals]
    if missing:
        raise MeasurementError(f"{path}: no capacitance on {', '.join(missing)}")

    print("| Net | Kind | Extracted (fF) | Budget (fF) | Met |")
    print("|---|---|---|---|---|")
    for net, kind in rows:
        extracted = totals[net] * 1e15
        budget = BUDGET.get(kind)
        print(f"| {net} | {kind} | {extracted:.2f} | {'' if budget is None else budget} | {met(extracted, budget)} |")

    ring = [net for stage in STAGES for net, _ in stage_nets(stage)]
    pairs = coupling(text, ring)
    print()
    print("| Net | Net | Coupling (fF) | Budget (fF) | Met |")
    print("|---|---|---|---|---|")
    for pair in worst_pairs(pairs, LISTED_PAIRS, pair_budget):
        value = pairs[pair] * 1e15
        budget = pair_budget(pair)
        budget = None if budget is None else budget * 1e15
        print(f"| {pair[0]} | {pair[1]} | {value:.3f} | {'' if budget is None else f'{budget:g}'} "
              f"| {met(value, budget)} |")


def png(gds, image):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(image, 900, 760)


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "caps":
            caps(sys.argv[2])
        elif len(sys.argv) == 4 and sys.argv[1] == "png":
            png(sys.argv[2], sys.argv[3])
        else:
            sys.exit(__doc__)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
