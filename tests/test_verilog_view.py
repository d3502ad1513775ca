import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from tunrosc.logic import (CORNERS, LAW_NAMES, datasheet_sets, model_defaults,
                           read_view_log)
from tunrosc.measure import MeasurementError, frequency, read_wrdata
from tunrosc.model_fit import period
from tunrosc.trim import bits

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VIEW = ROOT / "model/tunrosc.v"
TESTBENCH = ROOT / "tb/tb_tunrosc.sv"
TOLERANCE = 5e-4


def tools(*names):
    for name in names:
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")


def fit_points():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.CODE_POINTS + bench.SUPPLY_POINTS + bench.CROSS_POINTS


def law_sets():
    sets = datasheet_sets(ROOT / "doc/datasheet.md")
    sets["tt"] = model_defaults(ROOT / "model/tunrosc.va")
    return sets


def compile_view(folder, *options, sources=(TESTBENCH, VIEW)):
    program = folder / "view.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", *options, "-o", str(program),
                             *map(str, sources)], cwd=ROOT, capture_output=True, text=True)
    return program, result


# Icarus run of the testbench, with the supply pins
@pytest.fixture(scope="module")
def view_run(tmp_path_factory):
    tools("iverilog", "vvp")
    folder = tmp_path_factory.mktemp("view")
    program, compiled = compile_view(folder, "-DUSE_POWER_PINS")
    log = folder / "view.log"
    with open(log, "w") as output:
        ran = subprocess.run(["vvp", "-n", str(program)], stdout=output,
                             stderr=subprocess.STDOUT, timeout=60)
    return compiled, ran, read_view_log(log)


@pytest.fixture(scope="module")
def records(view_run):
    compiled, ran, records = view_run
    assert ran.returncode == 0
    return records


def select(records, kind):
    return [fields for name, fields in records if name == kind]


def half_ns(parameters, code, vdd, temp):
    return period(parameters, code, vdd, temp) / 2 * 1e9


