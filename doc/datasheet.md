# tunrosc datasheet

tunrosc is a 10 MHz housekeeping clock for SKY130 that stays on while the
reference clock and the PLL sleep. It is a three-stage ring in which every stage
drives the next stage's input through a large poly resistor, R_c. The input
therefore charges along an RC curve whose slope scales with VDD. The stage
switches at a fixed share of VDD, so the time to reach it hardly depends on the
supply, and the ring's frequency is set by R_c and the input capacitance rather
than by the transistors.

The figures below are from the extracted layout, simulated in ngspice 45 by the
full sign-off run `signoff run signoff/tunrosc.toml` that `.ci/run` made in a
clean clone of revision a6ba64c, unless a figure says otherwise. The two rows
on the schematic, with its estimated wire loads, come from `signoff run
signoff/tunrosc_schematic.toml` on revision 20ad30c. The figures of the Verilog-A model are marked as such, and the
trim search logic's figures come from its Icarus bench and its OpenROAD flows in
the same run. The model's fitted sets, the pin capacitances and the declared
clock period were taken from the run of revision 83f4f6e and say so. The
oscillator's circuit and layout have not changed since revision f99e3bf, and
the model bench of revision a6ba64c reads the same errors. Revisions after
a6ba64c changed documents, two pieces of measurement code and the schematic's
estimated wire loads, and none of them changes an extracted run.

## Block diagram

