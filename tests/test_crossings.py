import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings
from crossings import OutputError, Run

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# figure lines

def test_figure_lines_in_order():
    figures = crossings.read_figures(case("crossings_duty_post.log"))
    assert [name for name, _, _ in figures] == ["duty_pct"] * 3
    assert [value for _, _, value in figures] == [45.805, 45.180, 44.607]
    assert [text for _, text, _ in figures] == ["45.805", "45.180", "44.607"]


def test_other_lines_are_skipped():
    text = "period 98.20 ns, rise 3.10 ns\nshortest_pulse_ns = 48.1234\ncycle 3: phase 1.2 ns\n"
    assert crossings.read_figures(text) == [("shortest_pulse_ns", "48.1234", 48.1234)]


@pytest.mark.parametrize("line", ["divide_ratio = 1.99.3", "duty_pct = ", "error_pct = nan",
                                  "freq_mhz = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(OutputError):
        crossings.read_figures(f"code = 6\n{line}\n")


# signoff sim lines

def test_trim_run_reads_full_values_from_its_log():
    figures, error = crossings.outcome(0, case("crossings_trim.stdout"), "", "trim", "sf_cold",
                                       case("crossings_trim_command.log"))
    assert error == ""
    assert dict((name, value) for name, _, value in figures) == {
        "error_pct": 0.2018, "code": 6, "f_code0_mhz": 10.97449, "f_code31_mhz": 7.45920}


def test_duty_range_keeps_all_three_lines():
    figures, error = crossings.outcome(0, case("crossings_duty.stdout"), "", "duty", "sf_cold",
                                       case("crossings_duty_post.log"))
    assert error == ""
    assert len(figures) == 3


def test_failed_run_keeps_signoff_message():
    figures, error = crossings.outcome(1, case("crossings_failed.stdout"), "", "broken", "sf_cold", "half = 1.5\n")
    assert figures == []
    assert error.startswith("the command of bench broken exited with 1: boom")


def test_failed_run_without_its_line_names_exit_code():
    figures, error = crossings.outcome(2, "", "Traceback\nKeyError: 'corner'\n", "trim", "fs_hot", "")
    assert figures == []
    assert error == "signoff sim exited with 2: KeyError: 'corner'"


def test_missing_output_fails():
    figures, error = crossings.outcome(0, "", "", "trim", "sf_cold", case("crossings_trim_command.log"))
    assert figures == [] and "printed 0 lines" in error


def test_empty_bench_log_fails():
    figures, error = crossings.outcome(0, case("crossings_trim.stdout"), "", "trim", "sf_cold", "")
    assert figures == [] and error


def test_bench_at_another_corner_fails():
    figures, error = crossings.outcome(0, case("crossings_trim.stdout"), "", "trim", "fs_hot",
                                       case("crossings_trim_command.log"))
    assert figures == [] and "fs_hot" in error


def test_missing_expected_figure_fails():
    stdout = case("crossings_trim.stdout").replace(", f_code31_mhz=7.4592", "")
    log = case("crossings_trim_command.log").replace("f_code31_mhz = 7.45920\n", "")
    figures, error = crossings.outcome(0, stdout, "", "trim", "sf_cold", log)
    assert figures == [] and error == "no f_code31_mhz printed"


def test_summary_and_log_that_disagree_fail():
    log = case("crossings_trim_command.log").replace("code = 6", "best = 6")
    figures, error = crossings.outcome(0, case("crossings_trim.stdout"), "", "trim", "sf_cold", log)
    assert figures == [] and "best" in error


def test_garbled_summary_fails():
    stdout = "trim sf_cold: error_pct 0.2018, code=6\n"
    figures, error = crossings.outcome(0, stdout, "", "trim", "sf_cold", case("crossings_trim_command.log"))
    assert figures == [] and "garbled" in error


def test_netlist_is_read_from_signoff():
    assert crossings.netlist(case("crossings_trim.stdout")) == "schematic"
    assert crossings.netlist(case("crossings_extracted.stdout")).startswith("extracted layout")
    assert crossings.netlist("trim sf_cold: code=6\n") == "not reported"


# limits

@pytest.mark.parametrize("bench, name, value, result", [
    ("function", "divide_ratio", 2.0, "met"),
    ("function", "divide_ratio", 1.98, "met"),
    ("function", "divide_ratio", 1.0, "missed"),
    ("function", "divide_ratio", 4.0, "missed"),
    ("duty", "duty_pct", 39.9, "missed"),
    ("duty", "duty_pct", 60.1, "missed"),
    ("startup", "first_edge_ns", 999.0, "met"),
    ("startup", "first_edge_ns", 1001.0, "missed"),
    ("trim", "f_code0_mhz", 10.2, "met"),
    ("trim", "f_code0_mhz", 9.8, "missed"),
    ("trim", "f_code31_mhz", 9.8, "met"),
    ("trim", "f_code31_mhz", 10.2, "missed"),
    ("disable", "shortest_pulse_ns", 17.5, "missed"),
    ("disable", "shortest_pulse_ns", 35.0, "met"),
    ("disable", "toggle_errors", 0, "met"),
    ("disable", "toggle_errors", 1, "missed"),
    ("trim", "code", 6, "recorded"),
])
def test_verdict(bench, name, value, result):
    assert crossings.verdict(bench, name, value) == result


def test_limit_text():
    assert crossings.limit_text("function", "divide_ratio") == "1.98 to 2.02"
    assert crossings.limit_text("disable", "shortest_pulse_ns") == "at least 35"
    assert crossings.limit_text("startup", "last_gap_ns") == "at most 400"
    assert crossings.limit_text("function", "freq_mhz") == "none here"


# configuration

def test_configuration_swaps_include_for_crossings():
    project = (ROOT / crossings.PROJECT).read_text()
    locked = tomllib.loads((ROOT / crossings.LOCKED).read_text())
    config = tomllib.loads(crossings.configuration(project, locked))
    assert "include" not in config
    assert config["kind"] == "models" and config["kit"] == locked["kit"]
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert sorted(corners) == ["ff_highrc_hot", "fs_hot", "sf_cold", "ss_lowrc_cold"]
    assert corners["ss_lowrc_cold"] == {"name": "ss_lowrc_cold", "process": "ss", "vdd": 1.62,
                                        "temp": -40, "res": "low", "cap": "low"}
    assert corners["ff_highrc_hot"]["res"] == corners["ff_highrc_hot"]["cap"] == "high"
    assert "res" not in corners["fs_hot"] and "cap" not in corners["sf_cold"]
    assert [bench["name"] for bench in config["bench"]] == [
        bench["name"] for bench in tomllib.loads(project.replace(
            'include = "signoff/tunrosc.limits.toml"', ""))["bench"]]


def test_configuration_without_include_fails():
    locked = {"kind": "models", "kit": "sky130", "models": {"no_liberty": "reason"}}
    with pytest.raises(OutputError):
        crossings.configuration('[library]\ncells = ["tunrosc"]\n', locked)


def test_layout_key_is_seen():
    assert not crossings.layout_listed({"library": {"schematic": "ip/{cell}.spice"}})
    assert crossings.layout_listed({"library": {}, "cell": [{"name": "tunrosc", "layout": "x.gds"}]})
    assert not crossings.layout_listed({"library": {"layout": ""}})


# document

def test_document_lists_failures_and_misses():
    good = Run("sf_cold", "disable", ["signoff", "sim"], figures=[
        ("shortest_pulse_ns", "17.5000", 17.5), ("toggle_errors", "0", 0.0)])
    bad = Run("fs_hot", "trim", ["signoff", "sim"], error="10 MHz not bracketed after three passes")
    text = crossings.document([good, bad], "python3 benches/crossings.py", "start", "end", False, False)
    assert "| sf_cold | disable | shortest_pulse_ns | 17.5000 | at least 35 | missed | sf_cold/disable |" in text
    assert "| sf_cold | disable | toggle_errors | 0 | at most 0 | met | sf_cold/disable |" in text
    assert "| fs_hot | trim | | | | failed: 10 MHz not bracketed after three passes | fs_hot/trim |" in text
    assert "- fs_hot/trim failed to run" in text
    assert "schematic" in text


def test_configuration_drops_sample_rows_and_puts_trim_at_nominal():
    project = (ROOT / crossings.PROJECT).read_text()
    locked = tomllib.loads((ROOT / crossings.LOCKED).read_text())
    config = tomllib.loads(crossings.configuration(project, locked))
    assert not [row for row in config["spec"] if "samples" in row]
    assert any("samples" in row for row in tomllib.loads(
        project.replace('include = "signoff/tunrosc.limits.toml"', ""))["spec"])
    trim = [row for row in config["spec"] if row["figure"].startswith("trim.")]
    assert trim == [row for row in config["spec"] if row["name"] == "trim_at_crossing"]
    assert trim[0]["at"] == {"vdd": 1.8, "temp": 27}


def test_summary_takes_a_row_at_its_own_conditions():
    stdout = ("trim sf_cold temp=27 vdd=1.8: error_pct=0.2, code=6\n"
              "row trim_at_crossing, met: 0.2 % (at most 1) at sf_cold temp=27 vdd=1.8\n")
    assert crossings.summary(stdout, "trim", "sf_cold") == "error_pct=0.2, code=6"
    with pytest.raises(OutputError, match="0 lines"):
        crossings.summary(stdout, "trim", "fs_hot")
    mismatch = "trim sf_cold temp=27 vdd=1.8 mismatch: error_pct=0.1..0.3\n"
    with pytest.raises(OutputError, match="0 lines"):
        crossings.summary(mismatch, "trim", "sf_cold")


def test_run_folder_with_or_without_conditions(tmp_path):
    for name in ("sf_cold", "fs_hot_temp_27_vdd_1.8", "sf_cold_extra", "ss_lowrc_cold_temp_27_vdd_1.8_sample_1"):
        (tmp_path / name).mkdir()
    assert [folder.name for folder in crossings.run_folders(tmp_path, "sf_cold")] == ["sf_cold"]
    assert [folder.name for folder in crossings.run_folders(tmp_path, "fs_hot")] == ["fs_hot_temp_27_vdd_1.8"]
    assert crossings.run_folders(tmp_path, "ss_lowrc_cold") == []
    assert crossings.run_folders(tmp_path / "missing", "sf_cold") == []
