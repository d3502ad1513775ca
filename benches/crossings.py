"""Shortest bench of each behaviour, once at each corner crossing that no sign-off corner holds."""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT = Path("signoff/tunrosc.toml")
LOCKED = Path("signoff/tunrosc.limits.toml")
BUILD = Path("build/crossings")
DOC = Path("doc/crossings.md")

# crossings
CROSSINGS = (
    {"name": "ss_lowrc_cold", "process": "ss", "rc": "low", "vdd": 1.62, "temp": -40},
    {"name": "ff_highrc_hot", "process": "ff", "rc": "high", "vdd": 1.62, "temp": 105},
    {"name": "sf_cold", "process": "sf", "rc": None, "vdd": 1.62, "temp": -40},
    {"name": "fs_hot", "process": "fs", "rc": None, "vdd": 1.98, "temp": 105},
)
BENCHES = ("function", "startup", "duty", "trim", "disable", "codechange", "model")

# limits as (least, greatest), both inclusive
LIMITS = {
    "function.divide_ratio": (1.98, 2.02),
    "startup.first_edge_ns": (None, 1000),
    "startup.last_gap_ns": (None, 400),
    "duty.duty_pct": (40, 60),
    "trim.error_pct": (None, 1),
    "trim.f_code0_mhz": (10.1, None),
    "trim.f_code31_mhz": (None, 9.9),
    "disable.shortest_pulse_ns": (35, None),
    "disable.toggle_errors": (None, 0),
    "codechange.shortest_pulse_ns": (35, None),
    "codechange.toggle_errors": (None, 0),
    "model.error_pct": (None, 3),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.+?); runs in \S+\s*$", re.M)
BENCH_LOGS = ("post.log", "command.log")


class OutputError(Exception):
    pass


@dataclass
class Run:
    crossing: str
    bench: str
    command: list
    started: str = ""
    cpu_seconds: float = 0.0
    netlist: str = "not reported"
    figures: list = field(default_factory=list)
    error: str = ""

    @property
    def name(self):
        return f"{self.crossing}/{self.bench}"


# configuration

def corner_block(crossing):
    lines = ["[[corner]]", f'name = "{crossing["name"]}"', f'process = "{crossing["process"]}"',
             f'vdd = {crossing["vdd"]}', f'temp = {crossing["temp"]}']
    if crossing["rc"]:
        lines += [f'res = "{crossing["rc"]}"', f'cap = "{crossing["rc"]}"']
    return "\n".join(lines) + "\n"


# The trim bench runs where its sign-off row does, at 1.8 V and 27 C, so its end
# codes say whether a die of the crossing's process can be trimmed there.
TRIM_ROW = """
[[spec]]
name = "trim_at_crossing"
about = "error of the best trim code from 10 MHz at 1.8 V and 27 C, the crossing's process"
figure = "trim.error_pct"
unit = "%"
max = 1
at = {vdd = 1.8, temp = 27}
"""


def without_samples(project_text):
    """The project's text less its rows on mismatch samples, which the crossings do not run."""
    blocks = re.split(r"(?m)^(?=\[)", project_text)
    kept = [block for block in blocks
            if not (block.startswith("[[spec]]") and re.search(r"(?m)^samples\s*=", block))]
    return "".join(kept)


def configuration(project_text, locked, crossings=CROSSINGS):
    """The project's configuration with the crossings in place of the locked corners."""
    includes = re.findall(r"^include\s*=.*\n", project_text, re.M)
    if len(includes) != 1:
        raise OutputError(f"{PROJECT} has {len(includes)} include lines, 1 was expected")
    project_text = without_samples(project_text) + TRIM_ROW

    # The include carries the locked corners, and an included corner can't be
    # overridden, so the kind, kit and reason are copied out of it instead.
    head = [f"kind = {json.dumps(locked['kind'])}", f"kit = {json.dumps(locked['kit'])}", "",
            "[models]", f"no_liberty = {json.dumps(locked['models']['no_liberty'])}", ""]
    head += [corner_block(crossing) for crossing in crossings]
    return project_text.replace(includes[0], "\n".join(head) + "\n", 1)


def layout_listed(config):
    cells = [config.get("library", {})] + config.get("cell", [])
    return any(cell.get("layout") for cell in cells)


# reading a run

def read_figures(text):
    """Every "name = number" line of a bench's output, in order, as (name, text, value)."""
    figures = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise OutputError(f"garbled figure line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise OutputError(f"figure {name} is {value}")
        figures.append((name, value, number))
    return figures


def summary(stdout, bench, corner):
    """signoff sim's own line for one bench at one corner, after its prefix and any row conditions."""
    prefix = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: temp=\S+ vdd=\S+)?: (.*)$")
    lines = [match.group(1).strip() for match in map(prefix.match, stdout.splitlines()) if match]
    if len(lines) != 1:
        raise OutputError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}, 1 was expected")
    return lines[0]


