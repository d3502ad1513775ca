import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow" / "cal"))

import cal_figures

CASES = Path(__file__).resolve().parent / "cases"


def run(capsys, tmp_path, top, timing="flow_slow_first.rpt", metrics="flow_route.json"):
    # The top reports name their grid files and views under CASES.
    report = tmp_path / top
    report.write_text((CASES / top).read_text().replace("CASES", str(CASES)))
    status = cal_figures.main(["cal_figures.py", str(CASES / timing), str(report), str(CASES / metrics)])
    output = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in output)


def test_known_answer(capsys, tmp_path):
    # setup worst at slow (negative), hold at fast; 3 routing errors and 2 antenna
    # nets; the CLK margin is least at slow, 11.517 - 2.4813 fF
    status, figures = run(capsys, tmp_path, "cal_top.rpt")
    assert status == 0
    assert figures == {
        "setup_slack_slow_ns": "-0.250", "setup_slack_fast_ns": "1.800",
        "hold_slack_slow_ns": "0.412", "hold_slack_fast_ns": "0.087",
        "setup_slack_ns": "-0.250", "hold_slack_ns": "0.087",
        "routing_violations": "3", "antenna_violations": "2", "violations": "5",
        "unconnected_supply_pins": "0",
        "clk_load_ff": "2.481", "clk_max_capacitance_ff": "11.517", "clk_load_margin_ff": "9.036",
    }


def test_worst_at_the_other_corners(capsys, tmp_path):
    # setup worst at fast, hold at slow; the CLK margin is least at fast, 11.854 - 3.5 fF
    status, figures = run(capsys, tmp_path, "cal_top_fast_worst.rpt", timing="flow_fast_first.rpt")
    assert status == 0
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == ("0.640", "0.155")
    assert (figures["clk_load_ff"], figures["clk_max_capacitance_ff"]) == ("3.500", "11.854")
    assert figures["clk_load_margin_ff"] == "8.354"


def test_rating_in_femtofarads(capsys, tmp_path):
    status, figures = run(capsys, tmp_path, "cal_top_femtofarad.rpt")
    assert status == 0
    assert figures["clk_max_capacitance_ff"] == "11.517"


@pytest.mark.parametrize("top, unconnected", [
    ("cal_top_vss_off.rpt", "1"),
    ("cal_top_other_off.rpt", "0"),
    ("cal_top_vss_no_net.rpt", "1"),
])
def test_supply_pins_off_the_grid(capsys, tmp_path, top, unconnected):
    # Only an unconnected-instance entry that names the macro, or a pin on no net, counts.
    status, figures = run(capsys, tmp_path, top)
    assert status == 0
    assert figures["unconnected_supply_pins"] == unconnected


@pytest.mark.parametrize("top", [
    "cal_top_no_fast_load.rpt",
    "cal_top_garbled.rpt",
    "cal_top_grid_truncated.rpt",
    "cal_top_grid_missing.rpt",
    "cal_top_no_rating.rpt",
])
def test_bad_report_fails(capsys, tmp_path, top):
    status, figures = run(capsys, tmp_path, top)
    assert status != 0
    assert figures == {}


def test_missing_top_report_fails(capsys, tmp_path):
    status = cal_figures.main(["cal_figures.py", str(CASES / "flow_slow_first.rpt"),
                               str(tmp_path / "cal.rpt"), str(CASES / "flow_route.json")])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_bad_timing_report_fails(capsys, tmp_path):
    status, figures = run(capsys, tmp_path, "cal_top.rpt", timing="flow_garbled.rpt")
    assert status != 0
    assert figures == {}


def test_rating_without_max_capacitance_fails(tmp_path):
    liberty = tmp_path / "tunrosc.lib"
    text = (CASES / "cal_fast.lib").read_text()
    liberty.write_text("\n".join(line for line in text.splitlines() if "max_capacitance" not in line))
    with pytest.raises(ValueError, match="0 max_capacitance attributes"):
        cal_figures.max_capacitance(liberty)
