"""All 32 trim codes on the fixed mismatch samples at tt and with ff_hot's models, recorded in doc/."""

import argparse
import math
import re
import shlex
import subprocess
import sys
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from crossings import OutputError, read_figures
from tunrosc.measure import MeasurementError
from tunrosc.trim import CODES, step_statistics, steps

PROJECT = Path("signoff/tunrosc.toml")
BUILD = Path("build/mismatch_steps")
DOC = Path("doc/mismatch_steps.md")
CORNERS = ("tt", "ff_hot")
SAMPLES = 20
BUDGET_PCT = 1.8
LIMIT_PCT = 2.0

# The steps bench has no row on samples in the sign-off configuration, because all 32
# codes on 20 samples cost about 5,000 CPU-seconds a corner. This row exists only in
# the copy that this script runs.
SAMPLE_ROW = f"""
[[spec]]
name = "trim_step_samples"
about = "largest frequency step over the 31 code changes on mismatch samples, 1.8 V and 27 C"
figure = "steps.max_step_pct"
unit = "%"
max = {LIMIT_PCT}
samples = {SAMPLES}
at = {{vdd = 1.8, temp = 27}}
"""

SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def sample_figures(folder):
    """Sample number to the steps bench's figures, from each sample's run folder."""
    found = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.search(run.name)
        if match is None:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise OutputError(f"{log}: missing")
        figures = {name: value for name, _, value in read_figures(log.read_text(errors="replace"))}
        names = ["max_step_pct", "span"] + [f"f_code{code}_mhz" for code in range(CODES)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise OutputError(f"{log}: no {', '.join(missing[:3])}")
        found[int(match.group(1))] = figures
    return found


def largest_step(figures):
    """The largest step of one sample in percent and the code it leaves."""
    each = steps({code: figures[f"f_code{code}_mhz"] for code in range(CODES)})
    code = max(range(CODES - 1), key=lambda index: abs(each[index]))
    if not math.isclose(abs(each[code]), figures["max_step_pct"], abs_tol=2e-3):
        raise OutputError(f"printed largest step {figures['max_step_pct']} differs from the codes' {each[code]:.4f}")
    return each[code], code


def simulate(config, corner, jobs):
    folder = BUILD / corner
    command = ["signoff", "sim", str(config), "steps", "--corner", corner, "--samples", str(SAMPLES),
               "-j", str(jobs), "--out", str(folder)]
    print(shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout + result.stderr)
    samples = sample_figures(ROOT / folder / "spec" / "steps")
    if len(samples) != SAMPLES:
        raise OutputError(f"{corner}: {len(samples)} of {SAMPLES} samples ran, see {folder}/sim.log")
    return command, samples


def document(results, started, finished, revision):
    lines = [
        "# Trim steps on mismatch samples",
        "",
        "The largest frequency step of the trim decides whether a die can always be trimmed "
        f"to within 1 % of 10 MHz. We sweep all {CODES} codes at 1.8 V and 27 C on the "
        f"{SAMPLES} fixed mismatch samples, at tt and with the ff_hot corner's models, on the "
        "extracted layout. The specification allows 2 % at any step, and the design aims at "
        f"mean plus three sigma of each die's largest step of at most {BUDGET_PCT} %. The "
        "sign-off run holds every sample to 2 % at the carry transitions alone "
        "(row trim_step_mismatch of the trim bench), because the full sweep is too long for CI.",
        "",
        "| Corner | Samples | Smallest | Largest | Mean | Sigma | Mean plus three sigma | Budget |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, (_, samples) in results.items():
        largest = [largest_step(figures)[0] for figures in samples.values()]
        mean, sigma, upper = step_statistics(largest)
        verdict = "met" if upper <= BUDGET_PCT else "missed"
        lines.append(f"| {corner} | {len(largest)} | {min(largest):.3f} % | {max(largest):.3f} % | {mean:.3f} % "
                     f"| {sigma:.3f} % | {upper:.3f} % | {verdict} ({BUDGET_PCT} %) |")

    lines += ["", "## Samples", "",
              "| Corner | Sample | Largest step | From code | f(code 0) | f(code 31) | Span |",
              "|---|---|---|---|---|---|---|"]
    for corner, (_, samples) in results.items():
        for sample, figures in sorted(samples.items()):
            step, code = largest_step(figures)
            lines.append(f"| {corner} | {sample} | {step:.3f} % | {code} to {code + 1} | "
                         f"{figures['f_code0_mhz']:.3f} MHz | {figures[f'f_code{CODES - 1}_mhz']:.3f} MHz | "
                         f"{figures['span']:.4f} |")

    lines += ["", "## Runs", "",
              f"`make mismatch-steps` made these figures on revision {revision} between {started} and {finished}. It copies "
              f"signoff/tunrosc.toml to {BUILD}/tunrosc.toml with one more row, which puts the steps "
              f"bench on {SAMPLES} samples, and runs:", ""]
    for corner, (command, _) in results.items():
        lines.append(f"    {shlex.join(command)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="samples simulated at once")
    options = parser.parse_args()

    config = BUILD / "tunrosc.toml"
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text((ROOT / PROJECT).read_text() + SAMPLE_ROW)
    check = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"{config} does not validate:\n{check.stdout}{check.stderr}")

    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    revision = described.stdout.strip() or "unknown (not a git checkout)"
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    results = {corner: simulate(config, corner, options.jobs) for corner in CORNERS}
    finished = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    (ROOT / DOC).write_text(document(results, started, finished, revision))
    print(f"mismatch-steps: wrote {DOC}")


if __name__ == "__main__":
    try:
        main()
    except (OutputError, MeasurementError, OSError) as error:
        sys.exit(f"mismatch-steps: {error}")
