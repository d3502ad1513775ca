# Design failures

Each note gives what failed, why, and what was changed. The runs named here are
exploration runs on the schematic at tt unless another corner is given; they are
not part of CI.

## Plain long-L ring pushed 17 to 27 % over supply

The first ring had one long-L inverter a stage (L = 0.5 to 3 um, minimum W)
driving its coupling resistor, as in the source paper. Over 1.62 to 1.98 V the
frequency moved 17 to 27 % peak to peak, against 8 % allowed. Splitting the
stage delay showed the RC part of it constant to 0.2 % over supply. The rest
was the inverter's own delay, from its input crossing Vm to its output reaching
mid-rail: 3.1 ns at 1.62 V and 1.6 ns at 1.98 V. The inverter has to sink the
line's first segment current at a small overdrive, and that overdrive grows
with VDD.

Each stage is now three inverters: a short input inverter (L = 0.25 um) whose
only load is the next gate, a sharpening inverter, and the long-L driver. The
driver sees a sharp edge, so its delay hardly depends on VDD.

## Three-inverter stage still pushed 9 to 12 %

With an input inverter of L = 0.5 um and no other load, supply pushing was
still 8.8 % at tt and 12.6 % at ss. The inverter delays still fall with VDD.
Gate capacitance that grows once the swing passes Vt makes the RC delay grow
with VDD, and it cancels most of that. An nfet and a pfet of 1.5/2 um at each
stage input, with the input inverter at L = 0.25 um, brought pushing to 2.0 %
at tt and 4.4 % at ss. Shorter input inverters pushed less again but drew
7 uA of crowbar current.

## One trim string saturates

With one string in stage 1 and units three times larger (to cut the switch
capacitance), the step from code 15 to 16 was 7.6 % and the 16 codes above it
moved the frequency less than the 15 below. The string grew stage 1 to three
times the others, and its input node stopped settling within a half period.
The ring keeps one string a stage, all on TRIM[4:0].

## Common-centroid strings: carry steps up to 10 %

With each bit split in halves mirrored about the LSB unit, the steps at the
carries (7 to 8, 15 to 16, 23 to 24) were 3 to 10 % while the LSB steps were
under 1 %. Two effects add up. A closed switch keeps its channel capacitance,
and in this order it sits behind the open MSB halves, so opening the MSB also
slows the charging of every closed switch inside it. The string also carries
the line current during each edge, so switches in its middle see nodes near
mid-rail, where a transmission gate at 1.8 V has little gate drive. Wider
switches made the first effect larger.

The string is now LSB first, with minimum switches (0.42/0.15 um), so closed
switches sit near the driver, where they load nothing. The remaining unequal
bit weights (the LSB weighed 0.78 of its share) are set right by giving each
bit its own unit length, fitted from 32-code sweeps at tt. The largest step
fell from 2.9 % to 1.7 % at tt, 1.65 % at ss and 1.6 % at ff.

## Command benches missing the fixture's kit cells

The netlist that signoff hands a command bench holds the listed cells and the
kit cells they use, but not sky130_fd_sc_hd__buf_1 and dfxbp_1, which only the
fixture uses, so ngspice stopped with an unknown subcircuit. benches/points.py
now copies those two cells from the kit's SPICE into the run folder.

## Long-L driver pushed 8.4 % at ss

With the long-L driver (0.42/1 um n, 1/1 um p), supply pushing at ss_cold
(run at 1.8 V and 27 C as its row asks, code 2) was 8.37 %, against 8 %
allowed: 9.41, 10.02 and 10.25 MHz at 1.62, 1.8 and 1.98 V. At ss the low
codes leave the least trim resistance in each stage, so the driver's own
delay, and its gate load on the sharpening inverter, weigh most, and both
move with VDD. Attempts, each a 1.62 / 1.8 / 1.98 V sweep at ss and code 2:

- driver W twice as wide: 6.73 %; four times: 5.93 %;
- input inverter at other L and W: no better than the base;
- trim switches twice as wide: 8.19 %;
- compensation devices 1.5 times as large: 6.04 %, but 21 % lower frequency;
- minimum-L driver (0.42/0.15 um n, 0.84/0.15 um p): 4.60 %.

The driver is now minimum L, sized like the sharpening inverter. Its sharp
input keeps its crowbar short, and its R_on at ss and 1.62 V is 2.6 to
6.3 kohm. The faster stages raised the frequency, so each coupling resistor
unit grew from 44.5 to 50 um, which puts code 16 at 9.57 MHz at tt.

The new driver also changed the bit weights, and the largest step rose to
2.29 % (ss_cold), 2.25 % (tt) and 2.17 % (ff_hot), over the 2 % row. A fit of
the 32-code sweeps, with the period quadratic in the weighted trim resistance,
showed the LSB unit now weighing 1.2 times the MSB unit. The bit lengths were
refitted from those sweeps (0: 6.2, 1: 5.54, 2: 5.25, 3: 5.34, 4: 5.99 um),
and the largest step fell to 1.83 % (ss_cold), 1.81 % (tt) and 1.77 % (ff_hot).
A second refit that lengthened the LSB to 6.48 um raised it to 1.92 %, because
the largest step is the first LSB step, where the period is shortest, so the
first refit stands. The largest step is bounded below by the span: an even
period step over 31 codes with f(0)/f(31) at 1.51 is already 1.65 %.

## Load flip-flop flipped by the solver at ff_hot

After the driver change, the disable bench counted 35 toggle errors of 160
cycles at ff_hot, while the shortest CLK pulse was still 42.7 ns. In each
failing cycle Q of the load flip-flop fell about 21 ns after EN rose, with CLK
at 0 V and no edge anywhere in the circuit, and then rang by 10 mV from sample
to sample. The ring is quiet for those 20 ns while n1 charges, and the solver
takes its longest steps there. A static latch cannot flip with its clock held,
so this is the trapezoid rule on the flip-flop's stiff internal nodes, not the
circuit. The same sweep deck rerun with a 0.5 ns step cap, or with gear
integration, gave no toggle error and a shortest pulse of 43.2 ns. The deck now
integrates with gear and keeps its 1 ns cap.

## Jitter noise deck lost its spectrum plot

An extracted netlist keeps no inner stage nets, so the jitter bench now finds
each switching point where the stage's own output (n1 to n3) crosses VDD/2 in
a DC sweep of its held input. The three inverters of a stage have a gain of
about 5000, so a sweep in 3.6 mV steps finds the crossing and narrower sweeps
interpolate it. With more than one sweep in the deck, ngspice stopped with
"no such plot named noise1", because plot names count the analyses already
run and the spectrum had become noise2. The deck now reaches the spectrum with
`setplot previous` after each noise analysis, since it is the plot made just
before the integrated noise. On a flattened copy of the schematic netlist (own
subcircuits expanded, devices renumbered, only the ports and labelled nets
named) the bench gives the same figures at tt as on the schematic.

The first working deck took 83 CPU-seconds at tt against 28 before. Its
second sweep had 800 points in 18 uV steps, and under the hsa behaviour that
signoff sets in its start-up file each DC point costs several times what it
costs without it. Two sweeps of 81 points each (90 uV, then 4.5 uV steps)
give the same operating points and bring the bench back to 34 CPU-seconds.

The resistor check now compares the whole output noise at 1 kHz with 4kTR of
the trim string and coupling resistor in series, which reads 1.013 to 1.035
over tt, ss_cold and ff_hot. Run once against a copy of the kit's resistor
models with noisy=0 on the res_high_po body and head, it read 0.043 and
failed as intended.
