"""Sign-off figures of the trim-search flow: worst slacks over the corners and violations."""

import json
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA reports a check with no constrained path as a slack of about 1e30 s.
UNCONSTRAINED_NS = 1e6
DRC_METRIC = "detailedroute__route__drc_errors"


def read_slacks(path):
    """Setup and hold slack at each corner (ns), keyed (corner, check), and the antenna net count."""
    slacks = {}
    antenna = None
    with open(path) as report:
        for number, line in enumerate(report, 1):
            words = line.split()
            if not words:
                continue
            if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
                key = (words[0], words[1])
                if key in slacks:
                    raise ValueError(f"{path}:{number}: {words[0]} {words[1]} given twice")
                slacks[key] = float(words[2])
                if not abs(slacks[key]) < UNCONSTRAINED_NS:
                    raise ValueError(f"{path}:{number}: no constrained path ({words[2]})")
            elif len(words) == 2 and words[0] == "antenna_nets" and antenna is None:
                antenna = int(words[1])
            else:
                raise ValueError(f"{path}:{number}: unexpected line: {line.strip()}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing or antenna is None:
        raise ValueError(f"{path}: missing {', '.join(missing or ['antenna_nets'])}")
    return slacks, antenna


def read_timing(path):
    """Worst setup and hold slack over the corners (ns) and the antenna net count."""
    slacks, antenna = read_slacks(path)
    worst = {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}
    return worst, antenna


def read_drc(path):
    """Violations left by the detailed router."""
    with open(path) as metrics:
        count = json.load(metrics)[DRC_METRIC]
    if type(count) is not int or count < 0:
        raise ValueError(f"{path}: {DRC_METRIC} is {count!r}")
    return count


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py TIMING_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        worst, antenna = read_timing(argv[1])
        drc = read_drc(argv[2])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"flow: {error!r}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
