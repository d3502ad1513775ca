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

## First drawn layout ran at half the frequency

The first layout that passed DRC and LVS ran at 5.0 MHz at tt and code 16,
where the schematic gave 9.95 MHz. The same extracted netlist with every
capacitor removed gave 9.95 MHz again, so the wiring alone did it. In Magic's
extraction each res_high_po head carries about 0.6 fF to the substrate and
0.3 fF to the head beside it (two bare units extracted on their own), and that
layout routed every joint between units through a routing channel, so each of
the 31 joints of a trim string and the 7 of a coupling resistor carried 2 to
3 fF. Removing the capacitance of one class of nets at a time showed where the
period went: coupling-resistor joints 22 ns, stage inputs 23 ns, the stage's
own inverter outputs 15 ns, trim-string ends 8 to 13 ns, taps 7 ns.

What was changed, in order:

- joints drawn as second-metal bars right at the heads, a level for each string
  and direction, and the arrays placed side by side so that a trim string's far
  tap sits beside its coupling resistor's near end;
- the trim strings cut from 31 units to 11 (bits of 1, 2, 2, 2 and 4 units), so
  fewer heads;
- the drains of the inverters inside each stage taken sideways into the gate
  channel, where the next gate is, instead of through both outer channels and
  a riser (6 to 7 fF on each such node before, 3 to 4.6 fF after);
- a re-centring pass: R_c units from 50 to 8.75 um and the bit lengths refitted
  from 32-code sweeps of the extracted netlist at tt, ss and ff.

The extracted stage inputs still carry 14.6 to 15.2 fF against the 2 fF
estimate the schematic had, and the trim taps 8.9 to 15.1 fF, well past the 2 fF and 1 fF
budgets of the layout plan. The datasheet has the table. The ring meets its
frequency and step rows with them because the resistors were re-centred around
the capacitance that is there.

## Supply pushing of 8.6 to 12 % at ss after extraction

With the layout's capacitance and R_c cut to bring the frequency back, the
frequency at ss rose 8.6 to 12 % over 1.62 to 1.98 V (5-point sweeps at code
16, 27 C, run by hand on the extracted netlist). Dropping the capacitance of
the stage-internal nets (edge_b, edge, the NAND stack) alone took ss to 6.1 %,
so most of it was the extra load on the inverters inside each stage, whose
delay falls steeply with VDD at ss. The rest was the linear wiring capacitance
diluting the MOS capacitors that compensate that delay.

