import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points
from tunrosc.measure import MeasurementError
from tunrosc.trim import CODES, steps


def body():
    vdd, temp = points.corner()
    sweep = list(range(CODES)) + [0]
    result = points.run([(code, vdd, temp) for code in sweep], "steps")
    if abs(result[-1] / result[0] - 1) > 1e-4:
        raise MeasurementError(f"code 0 moved from {result[0]:.6g} to {result[-1]:.6g} Hz across reset")
    frequencies = dict(zip(range(CODES), result))
    step = steps(frequencies)
    print(f"max_step_pct = {max(abs(value) for value in step):.4f}")
    print(f"min_step_pct = {min(step):.4f}")
    print(f"span = {frequencies[0] / frequencies[CODES - 1]:.4f}")
    for code in range(CODES):
        print(f"f_code{code}_mhz = {frequencies[code] / 1e6:.5f}")


if __name__ == "__main__":
    points.main(body)
