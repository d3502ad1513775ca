# Period jitter at mid code, an estimate from .noise because ngspice has no periodic noise analysis

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from points import ngspice
from tunrosc.measure import MeasurementError, crossings, frequency, read_printed, read_wrdata
from tunrosc.noise import rms_noise, series_resistance, thermal_ratio

STAGES = (1, 2, 3)
EDGES = [(stage, edge) for stage in STAGES for edge in ("rise", "fall")]
SETTLE = 300e-9
STOP = 900e-9

# The drain and source resistance of the MOS load capacitors leaves a white
# floor above 1 GHz, so the node noise still grows slowly with the top of the
# band (about 2 % from 1 GHz to 10 GHz). The inverter cannot follow it.
TOP_FREQUENCY = "10g"


def fail(message):
    print(f"jitter: {message}", file=sys.stderr)
    sys.exit(1)


def upstream(stage):
    return (stage - 2) % 3 + 1


def downstream(stage):
    return stage % 3 + 1


def preamble(title, header, netlist):
    return f"""* tunrosc jitter: {title}
.include {header}
.include {netlist}

* supply and mid code
vsupply vdd 0 {{vdd}}
vtrim4 trim4 0 {{vdd}}
vtrim_low trim_low 0 0
xdut vdd 0 enable trim4 trim_low trim_low trim_low trim_low clk tunrosc
cclk_wire clk 0 10f
"""


def transient_deck(header, netlist):
    return preamble("running ring", header, netlist) + f"""
* enable
venable enable 0 pwl(0 0 20n 0 21n {{vdd}})

.control
tran 0.05n {STOP}
wrdata jitter_tran.txt v(xdut.stage1_in) v(xdut.stage2_in) v(xdut.stage3_in)
.endc
.end
"""


