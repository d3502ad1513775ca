import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.measure import duty_cycle, read_wrdata

vdd = float(os.environ["SIGNOFF_VDD"])
folder = Path(os.environ["SIGNOFF_DIR"])
for code in (0, 16, 31):
    time, (clk,) = read_wrdata(folder / f"duty_{code}.txt", 1)
    print(f"duty_pct = {duty_cycle(time, clk, vdd / 2, start=300e-9):.3f}")