def summary_names(line):
    names = []
    for piece in line.split(", "):
        name, equals, value = piece.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
            raise OutputError(f"garbled figure {piece!r} in signoff sim's line")
        names.append(name)
    return names


def netlist(stdout):
    match = NETLIST_LINE.search(stdout)
    if match is None:
        return "not reported"
    said = match.group(1)
    if not said.startswith("Schematic of "):
        return said

    # signoff names the cells it took from a schematic; tunrosc missing there
    # means the oscillator was its extracted layout
    cells = [name.strip() for name in said[len("Schematic of "):].split(",")]
    if "tunrosc" in cells:
        return "schematic"
    return f"extracted layout ({', '.join(cells)} from the kit's SPICE)"


def outcome(returncode, stdout, stderr, bench, corner, log_text):
    """Figures of one run, or the error that stopped it, as (figures, error)."""
    if returncode != 0:
        try:
            return [], summary(stdout, bench, corner)
        except OutputError:
            last = (stderr.strip().splitlines() or [""])[-1]
            return [], f"signoff sim exited with {returncode}" + (f": {last}" if last else "")

    # The one-line summary rounds and folds repeated names into a range, so the
    # values are read from the bench's own log and only the names are compared.
    try:
        names = summary_names(summary(stdout, bench, corner))
        figures = read_figures(log_text)
    except OutputError as error:
        return [], str(error)
    printed = [name for name, _, _ in figures]
    if sorted(set(printed)) != sorted(set(names)):
        return [], f"the bench log has {sorted(set(printed))}, signoff sim printed {sorted(set(names))}"
    missing = [name for name in expected(bench) if name not in printed]
    if missing:
        return [], f"no {', '.join(missing)} printed"
    return figures, ""


def expected(bench):
    return [key.split(".", 1)[1] for key in LIMITS if key.split(".", 1)[0] == bench]


# judging

def limit_text(bench, name):
    least, greatest = LIMITS.get(f"{bench}.{name}", (None, None))
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    if least is not None:
        return f"at least {least:g}"
    if greatest is not None:
        return f"at most {greatest:g}"
    return "none here"


def verdict(bench, name, value):
    least, greatest = LIMITS.get(f"{bench}.{name}", (None, None))
    if least is None and greatest is None:
        return "recorded"
    if (least is not None and value < least) or (greatest is not None and value > greatest):
        return "missed"
    return "met"


# running

def run_folders(bench_folder, crossing):
    """The run folder of one bench at one crossing: named for the crossing, with a row's conditions if it has them."""
    if not bench_folder.is_dir():
        return []
    named = re.compile(rf"{re.escape(crossing)}(?:_temp_[-0-9.]+_vdd_[0-9.]+)?")
    return [folder for folder in sorted(bench_folder.iterdir()) if named.fullmatch(folder.name)]


def simulate(config, crossing, bench, schematic):
    folder = BUILD / "runs" / crossing / bench
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "-j", "1", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    run = Run(crossing, bench, command)
    print(f"{run.name}: {shlex.join(command)}", flush=True)

    # Runs go on side by side, so each one's CPU time is taken from its own wait4
    # rather than from the whole process's children. signoff empties its output
    # folder first, so its own lines are kept beside it.
    run.started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M:%S %Z")
    captured = ROOT / BUILD / "runs" / f"{crossing}_{bench}"
    captured.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{captured}.stdout", "w+") as stdout, open(f"{captured}.stderr", "w+") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stdout, stderr=stderr, text=True,
                                   env={**os.environ, "TUNROSC_CARRIES": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        result = subprocess.CompletedProcess(command, process.returncode, stdout.read(), stderr.read())
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout + result.stderr)

    logs = [log_folder / log for log_folder in run_folders(ROOT / folder / "spec" / bench, crossing)
            for log in BENCH_LOGS if (log_folder / log).is_file()]
    log_text = "\n".join(log.read_text(errors="replace") for log in logs)
    run.netlist = netlist(result.stdout)
    run.figures, run.error = outcome(result.returncode, result.stdout, result.stderr, bench,
                                     crossing, log_text)
    if not run.error and not logs:
        run.error = f"no bench log in {ROOT / folder / 'spec' / bench}"
        run.figures = []
    print(f"{run.name}: {run.error or 'ran'} ({run.cpu_seconds:.0f} s CPU)", flush=True)
    return run


