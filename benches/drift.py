import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points
from trim import search
from tunrosc.trim import best, departure, spread

ROOM = 27

# The supply curve bows with its peak near 1.8 V at 27 C, so three supplies can
# miss the peak there. The ends of the range are kept at the temperature extremes.
SUPPLIES = {-40: (1.62, 1.8, 1.98), ROOM: (1.62, 1.71, 1.8, 1.89, 1.98), 105: (1.62, 1.8, 1.98)}


def label(vdd, temp):
    return f"{vdd:.2f}v_{'m' if temp < 0 else ''}{abs(temp)}c".replace(".", "p")


def body():
    vdd, temp = points.corner()
    code, _ = best(search(vdd, temp, "drift_trim"))
    grid = [(supply, temperature) for temperature, supplies in SUPPLIES.items() for supply in supplies]
    frequencies = dict(zip(grid, points.run([(code, v, t) for v, t in grid], "drift")))

    trimmed = frequencies[(1.8, ROOM)]
    room = [frequencies[(supply, ROOM)] for supply in SUPPLIES[ROOM]]
    print(f"supply_pp_pct = {spread(room, trimmed):.4f}")
    print(f"drift_pct = {departure(frequencies.values(), trimmed):.4f}")
    print(f"code = {code}")
    for (supply, temperature), hertz in frequencies.items():
        print(f"f_{label(supply, temperature)}_mhz = {hertz / 1e6:.5f}")


if __name__ == "__main__":
    points.main(body)