# the Verilog-A model at the fit points, simulated in ngspice
@pytest.fixture(scope="module")
def verilog_a_periods(tmp_path_factory):
    tools("openvaf", "ngspice")
    folder = tmp_path_factory.mktemp("verilog_a")
    subprocess.run(["openvaf", str(ROOT / "model/tunrosc.va"), "-o", str(folder / "tunrosc.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"osdi '{folder / 'tunrosc.osdi'}'\n")
    points = fit_points()
    lines = ["* tunrosc Verilog-A model with its default set at the fit points",
             ".param vsup=1.8 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0",
             "vsupply vdd 0 {vsup}", "venable en 0 {vsup}",
             *[f"vtrim{bit} trim{bit} 0 {{vsup*bit{bit}}}" for bit in range(4, -1, -1)],
             ".model tunrosc_default tunrosc",
             "ndut vdd 0 en trim4 trim3 trim2 trim1 trim0 clk tunrosc_default",
             "rload clk 0 1meg", ".control", "set num_threads=1"]
    for index, (code, vdd, temp) in enumerate(points):
        lines += [f"alterparam bit{bit}={value}" for bit, value in bits(code).items()]
        lines += [f"alterparam vsup={vdd}", "reset", f"option temp={temp}",
                  "tran 0.1n 1u 0 0.5n", f"wrdata point_{index}.txt v(clk)", "destroy all"]
    lines += [".endc", ".end", ""]
    (folder / "points.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]

    periods = {}
    for index, (code, vdd, temp) in enumerate(points):
        time, (clk,) = read_wrdata(folder / f"point_{index}.txt", 1)
        periods[code, vdd, temp] = 1e9 / frequency(time, clk, vdd / 2, start=150e-9)
    return periods


# compilation and the corner parameter
def test_testbench_compiles_without_warnings(view_run):
    compiled, _, _ = view_run
    assert compiled.returncode == 0
    assert compiled.stdout + compiled.stderr == ""


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_parameter_compiles_without_warnings(tmp_path, corner):
    tools("iverilog")
    _, compiled = compile_view(tmp_path, f'-Ptunrosc.CORNER="{corner}"', sources=(VIEW,))
    assert compiled.returncode == 0
    assert compiled.stdout + compiled.stderr == ""


def test_unknown_corner_is_refused(tmp_path):
    tools("iverilog")
    _, compiled = compile_view(tmp_path, '-Ptunrosc.CORNER="nocorner"', sources=(VIEW,))
    assert compiled.returncode != 0
    assert "CORNER must be tt, ss_cold or ff_hot" in compiled.stdout + compiled.stderr


# fitted sets
def test_typical_set_is_the_verilog_a_default(records):
    (view,) = [fields for fields in select(records, "set") if fields["corner"] == "tt"]
    defaults = model_defaults(ROOT / "model/tunrosc.va")
    for name in LAW_NAMES:
        scale = 1e9 if name == "p0" else 1.0
        assert view[name] == pytest.approx(defaults[name] * scale, rel=1e-12), name


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_corner_set_is_the_datasheet_set(records, corner):
    (view,) = [fields for fields in select(records, "set") if fields["corner"] == corner]
    table = datasheet_sets(ROOT / "doc/datasheet.md")[corner]
    for name in LAW_NAMES:
        scale = 1e9 if name == "p0" else 1.0
        assert view[name] == pytest.approx(table[name] * scale, rel=1e-12), name


# periods
def test_fit_points_are_the_model_bench_points(records):
    for corner in CORNERS:
        measured = [(fields["code"], fields["vdd"], fields["temp"])
                    for fields in select(records, "half") if fields["corner"] == corner]
        assert sorted(measured) == sorted(fit_points())


@pytest.mark.parametrize("corner", CORNERS)
def test_half_periods_follow_the_law(records, corner):
    parameters = law_sets()[corner]
    for fields in select(records, "half"):
        if fields["corner"] != corner:
            continue
        expected = half_ns(parameters, fields["code"], fields["vdd"], fields["temp"])
        assert fields["high_ns"] == pytest.approx(expected, rel=TOLERANCE), fields
        assert fields["low_ns"] == pytest.approx(expected, rel=TOLERANCE), fields


def test_typical_periods_follow_the_verilog_a_simulation(records, verilog_a_periods):
    for fields in select(records, "half"):
        if fields["corner"] != "tt":
            continue
        expected = verilog_a_periods[fields["code"], fields["vdd"], fields["temp"]]
        assert fields["high_ns"] + fields["low_ns"] == pytest.approx(expected, rel=TOLERANCE), fields


def test_table_keeps_the_supply_and_temperature_factor(records):
    parameters = law_sets()["tt"]
    tables = select(records, "table")
    assert [(fields["vdd"], fields["temp"]) for fields in tables] == [(1.62, -40.0), (1.8, 27.0)]
    for fields in tables:
        factor = (period(parameters, fields["code"], fields["vdd"], fields["temp"])
                  / period(parameters, fields["code"], 1.8, 27))
        expected = fields["table_ns"] * factor / 2
        assert fields["high_ns"] == pytest.approx(expected, rel=TOLERANCE), fields
        assert fields["low_ns"] == pytest.approx(expected, rel=TOLERANCE), fields
    assert tables[1]["high_ns"] == pytest.approx(45.0, rel=TOLERANCE)


def test_code_is_taken_at_each_half_period(records):
    (fields,) = select(records, "trim")
    parameters = law_sets()["tt"]
    assert fields["high_ns"] == pytest.approx(half_ns(parameters, fields["from"], 1.8, 27),
                                              rel=TOLERANCE)
    assert fields["low_ns"] == pytest.approx(half_ns(parameters, fields["to"], 1.8, 27),
                                             rel=TOLERANCE)


def test_unknown_code_gives_an_unknown_pulse(records):
    (fields,) = select(records, "trim_unknown")
    assert fields == {"pulse": "x", "next": "1"}


# enable
def test_enable_low_finishes_the_high_phase_and_parks_low(records):
    (fields,) = select(records, "park_high")
    half = half_ns(law_sets()["tt"], fields["code"], 1.8, 27)
    assert fields["stop_ns"] < half / 2
    assert fields["high_ns"] == pytest.approx(half, rel=TOLERANCE)
    assert fields["edges"] == 0
    assert fields["clk"] == "0"


def test_enable_low_in_the_low_phase_parks_low(records):
    (fields,) = select(records, "park_low")
    assert fields["edges"] == 0
    assert fields["clk"] == "0"


def test_enable_high_restarts(records):
    (fields,) = select(records, "restart")
    half = half_ns(law_sets()["tt"], fields["code"], 1.8, 27)
    assert fields["first_rise_ns"] == pytest.approx(half, rel=TOLERANCE)
    assert fields["period_ns"] == pytest.approx(2 * half, rel=TOLERANCE)


# supply pins
def test_clk_is_unknown_off_the_rails(records):
    states = select(records, "supply")
    off = [fields for fields in states if (fields["vdd_pin"], fields["vss_pin"]) != ("1", "0")]
    assert {fields["vdd_pin"] for fields in off} >= {"0", "x", "z"}
    assert {fields["vss_pin"] for fields in off} >= {"1", "z"}
    assert all(fields["clk"] == "x" for fields in off)
    assert states[-1] == {"vdd_pin": "1", "vss_pin": "0", "clk": "0"}


def test_ring_runs_again_on_its_rails(records):
    (fields,) = select(records, "powered")
    half = half_ns(law_sets()["tt"], fields["code"], 1.8, 27)
    assert fields["first_rise_ns"] == pytest.approx(half, abs=2.0)
    assert fields["period_ns"] == pytest.approx(2 * half, rel=TOLERANCE)


def test_no_period_stops_the_run(tmp_path):
    tools("iverilog", "vvp")
    program, compiled = compile_view(tmp_path, sources=(CASES / "vview_no_period.sv", VIEW))
    assert compiled.returncode == 0
    log = tmp_path / "view.log"
    with open(log, "w") as output:
        ran = subprocess.run(["vvp", "-n", str(program)], stdout=output,
                             stderr=subprocess.STDOUT, timeout=60)
    assert ran.returncode != 0
    with pytest.raises(MeasurementError, match="did not end"):
        read_view_log(log)


# log and set readers
def test_clean_log():
    records = read_view_log(CASES / "vview_clean.log")
    assert len(select(records, "half")) == 39
    first = select(records, "half")[0]
    assert first == {"corner": "tt", "code": 0, "vdd": 1.8, "temp": 27.0, "high_ns": 40.984,
                     "low_ns": 40.984}
    assert select(records, "supply")[0] == {"vdd_pin": "0", "vss_pin": "0", "clk": "x"}


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_view_log(tmp_path / "view.log")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "view.log"
    log.write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_view_log(log)


def test_cut_log_fails():
    with pytest.raises(MeasurementError, match="did not end"):
        read_view_log(CASES / "vview_truncated.log")


def test_garbled_number_fails():
    with pytest.raises(MeasurementError, match=r":17: high_ns='61.1.380' is not a number"):
        read_view_log(CASES / "vview_garbled.log")


def test_missing_field_fails(tmp_path):
    log = tmp_path / "view.log"
    log.write_text("half corner=tt code=0 vdd=1.80 temp=27 high_ns=40.9840\nend\n")
    with pytest.raises(MeasurementError, match="expected"):
        read_view_log(log)


def test_model_defaults():
    defaults = model_defaults(ROOT / "model/tunrosc.va")
    assert defaults["p0"] == pytest.approx(85.863e-9)
    assert defaults["v1"] == pytest.approx(-0.10663)
    assert defaults["cv"] == pytest.approx(0.0038096)


def test_model_without_a_default_fails():
    with pytest.raises(MeasurementError, match="no default for cv"):
        model_defaults(CASES / "vview_no_default.va")


def test_datasheet_sets():
    sets = datasheet_sets(ROOT / "doc/datasheet.md")
    assert sets["ss_cold"]["p0"] == pytest.approx(98.566e-9)
    assert sets["ff_hot"]["v1"] == pytest.approx(-0.044511)
    assert sets["tt"]["b"] == pytest.approx(-2.2345e-05)


def test_garbled_datasheet_fails():
    with pytest.raises(MeasurementError, match="t2 at ss_cold is 'n/a'"):
        datasheet_sets(CASES / "vview_datasheet_garbled.md")


def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet_sets(tmp_path / "datasheet.md")