# document

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def document(runs, command, started, finished, schematic, layout):
    missed = [(run, name, text) for run in runs for name, text, value in run.figures
              if verdict(run.bench, name, value) == "missed"]
    failed = [run for run in runs if run.error]
    cpu = sum(run.cpu_seconds for run in runs)
    if schematic:
        simulated = "the schematic, forced with `--schematic`"
    elif layout:
        simulated = "the extracted layout wherever signoff/tunrosc.toml lists one"
    else:
        simulated = "the schematic, because no cell of tunrosc has a layout key yet"

    # opening and figures
    lines = [
        "# Corner crossings",
        "",
        "The sign-off corners of tunrosc are tt, ss_cold and ff_hot. The specification's "
        "ranges also allow four crossings of process, resistors, supply and temperature that "
        "no corner holds, so we run the shortest bench of each behaviour once at each of them, "
        "outside CI, and record every figure that the benches printed.",
        "",
        "## Results",
        "",
        "| Crossing | Bench | Figure | Value | Limit | Result | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        if run.error:
            lines.append(f"| {run.crossing} | {run.bench} | | | | failed: {cell(run.error)} | {run.name} |")
            continue
        for name, text, value in run.figures:
            lines.append(f"| {run.crossing} | {run.bench} | {name} | {text} | "
                         f"{limit_text(run.bench, name)} | {verdict(run.bench, name, value)} | {run.name} |")
    lines += [
        "",
        "A figure is judged against the specification's limit for its row, and the trim end "
        "codes against the range margins of the plan (code 0 at least 10.1 MHz, code 31 at most "
        "9.9 MHz). Figures with no row at a crossing are recorded only. The duty bench prints "
        "codes 0, 16 and 31 in that order.",
    ]

    # misses
    lines += ["", "## Misses and failures", ""]
    if not missed and not failed:
        lines.append("Every bench ran and every judged figure met its limit at every crossing.")
    for run, name, text in missed:
        lines.append(f"- {run.name}: {name} = {text} misses {limit_text(run.bench, name)}.")
    for run in failed:
        lines.append(f"- {run.name} failed to run: {cell(run.error)}")

    # conditions
    lines += [
        "",
        "## Crossings",
        "",
        "Every bench runs at the crossing's own supply and temperature, except the trim bench. "
        "That one runs at 1.8 V and 27 C, where its sign-off row and a production trim sit, with "
        "the crossing's transistors, resistors and capacitors, so its end codes show whether a "
        "die of that process can be trimmed. No bench runs mismatch samples here.",
        "",
        "| Crossing | Process | Resistors and capacitors | VDD (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['rc'] or 'nominal'} "
                     f"| {crossing['vdd']} | {crossing['temp']} |")

    # runs
    lines += [
        "",
        "## Runs",
        "",
        f"`make crossings` runs `{command}`, which made the figures above between {started} "
        f"and {finished} with {cpu / 60:.1f} min of CPU time. The script copies "
        f"signoff/tunrosc.toml to {BUILD}/crossings.toml with the crossings in place of the "
        "locked corners, then runs each `signoff sim` on one core, each in its own folder under "
        f"{BUILD}/runs/CROSSING/BENCH. The netlist simulated was {simulated}. Once a layout "
        "is listed, `make crossings CROSSINGS_FLAGS=--schematic` forces the schematic.",
        "",
        "| Run | Command | Started | CPU (s) | Netlist |",
        "|---|---|---|---|---|",
    ]
    for run in runs:
        lines.append(f"| {run.name} | `{shlex.join(run.command)}` | {run.started} | "
                     f"{run.cpu_seconds:.0f} | {run.netlist} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics even where a layout is listed")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="signoff sim runs at once, one core each")
    options = parser.parse_args()
    command = shlex.join([Path(sys.executable).name, *sys.argv])

    # configuration
    project_text = (ROOT / PROJECT).read_text()
    locked = tomllib.loads((ROOT / LOCKED).read_text())
    text = configuration(project_text, locked)
    config = BUILD / "crossings.toml"
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / config).write_text(text)
    check = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        sys.exit(f"{config} does not validate")

    # runs
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    pairs = [(crossing["name"], bench) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = list(pool.map(lambda pair: simulate(config, *pair, options.schematic), pairs))
    finished = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")

    # record
    layout = layout_listed(tomllib.loads(text))
    (ROOT / DOC).write_text(document(runs, command, started, finished, options.schematic, layout))
    failed = [run.name for run in runs if run.error]
    if failed:
        sys.exit(f"{len(failed)} of {len(runs)} runs failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
