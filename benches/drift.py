import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points
from trim import search
from tunrosc.trim import best

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 105)


def label(vdd, temp):
    return f"{vdd:.2f}v_{'m' if temp < 0 else ''}{abs(temp)}c".replace(".", "p")


def body():
    vdd, temp = points.corner()
    code, _ = best(search(vdd, temp, "drift_trim"))
    grid = [(code, supply, temperature) for temperature in TEMPERATURES for supply in SUPPLIES]
    frequencies = dict(zip([(v, t) for _, v, t in grid], points.run(grid, "drift")))

    trimmed = frequencies[(1.8, 27)]
    room = [frequencies[(supply, 27)] for supply in SUPPLIES]
    print(f"supply_pp_pct = {(max(room) - min(room)) / trimmed * 100:.4f}")
    print(f"drift_pct = {max(abs(f / trimmed - 1) for f in frequencies.values()) * 100:.4f}")
    print(f"code = {code}")
    for (supply, temperature), hertz in frequencies.items():
        print(f"f_{label(supply, temperature)}_mhz = {hertz / 1e6:.5f}")


if __name__ == "__main__":
    points.main(body)
