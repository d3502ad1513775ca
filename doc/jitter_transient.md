# Period jitter in the time domain

The sign-off's jitter bench estimates the period jitter from .noise, because ngspice has no periodic noise analysis. It freezes each stage at its switching point, integrates the noise at the held node and divides it by the slope that the running ring shows there. Here we check that estimate in the time domain: the extracted ring runs at tt (1.8 V, 27 C, code 16, CLK with its 10 fF wire) with a seeded current source across every noisy element, and we take the spread of the CLK periods. Every ring figure below comes from the extracted layout.

## Result

| Run | Transistor sources | Periods | Mean period | rms period jitter | Standard error | CPU |
|---|---|---|---|---|---|---|
| thermal | thermal, at the 1 GHz density | 209 | 104.863 ns | 34.64 ps (0.0330 %) | 1.69 ps | 791 s |
| flicker | at the 10 MHz density, flicker included | 209 | 104.863 ns | 53.71 ps (0.0512 %) | 2.63 ps | 772 s |
| floor | every source at zero | 209 | 104.880 ns | 0.66 ps (0.0006 %) | 0.03 ps | 711 s |

With thermal noise in every resistor unit and ring transistor, the period jitter is 0.0330 % (34.6 ps, standard error 1.7 ps) over 209 periods, under the goal of 0.05 %. The sign-off's .noise estimate on the same netlist is 0.0319 % (33.4 ps of a 104.86 ns period), and the transient figure lies within 0.7 standard errors of it. With the transistors' flicker taken at its 10 MHz level over the whole band, which overstates it, the jitter becomes 0.0512 % (53.7 ps), over the goal but under the limit. The same run with every source at zero shows 0.66 ps, the numerical floor of the time steps, which is 1.9 % of the thermal figure and adds 0.006 ps to it in quadrature.

All three runs draw from seed 11, hold each noise sample for 0.1 ns and count the periods between rising CLK crossings of 0.9 V from 0.5 us to 22.5 us. The standard error is that of an rms over N periods, sigma / sqrt(2N).

## Resistor noise in .noise

R_c and the trim strings set the thermal noise of the ring nodes, so the .noise estimate is only as good as the kit's resistor model there. Each unit length of the extracted netlist was simulated alone, one end grounded, and its .noise density at 1 kHz compared with 4kTR of its own resistance at 27 C.

| Unit length | Resistance | .noise at 1 kHz | sqrt(4kTR) | Ratio of powers |
|---|---|---|---|---|
| 1.12 um | 2.078 kohm | 5.868 nV/rtHz | 5.868 nV/rtHz | 1.0000 |
| 2.71 um | 3.660 kohm | 7.789 nV/rtHz | 7.789 nV/rtHz | 1.0000 |
| 5.88 um | 6.814 kohm | 10.627 nV/rtHz | 10.627 nV/rtHz | 1.0000 |
| 12.93 um | 13.828 kohm | 15.140 nV/rtHz | 15.140 nV/rtHz | 1.0000 |
| 15.08 um | 15.967 kohm | 16.269 nV/rtHz | 16.269 nV/rtHz | 1.0000 |
| 33.74 um | 34.533 kohm | 23.925 nV/rtHz | 23.925 nV/rtHz | 1.0000 |

Every unit makes its full thermal noise in .noise, so the sign-off's estimate does include the noise of R_c and the trim strings.

## Noise sources

Every resistor unit of R_c and the trim strings gets a current source across it whose density is its .noise density above over R squared, which is 4kT/R. The dummy units, whose ends are both on VSS, get none.

Transistor noise is not part of ngspice's transient, so each ring gate and trim switch gets a current source too. Its density is the short-circuit drain-current noise that .noise gives with the gate's nets held by voltage sources at a bias that the ring passes through. The input and sharpening gates are probed at their own switching point, input tied to output, because their noise moves an edge only while they switch. The drivers and the trim switches are probed on, because they sit in series with the RC line while it ramps, and a driver takes the larger of its two on states. A fixed source overstates a gate's noise away from its probed bias, but there the node is held by an on transistor and the next gate has no gain. Each gate's source runs from VSS to its output, each switch's across it.