The drain jogs above cut the internal nets' capacitance, and the compensation
capacitors grew to an nfet of 2/2 um and two pfets of 4/2 um. The drift bench
at ss_cold then read 10.2 % at code 3, the code that corner trims to. In a copy
of that netlist with the capacitance of edge_b (the input inverter's output)
alone removed it read 6.0 %, so the input inverter's load is what the supply
slope follows at ss. Attempts, each a 5-point sweep at 27 C on the extracted
netlist at the code each corner trims to:

- input inverter twice as wide (0.84/0.25 um): 10.2 %, no change;
- pfet caps of 2 x 5 and 2 x 6 um, R scaled to hold the frequency: 9.3 and 8.6 %;
- pfet caps of 2 x 8/2 um with no nfet cap: 6.8 % at ss and 6.2 % at ff;
- the same gate area drawn as two pfets of 4/4 um, which keep the pfet row low,
  with R and the bits re-centred: 7.9 % at ss (code 3), 2.0 % at tt (code 14)
  and 5.9 % at ff (code 26);
- more gate (4/5 um) with R re-centred once more: 8.7 % at ss, because the
  lower R leaves the inverters a larger share of the period.

The design keeps the two 4/4 um pfets and no nfet cap. The nfet cap, which
helps at ff, slowed the low-supply end at ss more than it helped.

## Short trim units made uneven bit weights

Scaling every trim unit down by the same factor as R_c made the bits weigh
0.66, 1.46, 3.64, 8.1 and 17.1 least-significant steps (linear fit of the 32
periods at tt), and the largest step 4.4 %. Each unit has a fixed head of
about 0.68 kohm, which was a small share of a 6 um unit and is a large one of
a 1 to 3 um unit. Two refits of the unit lengths from 32-code sweeps, the
second with a secant step between the two runs, brought the weights to within
2 % of binary and the largest step to 1.66 to 1.80 % over tt, ss and ff.

## Magic script traps

- A procedure of the script named `snap` replaced Magic's own command of that name,
  which the device generators call, and every generated device came out empty.
  DRC found nothing wrong with the empty cells; LVS counted 13 nfets and no pfet
  where the schematic has 50 and 37. The procedure is now `on_grid`.
- `save build/layout/tunrosc.mag` renames the cell to that path, and LVS then
  found no cell tunrosc in the GDS. The script now writes the GDS first and
  saves from inside the output folder.
- A unit length read from the netlist as "15" made `$length / 2` an integer
  division, which put the coupling units 0.5 um low and their poly within
  0.32 um of the guard ring (poly.9). Lengths are now read as doubles.
- A track in the gate channel of the lower strip ran across the standard cells
  and met the second-metal stub of a latch pin (met2.2, and EN shorted to
  TRIM2 in LVS). Risers into the lower strip now stay right of the cells, so no
  track of that channel reaches them.

## Jitter bench on the extracted netlist

Two checks of the jitter bench failed once it ran on the drawn layout. The
enable latch is closed whenever stage 1's input is held high, and the
operating point left it at 0.79 V, between its states. A `.nodeset` of the
latched enable and of CLK now starts it from the set state; the latched enable
alone still fell into the reset state at ff_hot. The resistor check read 1.96 times 4kTR at 1 kHz, and
1.18 on the schematic with the larger compensation capacitors. The spectrum of
the held node shows why: flicker noise below a few hundred hertz (16 times 4kTR
at 10 Hz) and, above that, the held stage's inverter noise fed back through its
gate-drain and wiring capacitance, rising to 25 times 4kTR at 40 kHz. No
frequency shows the resistors alone, so the check keeps its lower bound of
0.9, which a silent resistor model fails (0.043), and has no upper bound.

## Supply current of 16.3 uA on the extracted layout

The current bench at tt read 16.33 uA on the drawn layout, against 15 uA
allowed and 5.75 uA on the first schematic. Runs by hand at code 16 and tt
(1 us transients, the supply current averaged over whole CLK periods):

- as drawn, with two 4/4 um pfet caps a stage: 16.3 uA at 9.76 MHz;
- the same netlist with every extracted capacitor removed: 12.6 uA at
  15.3 MHz, about 8 uA at 10 MHz, so the wiring's charge is about half of the
  current;
- only the capacitance of n1 to n3 removed: 14.4 uA at 10.2 MHz. The three
  driver outputs run from the drivers, beside the coupling array, across the
  whole trim array to its near ends at the far side, and carry 36 to 48 fF
  each;
- compensation caps of 4/3 um with R 20 % longer: 15.5 uA at 10.1 MHz;
- compensation caps of 4/2 um with R 45 % longer: 15.0 uA at 10.7 MHz.

None of the three design variants comes under 15 uA, and the two with smaller
caps push the frequency at ss further past 8 % (see above), so the layout keeps
the 4/4 um caps and the row stands in signoff/pending with its figure. Most of
the excess is the charge of the wiring each period, and the largest single
share is the driver outputs' long run to the trim strings. A floorplan with the
trim strings' near ends beside the drivers would remove most of that share.

## Channel tracks were the wiring

A review of the drawn design found the cause of the 16.3 uA above. The layout
script gave every net a second-metal track of its own in routing channels, so
the driver outputs carried 33 to 47 fF, the trim taps 9 to 15 fF, the stage
inputs 15 fF and each stage's internal nets 3.5 to 5.1 fF. That internal
wiring slowed the inverters inside each stage, whose delay falls steeply with
VDD at ss, so code 0 at ss_cold pushed 8.85 % over supply while the trimmed
code sat at 7.87 %. The 32 um2 of MOS gate a stage that held the trimmed code
over-compensated the high codes and cost the current.

layout/tunrosc.tcl was redrawn with devices at computed coordinates and wires
drawn from pin to pin. The switches stand in rows between the trim array and
the coupling array, each under its two taps, and the stages sit in three short
strips beside the arrays. The first extraction of the redrawn layout with the
old sizes drew 14.7 uA at 10.4 MHz at tt (`signoff sim signoff/tunrosc.toml
current --corner tt`, commit ac1d9c1). The re-balance below brought the
current to 9.46 uA.

## Parallel ring nodes on the first point-to-point layout

The first redrawn layout ran all three driver outputs from one strip of stages
to the trim array's near ends on second metal, at the three levels of the
heads, 0.7 um apart. The extraction coupled n1 to n2 by 5.65 fF and n2 to n3
by 4.63 fF, and the stage inputs, which ran the same way back from the
coupling array, by 3.30 fF (stage2_in to stage3_in), against 0.5 fF allowed.
The stages now stand in three strips one above the other, and every ring node
that leaves a strip crosses on fourth metal at a height of its own, several um
from the next. The stage inputs drop to their strips on third metal 3 um
apart. A stage input that dropped 1 um beside the VDD strap carried 1.5 fF to
it, so the drops moved clear of the straps. The driver-output pairs are now
under 0.5 fF and the stage-input pairs 0.83 to 0.89 fF.

## Joint bars couple the three strings' taps

The trim taps carry 5.3 to 6.9 fF against a budget of 3 fF, and taps of
neighbouring strings couple by 0.82 to 1.07 fF against 0.5 fF. A Magic
extraction of the trim array alone, with its bars and with the bars left out,
showed where it comes from. Each tap's two heads carry about 0.35 fF each to
the substrate. The second-metal bar that joins a tap's two heads spans three
slots, past the heads of the other two strings, and the other strings' bars
run beside it 0.85 um away over two thirds of its length, so the bar adds
about 0.5 fF to the substrate and 0.6 fF to the neighbouring strings' taps.
Minimum-width bars brought that coupling from 0.60 to 0.52 fF in the same
extraction, and a wider trim pitch (3 um against 2 um) changed it by less than
0.1 fF. The rest is each tap's riser to its switch row and the hops across
that row. The budget stays missed. An order of the strings in pairs of units
(AABBCC) would make each tap's bar one slot long and keep it clear of the
other strings, but it lengthens every joint inside a bit to five slots, and it
was not built.

## Re-balance of the ring

With the wiring cut, the ring was re-balanced as the plan asks, first on the
schematic with estimated wire loads at the budgets (capacitors added in a
scratch copy, outside CI), then on the extracted layout. On the schematic, a
quarter of the old gate (one pfet of 4/2 um a stage) with R_c near 280 kohm
balanced codes 0 and 31 within 4.8 and 5.6 % at ss_cold and ff_hot, and drew
8.4 uA at tt. One change lowered both ends at once: the input inverter's nfet
at 0.63 um instead of 0.42 um (4.82 to 4.29 % at ss_cold code 0, 5.63 to
5.33 % at ff_hot code 31). Wider drivers, longer or shorter input inverters
and more or less gate only moved one end against the other, and an lvt pfet
cap under-compensated ss_cold (7.8 %).

The extracted layout carries more than the estimates on the taps and stage
inputs, so the ring came out under-compensated there. Hand sweeps of the
extracted netlist (codes 0, 16 and 31 over 1.62 to 1.98 V at 27 C, one ngspice
process a corner with benches/points.py), pushing at codes 0 / 16 / 31:

| Sizes | tt | ss_cold | ff_hot | tt current, code 16 |
|---|---|---|---|---|
| pfet 4/2, R_c 8 x 31.5 um | 3.35 / 1.46 / 2.59 % | 6.88 / 3.89 / 1.84 % | 1.27 / 2.32 / 4.15 % | 9.63 uA at 9.64 MHz |
| as above, input nfet 0.63 um | 3.17 / 1.35 / 2.90 % | 5.87 / 3.04 / 1.69 % | 1.54 / 2.32 / 4.07 % | 9.59 uA at 9.78 MHz |
| as above, hvt pfet cap | 3.15 / 1.42 / 2.98 % | 5.72 / 3.01 / 1.82 % | 1.59 / 2.32 / 4.03 % | 9.61 uA at 9.87 MHz |
| hvt cap, R_c 8 x 31.6 um, bits refitted | 2.99 / 1.57 / 3.00 % | 5.50 / 2.80 / 1.83 % | 1.48 / 2.53 / 4.06 % | 9.46 uA at 9.69 MHz |

The last row is the design. Its code 0 at ss_cold is the worst end, 5.5 %
against 8 %, and the full sign-off run's trimmed codes push 1.5 to 4.7 %.

## Bit weights after the re-centring

Scaling the five bit lengths with R_c left the LSB about twice as heavy as it
should be, because bit 0 became two units and the wiring moved, and the first
step was 3.3 to 3.5 % (32-code sweeps of the extracted netlist at tt, ss_cold
and ff_hot). A least-squares fit of the period, linear in the five bits, gives
each bit's weight, and each bit's resistance was scaled by its weight's error.
The first refit overshot (largest step 2.33 %, at the carry from code 7 to 8),
because the weight of a bit at the driver end moves about one and a half times
as fast as its resistance. The second, with each correction taken to the power
0.67, gave weights of 1, 1.95, 3.92, 7.86 and 15.8 LSB at tt, and the full
sign-off run reads a largest step of 1.73 to 1.86 %, always the first LSB step,
where the period is shortest.

## More Magic traps

- Magic draws via3 at 0.32 um at least; a smaller one is a via3.1 error.
- A via stack from first to fourth metal leaves a third-metal pad of 0.16 um2,
  under the 0.24 um2 minimum area, so the stack draws a larger pad.
- A via's first-metal pad 0.125 um from the gate contact on the same strip is a
  notch of the one net, which DRC counts as a spacing error.
- The switch rows' rails and the stage strips' rails all meet the two power
  straps, so a strip whose rail came within 0.3 um of a row's rail at a strap
  shorted VSS to VDD or broke via spacing. Each strip is now moved up until its
  rails are 0.75 um from every row's rail.

## Planted fault refused by the waveform reader

In the first clean-clone run the latch fault gave runt CLK pulses of 1.7 ns at
ss_cold and 0.4 ns at ff_hot, but its tt run stopped in the disable bench:
the waveform held three rows with the same printed time and different values.
Right after the runt's breakpoint ngspice took steps shorter than the ten
digits that wrdata prints resolve, and the reader refuses a repeated time with
two values, as it must for a garbled file. The disable deck now sets numdgt to
15, and the same fault at tt then gave a 0.27 ns pulse and three toggle
errors.

## Load flip-flop started half-way

At the ss crossing with low resistors and capacitors (1.62 V, -40 C) the
disable bench counted one toggle error, on the first cycle after the operating
point: CLK made two full rises and the load flip-flop changed once. The
operating point had left the flip-flop, which has no reset, at Q = 0.42 V. The
disable deck now starts it from Q low with a `.nodeset`, and the same run gave
no error.

## Trim search testbench saw unknown outputs everywhere

In Icarus 13, $isunknown of a concatenation returns 1 even when every bit is
0 or 1, so the first run of the logic bench reported an unknown output at
nearly every check. The testbench now gathers the outputs into one 13-bit
vector and tests that.

## Reset at time zero never reached the trim search

The first testbench declared rst_n with an initial value of 0. Icarus makes no
falling edge from that, so no flip-flop with an asynchronous reset was reset
and every output read x in the reset test with both clocks absent. The
testbench now starts rst_n high and lowers it at 10 ns, as a reset pin falls
after power-up.

## Start lost right after reset

A search started on the first reference edge after rst_n rose never ended,
because the search logic's reset synchroniser holds it for two more reference
edges and the start pulse was ignored. The design is right to do so. The
testbench now waits 100 ns after a reset, and doc/trim_search.md says from
which edge a start is taken.

## Trim search comparison too slow for the reference clock

The first comparison of c and c + 1 formed both cross products MSB first in
28-bit accumulators. A trial placement with Yosys and OpenROAD at
ss_100C_1v60, ahead of the project's flow, gave a 6.8 ns path through the
28-bit adder against the 6.4 ns period. The products are now formed LSB first,
so the adder is only as wide as a count (15 bits), and the worst path in the
same check fell to about 5.3 ns.

## Separable period law missed the check points by 3.8 %

The first model bench fitted the planned law, P0 (1 + a c + b c^2) times a
quadratic in supply and temperature with a supply-times-temperature term, to
codes 0, 8, 16, 24 and 31 at 1.8 V and 27 C and to code 16 at the nine supply
and temperature points. At tt the check points missed by 3.75 % (code 4 at
1.62 V and -40 C, model high) and -3.2 % (code 4 at 1.98 V and 105 C). The
trim does not scale the whole period. The ring's MOS delay, which the trim does
not touch, is a larger share at a low supply, so f(0)/f(31) runs from 1.39 at
1.62 V to 1.53 at 1.98 V.

Before changing the bench we ran codes 0, 4, 8, 16, 24, 27 and 31 at all nine
supply and temperature points at each corner, 63 points a corner, by hand
(benches/points.py, outside CI). Fitted to all 63 points, the planned law left
3.2 to 3.7 % at its worst. Adding a code-times-supply factor (1 + cv c dV)
brought that to 1.3 %, while a code-times-temperature term and a full
biquadratic in supply and temperature gained little for the points they cost.
The fit points now hold codes 0, 16 and 31 at 1.8 V and 27 C, code 16 at the
other eight points, and code 0 at 1.62 V and -40 C and code 31 at 1.98 V and
105 C, which pin cv. That is 13 fit points and 4 check points, as before. On
the 63 points of the hand sweep this law, fitted to the 13, stays within 2.1 %,
and the model bench reads 1.58 % (tt), 1.57 % (ss_cold) and 1.33 % (ff_hot).

What is left is mostly the supply and temperature surface itself: its curvature
in supply changes sign between -40 and 105 C, and a quadratic leaves about 1 %
at the nine points.

## Fixed flip schedules left phase gaps

The code-change bench first flipped TRIM at a fixed interval and let the phase
walk through the period. In a run of 20 flips between codes 0 and 31 at tt,
each flip moved the next CLK rise by -2.5 to +2.6 ns from what the two steady
periods predict. A walk of 2 ns a flip can therefore lock at one phase, and in
a model of the ring a golden-ratio step needed about 90 flips a pair to bring the largest gap under
2.5 ns, which is more than the CPU budget allows. The deck now follows the ring
in ngspice's control language. The transient pauses at each CLK rise it needs,
and the next flip is placed at a chosen phase after that rise, so the error of
one flip does not carry into the next.

## Control-loop traps in ngspice

Two mistakes in the control block kept the flips from walking. A vector named
vdd was hidden by the node voltage vdd of the transient plot once `tran` had
run, so every bit level became a whole waveform, `alter` stopped with "too many
args" and TRIM never changed after the first flip. The `%` operator gives the
integer remainder, so a phase taken modulo 1 was always 0. The supply is now
called supply, and the phase is wrapped by subtraction.

## Flip phases shifted by the pin delay

With a fixed 1 ns lead the largest phase gap at ss_cold was 2.78 ns, against
2.5 ns allowed, while the spacing aimed for was 2 ns. The delay from a source
step to the TRIM pins was 1.1 to 1.7 ns and differed between the two directions
of a flip, and the pause at a CLK rise came up to 0.4 ns past mid-rail. The two
directions of a pair were therefore shifted against each other. The loop now
interpolates each rise, measures each flip's delay at the five pins and uses it
to time the next flip in the same direction earlier, and repeats the first two
flips of a pair at the end. The largest gap is now 2.11 to 2.17 ns.

## Load flip-flop toggled twice in the code-change bench

With gear and the default charge tolerance the bench counted 46 toggle errors
at ff_hot and 2 at tt. Across one CLK edge, passed in four steps of 0.2 to
0.5 ns, Q read 1.98, 0.02 and then 1.89 V. A 2 us run at ff_hot with the code
held at 0 gave 13 errors with the default tolerance and none at 1 fC. The deck
now uses chgtol=1e-15 as the disable deck does, with KLU, which brings the cost
to 1.2 to 1.4 times that of the default tolerance.

## Calibration hold counted a rise before the pins changed

The first flip of a pair led by 1 ns reached the TRIM pins 0.4 ns after a CLK
rise that the control loop had already counted as the first of its hold, and
the bench then found no steady period at code 16. The loop now waits until the
flip has reached the pins before it counts rises.

## CPU time of a deck run by hand

A deck run by hand outside signoff used 80 CPU-seconds in 41 s of wall time,
because ngspice then runs without signoff's start-up file, with several threads
and without the hsa behaviour. Runs by hand now set SPICE_USERINIT_DIR to the
spice folder that signoff writes under build/signoff.

## Trim search adders short at the cold slow corner

The first flow run on the LSB-first trim search (commit 0211397) missed setup
by 1.55 ns at ss_n40C_1v60, through a 15-bit product adder. The kit's adder map
had built it as a ripple of half and full adder cells. The earlier check of the
same logic had used ss_100C_1v60, and at 1.6 V these cells are slower cold
than hot. flow/config.mk now leaves adder mapping to ABC and lets repair_timing
swap in parallel-prefix adders (SWAP_ARITH_OPERATORS in hierarchical mode), and
the same RTL met setup with 0.162 ns to spare.

## Trim step at the limit on mismatch samples

The signed-off trim had a largest step of 1.73 to 1.86 % at the three corners
(1.83 % at tt in a steps run of commit 7f4f89f), and on the 20 mismatch samples
it reached 1.96 % at tt, with mean plus three sigma at 2.01 % at tt and 2.03 %
with ff_hot's models. That misses the plan's 1.8 % budget at ff on 18 of the 20
samples. There were two causes. The span f(0)/f(31) was 1.50 at tt and 1.51 at
ff_hot, wider than the range ends need, and the step at code 0 of a binary
series trim is about (span - 1) / 31. Also, the period flattens as the string
grows (its slope at code 0 is about 1.14 times the mean step at tt), so the
first LSB step carries the most even with exact binary weights.

The fix cut the span to about 1.42 at tt and 1.43 at ff_hot and set the bit
weights a little light at the LSB end (0.975, 0.982, 0.991, 1.0 and 1.005 times
binary, the pattern that a quadratic fit of the period in the bits gives as the
lowest largest step). R_c went from eight 31.6 um units to eight 32.57 um units,
so that f(code 0) at the ff_highrc_hot crossing (1.62 V, 105 C) sits 1 % above
10.1 MHz and f(code 31) at ff_hot 1 % below 9.9 MHz.

The first pair of sweeps missed. It took the bit lengths from the old ones with
about 1 um of head resistance a unit held fixed, but the weights followed the
lengths almost in proportion, so the low bits came out light and bits 3 and 4
heavy. The carry from code 15 to 16 then stepped 1.93 % at tt and 2.07 % at
ss_cold. A straight line of each bit's weight against its length through three
32-code sweeps at tt (the old lengths and the two missed sets) then gave the
lengths 1.036, 2.534, 5.618, 12.457 and 14.542 um, with weights within 1.6 % of
the pattern at tt. Steps runs of that design read a largest step of 1.469 %
(tt), 1.464 % (ss_cold) and 1.502 % (ff_hot), and the ends at the four
crossings stay inside their bounds (lowest f(0) 10.20 MHz at ff_highrc_hot).

## Carry steps spread on the mismatch samples

The first balanced set of bit lengths (1.036, 2.534, 5.618, 12.457 and
14.542 um, commit 9b5d113) met the nominal target with a largest step of 1.47 %
at tt, but `make mismatch-steps` at tt read mean plus three sigma of 1.807 %
over the 20 samples, against the plan's 1.8 %. The largest step of a die was
the carry from code 15 to 16 on 6 of the 20 samples and from 7 to 8 on 3, up
to 1.755 %. Fitting each sample's period linearly in the bits gave the spread
of the bit weights: 0.029, 0.042, 0.055, 0.081 and 0.146 ns sigma for bits 0 to
4, against 1.10 to 18.1 ns of weight. The carries into the large bits spread
the most, so with the nominal steps all equal the worst die's largest step was
a carry. 4,000 dies drawn from those spreads (with their correlations) gave
mean plus three sigma of 1.74 %. The weights that lower it most with the span
held add 0.029, 0.059 and 0.035 ns to bits 0 to 2 and take 0.012 and 0.112 ns
from bits 3 and 4, which makes the nominal steps at the low codes a little
larger (1.50 % at tt by that model) and the carries smaller, and gives 1.62 %
over the drawn dies. The lengths follow from the weight-against-length lines
of the bit refit: 1.069, 2.600, 5.658, 12.441 and 14.449 um. The weights were
chosen on the drawn dies rather than on the 20 samples one by one, but the
spreads that the draws follow come from those same 20 samples, so the recorded
run on them is not an independent check of the choice.

## View traps

- Magic's LEF of the saved .mag had no antenna areas, because the layout
  script saves the top cell alone and the generated devices are missing from
  it. layout/lef.tcl reads the GDS instead.
- `signoff sim` of the standby bench at ss_cold alone exited non-zero: a worst
  figure of 0.00023 uA reads to it as a unit slip. The current is real (a
  fraction of a nA of leakage), so the bench lists standby_ua in as_printed,
  and `make views` now fails on any non-zero exit of its bench runs.
- xschem exits 0 when a symbol is missing and writes "IS MISSING" into the
  netlist, and exits 10 when a net has no driver. The xschem runner and its
  test check the netlist's text and the exit code both.

## Trim range ends at the process crossings

The span cut was first centred on the crossings as `make crossings` had run
them, each bench at the crossing's own supply and temperature, so R_c of
eight 32.57 um units was chosen to hold f(code 0) of ff transistors with high
resistors at 1.62 V and 105 C at 10.20 MHz. A production trim runs at 1.8 V and
27 C, though, and the sign-off configuration's new mismatch row took the trim
bench there at the crossings too. With ss transistors and low resistors at
1.8 V and 27 C, code 31 ran at 10.12 MHz (10.03 to 10.24 MHz on the 20 samples),
so such a die could not be trimmed, and the trim error reached 2.41 % on one
sample. The same runs (revision 02035ab) showed the largest carry step of the
ff and high-resistor crossing at up to 2.01 % on 2 of its 20 samples, whose
trim errors stayed within 0.73 %. The old span of 1.50 had covered it (about 9.8 MHz). At 1.8 V and 27 C,
of the corners and crossings run, the slowest code 0 is at ss_cold and the
fastest code 31 with ss transistors and low resistors, whose span is the smallest (1.34) because slow transistors
make the inverters a larger share of the period.

R_c alone could not fix it: each percent of R_c lowered f(31) there by 0.57 %
and f(0) at ss_cold by 0.78 % (ends runs at 32.57 and 33.6 um). R_c went to
eight 33.74 um units (3.6 % more) and every trim weight to 4.2 % more (bit
lengths 1.123, 2.706, 5.876, 12.933 and 15.078 um), which puts
f(code 0) at ss_cold at 10.20 MHz and f(code 31) of that crossing at 9.78 MHz,
each 1 % inside its bound, with the largest nominal step at 1.53 % (tt),
1.44 % (ss_cold) and 1.56 % (ff_hot). `make mismatch-steps` on that design
(revision f99e3bf) reads mean plus three sigma of 1.687 % at tt and 1.714 %
with ff_hot's models. The crossings now run the trim bench at
1.8 V and 27 C with no mismatch samples. The price is that at 1.62 V and 105 C
code 0 of ff transistors with high resistors runs at 9.88 MHz (an ends run on
this design), below 10.1 MHz, a condition at which no trim is made; the drift
row covers the frequency there.

## Code-change flips too sparse at a crossing

After the span cut, the code-change bench refused its own run at the
ff_highrc_hot crossing (1.62 V, 105 C): the flips between codes 0 and 31 left a
phase gap of 2.67 ns, over its 2.5 ns bound. There code 0 and code 31 run at
100.9 and 148.7 ns, the widest ratio of any run, and the loop's lead
correction missed by more than the 0.5 ns that the 2.0 ns spacing left. The
spacing is now 1.8 ns, which adds about a tenth more flips, and the same
crossing gives a largest gap of 1.96 ns.

## Tracking testbench blocked on a missing table

The first run of the tracking testbench (tb/tb_tracking.sv) ran for 12 minutes
of Icarus time and printed nothing. The recorded table had not been written to
tests/cases yet, so the view's table held zeros, every period was infinite and
the ring never toggled. The search then waited for done, and the event part
waited for a tracking window that never came, with the reference clock still
running, so the simulation never ran out of events. The testbench now stops with
$fatal on a code without a positive frequency, and a watchdog at 60 ms of
simulated time (the whole run takes 25 ms) ends it with a failure, so a lost
window cannot block the logic bench.

## Trim search flow missed setup after the tracking mode

The first flow run of the trim search with its tracking mode (`bash flow/run.sh`
on the working tree before revision d122fea) read a setup slack of -3.22 ns at
the slow corner, with 2571 cells against 1852 and 769 s of ORFS CPU against 298.
The dead band was judged by subtracting the count from TARGET and feeding the
result to the next state in the same cycle as the window's end. The band is now
two flags registered from the count, read one cycle later in a state of its own
(CHECK). The next run read -0.37 ns on the 14-bit trial timer, which the launch
of a window also used to count its rest cycles, and once a 2-bit counter took
that over, -0.69 ns on the product adder of the comparison step, the path that
had 0.162 ns before the tracking mode. The comparison's shift-and-add registers
now step every other reference cycle, with a multicycle path of two cycles in
both flows' SDC (flow/compare_paths.tcl). On revision 7e77565 the search's own
flow then met setup by 0.083 ns, but the top with the macro (the cal bench, in
the clean-clone CI of that revision) missed it by 0.196 ns, from the load input
through the start and abort logic to the trial timer, because the top's die is
larger and the input delay of 2 ns leaves 4.4 ns for the path. Start, load,
track and code_in are now registered before use, which costs one reference
cycle of latency, and the rest counter follows the state alone. The search's
own flow then read -0.028 ns, from the state through the timeout compare to the
rest counter, so both flows now repair setup to a margin of 0.2 ns
(SETUP_SLACK_MARGIN). On the tree of revision 59ed186 the search's flow met
setup by 0.280 ns and the top by 0.384 ns. The search's flow then took 559 s
of ORFS CPU, nearly twice what it took before tracking, most of it in the
detailed router. A placement density of 0.45 in place of 0.6 brought that to
432 s, with 0.365 ns of setup slack, and is what the flow uses now.

## Schematic simulated without wire loads

The ip/ subcircuits lost their estimated wire loads when the layout was drawn,
because LVS refuses ideal capacitors, and nothing brought them back for runs of
the schematic. The schematic configuration judged only the supply current,
which passed without them (7.67 uA), so no row showed the gap. At mid code, tt,
1.8 V and 27 C the schematic ran at 16.149 MHz (61.5 % from 10 MHz) against
9.53 MHz on the extracted layout (function bench in the schematic
configuration, on the tree of revision 06d7f5b, where that row first stood as
pending). The wire loads now live in ip/tunrosc_wires.spice, written by
ip/tunrosc_wires.py from the extracted netlist. It holds one capacitor to
ground a net, the sum of the net's extracted capacitors, on the nets inside
the instance xdut. The schematic configuration includes it through [spice]
include and the xschem testbench through its MODELS block, so the netlists
that LVS compares are unchanged. On revision 20ad30c the schematic runs at
9.658 MHz (3.42 %) and draws 9.10 uA.
