import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points
from tunrosc.model_fit import NAMES, fit, largest_error, period

# fit points: the code law at 1.8 V and 27 C, the supply and temperature law at
# code 16, and both end codes at the two far corners of the box for the code
# times supply term
CODE_POINTS = [(code, 1.8, 27) for code in (0, 16, 31)]
SUPPLY_POINTS = [(16, vdd, temp) for vdd in (1.62, 1.8, 1.98) for temp in (-40, 27, 105)
                 if (vdd, temp) != (1.8, 27)]
CROSS_POINTS = [(0, 1.62, -40), (31, 1.98, 105)]

# check points, fitted by nothing: near both code ends at the box's far corners
CHECK_POINTS = [(code, vdd, temp) for code in (4, 27) for vdd, temp in ((1.62, -40), (1.98, 105))]

# The phase node of the model is linear in time, so the solver would take steps
# long enough to jump a CLK edge without a cap.
MODEL_STEP = "0.5n"


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.8g}" for name in NAMES)
    return f".model tunrosc_model tunrosc {values}"


def body():
    # transistors
    fitted = CODE_POINTS + SUPPLY_POINTS + CROSS_POINTS
    every = fitted + CHECK_POINTS
    transistors = points.run(every, "transistors")

    # fit on the log of the period
    parameters, fit_residual = fit([(code, vdd, temp, 1 / hertz)
                                    for (code, vdd, temp), hertz in zip(fitted, transistors)])
    card = model_card(parameters)
    folder = Path(points.environment("SIGNOFF_DIR"))
    (folder / "model_parameters.spice").write_text(
        f"* tunrosc model parameters, fitted at corner {points.environment('SIGNOFF_CORNER')}\n"
        f"{card}\n")

    # model at every point, compiled by make model and loaded through [spice] osdi
    dut = "\n".join([card, "ndut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc_model"])
    model = points.run(every, "model", dut=dut, max_step=MODEL_STEP)

    # agreement
    error, worst = largest_error(model, transistors)
    check_error, _ = largest_error(model[len(fitted):], transistors[len(fitted):])
    fit_error, _ = largest_error(model[:len(fitted)], transistors[:len(fitted)])
    code, vdd, temp = every[worst]
    print(f"error_pct = {100 * error:.4f}")
    print(f"check_error_pct = {100 * check_error:.4f}")
    print(f"fit_error_pct = {100 * fit_error:.4f}")
    print(f"law_residual_pct = {100 * fit_residual:.4f}")
    print(f"worst_code = {code}")
    print(f"worst_vdd = {vdd}")
    print(f"worst_temp = {temp}")
    print(f"p0_ns = {parameters['p0'] * 1e9:.5f}")
    for name in NAMES[1:]:
        print(f"{name} = {parameters[name]:.6g}")
    for (code, vdd, temp), ours, theirs in zip(every, model, transistors):
        law = 1 / period(parameters, code, vdd, temp)
        print(f"* code {code:2d} {vdd:.2f} V {temp:4.0f} C: transistors {theirs / 1e6:.4f} MHz, "
              f"model {ours / 1e6:.4f} MHz, law {law / 1e6:.4f} MHz")


if __name__ == "__main__":
    points.main(body)
