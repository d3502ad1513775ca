"""Period jitter of the extracted ring at tt from transient runs with seeded noise sources, recorded in doc/."""

import argparse
import math
import os
import re
import resource
import shlex
import subprocess
import sys
from collections import namedtuple
from datetime import datetime
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from crossings import OutputError, read_figures
from jitter import preamble
from points import ngspice
from tunrosc.jitter_transient import (held_response, held_sigma, insert_sources, period_jitter,
                                      read_clock, subcircuit_devices)
from tunrosc.measure import MeasurementError, read_printed, read_wrdata
from tunrosc.noise import BOLTZMANN, ZERO_CELSIUS, thermal_ratio

BUILD = Path("build/jitter_transient")
DOC = Path("doc/jitter_transient.md")
SIGNOFF_COMMAND = ["signoff", "sim", "signoff/tunrosc.toml", "jitter", "--corner", "tt", "-j", "1",
                   "--out", str(BUILD / "signoff")]
VDD = 1.8
TEMPERATURE = 27.0
SEED = 11

# Every noise source holds each sample for STEP. The fastest edge that noise can
# move is the input gate's output (edge_b), which swings in about 3 ns while the
# RC ramp crosses the gate's gain region. Held samples are flat within 3 % up to
# 1 GHz at this step, far above the poles of the ring nodes near 10 MHz.
STEP = 0.1e-9

# The first period after enable runs 5 % long and the next ones are settled, so
# counting from 0.5 us leaves three periods of margin and 200 periods by 21.5 us.
SETTLE = 0.5e-6
STOP = 22.5e-6

# transistor noise read where flicker has faded, and at the ring frequency
THERMAL_FREQUENCY = 1e9
RING_FREQUENCY = 1e7

# code 16: TRIM4 high, the rest low
CODE_NETS = {"TRIM4": "vdd", "trim4_n": "0"}
CODE_NETS.update({f"TRIM{bit}": "0" for bit in range(4)})
CODE_NETS.update({f"trim{bit}_n": "vdd" for bit in range(4)})
RAILS = {"VDD": "vdd", "VSS": "0", "en_latched": "vdd"}
STAGES = (1, 2, 3)

Probe = namedtuple("Probe", "stage kind first second devices driven held bias level")


def kelvin():
    return TEMPERATURE + ZERO_CELSIUS


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def density_at(path, frequency):
    frequencies, (density,) = read_wrdata(path, 1)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{path}: {frequency:g} Hz is outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(density))))


# sign-off estimate

