#!/usr/bin/env python3
"""Types out ip/tunrosc_trim.spice, the trim string of one ring stage."""
import argparse
from pathlib import Path

# Segment order from the driver end. The common-centroid order keeps the channel
# capacitance of closed switches behind open MSB units, which makes the carry steps
# several LSB wide (doc/failures.md), so the string is built LSB first.
# Every bit is an even number of units, so a string that turns at every unit
# brings all its taps out at one end of the array, where the switches are. Few
# units keep the count of resistor heads down: each head carries about 0.6 fF to
# the substrate and 0.3 fF to its neighbours in the extracted layout, and every
# head adds a fixed 0.68 kohm.
ORDERS = {
    "centroid": [("4a", 8, 4), ("3a", 4, 3), ("2a", 2, 2), ("1a", 1, 1), ("0", 1, 0),
                 ("1b", 1, 1), ("2b", 2, 2), ("3b", 4, 3), ("4b", 8, 4)],
    "lsb_first": [("0", 2, 0), ("1", 2, 1), ("2", 2, 2), ("3", 2, 3), ("4", 4, 4)],
}


def junction(width):
    area = round(width * 0.29, 4)
    perimeter = round(2 * width + 0.58, 4)
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


# Unit length of each bit, um. Heads, switch residual and the capacitance of
# closed switches and taps make the bits weigh unequally, so each bit's length is
# set from 32-code sweeps of the extracted layout at tt (1.8 V, 27 C). A linear
# fit of the period in the five bits gives each bit's weight, and each length is
# solved from a straight line of weight against length through three sweeps.
# The period flattens as the string grows, which makes the step from code 0 the
# largest, and mismatch spreads the carries into bits 3 and 4 most. So bits 0
# to 2 are a little heavy and bit 4 a little light against binary: the weights
# were chosen for the lowest mean plus three sigma of the largest step over
# 4,000 dies drawn from the bit weights' spread on the 20 mismatch samples.
BIT_LENGTHS = {0: 1.123, 1: 2.706, 2: 5.876, 3: 12.933, 4: 15.078}


def netlist(unit_length, switch_n, switch_p, order="lsb_first", bit_lengths=BIT_LENGTHS):
    units = sum(count for _, count, _ in ORDERS[order])

    def node(index):
        return {0: "near", units: "far"}.get(index, f"t{index}")

    lines = [
        "* tunrosc trim string",
        "* Written by ip/tunrosc_trim.py; edit the script, not this file.",
        "",
        ".subckt tunrosc_trim VDD VSS near far TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_N TRIM3_N TRIM2_N TRIM1_N TRIM0_N",
    ]
    start = 0
    for name, count, bit in ORDERS[order]:
        half = {"a": " first half", "b": " second half"}.get(name[-1], "")
        lines += ["", f"* bit {bit}{half}"]
        length = (bit_lengths or {}).get(bit, unit_length)
        for index in range(start, start + count):
            lines.append(f"xr{index + 1} {node(index)} {node(index + 1)} VSS "
                         f"sky130_fd_pr__res_high_po_0p35 l={length}")
        end = start + count
        lines.append(f"xsw{name}_n {node(start)} TRIM{bit}_N {node(end)} VSS sky130_fd_pr__nfet_01v8 "
                     f"w={switch_n} l=0.15 nf=1 {junction(switch_n)}")
        lines.append(f"xsw{name}_p {node(start)} TRIM{bit} {node(end)} VDD sky130_fd_pr__pfet_01v8 "
                     f"w={switch_p} l=0.15 nf=1 {junction(switch_p)}")
        start = end
    lines += ["", ".ends tunrosc_trim", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unit-length", type=float, default=None,
                        help="one res_high_po unit length for every bit, um")
    parser.add_argument("--switch-n", type=float, default=0.42, help="switch NMOS width, um")
    parser.add_argument("--switch-p", type=float, default=0.42, help="switch PMOS width, um")
    parser.add_argument("--order", choices=sorted(ORDERS), default="lsb_first")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("tunrosc_trim.spice"))
    args = parser.parse_args()
    lengths = BIT_LENGTHS if args.unit_length is None else {}
    args.output.write_text(netlist(args.unit_length, args.switch_n, args.switch_p, args.order, lengths))


if __name__ == "__main__":
    main()
