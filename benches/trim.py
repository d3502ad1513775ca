import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points
from tunrosc.measure import MeasurementError
from tunrosc.trim import CARRIES, CODES, best, bracket, candidates, carry_steps, predict

REPEAT_TOLERANCE = 1e-4

# codes of the carry transitions that the ends run does not hold already
FIRST_STEPS = sorted({code for carry in CARRIES for code in (carry, carry + 1)} - {0, 16, CODES - 1})

# candidate codes a pass, the last pass takes every code left between the bracketing pair
PASSES = (2, 2, CODES)


def search(vdd, temp, name="trim", carries=True):
    """Measured frequencies around the 10 MHz crossing, with their codes."""
    # Code 16 is measured again at the end of the first process and at the start
    # of every later one. A mismatch sample drawn anew at a reset would move it.
    codes = [16, 0, CODES - 1] + (FIRST_STEPS if carries else []) + [16]
    first = points.run([(code, vdd, temp) for code in codes], f"{name}_ends")
    if abs(first[-1] / first[0] - 1) > REPEAT_TOLERANCE:
        raise MeasurementError(f"code 16 moved from {first[0]:.6g} to {first[-1]:.6g} Hz across reset")
    measured = dict(zip(codes[:-1], first[:-1]))
    if bracket(measured) is not None:
        return measured
    print(f"{name}: code {predict(measured)} predicted from codes {sorted(measured)}", file=sys.stderr)

    for attempt, count in enumerate(PASSES):
        codes = candidates(measured, count)
        again = points.run([(16, vdd, temp)] + [(code, vdd, temp) for code in codes], f"{name}_{attempt}")
        if abs(again[0] / measured[16] - 1) > REPEAT_TOLERANCE:
            raise MeasurementError(f"code 16 moved from {measured[16]:.6g} to {again[0]:.6g} Hz between runs")
        measured.update(zip(codes, again[1:]))
        if bracket(measured) is not None:
            return measured
    raise MeasurementError(f"10 MHz not bracketed after {len(PASSES)} passes: {sorted(measured)}")


def body():
    vdd, temp = points.corner()
    # The carry codes serve the mismatch row, so a run at a corner leaves them out
    # unless a recorded sweep asks for them (TUNROSC_CARRIES=1, the crossings).
    carries = bool(os.environ.get("SIGNOFF_SEED")) or os.environ.get("TUNROSC_CARRIES") == "1"
    measured = search(vdd, temp, carries=carries)
    code, error = best(measured)
    print(f"error_pct = {error:.4f}")
    print(f"code = {code}")
    print(f"f_code0_mhz = {measured[0] / 1e6:.5f}")
    print(f"f_code31_mhz = {measured[CODES - 1] / 1e6:.5f}")
    if carries:
        steps = carry_steps(measured)
        print(f"carry_step_pct = {max(steps.values()):.4f}")
        print(f"carry_step_at = {max(steps, key=steps.get)}")


if __name__ == "__main__":
    points.main(body)
