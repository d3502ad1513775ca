#!/usr/bin/env python3
"""Types out ip/tunrosc_wires.spice, the estimated wire loads of the schematic, from the extracted layout."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tunrosc.measure import MeasurementError  # noqa: E402
from tunrosc.wires import netlist, wire_loads  # noqa: E402

CELLS = ["tunrosc", "tunrosc_gate", "tunrosc_stage", "tunrosc_trim", "tunrosc_bit", "tunrosc_buffer",
         "tunrosc_sharpen"]
EXTRACTED = "build/extracted/tunrosc.spice"

# Every bench and the xschem testbench name the oscillator xdut.
INSTANCE = "xdut"


def schematic():
    return "\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=ROOT / EXTRACTED,
                        help="flat netlist from `signoff extract signoff/tunrosc_layout.toml tunrosc`")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("tunrosc_wires.spice"))
    args = parser.parse_args()

    try:
        loads = wire_loads(schematic(), args.extracted.read_text(), "tunrosc")
    except (OSError, MeasurementError) as error:
        sys.exit(f"tunrosc_wires: {error}")
    args.output.write_text(netlist(loads, INSTANCE, "the extracted layout"))


if __name__ == "__main__":
    main()