| Source | Bias | Stage 1, 2, 3 at 1 GHz | Stage 1, 2, 3 at 10 MHz |
|---|---|---|---|
| input gate (3) | switching point at 0.737 to 0.739 V | 1.37, 1.43, 1.43 pA/rtHz | 2.4, 2.56, 2.56 pA/rtHz |
| sharpening gate (3) | switching point at 0.883 V | 2.16, 2.16, 2.16 pA/rtHz | 6.91, 6.91, 6.91 pA/rtHz |
| driver (3) | on, output low | 2.45, 2.45, 2.45 pA/rtHz | 2.45, 2.45, 2.45 pA/rtHz |
| trim switch, bits 0 to 3 (12) | on at code 16, both ends at 0.737 to 0.739 V | 1.27, 1.27, 1.25 pA/rtHz | 1.27, 1.27, 1.25 pA/rtHz |
| trim switch, bit 4 (3) | off at code 16, both ends at 0.737 to 0.739 V | 0.00135, 0.00135, 0.00135 pA/rtHz | 1.35e-05, 1.35e-05, 1.35e-05 pA/rtHz |

At 10 MHz the flicker noise of the switching gates raises their density up to 10.2 times in power. A held-sample source is white, so the thermal run takes the 1 GHz density, where flicker has faded, and the flicker run takes the 10 MHz density over the whole band. A 1/f density lies under that level everywhere above 10 MHz, where most of the band is. It rises above it only in the decade below, and below about 1 MHz one period hardly moves against the next, so the flicker run overstates the transistors' flicker, and the two runs bracket it.

## Sample step and seed

Each source holds a Gaussian sample for 0.1 ns (trrandom type 2), with an rms of sqrt(S / 2T) for a one-sided density S and step T. Held samples fall off as sinc squared, to 99.7 % of S at 300 MHz and 96.8 % at 1 GHz. The ring nodes have their poles near 10 MHz, and the fastest edge that noise can move, the input gate's output, swings in about 3 ns, so this step resolves every edge that matters. Each sample is a breakpoint, which sets the time step of the runs (44 points a nanosecond), and the floor run keeps the same breakpoints.

We checked the sizing on twenty RC nodes (350 kohm, 45 fF) driven by the same kind of source at 4kT/R for 20 us. Their mean square voltage comes out at 1.011 of kT/C (303 uV rms) with seed 11 and 1.000 with seed 12, and a second run with the same seed repeats the record exactly. Note that trrandom repeats only with `.options seed` placed above the header, because the first seed option read holds and the header sets its own, and that a `set rndseed` in the control block does not make two runs agree.

## What was not run

The runs cover tt, code 16 and one seed, on the extracted layout only. The CLK buffer, the enable latch and the trim bit inverters get no sources, because their edges are fast or they do not switch. Flicker noise is bracketed as above, not simulated with its own spectrum, and no run with the resistor sources alone splits the thermal figure between the resistors and the transistors.

## Runs

`make jitter-transient` made these figures on revision 5df00ea between 2026-12-26 12:29 UTC and 2026-12-26 13:09 UTC, using 2353 CPU-seconds on one thread. It runs the sign-off's jitter bench, which gives the extracted netlist, its header and the .noise estimate, and then its own decks in build/jitter_transient:

    signoff sim signoff/tunrosc.toml jitter --corner tt -j 1 --out build/jitter_transient/signoff
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b resistor_noise.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b gate_switching.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b gate_noise.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b calibration_seed11.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b calibration_seed12.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b thermal.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b flicker.sp
    cd build/jitter_transient && SPICE_USERINIT_DIR=signoff/spice ngspice -b floor.sp
