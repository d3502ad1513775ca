import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.measure import frequency, read_wrdata

vdd = float(os.environ["SIGNOFF_VDD"])
time, (clk, q) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.txt", 2)
clock_hz = frequency(time, clk, vdd / 2, start=300e-9)
divided_hz = frequency(time, q, vdd / 2, start=300e-9)
print(f"divide_ratio = {clock_hz / divided_hz:.5f}")
print(f"freq_mhz = {clock_hz / 1e6:.5f}")
print(f"error_pct = {abs(clock_hz / 10e6 - 1) * 100:.4f}")
