import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.measure import MeasurementError, crossings, full_swing_edges, read_wrdata

vdd = float(os.environ["SIGNOFF_VDD"])
time, (enable, clk) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", 2)

enable_rise = crossings(time, enable, vdd / 2, "rise")
if len(enable_rise) != 1:
    raise MeasurementError(f"EN should rise once, rose {len(enable_rise)} times")
edges = full_swing_edges(time, clk, vdd)
edges = edges[edges > enable_rise[0]]
if len(edges) == 0:
    raise MeasurementError("CLK made no full-swing edge after enable")

print(f"first_edge_ns = {(edges[0] - enable_rise[0]) * 1e9:.3f}")
print(f"last_gap_ns = {(time[-1] - edges[-1]) * 1e9:.3f}")
