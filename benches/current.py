import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.measure import period_average, read_wrdata

vdd = float(os.environ["SIGNOFF_VDD"])
time, (clk, supply_current) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "current.txt", 2)
# ngspice gives the current into the source's positive node, so the drawn current is negative
average = period_average(time, -supply_current, clk, vdd / 2, start=300e-9)
print(f"idd_ua = {average * 1e6:.4f}")
