import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch_steps
from crossings import OutputError


def bench_output(frequencies):
    steps = [(frequencies[code] / frequencies[code + 1] - 1) * 100 for code in range(31)]
    lines = [f"max_step_pct = {max(abs(step) for step in steps):.4f}",
             f"min_step_pct = {min(steps):.4f}",
             f"span = {frequencies[0] / frequencies[31]:.4f}"]
    lines += [f"f_code{code}_mhz = {hertz:.5f}" for code, hertz in enumerate(frequencies)]
    return "\n".join(lines) + "\n"


def law(step_at=None, step=None):
    frequencies = [12.0 / (1 + 0.014 * code) for code in range(32)]
    if step_at is not None:
        ratio = frequencies[step_at] / frequencies[step_at + 1]
        for code in range(step_at + 1, 32):
            frequencies[code] *= ratio / (1 + step / 100)
    return frequencies


def runs(tmp_path, outputs):
    folder = tmp_path / "spec" / "steps"
    for name, text in outputs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(text)
    return folder


def test_largest_step_of_each_sample(tmp_path):
    folder = runs(tmp_path, {
        "tt_temp_27_vdd_1.8": bench_output(law()),
        "tt_temp_27_vdd_1.8_sample_1": bench_output(law(7, 1.9)),
        "tt_temp_27_vdd_1.8_sample_2": bench_output(law(15, 1.2)),
    })
    samples = mismatch_steps.sample_figures(folder)
    assert sorted(samples) == [1, 2]
    assert mismatch_steps.largest_step(samples[1]) == (pytest.approx(1.9, abs=1e-3), 7)
    assert mismatch_steps.largest_step(samples[2]) == (pytest.approx(1.4, abs=1e-3), 0)


def test_a_rising_step_counts_by_its_size(tmp_path):
    folder = runs(tmp_path, {"tt_sample_3": bench_output(law(3, -2.2))})
    step, code = mismatch_steps.largest_step(mismatch_steps.sample_figures(folder)[3])
    assert step == pytest.approx(-2.2, abs=1e-3)
    assert code == 3


def test_truncated_output_fails(tmp_path):
    text = bench_output(law()).splitlines()
    folder = runs(tmp_path, {"tt_sample_1": "\n".join(text[:20]) + "\n"})
    with pytest.raises(OutputError, match="no f_code"):
        mismatch_steps.sample_figures(folder)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "steps" / "tt_sample_1"
    folder.mkdir(parents=True)
    with pytest.raises(OutputError, match="missing"):
        mismatch_steps.sample_figures(folder.parent)


def test_printed_step_must_match_the_codes(tmp_path):
    text = bench_output(law(7, 1.9)).replace("max_step_pct = 1.9000", "max_step_pct = 0.9500")
    folder = runs(tmp_path, {"tt_sample_1": text})
    with pytest.raises(OutputError, match="differs"):
        mismatch_steps.largest_step(mismatch_steps.sample_figures(folder)[1])


def test_document_states_the_statistics(tmp_path):
    folder = runs(tmp_path, {
        "tt_sample_1": bench_output(law(7, 1.5)),
        "tt_sample_2": bench_output(law(7, 1.7)),
    })
    samples = mismatch_steps.sample_figures(folder)
    text = mismatch_steps.document({"tt": (["signoff", "sim"], samples)}, "start", "end", "abc1234")
    assert "| tt | 2 | 1.500 % | 1.700 % | 1.600 % | 0.141 % | 2.024 % | missed (1.8 %) |" in text
    assert "on revision abc1234 between start and end" in text
