#!/usr/bin/env python3
"""Draws the datasheet curves from the bench logs of the last `signoff run`."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tunrosc.measure import read_wrdata

RUNS = Path("build/signoff/tunrosc/spec")
CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss_cold (ss, R and C high)", "ff_hot": "ff_hot (ff, R and C low)"}
COLORS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}
FIGURES = Path(__file__).resolve().parent / "figures"


def finish(name, xlabel, ylabel, title, legend=None, grid=True):
    plt.xlabel(xlabel)
    plt.ylabel(ylabel)
    plt.title(title, fontsize=9)
    plt.legend(**(legend or {"fontsize": 7}))
    if grid:
        plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(FIGURES / name, dpi=110)


def figures(bench, corner):
    folders = sorted((RUNS / bench).glob(f"{corner}_temp_27_vdd_1.8")) or sorted((RUNS / bench).glob(corner))
    if not folders:
        raise SystemExit(f"no {bench} run at {corner} under {RUNS}")
    text = (folders[0] / "command.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def frequency_against_code():
    plt.figure(figsize=(5, 3.4))
    for corner, label in CORNERS.items():
        values = figures("steps", corner)
        codes = range(32)
        plt.plot(codes, [values[f"f_code{code}_mhz"] for code in codes], marker=".", label=label)
    plt.axhline(10, color="gray", linewidth=0.8)
    finish("frequency_code.png", "trim code", "frequency (MHz)",
           "Frequency against code, extracted layout, steps bench")


def frequency_against_supply():
    plt.figure(figsize=(5, 3.4))
    for corner, label in CORNERS.items():
        values = figures("drift", corner)
        for temperature, style in ((-40, ":"), (27, "-"), (105, "--")):
            tag = f"{'m' if temperature < 0 else ''}{abs(temperature)}c"
            supplies = (1.62, 1.71, 1.8, 1.89, 1.98) if temperature == 27 else (1.62, 1.8, 1.98)
            curve = [values[f"f_{supply:.2f}v_{tag}_mhz".replace('.', 'p')] for supply in supplies]
            plt.plot(supplies, curve, style, marker="o", markersize=3,
                     label=f"{corner} {temperature} C", color=COLORS[corner])
    finish("frequency_supply.png", "VDD (V)", "frequency at the trimmed code (MHz)",
           "Supply and temperature, extracted layout, drift bench", {"fontsize": 6, "ncol": 3})


def pushing_at_range_ends():
    supplies = (1.62, 1.71, 1.8, 1.89, 1.98)
    plt.figure(figsize=(5, 3.4))
    for corner, label in CORNERS.items():
        values = figures("drift", corner)
        for code, style in ((0, "-"), (31, "--")):
            curve = [values[f"f_code{code}_{supply:.2f}v_27c_mhz".replace('.', 'p')] for supply in supplies]
            middle = curve[supplies.index(1.8)]
            plt.plot(supplies, [100 * (value / middle - 1) for value in curve], style, marker="o",
                     markersize=3, label=f"{corner} code {code}", color=COLORS[corner])
    finish("pushing_ends.png", "VDD (V)", "frequency against 1.8 V (%)",
           "Codes 0 and 31 at 27 C, extracted layout, drift bench", {"fontsize": 6, "ncol": 3})


def startup():
    folder = next(iter(sorted((RUNS / "startup").glob("tt_temp_-40_vdd_1.62"))), None)
    if folder is None:
        raise SystemExit("no startup run at tt, 1.62 V, -40 C")
    time, (enable, clk) = read_wrdata(folder / "startup.txt", 2)
    shown = time < 400e-9
    plt.figure(figsize=(5, 2.6))
    plt.plot(time[shown] * 1e9, enable[shown], label="EN")
    plt.plot(time[shown] * 1e9, clk[shown], label="CLK")
    finish("startup.png", "time (ns)", "V",
           "Start-up at tt, 1.62 V, -40 C, extracted layout, startup bench", grid=False)


def model_against_transistors():
    point = re.compile(r"^\* code +(\d+) (\S+) V +(\S+) C: transistors (\S+) MHz, model (\S+) MHz", re.M)
    plt.figure(figsize=(5, 3.2))
    for corner, label in CORNERS.items():
        folder = RUNS / "model" / corner
        if not folder.is_dir():
            raise SystemExit(f"no model run at {corner} under {RUNS}")
        rows = point.findall((folder / "command.log").read_text())
        if len(rows) != 17:
            raise SystemExit(f"{len(rows)} model points at {corner}, 17 expected")
        errors = [100 * (float(model) / float(transistors) - 1) for *_, transistors, model in rows]
        frequencies = [float(transistors) for *_, transistors, _ in rows]
        color = COLORS[corner]
        plt.plot(frequencies[:13], errors[:13], "o", color=color, markersize=4, label=f"{label}, fitted")
        plt.plot(frequencies[13:], errors[13:], "x", color=color, markersize=6, label=f"{corner}, check")
    for bound in (-3, 3):
        plt.axhline(bound, color="gray", linewidth=0.8)
    finish("model.png", "transistor frequency (MHz)", "model error (%)",
           "Verilog-A model against the extracted layout, model bench", {"fontsize": 6, "ncol": 2})


if __name__ == "__main__":
    FIGURES.mkdir(exist_ok=True)
    frequency_against_code()
    frequency_against_supply()
    pushing_at_range_ends()
    startup()
    model_against_transistors()