def noise_deck(header, netlist, vdd):
    # Each stage input is held through a 1 MH inductor, so its DC level is set
    # exactly while the hold adds no noise and opens above a fraction of a hertz.
    lines = [preamble("each stage frozen at its switching point", header, netlist), """
* enable and holds
venable enable 0 {vdd}
vreference reference 0 0 ac 1

* The enable latch is closed whenever n1 is held low, and an operating point
* cannot tell which state it keeps, so the solution starts from the latch set and
* CLK high; a guess of the latched enable alone still fell into the reset state
* at ff_hot.
.nodeset v(xdut.en_latched)={vdd} v(clk)={vdd}
"""]
    for stage in STAGES:
        lines.append(f"lhold{stage} xdut.stage{stage}_in hold{stage} 1e6\n"
                     f"vhold{stage} hold{stage} 0 0\n")
    lines.append("\n.control\n")

    coarse = 0.002 * vdd
    for index, (stage, edge) in enumerate(EDGES, start=1):
        driver = upstream(stage)
        third = downstream(stage)
        node = f"xdut.stage{stage}_in"
        driver_input = 0.0 if edge == "rise" else vdd

        # The third input sits at the far rail, where its stage has no gain, so
        # the ring stays open for small signals once the holds open.
        lines.append(f"""
* stage {stage} {edge}
alter vhold{driver} dc = {driver_input}
alter vhold{third} dc = {vdd - driver_input}
dc vhold{stage} {0.2 * vdd:.4f} {0.6 * vdd:.4f} {coarse:.5f}
meas dc trip{index}_0 find v({node}) when v(xdut.n{stage})={vdd / 2}
""")

        # The three inverters of a stage have a gain of about 5000, so the output
        # swings over some 0.3 mV of input. Two short sweeps narrow the crossing
        # down, because one long fine sweep is slow under the hsa behaviour that
        # signoff sets.
        for level, (half, step) in enumerate(((coarse, coarse / 40), (coarse / 20, coarse / 800)), start=1):
            lines.append(f"""let low = trip{index}_{level - 1} - {half:.6g}
let high = trip{index}_{level - 1} + {half:.6g}
dc vhold{stage} $&low $&high {step:.4g}
meas dc trip{index}_{level} find v({node}) when v(xdut.n{stage})={vdd / 2}
""")

        # Plot numbers follow the analyses run so far, so the noise spectrum is
        # reached as the plot before the integrated noise.
        lines.append(f"""alter vhold{stage} dc = $&trip{index}_2
op
let line_current = lhold{stage}#branch
print v({node}) v(xdut.n{stage}) v(xdut.n{driver}) v(xdut.en_latched) line_current > jitter_edge{index}_op.txt
noise v({node}) vreference dec 25 1k {TOP_FREQUENCY} 1
setplot previous
wrdata jitter_edge{index}_noise.txt onoise_spectrum
destroy all
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def edge_noise(work, index, stage, edge, vdd, temperature):
    driver = upstream(stage)
    node_name = f"v(xdut.stage{stage}_in)"
    output_name = f"v(xdut.n{stage})"
    driver_name = f"v(xdut.n{driver})"
    point = read_printed(work / f"jitter_edge{index}_op.txt",
                         (node_name, output_name, driver_name, "v(xdut.en_latched)", "line_current"))
    node = point[node_name]
    rail = vdd if edge == "rise" else 0.0

    # frozen state checks
    if abs(point[output_name] - vdd / 2) > 0.1 * vdd:
        fail(f"stage {stage} {edge}: n{stage} is at {point[output_name]:.3f} V,"
             f" so the input is not held at the switching point")
    if abs(point[driver_name] - rail) > 0.1 * vdd:
        fail(f"stage {stage} {edge}: n{driver} is at {point[driver_name]:.3f} V, not at its rail")
    if point["v(xdut.en_latched)"] < 0.9 * vdd:
        fail(f"stage {stage} {edge}: the enable latch is not set")

    frequency_hz, (density,) = read_wrdata(work / f"jitter_edge{index}_noise.txt", 1)
    noise = rms_noise(frequency_hz, density)

    # At the lowest frequency the held node is open, so it shows at least the
    # 4kTR of the trim string and coupling resistor in series. A ratio well under
    # one means the kit resistors are silent and the estimate is worthless. The
    # held stage adds its own noise on top: flicker below a few hundred hertz, and
    # above that its inverter's output noise fed back through the gate-drain and
    # wiring capacitance (1.2 times 4kTR at 1 kHz on the schematic, 2 times on the
    # extracted layout), so there is no upper bound.
    resistance = series_resistance(point[driver_name], node, point["line_current"])
    ratio = thermal_ratio(density[0], resistance, temperature)
    if not ratio > 0.9:
        fail(f"stage {stage} {edge}: noise at {frequency_hz[0]:.0f} Hz is {ratio:.3f} of 4kTR"
             f" of the {resistance / 1e3:.1f} kohm series resistance")
    return node, noise, ratio, resistance


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # frozen stages
    log = ngspice(work, "jitter_noise", noise_deck(header, netlist, vdd))
    if re.search(r"Using KLU", log):
        fail("jitter_noise.log: KLU was used, and it gives wrong .noise results")
    frozen = [edge_noise(work, index, stage, edge, vdd, temperature)
              for index, (stage, edge) in enumerate(EDGES, start=1)]

    # running ring
    ngspice(work, "jitter_tran", transient_deck(header, netlist))
    time, inputs = read_wrdata(work / "jitter_tran.txt", 3)
    stage2_trip = frozen[EDGES.index((2, "rise"))][0]
    period = 1 / frequency(time, inputs[1], stage2_trip, start=SETTLE)

    print("jitter: estimate from .noise of each stage frozen at its switching point,"
          " not a periodic noise analysis", file=sys.stderr)
    print("stage  edge  trip_v  slope_v_per_us  noise_uv  sigma_ps  series_kohm  thermal_ratio",
          file=sys.stderr)
    sigmas = []
    for (stage, edge), (trip, noise, ratio, resistance) in zip(EDGES, frozen):
        voltage = inputs[stage - 1]
        times = crossings(time, voltage, trip, edge)
        times = times[times >= SETTLE]
        if len(times) < 2:
            fail(f"stage {stage} {edge}: {len(times)} crossings of {trip:.3f} V after settling")
        after = np.searchsorted(time, times)
        slope = np.mean(np.abs(np.diff(voltage)[after - 1] / np.diff(time)[after - 1]))
        sigma = noise / slope
        sigmas.append(sigma)
        print(f"{stage:5d}  {edge:4s}  {trip:6.3f}  {slope * 1e-6:14.2f}  {noise * 1e6:8.1f}"
              f"  {sigma * 1e12:8.2f}  {resistance / 1e3:11.1f}  {ratio:13.4f}", file=sys.stderr)

    # The six crossings a period are taken as independent. Stages share no noise
    # source, but one node's noise stays correlated for about one RC (a third of
    # a period), so its rise and fall are not fully independent.
    sigma_period = np.sqrt(np.sum(np.square(sigmas)))
    print(f"period {period * 1e9:.3f} ns, period sigma {sigma_period * 1e12:.2f} ps",
          file=sys.stderr)
    print(f"period_jitter_pct = {100 * sigma_period / period:.5f}")
    print(f"edge_jitter_ps = {max(sigmas) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        fail(f"missing value {error}")
    except (MeasurementError, ValueError) as error:
        fail(str(error))
