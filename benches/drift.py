import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points
from trim import search
from tunrosc.trim import best, departure, spread

ROOM = 27
NOMINAL = 1.8
END_CODES = (0, 31)

# The supply curve bows with its peak near 1.8 V at 27 C, so three supplies can
# miss the peak there. The ends of the range are kept at the temperature extremes.
SUPPLIES = {-40: (1.62, 1.8, 1.98), ROOM: (1.62, 1.71, 1.8, 1.89, 1.98), 105: (1.62, 1.8, 1.98)}


def label(vdd, temp):
    return f"{vdd:.2f}v_{'m' if temp < 0 else ''}{abs(temp)}c".replace(".", "p")


def body():
    vdd, temp = points.corner()
    # Only the trimmed code is wanted here, so the carry codes are left out.
    code, _ = best(search(vdd, temp, "drift_trim", carries=False))
    grid = [(supply, temperature) for temperature, supplies in SUPPLIES.items() for supply in supplies]
    ends = [(end, supply) for end in END_CODES for supply in SUPPLIES[ROOM]]

    # A die may trim to either end code, so both are swept in the same process as the trimmed code.
    swept = points.run([(code, v, t) for v, t in grid] + [(end, v, ROOM) for end, v in ends], "drift")
    frequencies = dict(zip(grid, swept[:len(grid)]))
    at_ends = dict(zip(ends, swept[len(grid):]))

    trimmed = frequencies[(NOMINAL, ROOM)]
    room = [frequencies[(supply, ROOM)] for supply in SUPPLIES[ROOM]]
    print(f"supply_pp_pct = {spread(room, trimmed):.4f}")
    print(f"drift_pct = {departure(frequencies.values(), trimmed):.4f}")
    print(f"code = {code}")
    for (supply, temperature), hertz in frequencies.items():
        print(f"f_{label(supply, temperature)}_mhz = {hertz / 1e6:.5f}")

    pushing = {}
    for end in END_CODES:
        curve = [at_ends[(end, supply)] for supply in SUPPLIES[ROOM]]
        pushing[end] = spread(curve, at_ends[(end, NOMINAL)])
        print(f"supply_pp_code{end}_pct = {pushing[end]:.4f}")
    print(f"supply_pp_ends_pct = {max(pushing.values()):.4f}")
    for (end, supply), hertz in at_ends.items():
        print(f"f_code{end}_{label(supply, ROOM)}_mhz = {hertz / 1e6:.5f}")


if __name__ == "__main__":
    points.main(body)
