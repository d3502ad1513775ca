#!/usr/bin/env python3
"""Prints each row's figures by corner from the last full sign-off run, for the datasheet."""
import csv
import sys
from pathlib import Path

CONFIGS = ("tunrosc", "tunrosc_layout", "tunrosc_schematic")
CORNERS = ("tt", "ss_cold", "ff_hot")


def span(values):
    low, high = min(values), max(values)
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def main(root):
    print("| Row | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for config in CONFIGS:
        path = Path(root, "build/signoff", config, "spec/values.csv")
        if not path.is_file():
            raise SystemExit(f"{path}: missing, run make test first")
        rows = {}
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0].rstrip(",")
                if corner not in CORNERS:
                    raise SystemExit(f"{path}: unknown corner in {record['where']!r}")
                entry = rows.setdefault(record["row"], {"unit": record["unit"], "values": {}})
                entry["values"].setdefault(corner, []).append(float(record["value"]))
        for name, entry in rows.items():
            cells = [span(entry["values"][corner]) if corner in entry["values"] else ""
                     for corner in CORNERS]
            print(f"| {name} | {entry['unit']} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