```
                 TRIM[4:0] to all three trim strings
   EN_L
  +--v---+ n1 +------+ +-----+  +-------+ n2 +------+ +-----+  +-------+ n3 +------+ +-----+
+>| gate |--->| trim |-| R_c |->| stage |-+->| trim |-| R_c |->| stage |--->| trim |-| R_c |-+
| +------+    +------+ +-----+  |   2   | |  +------+ +-----+  |   3   |    +------+ +-----+ |
|                               +-------+ |                    +-------+                    |
+-----------------------------------------|--------------------------------------------------+
                                          |
EN ->+---------------+ EN_L +-------------v---+    +------------+
     | enable latch  +----->| gated current-  |--->| sharpening |---+---> CLK
     | open while    |      | limited buffer  |    | inverter   |   |
     | CLK low, n1   |      +-----------------+    +------------+   |
     | high          |                                              |
     +------^--------+                                              |
            +-------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| EN | input | high runs the oscillator, low stops it after the current CLK high phase and parks every node |
| TRIM4 to TRIM0 | input | trim code, static while running, a higher code gives a lower frequency |
| CLK | output | rail to rail, for one sky130_fd_sc_hd flip-flop clock pin and about 10 fF of wire |

## Operation

Each ring stage has four parts. One hvt pfet MOS capacitor (4/2 um) loads the
stage input. A short input inverter (0.63/0.25 um n, 0.42/0.25 um p) turns the
slow RC ramp into an edge, a sharpening inverter makes the edge fast, and a
minimum-length driver (0.42/0.15 um n, 0.84/0.15 um p) drives the trim string
and R_c into the next stage. R_c is eight res_high_po units of 33.74 um, about
276 kohm. The first stage is a NAND whose second input is the latched enable,
so a low EN parks n1 high and every node after it at a defined level.

The inverters' own delay still falls as VDD rises. The MOS capacitor
compensates it. Its gate capacitance rises once the swing passes the threshold
voltage, so the RC part of the delay grows with VDD, and the two trends cancel
over 1.62 to 1.98 V at 27 C to within 1.5 % at tt, 4.7 % at ss_cold and 3.4 % at
ff_hot at the code that trims each
corner to 10 MHz. The balance holds across the trim range. Code 0, where the
inverters are the largest share of the period, moves 4.9 % at ss_cold, and code 31,
where the resistors are, moves 4.1 % at ff_hot. The gate area was traded against R_c until those two
ends came out alike, and the current fell with the gate area (doc/failures.md
has the sweeps).

![Codes 0 and 31 over supply](figures/pushing_ends.png)

EN passes through the kit's sky130_fd_sc_hd__dlxtn_1 latch, which is open only
while CLK is low and n1 is high. The latch closes one stage delay before n2
rises, so EN can change at any time without cutting a CLK pulse short. The
latched enable also gates the current-limited output buffer, whose long-L rail
devices keep the crowbar current of the slow ring node low. A sharpening
inverter after the buffer drives CLK.

## Trim

Each stage has a string of 12 res_high_po units between its driver and R_c, in
five bits of 2, 2, 2, 2 and 4 units. Each bit is shorted by a minimum
transmission gate (0.42/0.15 um) when its TRIM bit is low, so code 0 is the
fastest. All three strings share TRIM[4:0]. The string is placed LSB first from
the driver, so the closed switches sit where their channel capacitance loads
nothing. Each bit has its own unit length (1.123, 2.706, 5.876, 12.933 and
15.078 um for bits 0 to 4). Every unit carries contact heads of about
0.96 kohm, and a bit near the driver weighs more delay per ohm than one near
R_c, so the lengths are fitted from 32-code sweeps of the extracted layout at
tt.

Two effects decide the largest step. The period flattens a little as the
string grows, so with exact binary weights the step from code 0 to 1 would be
the largest. Mismatch spreads the carries into bits 3 and 4 the most (on the
20 mismatch samples the bit weights spread by 0.029, 0.042, 0.055, 0.081 and
0.146 ns sigma for bits 0 to 4), so on a die with all nominal steps equal the
largest step is usually a carry. The lengths therefore make bits 0 to 2 about
2.7, 2.7 and 0.8 % heavier and bit 4 about 0.6 % lighter than binary, which
evens the worst die's steps (doc/failures.md has the sweeps).

The span f(0)/f(31) is about 1.43, which is what the range ends need where a
production trim runs, at 1.8 V and 27 C. Of tt, ss and ff transistors with
their own passive corners and the crossings that were run (ss with low
resistors and capacitors, ff with high ones, and sf and fs with typical
passives), the slowest code 0 is at ss_cold and the fastest code 31 is with ss
transistors and low resistors, a crossing that no corner holds, whose span is
the smallest because slow transistors make the inverters a larger share of the
period. The ends sit 1 % inside their bounds at both. The frequency does not
rise steadily with transistor speed, so these pairs do not bound the others.
With sf transistors and high resistors and capacitors, code 0 is slower than at
ss_cold and falls under the 10.1 MHz bound, so such a die may not reach
10 MHz.

The steps and trim benches of the full sign-off run give, at 1.8 V and 27 C on
the extracted layout:

| Corner | f(code 0) | f(code 16) | f(code 31) | f(0)/f(31) | Largest step | Code nearest 10 MHz | Its error |
|---|---|---|---|---|---|---|---|
| tt | 11.72 MHz | 9.53 MHz | 8.20 MHz | 1.430 | 1.53 % | 12 | 0.17 % |
| ss_cold | 10.20 MHz | 8.37 MHz | 7.25 MHz | 1.408 | 1.44 % | 1 | 0.59 % |
| ff_hot | 13.62 MHz | 11.04 MHz | 9.46 MHz | 1.440 | 1.56 % | 25 | 0.24 % |

The largest step is the one from code 0 to 1 at tt and ff_hot and from 1 to 2
at ss_cold. On the 20 fixed-seed mismatch samples at tt the trim bench chose
code 11 five times, 12 fourteen times and 13 once, and the largest error was
0.56 %. The same run measures the carry transitions (0 to 1, 1 to 2, 3 to 4, 7
to 8 and 15 to 16) of every sample, and the largest of them was 1.66 % (row
trim_step_mismatch).

`make mismatch-steps` sweeps all 32 codes on those samples at tt and with
ff_hot's models, which takes about 3 hours of CPU and so stays out of CI. Its
recorded run (doc/mismatch_steps.md, revision f99e3bf, the design of this
datasheet) gives each die's largest step:

| Models | Smallest | Largest | Mean | Sigma | Mean plus three sigma |
|---|---|---|---|---|---|
| tt | 1.513 % | 1.660 % | 1.557 % | 0.043 % | 1.687 % |
| ff_hot | 1.541 % | 1.681 % | 1.585 % | 0.043 % | 1.714 % |

At 1.8 V and 27 C the ends leave 1.0 % at ss_cold (f(0) of 10.20 MHz against
10.1 MHz) and 4.4 % at ff_hot (f(31) of 9.46 MHz against 9.9 MHz). The fastest
code 31 is at the crossing of ss transistors with low resistors and capacitors,
9.78 MHz, 1.2 % inside its bound. The largest nominal step at a crossing is
1.93 % (the carry from 15 to 16 there, and the first LSB step with ff
transistors and high resistors), so a die at those process extremes can step
past 2 % with mismatch. No mismatch run was made at the crossings of this
design; on the first centring (revision 02035ab), with a slightly narrower
span, the ff and high-resistor crossing stepped up to 2.01 % on 2 of its 20
samples while every sample still trimmed to within 0.73 %. doc/crossings.md has
the four crossings that were run, and at 1.62 V and 105 C, where no trim is made, code 0 of ff
transistors with high resistors runs at 9.88 MHz.

![Frequency against trim code](figures/frequency_code.png)

## Trim switches

A closed bit leaves its transmission gate's on-resistance in parallel with the
bit's resistors. Near the driver each edge is carried by one half of the gate:
a rising edge keeps the string's nodes above about 0.75 VDD, where the pfet
conducts, and a falling edge keeps them below about 0.25 VDD, where the nfet
does. benches/switches.sp prints the small-signal resistance of the whole
closed string (code 0, near to far) and of one gate alone at those levels. It
is a plain deck on the schematic's trim string, run by hand with `signoff sim
signoff/tunrosc.toml switches --corner C` at each corner, outside CI:

| Corner | String at 0.1 / 0.25 VDD (kohm) | String at 0.75 / 0.9 VDD (kohm) | One gate at 0.1 / 0.25 VDD (kohm) | One gate at 0.75 / 0.9 VDD (kohm) | Bit-0 resistors (kohm) |
|---|---|---|---|---|---|
| tt | 10.7 / 14.1 | 37.0 / 29.8 | 2.65 / 3.71 | 14.9 / 10.5 | 4.16 |
| ss_cold | 12.7 / 20.5 | 57.6 / 39.3 | 3.20 / 5.91 | 32.1 / 15.7 | 4.50 |
| ff_hot | 9.8 / 11.7 | 27.7 / 24.1 | 2.42 / 3.00 | 9.80 / 7.91 | 3.80 |

These are from `signoff sim` on revision 726ab33. The pfet half is the weak
one, and at ss_cold near 0.75 VDD the closed string adds about a fifth of R_c
(276 kohm) to a stage on the rising edge. It weighs most at code 0, where it is
in series with the least resistance. The switches stay minimum because each um
of width puts about 1 fF on both of a gate's taps and its charge into the
supply current, and code 0 at ss_cold already meets its pushing row with 3.1 %
to spare. The difference between the two halves shows in the duty cycle, which
stays within 47.6 to 51.0 %.

## Standby

With EN low the ring parks with n1 high, CLK low and no DC path, so what is
left is leakage. The standby bench runs the ring for 380 ns at mid code, lowers
EN, and averages the supply current from 500 ns to 1 us after that, with the
load flip-flop on the same supply. The figures are from the extracted layout in
the full sign-off run. At ff_hot the leakage of the 105 C fast corner dominates.

| Corner | Standby current | CLK while parked |
|---|---|---|
| tt | 1.33 nA | 0.63 uV |
| ss_cold | 0.23 nA | 0.011 uV |
| ff_hot | 311 nA | 0.17 mV |

The project's own row holds the standby current to at most 1 uA at every
corner.

## Behavioural model

model/tunrosc.va is a Verilog-A model with the ports of tunrosc, compiled by
OpenVAF (`make model` writes build/model/tunrosc.osdi, which ngspice loads with
`osdi`). It integrates the phase on an internal node and shapes CLK as
VDD/2 (1 + tanh(8 sin(2 pi phase))), with no events, so it runs in any
transient. EN and the TRIM bits are read with smooth thresholds at VDD/2. With
EN low the phase runs on to just past the next falling edge and stops there, so
a pulse in progress is finished and CLK parks low, as the enable latch does in
the circuit. Its period is

P = p0 (1 + a c + b c^2) (1 + v1 dV + v2 dV^2 + t1 dT + t2 dT^2 + x dV dT) (1 + cv c dV)

with c the code, dV = VDD - 1.8 V and dT = T - 27 C. The last factor is needed
because the trim scales only the resistive part of each stage delay. At a low
supply the MOS part is larger, so the trim spans less of the period. In the tt
fit below it takes f(0)/f(31) from 1.44 at 1.62 V to 1.52 at 1.98 V. Without it
the check points of the first fit missed by 3.8 % (doc/failures.md).

The model bench fits the law at each corner to 13 transistor points of the
extracted layout (codes 0, 16 and 31 at 1.8 V and 27 C, code 16 at the other
eight points of 1.62, 1.8 and 1.98 V by -40, 27 and 105 C, code 0 at 1.62 V and
-40 C and code 31 at 1.98 V and 105 C), by least squares on the log of the
period. It then simulates the model at those 13 points and at 4 check points
that were not fitted (codes 4 and 27 at 1.62 V and -40 C and at 1.98 V and
105 C), and reports the largest |f_model / f_transistors - 1| over all 17.

The fitted parameters and the model's agreement below are from the model
bench in the full sign-off run of revision 83f4f6e on the extracted layout
(each corner's set is also written to model_parameters.spice in its run
folder). These are the sets that the Verilog-A model's defaults (tt) and the
Verilog view carry. Every sign-off run refits them at each corner.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| p0 | 85.863 | 98.566 | 73.823 | ns |
| a | 0.01402 | 0.013674 | 0.014235 | 1/code |
| b | -2.2345e-05 | -3.2945e-05 | -1.769e-05 | 1/code^2 |
| v1 | -0.10663 | -0.18406 | -0.044511 | 1/V |
| v2 | 0.54814 | 0.64449 | 0.44501 | 1/V^2 |
| t1 | 0.00044947 | 0.00036276 | 0.00052645 | 1/K |
| t2 | 3.4921e-06 | 3.7971e-06 | 3.0665e-06 | 1/K^2 |
| x | 0.0019952 | 0.0023847 | 0.0015761 | 1/(V K) |
| cv | 0.0038096 | 0.0043099 | 0.0034009 | 1/(code V) |
| largest error, all 17 points | 1.22 % | 1.18 % | 1.13 % | |
| largest error, 13 fit points | 1.22 % | 1.16 % | 1.13 % | |
| worst point | code 16, 1.62 V, 27 C | code 4, 1.98 V, 105 C | code 16, 1.62 V, 27 C | |

A corner's set is used as a model card, for example at tt:

    .model tunrosc_tt tunrosc p0=85.863n a=0.01402 b=-2.2345e-05 v1=-0.10663
    + v2=0.54814 t1=0.00044947 t2=3.4921e-06 x=0.0019952 cv=0.0038096
    ntunrosc vdd vss en trim4 trim3 trim2 trim1 trim0 clk tunrosc_tt

The model's defaults are the table's tt set. A run should cap the time step at about a
fiftieth of the period (2 ns), because the phase node is linear in time and the
solver would otherwise step across a CLK edge. The model draws irun
(9.36 uA, the extracted layout at tt) from VDD while EN is high and istop
(1.33 nA) while it is low, and the charge of its CLK load comes from VSS rather
than VDD.

![Model against the extracted layout](figures/model.png)

## Production trim search

rtl/trim_search.sv finds the code nearest 10 MHz against the 156.25 MHz
reference clock while that clock is present. For each trial code the oscillator
domain makes a window of 256 CLK cycles, and the reference domain counts its
own cycles inside it (4000 at exactly 10 MHz, 0.025 % a count). A binary search
from the MSB keeps a bit while the count is below 4000, so it ends on the
largest code c that is still fast, and then c and c + 1 are compared in
frequency and the nearer is stored. doc/trim_search.md has the full
description.

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 156.25 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | starts a search (ref_clk domain) |
| load | in | 1 | writes code_in to the result (ref_clk domain) |
| code_in | in | 5 | code written by load |
| track | in | 1 | keeps the stored code near 10 MHz while no search runs (ref_clk domain, level) |
| osc_clk | in | 1 | CLK of tunrosc |
| trim | out | 5 | to TRIM4 to TRIM0 |
| result | out | 5 | stored code, 16 after reset |
| busy | out | 1 | a search is running |
| done | out | 1 | a search has ended, held until the next start or load |
| error | out | 1 | a timeout ended the search and the stored code was kept |

TRIM carries trial codes while busy is high, and otherwise the stored result,
apart from the one window in which tracking measures a neighbour (below). A
search takes five or six trials of about 263 CLK cycles, 132 to 159 us at
10 MHz (the logic bench times 135.4 us on a tt part). If the
oscillator stops, a trial that lasts 16,000 reference cycles ends the search.
If the reference clock stops, the oscillator domain sees no new trial for 64 of
its cycles and clears busy and the trial select without a reference edge, so
TRIM goes back to the stored code within about 33 us. Both cases raise done and
error and leave the stored code unchanged.

With track high and no search running, the block measures one window at the
stored code every TRACK_INTERVAL reference cycles (65,536 by default, 419 us).
A count within the dead band of 42 counts (1.05 %) leaves the code alone.
Otherwise the neighbour toward 10 MHz is measured too and the nearer of the two
is kept, so a part stays within the band, one count and one interval's drift
while the temperature moves, as long as a code nearer 10 MHz lies inside the
trim range. A part whose drift carries 10 MHz past code 0 or 31, as a slow part
trimmed near code 0 does when hot, stays on that end code and drifts as at
fixed trim. At constant temperature tracking never drives a trial code on
TRIM. A start or load aborts a tracking measurement, and a
stopped clock ends it with error raised and the stored code kept.

The logic bench (Icarus, `make logic`) runs 45 searches with the search
clocked by tunrosc's Verilog view (model/tunrosc.v), one instance for each
corner's fitted set, with dies fast or slow at every code and 10 MHz placed at
0.1, 0.5 and 0.9 of a step near codes 0, 16 and 31. It also stops each clock in
every trial of a search and runs a reset test that fails on any unknown
output, all with track high. A second testbench runs tracking on four per-code
frequency tables (the steps bench's 32 codes at tt from a recorded run, carry
steps at the 2 % limit, every step at the limit, and one step of 2.5 %) scaled
by the view's temperature factor while the temperature ramps from -40 to 105 C
and back, with loads, starts, clock stops and a reset in every kind of tracking
window. A third runs the top, tunrosc_cal, with the view as the macro. In the
full sign-off run the bench reported 0 failures, with 33.2 s of Icarus CPU
time, and the worst tracking window on the tables within the step limit was
56 counts (1.4 %) off 10 MHz, at a ramp of about 4 C a tracking interval of the
testbench (2048 reference cycles).

The search has also run on the transistors. The cosim bench (doc/cosim.md)
runs rtl/trim_search.sv in Icarus inside ngspice through d_cosim, with a
32-cycle window so that a search takes about 25 us of transient, and lets it
trim the extracted oscillator at 1.8 V and 27 C. It then holds the stored code
and its two neighbours in the same run and measures each. CI runs it at tt, and
`make cosim-corners` ran ss_cold and ff_hot on revision 7e77565, whose search
took its start one reference cycle earlier than the one in CI:

| Corner | Stored code | f(code - 1) | f(stored) | f(code + 1) | Stored error | done, error |
|---|---|---|---|---|---|---|
| tt (CI) | 12 | 10.10769 MHz | 9.99263 MHz | 9.87710 MHz | 0.074 % | 1, 0 |
| ss_cold | 2 | 10.06497 MHz | 9.92423 MHz | 9.79165 MHz | 0.758 % | 1, 0 |
| ff_hot | 25 | 10.13024 MHz | 10.02773 MHz | 9.92774 MHz | 0.277 % | 1, 0 |

At ss_cold the search stored code 2 where code 1 is 0.11 % nearer, because the
short window's count steps by 0.2 %, and the row accepts it as within 1 %. With
the production window a count is 0.025 %.

The logic goes through the stock OpenROAD flow for sky130hd by one script
(flow/run.sh, `make flow`), timed at the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5 % derate, with the two clocks declared
asynchronous. doc/flow.md has the constraints and why.

In the full sign-off run (`flow` bench, with the tracking mode):

| Figure | Value |
|---|---|
| worst setup slack, slow and fast corners | 0.365 ns |
| worst hold slack, slow and fast corners | 0.140 ns |
| routing DRC and antenna violations | 0 |
| logic cells | 2045 |
| die | 200.95 by 200.95 um |

The comparison of c and c + 1 steps its product every other reference cycle
under a two-cycle multicycle path, and the controls are registered on entry,
which cost the tracking mode its first setup failures (doc/failures.md).

## Trim changes while running

The search changes TRIM while CLK clocks its own counter, so a code change must
never give a short CLK pulse. The code-change bench keeps EN high and flips all
five TRIM bits through buffer cells, between codes 15 and 16 and between 0 and
31. It follows the ring edge by edge and places each flip at a chosen phase
after the last CLK rise, so the flips cover the whole period with gaps of at
most 2.0 ns. It records the shortest CLK high or low pulse between full-swing
edges after the first period, and checks that the load flip-flop toggles
exactly once on every full CLK rise. The project's own rows hold the pulse to
at least 35 ns, as for a disable, and the toggle errors to 0.

In the full sign-off run on the extracted layout:

| Corner | Shortest pulse | Toggle errors | Flips | Largest phase gap |
|---|---|---|---|---|
| tt | 42.3 ns (high, after a 31 to 0 flip at phase 0.81) | 0 | 131 | 1.96 ns |
| ss_cold | 52.4 ns (low, after a 31 to 0 flip at phase 0.46) | 0 | 156 | 1.97 ns |
| ff_hot | 38.0 ns (high, after a 31 to 0 flip at phase 0.82) | 0 | 124 | 1.98 ns |

The shortest pulse follows a flip to code 0 and is 0.3 to 1.6 ns shorter than
half the code-0 period that the bench measures at each corner (85.0, 106.3 and
79.1 ns at tt, ss_cold and ff_hot), so its margin at ff_hot is set by the
code-0 period at 1.98 V and 105 C. Re-balancing the ring for supply pushing
flattened the supply curve and left the resistor's temperature coefficient.
The longer R_c of the trim-span cut lengthened that period again, and the
margin is now 3.0 ns, against 1.2 ns before the cut.

## Integration

tunrosc comes with the views that an SoC flow needs. Each is built from the
sources by `make views`, `make model` or `make layout`, and none is committed.

| View | File | Made by |
|---|---|---|
| layout | build/layout/tunrosc.gds | `make layout`, Magic from layout/tunrosc.tcl |
| abstract | build/views/tunrosc.lef | `make views`, Magic's `lef write` on that GDS (layout/lef.tcl) |
| timing and power, slow | build/views/tunrosc_slow.lib | `make views`, tunrosc/liberty.py from the pincap and standby benches at ss_cold |
| timing and power, fast | build/views/tunrosc_fast.lib | `make views`, tunrosc/liberty.py from the pincap and standby benches at ff_hot |
| behavioural, Verilog | model/tunrosc.v | written by hand, the model's law with each corner's fitted set |
| behavioural, Verilog-A | build/model/tunrosc.osdi | `make model`, OpenVAF from model/tunrosc.va |
| schematic symbol | xschem/tunrosc.sym | written by hand, with the example bench xschem/tunrosc_tb.sch |

The LEF is a CLASS BLOCK of 118.48 by 85.06 um. Its pins sit at the cell's
edges, given here from the cell's lower left corner:

| Pin | Use | Layer | Place (um) | Antenna area (um2) | Capacitance, slow / fast (fF) |
|---|---|---|---|---|---|
| VDD | power | met4 | x 117.08 to 118.48, y 41.42 to 84.93 | | |
| VSS | ground | met4 | x 115.18 to 116.58, y 44.38 to 84.93 | | |
| EN | input | met4 | bottom edge, x 110.59 to 110.99 | gate 0.159 | 4.11 / 4.36 |
| TRIM4 | input | met4 | bottom edge, x 15.48 to 15.88 | gate 0.315 | 11.71 / 12.12 |
| TRIM3 | input | met4 | bottom edge, x 27.48 to 27.88 | gate 0.315 | 11.45 / 11.86 |
| TRIM2 | input | met4 | bottom edge, x 39.48 to 39.88 | gate 0.315 | 11.46 / 11.87 |
| TRIM1 | input | met4 | bottom edge, x 51.48 to 51.88 | gate 0.315 | 11.50 / 11.91 |
| TRIM0 | input | met4 | bottom edge, x 67.48 to 67.88 | gate 0.315 | 11.50 / 11.91 |
| CLK | output | met3 | right edge, y 32.02 to 32.52 | gate 0.126, diffusion 0.365 | |

The input capacitance is the charge that a pin takes over one 0 to VDD edge,
divided by VDD, from the pincap bench on the extracted layout with the ring
parked (`make views` in the clean-clone run of revision 83f4f6e). A TRIM pin drives its bit inverter
and one gate of each of the three trim strings' transmission gates, and its
fourth-metal line crosses the trim array to reach the bottom edge.

Every layer from li1 to met4 is obstructed over the whole cell except at the
pins, with 0.4 um kept clear round each met3 and met4 pin. On met5 only a column
over the supply straps is open, from 5.2 um left of VSS, so that the stock
grid's stripes, which keep a halo and a spacing from an obstruction, land on
both straps. A top-level wire on met5 over a ring node would couple about
0.115 fF a um into it, so met5 must not cross the rest of the cell.

### Power

VDD and VSS are fourth-metal straps 1.4 um wide and 43.5 and 40.6 um tall in a
column at the right edge, which no ring node crosses. The stock sky130hd power
grid connects a macro only where its fifth-metal stripes (1.6 um wide at a
27.2 um pitch) cross the macro's fourth-metal pins (`add_pdn_connect -layers
{met4 met5}`), and a strap taller than one pitch is crossed by at least one
stripe wherever the macro is placed. The straps join the cell's third-metal
supply straps through the second-metal rails of the stage strips. The
standby current sets the Liberty's cell_leakage_power: 0.372 nW at ss_cold and
616 nW at ff_hot, where the fast corner's leakage at 105 C dominates.

### The clock to declare

CLK is a clock that the integrator declares on the macro's pin. Its period for
timing must be the shortest the part can make, which is code 0 anywhere in the
supply and temperature box, not the trimmed 10 MHz. The model bench's fitted
laws of the three corners (the full sign-off run of revision 83f4f6e, extracted
layout) give their shortest period at code 0 at ff_hot, 1.970 V and -40 C:
71.30 ns. Less three sigma of the die spread (0.502 % sigma over mean on the
20 mismatch samples at tt) and the model's largest error against the
transistors (1.22 %), that is

    71.30 ns / ((1 + 3 x 0.00502) (1 + 0.0122)) = 69.3 ns (14.4 MHz)

flow/clock_period.py writes this figure to flow/osc_clock.tcl, which the trim
search's SDC sources, and the Liberty carries it as a comment on CLK:

    source flow/osc_clock.tcl
    create_clock -name osc_clk -period $osc_clk_period [get_pins u_osc/CLK]

### Load on CLK

CLK is rated for one sky130_fd_sc_hd flip-flop clock pin and 10 fF of wire,
which the Liberty states as max_capacitance (11.5 fF slow, 11.9 fF fast). A
clock tree would root at the pin across the macro's halo, so place one
dont_touch clock buffer of the kit against the CLK pin, keep the halo narrow on
that side, and start the tree at the buffer's output. rtl/tunrosc_cal.sv and
its flow (below) do this with a sky130_fd_sc_hd__clkbuf_4 2.08 um from the pin.

### Placed and routed with the trim search

rtl/tunrosc_cal.sv holds the macro, one dont_touch clkbuf_4 on CLK and the trim
search, with TRIM and osc_clk wired between them, and flow/cal/ takes it
through the stock OpenROAD flow for sky130hd with the macro placed from its LEF,
GDS and both Liberty corners. The grid's met5 stripes land on both supply straps
through one via each, and no top wire crosses the macro. doc/flow.md has the
floorplan and the constraints.

In the full sign-off run (`cal` bench, the macro's views from that run's
`make views` on the extracted layout):

| Figure | Value |
|---|---|
| worst setup slack, slow and fast corners | 0.384 ns (slow) |
| worst hold slack, slow and fast corners | 0.130 ns (fast) |
| routing DRC and antenna violations | 0 |
| macro supply pins off the grid (check_power_grid on VDD and VSS) | 0 |
| routed load on CLK, slow and fast | 2.481 and 2.677 fF, against 11.517 and 11.854 fF |
| logic cells, die | 2046, 238.80 by 238.80 um |

![Routed tunrosc_cal](figures/cal_routed.png)

The picture is from `make cal` on the tree of revision 59ed186, with the supply nets hidden.
No GDS of the top was written, so the top has had no DRC or LVS.

### Instantiation

In Verilog, for simulation with model/tunrosc.v and as a black box from the
Liberty in synthesis:

```
tunrosc u_osc (
`ifdef USE_POWER_PINS
    .VDD(vccd1), .VSS(vssd1),
`endif
    .EN(osc_enable),
    .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CLK(osc_clk)
);
```

The Verilog view takes the parameter CORNER ("tt", "ss_cold" or "ff_hot") for
its fitted set, and its real variables vdd, temperature and die can be set by a
testbench while it runs (for example `u_osc.vdd = 1.62;`). Its array table_ns
takes per-code periods at 1.8 V and 27 C in place of the law's code terms and
keeps the law's supply and temperature factor, as the tracking testbench uses. CLK is X while a
supply pin is off its rail.

In xschem, place xschem/tunrosc.sym, whose pins follow the subckt's port order,
and include the ip/ netlists beside the kit's models and standard cells, as
xschem/tunrosc_tb.sch does. xschem/README.md has the steps, and `make xschem`
netlists and runs that bench at tt on the schematic. A schematic simulation
should also include ip/tunrosc_wires.spice, the estimated wire loads (see
Layout), and name the instance xdut with VSS on ground, because the file
reaches the nets inside the instance by those names. A post-layout simulation
of the extracted netlist must leave it out, because the extraction already
holds the same capacitance.

## Electrical characteristics

Every figure is from the full sign-off run that `.ci/run` made in a clean
clone of revision a6ba64c, on the extracted layout unless its status says
otherwise. The two rows on the schematic are from the schematic configuration's
run on revision 20ad30c. Where
a row names temp and vdd, that is the point of the run, and the row's bench
sweeps around it as the row asks.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| clock divided by the load flip-flop, typical corner | at least 1.98, at most 2.02 | 2.0001 | tt |  | met, extracted layout |
| clock divided by the load flip-flop, over supply and temperature | at least 1.98, at most 2.02 | 2.0001 | tt temp=105 vdd=1.98 | 1.9999 to 2.0001 | met, extracted layout |
| frequency error at mid code before trim | at most 10 % | 4.6528 % | tt |  | met, extracted layout |
| error of the best trim code from 10 MHz, 1.8 V and 27 C | at most 1 % | 0.5879 % | ss_cold temp=27 vdd=1.8 | 0.1689 to 0.5879 | met, extracted layout |
| error of the best trim code on mismatch samples, 1.8 V and 27 C | at most 1 % | 0.5562 % | tt temp=27 vdd=1.8 sample 2 | 0.0028 to 0.5562 | met, extracted layout |
| peak-to-peak frequency change over 1.62 to 1.98 V at 27 C, trim fixed | at most 8 % | 4.7067 % | ss_cold temp=27 vdd=1.8 | 1.4726 to 4.7067 | met, extracted layout |
| largest departure from the trimmed frequency over supply and temperature, trim fixed | at most 20 % | 8.6763 % | ff_hot temp=27 vdd=1.8 | 7.6243 to 8.6763 | met, extracted layout |
| supply current with buffer and load, mid code | at most 15 uA | 9.3595 uA | tt |  | met, extracted layout |
| enable to first full-swing clock edge | at most 1000 ns | 25.501 ns | ss_cold temp=-40 vdd=1.62 | 17.489 to 25.501 | met, extracted layout |
| time from the last full-swing clock edge to the end of a 4 us run | at most 400 ns | 53.68 ns | ss_cold temp=105 vdd=1.62 | 2.123 to 53.68 | met, extracted layout |
| buffered duty cycle | at least 40 %, at most 60 % | 47.621 % | ff_hot temp=105 vdd=1.98 | 47.621 to 50.974 | met, extracted layout |
| Verilog-A model frequency against the transistors | at most 3 % | 1.2224 % | tt | 1.131 to 1.2224 | met, model against the extracted layout |
| failed checks of the trim logic bench and reset test | at most 0 | 0 | one run, no corner |  | met, Icarus |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.365 ns | one run, no corner |  | met, OpenROAD flow |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.14 ns | one run, no corner |  | met, OpenROAD flow |
| routing and antenna violations after detailed routing | at most 0 | 0 | one run, no corner |  | met, OpenROAD flow |
| frequency sigma over mean on mismatch samples, mid code, before trim | at most 0.02 | 0.0050214 | tt, sigma/mean of 20 samples |  | met, extracted layout (stretch) |
| rms period jitter, an estimate from .noise | at most 0.1 % | 0.04912 % | ff_hot | 0.02277 to 0.04912 | met, extracted layout (stretch) |
| worst setup slack of the oscillator with its trim search, slow and fast corners, 5% derate | at least 0 ns | 0.384 ns | one run, no corner |  | met, OpenROAD flow, macro from its views |
| worst hold slack of the oscillator with its trim search, slow and fast corners, 5% derate | at least 0 ns | 0.13 ns | one run, no corner |  | met, OpenROAD flow, macro from its views |
| routing and antenna violations of the oscillator with its trim search after detailed routing | at most 0 | 0 | one run, no corner |  | met, OpenROAD flow, macro from its views |
| oscillator supply pins that check_power_grid finds off the VDD and VSS grid | at most 0 | 0 | one run, no corner |  | met, OpenROAD flow, macro from its views |
| CLK max_capacitance from the oscillator's Liberty less the routed load on CLK, at the slow or fast corner that leaves less | at least 0 fF | 9.036 fF | one run, no corner |  | met, OpenROAD flow, macro from its views |
| trim search clocked by the transistors: stored code nearest 10 MHz of it and its neighbours, or within 1 %, 1.8 V and 27 C | at most 0 % | -0.9263 % | tt temp=27 vdd=1.8 |  | met, Icarus in ngspice, extracted layout |
| trim search clocked by the transistors ends, 1.8 V and 27 C | at least 1 | 1 | tt temp=27 vdd=1.8 |  | met, Icarus in ngspice, extracted layout |
| trim search clocked by the transistors ends without a timeout, 1.8 V and 27 C | at most 0 | 0 | tt temp=27 vdd=1.8 |  | met, Icarus in ngspice, extracted layout |
| shortest CLK high pulse while EN falls at every phase of a period | at least 35 ns | 47.378 ns | ff_hot | 47.378 to 63.204 | met, extracted layout |
| load flip-flop toggles that differ from the full CLK pulses, EN falling at every phase | at most 0 | 0 | tt |  | met, extracted layout |
| largest frequency step over the 31 code changes, 1.8 V and 27 C | at most 2 % | 1.5605 % | ff_hot temp=27 vdd=1.8 | 1.4414 to 1.5605 | met, extracted layout |
| shortest CLK pulse while all five TRIM bits flip at every phase of a period | at least 35 ns | 37.962 ns | ff_hot | 37.962 to 52.429 | met, extracted layout |
| load flip-flop toggles that differ from the full CLK rises while all five TRIM bits flip | at most 0 | 0 | tt |  | met, extracted layout |
| peak-to-peak frequency change over 1.62 to 1.98 V at 27 C at trim codes 0 and 31 | at most 8 % | 4.9222 % | ss_cold temp=27 vdd=1.8 | 3.0592 to 4.9222 | met, extracted layout |
| largest frequency step over the carry transitions (0 to 1, into bits 1 to 4) on mismatch samples, 1.8 V and 27 C | at most 2 % | 1.6604 % | tt temp=27 vdd=1.8 sample 12 | 1.5131 to 1.6604 | met, extracted layout |
| supply current with EN low, ring parked after running, mid code | at most 1 uA | 0.31116 uA | ff_hot | 0.00022974 to 0.31116 | met, extracted layout |
| supply current with buffer and load, mid code, schematic | at most 15 uA | 9.1035 uA | tt |  | met, schematic with estimated wire loads |
| frequency error at mid code before trim, schematic | at most 10 % | 3.4162 % | tt |  | met, schematic with estimated wire loads |
| clock divided by the load flip-flop, extracted layout of the whole oscillator, at each corner | at least 1.98, at most 2.02 | 1.9999 | tt | 1.9999 to 2 | met, extracted layout |

The same rows by corner, each cell the least to the greatest value that the
run printed at that corner (over supply and temperature points or mismatch
samples where the row has them). The logic and flow rows run once, with no
corner, and are listed under tt. Made by `python3 doc/tables.py` from the run's
values.csv files, with the schematic rows from revision 20ad30c.

| Row | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt |  | 2.0001 |  |  |
| function |  | 1.9999 to 2.0001 | 2 to 2 | 2 to 2.0001 |
| pretrim | % | 4.6528 |  |  |
| trim | % | 0.1689 | 0.5879 | 0.2396 |
| trim_mismatch | % | 0.0028 to 0.5562 |  |  |
| supply_pushing | % | 1.4726 | 4.7067 | 3.4173 |
| drift | % | 7.6243 | 8.0164 | 8.6763 |
| idd | uA | 9.3595 |  |  |
| startup | ns | 19.759 to 22.582 | 22.181 to 25.501 | 17.489 to 19.9 |
| keeps_running | ns | 2.123 to 50.783 | 6.99 to 53.68 | 10.853 to 40.09 |
| duty | % | 47.911 to 50.66 | 48.191 to 50.974 | 47.621 to 50.334 |
| model | % | 1.2224 | 1.1759 | 1.131 |
| logic |  | 0 |  |  |
| flow_setup | ns | 0.365 |  |  |
| flow_hold | ns | 0.14 |  |  |
| flow_violations |  | 0 |  |  |
| sigma_untrimmed |  | 0.0050214 |  |  |
| jitter | % | 0.03185 | 0.02277 | 0.04912 |
| cal_setup | ns | 0.384 |  |  |
| cal_hold | ns | 0.13 |  |  |
| cal_violations |  | 0 |  |  |
| cal_unconnected_supply |  | 0 |  |  |
| cal_clk_load | fF | 9.036 |  |  |
| cosim_nearest | % | -0.9263 |  |  |
| cosim_done |  | 1 |  |  |
| cosim_error |  | 0 |  |  |
| disable_pulse | ns | 51.843 | 63.204 | 47.378 |
| disable_toggles |  | 0 | 0 | 0 |
| trim_step | % | 1.5286 | 1.4414 | 1.5605 |
| code_change_pulse | ns | 42.256 | 52.429 | 37.962 |
| code_change_toggles |  | 0 | 0 | 0 |
| supply_pushing_ends | % | 3.0592 | 4.9222 | 4.1329 |
| trim_step_mismatch | % | 1.5131 to 1.6604 |  |  |
| standby | uA | 0.0013291 | 0.00022974 | 0.31116 |
| function_layout |  | 1.9999 | 2 | 2 |
| idd_schematic | uA | 9.1035 |  |  |
| pretrim_schematic | % | 3.4162 |  |  |

signoff prints "on the schematic" beside the rows of the plain decks because
the decks' own driver and load cells (sky130_fd_sc_hd__buf_1 and dfxbp_1) are
simulated from the kit's SPICE. The oscillator in those runs is the extracted
netlist of its layout, as in every other row of this configuration.

Supply pushing and drift are taken at the code that trims each corner to
10 MHz at 1.8 V and 27 C, with the trim then held over supply and temperature.
The jitter figure is an estimate from .noise of each stage frozen at its
switching point, because ngspice has no periodic noise analysis. A transient
check (`make jitter-transient` on revision 5df00ea, extracted layout, tt at
1.8 V and 27 C, code 16) puts a seeded noise source across every resistor unit
(4kT/R, which the kit's res_high_po makes in full in .noise) and every ring
gate and trim switch (its drain-current noise from .noise at a bias the ring
passes through), held for 0.1 ns a sample. Over 209 periods with seed 11 the
rms period jitter is 34.6 ps, 0.0330 %, with a standard error of 1.7 ps
(sigma / sqrt(2N)), against 33.4 ps (0.0319 %) from the .noise estimate of the
same netlist. The same run with every source at zero gives 0.66 ps, and with
the transistors' flicker taken at its 10 MHz level over the whole band, which
overstates it, 53.7 ps (0.0512 %). doc/jitter_transient.md has the method.

![Frequency against supply and temperature](figures/frequency_supply.png)

![Start-up at tt, 1.62 V, -40 C](figures/startup.png)

## Changes from the source design

The ring follows section 4 of "On the Low-power Design, Stability Improvement
and Frequency Estimation of the CMOS Ring Oscillator" (Michal), designed there
in 0.5 um CMOS at 3.6 V. Three things changed in the move to 1.8 V devices.

Inverter width and length. The source uses one inverter a stage at minimum W
and long L (0.5/10.8 um in its section 3). On SKY130 at 1.8 V a long-L inverter
has a much smaller overdrive, and its own delay, which falls with VDD, became a
large share of the stage delay. Such a ring moved 17 to 27 % over supply. We use
the three short inverters described above, at minimum W, with MOS capacitors
for compensation, and set the frequency with R_c instead of L.

Resistor. The source uses unsalicided N+ poly. We use the kit's res_high_po at
0.35 um width (about 995 ohm a um, 317 ohm per square, and 0.96 kohm of contact
heads a unit), which gives R_c of about 276 kohm in eight 33.74 um units (371
kohm in eight 50 um units on the first schematic, and 71 kohm on the first
drawn layout, whose routing channels carried three times the wiring of this
one). Its process spread is covered by the trim range.

Substrate capacitance. The kit's res_high_po model lumps the resistor's
substrate capacitance at its two ends. A single long resistor would put all of
it on the driver and the next input, so each R_c is split into eight series
units to make the line look distributed. In the extracted layout each unit's
contact heads add about 0.35 fF each to the substrate, and the bars that join
them add more (see Layout). That capacitance is linear and dilutes the MOS
capacitor, which is one reason the gate area and R_c were traded against each
other at all three corners rather than at one. The high and low capacitance
corners (ss_cold and ff_hot) move the frequency with it.

## Layout

The whole oscillator is drawn by layout/tunrosc.tcl in Magic from the kit's
device generators and the kit's or2b_1, dlxtn_1 and tap cells (`make layout`,
which writes build/layout/tunrosc.gds). Devices stand at coordinates that the
script computes and every wire is drawn from pin to pin, with no routing
channel and no track assignment. The cell is 118.48 by 85.06 um (10,078 um2 in
the LEF), within the 150 by 150 um of the plan. A column at the right edge
holds the fourth-metal supply straps, which no ring node crosses. Magic's and KLayout's DRC find no error and netgen matches it to
the schematic (`signoff run signoff/tunrosc_layout.toml`).

The trim array is the bottom row of resistors. The three strings are
interleaved unit by unit with a dummy at each end and a guard ring around the
array, and each string turns at every unit, so all its taps come out at the top
of the array, the near end at the right. Above it stand three rows of
transmission gates, one row a string, each gate midway between its two taps,
and a row of the five bit inverters, whose TRIM and complement lines run down
through the gate rows on third metal. The coupling array lies above them and
runs back to the right, so each string's far end lands beside the stage that
it feeds. The stages stand right of the arrays in three strips one above the
other: the first stage with the latch and its gate at the bottom, the second
with the buffer and the sharpener in the middle, the third at the top. In a
strip the nfets hang below a 1 um channel and the pfets stand above it, so
each stage's internal nets are a few um long. Ring nodes that leave a strip
cross on fourth metal, each at a height of its own, and drop on third metal,
so no two of them run side by side on one layer.

![Layout](figures/layout.png)

Capacitance of the ring nodes in the extracted netlist (`make layout-report` on
revision 83f4f6e, the sum of every extracted capacitor on the net) against the
plan's budgets, and the worst coupled pairs of ring nodes:

| Net | Kind | Extracted (fF) | Budget (fF) | Met |
|---|---|---|---|---|
| xstage1_edge_b | stage internal | 2.40 | 1.5 | no |
| xstage1_edge | stage internal | 1.90 | 1.5 | no |
| xstage1_stack | stage internal | 0.86 | 1.5 | yes |
| xstage2_edge_b | stage internal | 1.78 | 1.5 | no |
| xstage2_edge | stage internal | 1.90 | 1.5 | no |
| xstage3_edge_b | stage internal | 1.78 | 1.5 | no |
| xstage3_edge | stage internal | 1.89 | 1.5 | no |
| stage1_in | stage input | 9.91 | 5 | no |
| stage2_in | stage input | 8.20 | 5 | no |
| stage3_in | stage input | 7.47 | 5 | no |
| n1 | driver output | 7.83 | 8 | yes |
| n2 | driver output | 9.58 | 8 | no |
| n3 | driver output | 9.22 | 8 | no |
| xtrim1_t2 | trim tap | 5.49 | 3 | no |
| xtrim1_t4 | trim tap | 5.54 | 3 | no |
| xtrim1_t6 | trim tap | 5.53 | 3 | no |
| xtrim1_t8 | trim tap | 5.90 | 3 | no |
| trim1_out | trim tap | 5.26 | 3 | no |
| xtrim2_t2 | trim tap | 6.11 | 3 | no |
| xtrim2_t4 | trim tap | 6.22 | 3 | no |
| xtrim2_t6 | trim tap | 6.22 | 3 | no |
| xtrim2_t8 | trim tap | 6.58 | 3 | no |
| trim2_out | trim tap | 5.40 | 3 | no |
| xtrim3_t2 | trim tap | 6.42 | 3 | no |
| xtrim3_t4 | trim tap | 6.54 | 3 | no |
| xtrim3_t6 | trim tap | 6.54 | 3 | no |
| xtrim3_t8 | trim tap | 6.87 | 3 | no |
| trim3_out | trim tap | 6.18 | 3 | no |
| clk_b | buffer output | 3.51 |  |  |
| en_latched | latched enable | 6.77 |  |  |

| Net | Net | Coupling (fF) | Budget (fF) | Met |
|---|---|---|---|---|
| xtrim2_t8 | xtrim3_t8 | 1.070 | 0.5 | no |
| xtrim2_t2 | xtrim3_t2 | 1.070 | 0.5 | no |
| xtrim2_t4 | xtrim3_t4 | 1.070 | 0.5 | no |
| xtrim2_t6 | xtrim3_t6 | 1.070 | 0.5 | no |
| xtrim1_t2 | xtrim2_t2 | 0.925 | 0.5 | no |
| xtrim1_t4 | xtrim2_t4 | 0.924 | 0.5 | no |
| xtrim1_t6 | xtrim2_t6 | 0.924 | 0.5 | no |
| xtrim1_t8 | xtrim2_t8 | 0.924 | 0.5 | no |
| stage2_in | stage3_in | 0.893 | 0.5 | no |
| trim2_out | trim3_out | 0.867 | 0.5 | no |
| stage1_in | stage2_in | 0.831 | 0.5 | no |
| trim1_out | trim2_out | 0.821 | 0.5 | no |

The first driver output, the NAND's stack, the driver-output pairs and each
stage input's pairs with its own edge_b and driver output are inside their
budgets. The rest are missed. The resistors and the MOS capacitor were sized
around the capacitance that is there, so every row is met with it:

- Trim taps carry 5.3 to 6.9 fF against 3 fF, and taps of neighbouring strings
  couple by 0.82 to 1.07 fF against 0.5 fF. Each tap's second-metal joint bar
  spans three slots past the other strings' heads, with their bars 0.85 um
  beside it (doc/failures.md).
- Stage inputs carry 7.5 to 9.9 fF against 5 fF, of which about 1.4 fF is the
  compensation pfet's own gate contact. Each input drops from the coupling
  array's far end to its strip, 10 to 30 um, and the bottom strip's is the
  longest. Pairs of stage inputs couple by 0.83 to 0.89 fF against 0.5 fF along
  those drops.
- n2 and n3 carry 9.2 to 9.6 fF against 8 fF. n2 also runs on to the buffer, and
  n3's near-end riser climbs past the switch rows to the top strip.
- edge_b and edge carry 1.8 to 2.4 fF against 1.5 fF. The first stage's edge_b
  also joins the NAND's enable pfet.

The schematic carries this wiring as estimated wire loads. ip/tunrosc_wires.spice
puts one capacitor to ground on every net inside the oscillator, the sum of
the extracted capacitors on that net, coupling included: the ring nodes, the
stage-internal nets, the trim taps and joints, the coupling-resistor joints
(2.1 to 2.3 fF each), the bit complements, the latched enable and the buffer's
nets. It leaves out the ports and the nets inside the kit's latch cells. The
schematic configuration and the xschem testbench load it, and the ip/ netlists
that LVS compares carry no capacitor. At tt, 1.8 V and 27 C and mid code, the
schematic with these loads runs at 9.658 MHz and draws 9.10 uA (schematic
configuration, revision 20ad30c), against 9.53 MHz and 9.36 uA on the
extracted layout (revision a6ba64c). `make wires` writes the file again after
a layout change.

## Open items

signoff/pending is empty, and every row of the three configurations is met on
the extracted layout, the schematic or the model as marked. The plan's wiring
budgets that are missed are listed under Layout with their causes. Trim names
one pair of transistor and passive corners, outside those that were run, at
which a die may not reach 10 MHz.