def signoff_estimate():
    print(shlex.join(SIGNOFF_COMMAND), flush=True)
    result = subprocess.run(SIGNOFF_COMMAND, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / BUILD / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    run = folder / "spec" / "jitter" / "tt"
    log = run / "command.log"
    if not log.is_file():
        raise OutputError(f"the sign-off jitter bench wrote no {log}, see {folder}/sim.log")
    text = log.read_text(errors="replace")
    figures = {name: value for name, _, value in read_figures(text)}
    sigma = re.search(r"^period (\S+) ns, period sigma (\S+) ps$", text, re.M)
    if "period_jitter_pct" not in figures or sigma is None:
        raise OutputError(f"{log}: no period jitter figure")
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise OutputError(f"{run / name}: missing")
    if not (folder / "spice" / ".spiceinit").is_file():
        raise OutputError(f"{folder}/spice/.spiceinit: missing")
    return {"run": run, "init": folder / "spice", "pct": figures["period_jitter_pct"],
            "period_ns": float(sigma.group(1)), "sigma_ps": float(sigma.group(2))}


# resistor units in .noise

def resistor_check(work, header, lengths):
    lines = ["* tunrosc jitter-transient: noise of single res_high_po_0p35 units", f".include {header}", ""]
    for index, length in enumerate(lengths, start=1):
        lines += [f"xunit{index} r{index} 0 0 sky130_fd_pr__res_high_po_0p35 l={length}",
                  f"isense{index} 0 r{index} dc 1u ac 1"]
    lines += ["", ".control", "op",
              "print " + " ".join(f"v(r{index})" for index in range(1, len(lengths) + 1)) + " > resistor_op.txt"]
    for index in range(1, len(lengths) + 1):
        lines += [f"noise v(r{index}) isense{index} dec 10 1k 1meg", "setplot previous",
                  f"wrdata resistor_unit{index}_noise.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    log = ngspice(work, "resistor_noise", "\n".join(lines))
    if "Using KLU" in log:
        raise MeasurementError("resistor_noise.log: KLU was used, and it gives wrong .noise results")

    point = read_printed(work / "resistor_op.txt", [f"v(r{index})" for index in range(1, len(lengths) + 1)])
    units = {}
    for index, length in enumerate(lengths, start=1):
        resistance = point[f"v(r{index})"] / 1e-6
        density = density_at(work / f"resistor_unit{index}_noise.txt", 1e3)
        units[length] = {"resistance": resistance, "density": density,
                         "ratio": thermal_ratio(density, resistance, TEMPERATURE)}
    return units


# transistor noise at the ring's own bias points

def gate_devices(transistors, output, driver):
    """The transistors of the gate that drives output from driver, through their drains and sources."""
    found, pending, seen = [], [output], {output}
    while pending:
        net = pending.pop()
        for device in transistors:
            drain, gate, source, _ = device.nets
            if device in found or gate not in (driver, "en_latched") or net not in (drain, source):
                continue
            found.append(device)
            for other in (drain, source):
                if other not in seen and other not in RAILS:
                    seen.add(other)
                    pending.append(other)
    kinds = {device.model.split("__")[-1][:4] for device in found if device.nets[1] == driver}
    if kinds != {"nfet", "pfet"}:
        raise MeasurementError(f"no pair of transistors drives {output} from {driver} in the extracted netlist")
    return found


def switch_groups(transistors, stage):
    """Transmission gates of one stage's trim string, keyed by the nets they join."""
    string = {f"n{stage}", f"trim{stage}_out"}
    groups = {}
    for device in transistors:
        drain, gate, source, _ = device.nets
        inside = [net for net in (drain, source) if net in string or net.startswith(f"xtrim{stage}_t")]
        if len(inside) == 2 and gate in CODE_NETS:
            groups.setdefault(tuple(sorted((drain, source))), []).append(device)
    if len(groups) != 5 or any(len(devices) != 2 for devices in groups.values()):
        raise MeasurementError(f"stage {stage}: the trim string shows {len(groups)} switches, 5 pairs were expected")
    return groups


def copy_lines(devices, prefix, nets):
    lines = []
    for device in devices:
        mapped = [nets.get(net, RAILS.get(net, f"{prefix}_{net}")) for net in device.nets]
        lines.append(f"x{prefix}_{device.name} {' '.join(mapped)} {device.model} {' '.join(device.params)}")
    return lines


def trim_bit(stage, nets):
    """Trim bit of the switch that joins two taps of a stage's string."""
    taps = {f"n{stage}": 0, f"trim{stage}_out": 10}
    taps.update({f"xtrim{stage}_t{tap}": tap for tap in (2, 4, 6, 8)})
    if any(net not in taps for net in nets):
        raise MeasurementError(f"stage {stage}: a trim switch joins {' and '.join(nets)}, which are not taps")
    return min(taps[net] for net in nets) // 2


def noise_sources(work, header, transistors):
    """Drain-current noise of each ring gate and trim switch from .noise, and the input gates' switching points."""
    # The input and sharpening gates matter while they switch, so they are probed at
    # their own switching point. The drivers and the trim switches matter while on,
    # in series with the RC line, so they are probed on.
    gates = []
    for stage in STAGES:
        gates += [(stage, "input gate", f"xstage{stage}_edge_b", f"stage{stage}_in"),
                  (stage, "sharpening gate", f"xstage{stage}_edge", f"xstage{stage}_edge_b"),
                  (stage, "driver", f"n{stage}", f"xstage{stage}_edge")]
    members = [gate_devices(transistors, output, driver) for _, _, output, driver in gates]
    switching = [index for index, gate in enumerate(gates) if gate[1] != "driver"]

    # switching points, each gate with its input tied to its output
    lines = ["* tunrosc jitter-transient: switching points of the ring gates", f".include {header}",
             f"vsupply vdd 0 {VDD}", ""]
    for index in switching:
        _, _, output, driver = gates[index]
        lines += copy_lines(members[index], f"s{index}", {output: f"m{index}", driver: f"m{index}"})
    lines += ["", ".control", "op", "print " + " ".join(f"v(m{index})" for index in switching) + " > gate_op.txt",
              ".endc", ".end", ""]
    ngspice(work, "gate_switching", "\n".join(lines))
    point = read_printed(work / "gate_op.txt", [f"v(m{index})" for index in switching])
    trip = {gates[index][0]: point[f"v(m{index})"] for index in switching if gates[index][1] == "input gate"}

    probes = []
    for index, (stage, kind, output, driver) in enumerate(gates):
        if kind == "driver":
            probes.append(Probe(stage, kind, output, "VSS", members[index], {driver: VDD}, {output: 0.0},
                                "on, output low", None))
            probes.append(Probe(stage, kind, output, "VSS", members[index], {driver: 0.0}, {output: VDD},
                                "on, output high", None))
        else:
            level = point[f"v(m{index})"]
            probes.append(Probe(stage, kind, output, "VSS", members[index], {driver: level}, {output: level},
                                "switching point at", level))
    for stage in STAGES:
        level = trip[stage % 3 + 1]
        for (first, second), devices in switch_groups(transistors, stage).items():
            bit = trim_bit(stage, (first, second))
            kind = "trim switch, bit 4" if bit == 4 else "trim switch, bits 0 to 3"
            bias = "off at code 16, both ends at" if bit == 4 else "on at code 16, both ends at"
            probes.append(Probe(stage, kind, first, second, devices, {}, {first: level, second: level}, bias, level))

    # Each probe holds its nets with sources, so the current in its sense source
    # is the short-circuit noise current of its own transistors.
    lines = ["* tunrosc jitter-transient: drain-current noise of the ring gates and switches",
             f".include {header}", f"vsupply vdd 0 {VDD}", ""]
    for index, probe in enumerate(probes):
        nets = {net: f"p{index}_{net}" for net in list(probe.driven) + list(probe.held)}
        nets.update(CODE_NETS)
        lines += copy_lines(probe.devices, f"p{index}", nets)
        for net, level in probe.driven.items():
            lines.append(f"vdrive{index} p{index}_{net} 0 dc {level:.6g} ac 1")
        for net, level in probe.held.items():
            if net == probe.first:
                lines += [f"vheld{index} p{index}_{net}_source 0 dc {level:.6g}",
                          f"vsense{index} p{index}_{net}_source p{index}_{net} 0"]
            else:
                lines.append(f"vfar{index} p{index}_{net} 0 dc {level:.6g} ac 1")
        lines += [f"hprobe{index} probe{index} 0 vsense{index} 1", ""]
    lines += [".control"]
    for index, probe in enumerate(probes):
        reference = f"vdrive{index}" if probe.driven else f"vfar{index}"
        lines += [f"noise v(probe{index}) {reference} dec 10 1meg 10g", "setplot previous",
                  f"wrdata probe{index}_noise.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    log = ngspice(work, "gate_noise", "\n".join(lines))
    if "Using KLU" in log:
        raise MeasurementError("gate_noise.log: KLU was used, and it gives wrong .noise results")

    # A driver's source takes the larger of its two on states.
    sources = {}
    for index, probe in enumerate(probes):
        spectrum = work / f"probe{index}_noise.txt"
        entry = {"stage": probe.stage, "kind": probe.kind, "nets": (probe.first, probe.second),
                 "name": "_".join([probe.first] + [device.name for device in probe.devices]),
                 "bias": probe.bias, "level": probe.level,
                 "thermal": density_at(spectrum, THERMAL_FREQUENCY) ** 2,
                 "flicker": density_at(spectrum, RING_FREQUENCY) ** 2}
        key = entry["nets"]
        if key not in sources or entry["thermal"] > sources[key]["thermal"]:
            sources[key] = entry
    return list(sources.values()), trip


# seeded sources

def calibration(work, header, seed, count=20):
    """rms of seeded held-sample currents into RC nodes over kT/C, and the raw record to compare runs."""
    resistance, capacitance = 350e3, 45e-15
    sigma = held_sigma(4 * BOLTZMANN * kelvin() / resistance, STEP)
    lines = ["* tunrosc jitter-transient: held-sample current noise into RC nodes",
             f".options seed={seed}", f".include {header}", ""]
    for index in range(count):
        lines += [f"r{index} a{index} 0 {resistance:g}", f"c{index} a{index} 0 {capacitance:g}",
                  f"i{index} 0 a{index} dc 0 trrandom(2 {STEP:g} 0 {sigma:.6e} 0)"]
    name = f"calibration_seed{seed}"
    # The 1 ns grid of linearize samples the 16 ns RC nodes finely enough.
    lines += ["", ".control", "tran 1n 20u", "linearize",
              f"wrdata {name}.txt " + " ".join(f"v(a{index})" for index in range(count)), ".endc", ".end", ""]
    ngspice(work, name, "\n".join(lines))
    time, voltages = read_wrdata(work / f"{name}.txt", count)
    settled = time >= 1e-6
    variance = np.mean([np.mean(voltage[settled] ** 2) for voltage in voltages])
    expected = BOLTZMANN * kelvin() / capacitance
    return variance / expected, np.array(voltages)


def ring_netlist(text, units, sources, scale, density):
    """The extracted netlist with a held-sample current source across every noisy element.

    scale multiplies every source, and density names the transistor densities taken.
    """
    resistors, _ = subcircuit_devices(text, "tunrosc")
    lines = ["* noise sources"]
    for resistor in resistors:
        first, second, _ = resistor.nets
        if first == second:
            continue
        unit = units[resistor.length]
        sigma = scale * held_sigma((unit["density"] / unit["resistance"]) ** 2, STEP)
        lines.append(f"inoise_{resistor.name} {first} {second} dc 0 trrandom(2 {STEP:g} 0 {sigma:.6e} 0)")
    for source in sources:
        first, second = source["nets"]
        sigma = scale * held_sigma(source[density], STEP)
        lines.append(f"inoise_{source['name']} {second} {first} dc 0 trrandom(2 {STEP:g} 0 {sigma:.6e} 0)")
    return insert_sources(text, "tunrosc", lines)


def ring_run(work, header, name, netlist, seed):
    """Period jitter on CLK of one transient run of the ring at mid code."""
    (work / f"{name}.spice").write_text(netlist)
    title, rest = preamble(f"running ring, {name}", header, (work / f"{name}.spice").resolve()).split("\n", 1)

    # The first seed option read is the one that holds, and the header sets its
    # own, so the bench's seed goes above the header.
    deck = f"""{title}
.options seed={seed}
{rest}
* enable
venable enable 0 pwl(0 0 20n 0 21n {{vdd}})

.control
save clk
tran {STEP:g} {STOP:g}
wrdata {name}_clk.txt v(clk)
.endc
.end
"""
    started = cpu_seconds()
    ngspice(work, name, deck)
    time, clock = read_clock(work / f"{name}_clk.txt", STOP)
    jitter = period_jitter(time, clock, VDD / 2, SETTLE)
    return jitter, cpu_seconds() - started, len(time)


# record

KINDS = ("input gate", "sharpening gate", "driver", "trim switch, bits 0 to 3", "trim switch, bit 4")
RUNS = (("thermal", 1.0, "thermal", "thermal, at the 1 GHz density"),
        ("flicker", 1.0, "flicker", "at the 10 MHz density, flicker included"),
        ("floor", 0.0, "thermal", "every source at zero"))


def percent(jitter):
    return 100 * jitter.rms / jitter.period


def document(estimate, units, sources, trip, calibrations, runs, seed, commands, revision, started, finished, spent):
    thermal, flicker, floor = (runs[name][0] for name in ("thermal", "flicker", "floor"))
    points = runs["thermal"][2] / STOP * 1e-9
    estimate_ps = estimate["sigma_ps"] * 1e-12
    apart = (thermal.rms - estimate_ps) / thermal.error
    kt_c = math.sqrt(BOLTZMANN * kelvin() / 45e-15)
    lines = [
        "# Period jitter in the time domain",
        "",
        "The sign-off's jitter bench estimates the period jitter from .noise, because ngspice has no periodic "
        "noise analysis. It freezes each stage at its switching point, integrates the noise at the held node and "
        "divides it by the slope that the running ring shows there. Here we check that estimate in the time domain: "
        "the extracted ring runs at tt (1.8 V, 27 C, code 16, CLK with its 10 fF wire) with a seeded current source "
        "across every noisy element, and we take the spread of the CLK periods. Every ring figure below comes from "
        "the extracted layout.",
        "",
        "## Result",
        "",
        "| Run | Transistor sources | Periods | Mean period | rms period jitter | Standard error | CPU |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, _, _, label in RUNS:
        jitter, seconds, _ = runs[name]
        lines.append(f"| {name} | {label} | {jitter.count} | {jitter.period * 1e9:.3f} ns "
                     f"| {jitter.rms * 1e12:.2f} ps ({percent(jitter):.4f} %) "
                     f"| {jitter.error * 1e12:.2f} ps | {seconds:.0f} s |")
    verdict = "under the goal of 0.05 %" if percent(thermal) <= 0.05 else (
        "under the limit of 0.1 % but over the goal of 0.05 %" if percent(thermal) <= 0.1 else "over the limit of 0.1 %")
    agreement = (f"within {abs(apart):.1f} standard errors of it" if abs(apart) <= 2 else
                 f"{abs(apart):.1f} standard errors {'above' if apart > 0 else 'below'} it")
    bound = "under the goal" if percent(flicker) <= 0.05 else (
        "over the goal but under the limit" if percent(flicker) <= 0.1 else "over the limit")
    lines += [
        "",
        f"With thermal noise in every resistor unit and ring transistor, the period jitter is "
        f"{percent(thermal):.4f} % ({thermal.rms * 1e12:.1f} ps, standard error {thermal.error * 1e12:.1f} ps) "
        f"over {thermal.count} periods, {verdict}. The sign-off's .noise estimate on the same netlist is "
        f"{estimate['pct']:.4f} % ({estimate['sigma_ps']:.1f} ps of a {estimate['period_ns']:.2f} ns period), "
        f"and the transient figure lies {agreement}. With the transistors' flicker taken at its 10 MHz level over "
        f"the whole band, which overstates it, the jitter becomes {percent(flicker):.4f} % ({flicker.rms * 1e12:.1f} ps), "
        f"{bound}. The same run with every source at zero shows {floor.rms * 1e12:.2f} ps, the numerical floor of "
        f"the time steps, which is {100 * floor.rms / thermal.rms:.1f} % of the thermal figure and adds "
        f"{(math.hypot(thermal.rms, floor.rms) - thermal.rms) * 1e12:.3f} ps to it in quadrature.",
        "",
        f"All three runs draw from seed {seed}, hold each noise sample for {STEP * 1e9:g} ns and count the "
        f"periods between rising CLK crossings of {VDD / 2:g} V from {SETTLE * 1e6:g} us to {STOP * 1e6:g} us. "
        "The standard error is that of an rms over N periods, sigma / sqrt(2N).",
        "",
        "## Resistor noise in .noise",
        "",
        "R_c and the trim strings set the thermal noise of the ring nodes, so the .noise estimate is only as good "
        "as the kit's resistor model there. Each unit length of the extracted netlist was simulated alone, one end "
        "grounded, and its .noise density at 1 kHz compared with 4kTR of its own resistance at 27 C.",
        "",
        "| Unit length | Resistance | .noise at 1 kHz | sqrt(4kTR) | Ratio of powers |",
        "|---|---|---|---|---|",
    ]
    for length in sorted(units):
        unit = units[length]
        expected = math.sqrt(4 * BOLTZMANN * kelvin() * unit["resistance"])
        lines.append(f"| {length:g} um | {unit['resistance'] / 1e3:.3f} kohm | {unit['density'] * 1e9:.3f} nV/rtHz "
                     f"| {expected * 1e9:.3f} nV/rtHz | {unit['ratio']:.4f} |")
    worst = max(abs(unit["ratio"] - 1) for unit in units.values())
    if worst < 0.01:
        lines += ["", "Every unit makes its full thermal noise in .noise, so the sign-off's estimate does include "
                  "the noise of R_c and the trim strings."]
    else:
        lines += ["", f"Some units stray by {100 * worst:.1f} % from 4kTR in .noise, so the sign-off's estimate "
                  "misses part of the resistor noise, and the transient sources stand in for it."]
    lines += [
        "",
        "## Noise sources",
        "",
        "Every resistor unit of R_c and the trim strings gets a current source across it whose density is its "
        ".noise density above over R squared, which is 4kT/R. The dummy units, whose ends are both on VSS, get "
        "none.",
        "",
        "Transistor noise is not part of ngspice's transient, so each ring gate and trim switch gets a current "
        "source too. Its density is the short-circuit drain-current noise that .noise gives with the gate's "
        "nets held by voltage sources at a bias that the ring passes through. The input and sharpening gates are "
        "probed at their own switching point, input tied to output, because their noise moves an edge only while "
        "they switch. The drivers and the trim switches are probed on, because they sit in series with the RC "
        "line while it ramps, and a driver takes the larger of its two on states. A fixed source overstates a "
        "gate's noise away from its probed bias, but there the node is held by an on transistor and the next "
        "gate has no gain. Each gate's source runs from VSS to its output, each switch's across it.",
        "",
        "| Source | Bias | Stage 1, 2, 3 at 1 GHz | Stage 1, 2, 3 at 10 MHz |",
        "|---|---|---|---|",
    ]
    for kind in KINDS:
        chosen = [source for source in sources if source["kind"] == kind]
        thermal_text = by_stage(chosen, "thermal")
        flicker_text = by_stage(chosen, "flicker")
        lines.append(f"| {kind} ({len(chosen)}) | {bias_text(chosen)} | {thermal_text} pA/rtHz | {flicker_text} pA/rtHz |")
    raised = max(source["flicker"] / source["thermal"] for source in sources)
    if any(" / " in line for line in lines[-len(KINDS):]):
        lines += ["", "Switches of one stage that differ in the third digit are separated by a slash."]
    lines += [
        "",
        f"At 10 MHz the flicker noise of the switching gates raises their density up to {raised:.1f} times in "
        "power. A held-sample source is white, so the thermal run takes the 1 GHz density, where flicker has "
        "faded, and the flicker run takes the 10 MHz density over the whole band. A 1/f density lies under that "
        "level everywhere above 10 MHz, where most of the band is. It rises above it only in the decade below, "
        "and below about 1 MHz one period hardly moves against the next, so the flicker run overstates the "
        "transistors' flicker, and the two runs bracket it.",
        "",
        "## Sample step and seed",
        "",
        f"Each source holds a Gaussian sample for {STEP * 1e9:g} ns (trrandom type 2), with an rms of "
        "sqrt(S / 2T) for a one-sided density S and step T. Held samples fall off as sinc squared, to "
        f"{100 * held_response(3e8, STEP):.1f} % of S at 300 MHz and {100 * held_response(1e9, STEP):.1f} % at "
        "1 GHz. The ring nodes have their poles near 10 MHz, and the fastest edge that noise can move, the input "
        "gate's output, swings in about 3 ns, so this step resolves every edge that matters. Each sample is a "
        f"breakpoint, which sets the time step of the runs ({points:.0f} points a nanosecond), and the floor "
        "run keeps the same breakpoints.",
        "",
        "We checked the sizing on twenty RC nodes (350 kohm, 45 fF) driven by the same kind of source at "
        f"4kT/R for 20 us. Their mean square voltage comes out at {calibrations[seed][0]:.3f} of kT/C "
        f"({kt_c * 1e6:.0f} uV rms) with seed {seed} and {calibrations[seed + 1][0]:.3f} with seed {seed + 1}, "
        "and a second run with the same seed repeats the record exactly. Note that trrandom repeats only with "
        "`.options seed` placed above the header, because the first seed option read holds and the header "
        "sets its own, and that a `set rndseed` in the control block does not make two runs agree.",
        "",
        "## What was not run",
        "",
        "The runs cover tt, code 16 and one seed, on the extracted layout only. The CLK buffer, the enable "
        "latch and the trim bit inverters get no sources, because their edges are fast or they do not switch. "
        "Flicker noise is bracketed as above, not simulated with its own spectrum, and no run with the resistor "
        "sources alone splits the thermal figure between the resistors and the transistors.",
        "",
        "## Runs",
        "",
        f"`make jitter-transient` made these figures on revision {revision} between {started} and {finished}, "
        f"using {spent:.0f} CPU-seconds on one thread. It runs the sign-off's jitter bench, which gives the "
        f"extracted netlist, its header and the .noise estimate, and then its own decks in {BUILD}:",
        "",
    ]
    lines += [f"    {command}" for command in commands]
    return "\n".join(lines) + "\n"


def bias_text(sources):
    levels = sorted({source["level"] for source in sources if source["level"] is not None})
    text = "; ".join(sorted({source["bias"] for source in sources}))
    if len(levels) == 1:
        return f"{text} {levels[0]:.3f} V"
    if levels:
        return f"{text} {levels[0]:.3f} to {levels[-1]:.3f} V"
    return text


def by_stage(sources, key):
    parts = []
    for stage in STAGES:
        values = sorted({f"{math.sqrt(source[key]) * 1e12:.3g}" for source in sources if source["stage"] == stage})
        parts.append(" / ".join(values))
    return ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the noise sources")
    options = parser.parse_args()
    seed = options.seed

    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    revision = described.stdout.strip() or "unknown (not a git checkout)"
    started_at = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    started = cpu_seconds()

    estimate = signoff_estimate()
    header = (estimate["run"] / "header.spice").resolve()
    cells = estimate["run"] / "cells.spice"
    work = ROOT / BUILD
    os.environ["SPICE_USERINIT_DIR"] = str(estimate["init"].resolve())

    text = cells.read_text()
    resistors, transistors = subcircuit_devices(text, "tunrosc")
    lengths = sorted({resistor.length for resistor in resistors})
    units = resistor_check(work, header, lengths)
    sources, trip = noise_sources(work, header, transistors)
    ratios = ", ".join(f"{length:g} um {units[length]['ratio']:.4f}" for length in lengths)
    print(f"resistor units over 4kTR: {ratios}")
    print(f"transistor sources: {len(sources)}, resistor sources: "
          f"{sum(1 for resistor in resistors if resistor.nets[0] != resistor.nets[1])}")

    # seeded sizing check
    calibrations = {value: calibration(work, header, value) for value in (seed, seed + 1)}
    again = calibration(work, header, seed)
    if not np.array_equal(again[1], calibrations[seed][1]):
        raise MeasurementError(f"two calibration runs with seed {seed} differ, so the sources are not seeded")
    if np.array_equal(calibrations[seed + 1][1], calibrations[seed][1]):
        raise MeasurementError(f"seeds {seed} and {seed + 1} give the same record, so the seed is not read")
    for value, (ratio, _) in calibrations.items():
        print(f"calibration seed {value}: {ratio:.4f} of kT/C")
        if abs(ratio - 1) > 0.05:
            raise MeasurementError(f"held-sample sources give {ratio:.3f} of kT/C with seed {value}, not 1")

    runs = {}
    for name, scale, density, _ in RUNS:
        runs[name] = ring_run(work, header, name, ring_netlist(text, units, sources, scale, density), seed)
        jitter, seconds, _ = runs[name]
        print(f"{name}: seed {seed}, step {STEP * 1e9:g} ns, {jitter.count} periods of {jitter.period * 1e9:.3f} ns, "
              f"period jitter {jitter.rms * 1e12:.3f} ps ({100 * jitter.rms / jitter.period:.5f} %), "
              f"standard error {jitter.error * 1e12:.3f} ps, {seconds:.0f} CPU-seconds", flush=True)

    # The noise-free run must stay well under the noise, or the solver's own step
    # jitter could pass for it.
    if runs["floor"][0].rms > 0.1 * runs["thermal"][0].rms:
        raise MeasurementError(f"the run without noise shows {runs['floor'][0].rms * 1e12:.2f} ps, over a tenth of "
                               f"the {runs['thermal'][0].rms * 1e12:.2f} ps with noise")

    spent = cpu_seconds() - started
    finished_at = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    print(f"sign-off .noise estimate: {estimate['pct']:.5f} % ({estimate['sigma_ps']:.2f} ps)")
    print(f"period_jitter_pct = {100 * runs['thermal'][0].rms / runs['thermal'][0].period:.5f}")
    print(f"floor_jitter_ps = {runs['floor'][0].rms * 1e12:.4f}")
    print(f"cpu_seconds = {spent:.0f}")
    commands = [shlex.join(SIGNOFF_COMMAND)] + [
        f"cd {BUILD} && SPICE_USERINIT_DIR=signoff/spice ngspice -b {name}.sp" for name in
        ("resistor_noise", "gate_switching", "gate_noise", f"calibration_seed{seed}", f"calibration_seed{seed + 1}",
         "thermal", "flicker", "floor")]
    (ROOT / DOC).write_text(document(estimate, units, sources, trip, calibrations, runs, seed, commands, revision,
                                     started_at, finished_at, spent))
    print(f"jitter-transient: wrote {DOC}")


if __name__ == "__main__":
    try:
        main()
    except (OutputError, MeasurementError, OSError) as error:
        sys.exit(f"jitter-transient: {error}")
