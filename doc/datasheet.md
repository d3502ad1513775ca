# tunrosc datasheet

tunrosc is a 10 MHz housekeeping clock for SKY130 that stays on while the
reference clock and the PLL sleep. It is a three-stage ring in which every stage
drives the next stage's input through a large poly resistor, R_c. The input
therefore charges along an RC curve whose slope scales with VDD. The stage
switches at a fixed share of VDD, so the time to reach it hardly depends on the
supply, and the ring's frequency is set by R_c and the input capacitance rather
than by the transistors.

All figures below are from the extracted layout, simulated in ngspice 45 by the
full sign-off run `signoff run signoff/tunrosc.toml` that `.ci/run` made in a
clean clone of this revision, unless a figure says otherwise. The supply current
on the schematic comes from `signoff run signoff/tunrosc_schematic.toml` in the
same run. The figures of the Verilog-A model are marked as such, and the trim
search logic's figures come from its Icarus bench and its OpenROAD flow in the
same run.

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

Each ring stage has four parts. Two pfet MOS capacitors (4/4 um each) load the
stage input. A short input inverter (0.42/0.25 um) turns the slow RC ramp into
an edge, a sharpening inverter makes the edge fast, and a minimum-length driver
(0.42/0.15 um n, 0.84/0.15 um p) drives the trim string and R_c into the next
stage. R_c is eight res_high_po units of 8.75 um, about 71 kohm. The first stage
is a NAND whose second input is the latched enable, so a low EN parks n1 high
and every node after it at a defined level.

The inverters' own delay still falls as VDD rises. The MOS capacitors
compensate it. Their gate capacitance rises once the swing passes the threshold
voltage, so the RC part of the delay grows with VDD, and the two trends cancel
to within 2.0 % at tt, 5.8 % at ff_hot and 7.9 % at ss_cold over 1.62 to
1.98 V at 27 C. The drawn layout adds about as
much wiring capacitance as the stage inputs carry by themselves, which dilutes
the compensation, so the capacitors hold 32 um2 of gate a stage.

EN passes through the kit's sky130_fd_sc_hd__dlxtn_1 latch, which is open only
while CLK is low and n1 is high. The latch closes one stage delay before n2
rises, so EN can change at any time without cutting a CLK pulse short. The
latched enable also gates the current-limited output buffer, whose long-L rail
devices keep the crowbar current of the slow ring node low. A sharpening
inverter after the buffer drives CLK.

## Trim

Each stage has a string of 11 res_high_po units between its driver and R_c, in
five bits of 1, 2, 2, 2 and 4 units. Each bit is shorted by a minimum
transmission gate (0.42/0.15 um) when its TRIM bit is low, so code 0 is the
fastest. All three strings share TRIM[4:0]. The string is placed LSB first from
the driver, so the closed switches sit where their channel capacitance loads
nothing. Each bit has its own unit length (2.08, 1.62, 3.64, 7.83 and 8.31 um
for bits 0 to 4). Every unit carries a contact head of about 0.68 kohm, so the
lengths are fitted from 32-code sweeps of the extracted layout at tt, ss and ff
to give even period steps.

The steps and trim benches of the full sign-off run give, at 1.8 V and 27 C on
the extracted layout:

| Corner | f(code 0) | f(code 16) | f(code 31) | f(0)/f(31) | Largest step | Code nearest 10 MHz | Its error |
|---|---|---|---|---|---|---|---|
| tt | 12.18 MHz | 9.76 MHz | 8.33 MHz | 1.462 | 1.63 % | 14 | 0.13 % |
| ss_cold | 10.51 MHz | 8.59 MHz | 7.43 MHz | 1.413 | 1.50 % | 3 | 0.67 % |
| ff_hot | 14.13 MHz | 11.18 MHz | 9.45 MHz | 1.495 | 1.72 % | 26 | 0.51 % |

On the 20 fixed-seed mismatch samples at tt the trim bench chose code 13 three
times, code 14 fourteen times and code 15 three times, and the largest error
was 0.57 %. The ends of the range leave 5.1 % at ss_cold (f(0) above 10 MHz)
and 5.5 % at ff_hot (f(31) below 10 MHz) for the spread that the three corners
do not cover. doc/crossings.md has the crossings of process, resistors, supply
and temperature that no corner holds.

![Frequency against trim code](figures/frequency_code.png)

## Standby

With EN low the ring parks with n1 high, CLK low and no DC path, so what is
left is leakage. The standby bench runs the ring for 380 ns at mid code, lowers
EN, and averages the supply current from 500 ns to 1 us after that, with the
load flip-flop on the same supply. The figures are from the extracted layout in
the full sign-off run. At ff_hot the leakage of the 105 C fast corner dominates.

| Corner | Standby current | CLK while parked |
|---|---|---|
| tt | 1.4 nA | 0.6 uV |
| ss_cold | 0.33 nA | below 0.01 uV |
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
supply the MOS part is larger, so the trim spans less of the period
(f(0)/f(31) is 1.39 at 1.62 V and 1.53 at 1.98 V at tt). Without it the check
points missed by 3.8 % (doc/failures.md).

The model bench fits the law at each corner to 13 transistor points of the
extracted layout (codes 0, 16 and 31 at 1.8 V and 27 C, code 16 at the other
eight points of 1.62, 1.8 and 1.98 V by -40, 27 and 105 C, code 0 at 1.62 V and
-40 C and code 31 at 1.98 V and 105 C), by least squares on the log of the
period. It then simulates the model at those 13 points and at 4 check points
that were not fitted (codes 4 and 27 at 1.62 V and -40 C and at 1.98 V and
105 C), and reports the largest |f_model / f_transistors - 1| over all 17.

The fitted parameters and the model's agreement, from the model bench in the
full sign-off run on the extracted layout (each corner's set is also written to
model_parameters.spice in its run folder):

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| p0 | 82.639 | 95.625 | 71.246 | ns |
| a | 0.015494 | 0.014504 | 0.016323 | 1/code |
| b | -3.8236e-5 | -5.1041e-5 | -3.2614e-5 | 1/code^2 |
| v1 | -0.17784 | -0.28885 | -0.085931 | 1/V |
| v2 | 0.62003 | 0.71324 | 0.48605 | 1/V^2 |
| t1 | 5.6019e-4 | 4.2084e-4 | 6.8581e-4 | 1/K |
| t2 | 3.5172e-6 | 3.7642e-6 | 2.9242e-6 | 1/K^2 |
| x | 2.0971e-3 | 2.5191e-3 | 1.5121e-3 | 1/(V K) |
| cv | 8.1069e-3 | 8.4220e-3 | 7.9208e-3 | 1/(code V) |
| largest error, all 17 points | 1.58 % | 1.57 % | 1.33 % | |
| largest error, 13 fit points | 1.20 % | 0.93 % | 1.23 % | |
| worst point | code 4, 1.98 V, 105 C | code 4, 1.98 V, 105 C | code 4, 1.98 V, 105 C | |

A corner's set is used as a model card, for example at tt:

    .model tunrosc_tt tunrosc p0=82.639n a=0.015494 b=-3.8236e-5 v1=-0.17784
    + v2=0.62003 t1=5.6019e-4 t2=3.5172e-6 x=2.0971e-3 cv=8.1069e-3
    ntunrosc vdd vss en trim4 trim3 trim2 trim1 trim0 clk tunrosc_tt

The model's defaults are the tt set. A run should cap the time step at about a
fiftieth of the period (2 ns), because the phase node is linear in time and the
solver would otherwise step across a CLK edge. The model draws irun
(16.3 uA, the extracted layout at tt) from VDD while EN is high and istop
(1.4 nA) while it is low, and the charge of its CLK load comes from VSS rather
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
| osc_clk | in | 1 | CLK of tunrosc |
| trim | out | 5 | to TRIM4 to TRIM0 |
| result | out | 5 | stored code, 16 after reset |
| busy | out | 1 | a search is running |
| done | out | 1 | a search has ended, held until the next start or load |
| error | out | 1 | a timeout ended the search and the stored code was kept |

TRIM carries trial codes only while busy is high and the stored result
otherwise. A search takes five or six trials of about 263 CLK cycles, 132 to
159 us at 10 MHz (the logic bench times 135.6 us on a tt part). If the
oscillator stops, a trial that lasts 16,000 reference cycles ends the search.
If the reference clock stops, the oscillator domain sees no new trial for 64 of
its cycles and clears busy and the trial select without a reference edge, so
TRIM goes back to the stored code within about 33 us. Both cases raise done and
error and leave the stored code unchanged.

The logic bench (Icarus, `make logic`) runs 45 searches over the three
corners' laws from tests/cases/oscillator_law.txt, which are copied from the
model bench, with dies fast or slow at every code and 10 MHz placed at 0.1,
0.5 and 0.9 of a step near codes 0, 16 and 31. It also stops each clock in
every trial of a search and runs a reset test that fails on any unknown
output. It reported 0 failures in the full sign-off run, with 5 s of Icarus CPU time.

The logic goes through the stock OpenROAD flow for sky130hd by one script
(flow/run.sh, `make flow`), timed at the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5 % derate, with the two clocks declared
asynchronous. doc/flow.md has the constraints and why.

In the full sign-off run (`flow` bench, rtl/trim_search.sv of this revision):

| Figure | Value |
|---|---|
| worst setup slack, slow and fast corners | 0.162 ns |
| worst hold slack, slow and fast corners | 0.100 ns |
| routing DRC and antenna violations | 0 |
| logic cells | 1852 |
| die | 182.82 by 182.82 um |
| run time | 313 s, one thread |

The setup slack is thin. The worst path is a subtraction in the comparison of
c and c + 1 at the slow corner, and the hold slack is the flow's hold margin.
## Trim changes while running

The search changes TRIM while CLK clocks its own counter, so a code change must
never give a short CLK pulse. The code-change bench keeps EN high and flips all
five TRIM bits through buffer cells, between codes 15 and 16 and between 0 and
31. It follows the ring edge by edge and places each flip at a chosen phase
after the last CLK rise, so the flips cover the whole period with gaps of at
most 2.2 ns. It records the shortest CLK high or low pulse between full-swing
edges after the first period, and checks that the load flip-flop toggles
exactly once on every full CLK rise. The project's own rows hold the pulse to
at least 35 ns, as for a disable, and the toggle errors to 0.

In the full sign-off run on the extracted layout:

| Corner | Shortest pulse | Toggle errors | Flips | Largest phase gap |
|---|---|---|---|---|
| tt | 38.7 ns (low, after a 31 to 0 flip at phase 0.45) | 0 | 116 | 2.17 ns |
| ss_cold | 49.0 ns (low, after a 31 to 0 flip at phase 0.46) | 0 | 139 | 2.16 ns |
| ff_hot | 37.1 ns (high, after a 31 to 0 flip at phase 0.82) | 0 | 114 | 2.11 ns |

At tt and ff_hot the shortest pulse is about 0.7 ns shorter than a half period
at code 0 (a 2 us run with the code held at 0, by hand with the same solver
settings), so the margin to 35 ns at ff_hot is mostly that of the code-0 half
period itself.

## Electrical characteristics

Every figure is from the extracted layout unless its status says otherwise. Where
a row names temp and vdd, that is the point of the run, and the row's bench
sweeps around it as the row asks.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| clock divided by the load flip-flop, typical corner | at least 1.98, at most 2.02 | 2.0001 | tt |  | met, extracted layout |
| clock divided by the load flip-flop, over supply and temperature | at least 1.98, at most 2.02 | 1.9998 | tt temp=-40 vdd=1.62 | 1.9998 to 2.0001 | met, extracted layout |
| frequency error at mid code before trim | at most 10 % | 2.3865 % | tt |  | met, extracted layout |
| error of the best trim code from 10 MHz, 1.8 V and 27 C | at most 1 % | 0.666 % | ss_cold temp=27 vdd=1.8 | 0.1295 to 0.666 | met, extracted layout |
| error of the best trim code on mismatch samples, 1.8 V and 27 C | at most 1 % | 0.5652 % | tt temp=27 vdd=1.8 sample 1 | 0.037 to 0.5652 | met, extracted layout |
| peak-to-peak frequency change over 1.62 to 1.98 V at 27 C, trim fixed | at most 8 % | 7.8697 % | ss_cold temp=27 vdd=1.8 | 2.0071 to 7.8697 | met, extracted layout |
| largest departure from the trimmed frequency over supply and temperature, trim fixed | at most 20 % | 10.833 % | ff_hot temp=27 vdd=1.8 | 8.2259 to 10.833 | met, extracted layout |
| supply current with buffer and load, mid code | at most 15 uA | 16.333 uA | tt |  | missed, extracted layout; in signoff/pending |
| enable to first full-swing clock edge | at most 1000 ns | 25.165 ns | ss_cold temp=-40 vdd=1.62 | 17.337 to 25.165 | met, extracted layout |
| time from the last full-swing clock edge to the end of a 4 us run | at most 400 ns | 53.228 ns | ss_cold temp=105 vdd=1.98 | 2.336 to 53.228 | met, extracted layout |
| buffered duty cycle | at least 40, at most 60 % | 52.977 % | ss_cold temp=105 vdd=1.62 | 47.7 to 52.977 | met, extracted layout |
| Verilog-A model frequency against the transistors | at most 3 % | 1.5779 % | tt | 1.3297 to 1.5779 | met, model against the extracted layout |
| failed checks of the trim logic bench and reset test | at most 0 | 0 | one run, no corner |  | met, Icarus |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.162 ns | one run, no corner |  | met, OpenROAD flow |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1 ns | one run, no corner |  | met, OpenROAD flow |
| routing and antenna violations after detailed routing | at most 0 | 0 | one run, no corner |  | met, OpenROAD flow |
| frequency sigma over mean on mismatch samples, mid code, before trim | at most 0.02 | 0.0055855 | tt, sigma/mean of 20 samples |  | met, extracted layout (stretch) |
| rms period jitter, an estimate from .noise | at most 0.1 % | 0.03912 % | ss_cold | 0.03404 to 0.03912 | met, extracted layout (stretch) |
| largest frequency step over the 31 code changes, 1.8 V and 27 C | at most 2 % | 1.7168 % | ff_hot temp=27 vdd=1.8 | 1.496 to 1.7168 | met, extracted layout |
| shortest CLK high pulse while EN falls at every phase of a period | at least 35 ns | 48.193 ns | ff_hot | 48.193 to 63.75 | met, extracted layout |
| supply current with EN low, ring parked after running, mid code | at most 1 uA | 0.3114 uA | ff_hot | 0.00033037 to 0.3114 | met, extracted layout |
| load flip-flop toggles that differ from the full CLK pulses, EN falling at every phase | at most 0 | 0 | tt |  | met, extracted layout |
| shortest CLK pulse while all five TRIM bits flip at every phase of a period | at least 35 ns | 37.112 ns | ff_hot | 37.112 to 49 | met, extracted layout |
| load flip-flop toggles that differ from the full CLK rises while all five TRIM bits flip | at most 0 | 0 | tt |  | met, extracted layout |
| supply current with buffer and load, mid code, schematic | at most 15 uA | 12.512 uA | tt |  | met, schematic |
| clock divided by the load flip-flop, extracted layout of the whole oscillator, at each corner | at least 1.98, at most 2.02 | 1.9999 | tt | 1.9999 to 2 | met, extracted layout |

The same rows by corner, each cell the least to the greatest value that the
run printed at that corner (over supply and temperature points or mismatch
samples where the row has them). The logic and flow rows run once, with no
corner, and are listed under tt. Made by `python3 doc/tables.py` from the run's
values.csv files.

| Row | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt |  | 2.0001 |  |  |
| function |  | 1.9998 to 2 | 2 to 2 | 1.9999 to 2.0001 |
| pretrim | % | 2.3865 |  |  |
| trim | % | 0.1295 | 0.666 | 0.5137 |
| trim_mismatch | % | 0.037 to 0.5652 |  |  |
| supply_pushing | % | 2.0071 | 7.8697 | 5.7737 |
| drift | % | 8.2259 | 9.4206 | 10.833 |
| idd | uA | 16.333 |  |  |
| startup | ns | 18.878 to 22.07 | 20.65 to 25.165 | 17.337 to 20.137 |
| keeps_running | ns | 2.336 to 47.613 | 29.649 to 53.228 | 9.742 to 46.253 |
| duty | % | 48.411 to 52.321 | 49.145 to 52.977 | 47.7 to 51.826 |
| model | % | 1.5779 | 1.5659 | 1.3297 |
| logic |  | 0 |  |  |
| flow_setup | ns | 0.162 |  |  |
| flow_hold | ns | 0.1 |  |  |
| flow_violations |  | 0 |  |  |
| sigma_untrimmed |  | 0.0055855 |  |  |
| jitter | % | 0.03404 | 0.03912 | 0.03803 |
| trim_step | % | 1.6285 | 1.496 | 1.7168 |
| disable_pulse | ns | 51.793 | 63.75 | 48.193 |
| standby | uA | 0.0014234 | 0.00033037 | 0.3114 |
| disable_toggles |  | 0 | 0 | 0 |
| code_change_pulse | ns | 38.716 | 49 | 37.112 |
| code_change_toggles |  | 0 | 0 | 0 |
| function_layout |  | 1.9999 | 1.9999 | 2 |
| idd_schematic | uA | 12.512 |  |  |

signoff prints "on the schematic" beside the rows of the plain decks because
the decks' own driver and load cells (sky130_fd_sc_hd__buf_1 and dfxbp_1) are
simulated from the kit's SPICE. The oscillator in those runs is the extracted
netlist of its layout, as in every other row of this configuration.

Supply pushing and drift are taken at the code that trims each corner to
10 MHz at 1.8 V and 27 C, with the trim then held over supply and temperature.
The jitter figure is an estimate from .noise of each stage frozen at its
switching point, because ngspice has no periodic noise analysis.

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
0.35 um width (317 ohm per square), which gives R_c of about 71 kohm in eight
8.75 um units on the drawn layout (371 kohm in eight 50 um units on the first
schematic, before the layout's wiring capacitance was known). Its process
spread is covered by the trim range.

Substrate capacitance. The kit's res_high_po model lumps the resistor's
substrate capacitance at its two ends. A single long resistor would put all of
it on the driver and the next input, so each R_c is split into eight series
units to make the line look distributed. In the extracted layout each unit's
contact heads add about 0.6 fF to the substrate and 0.3 fF to the next unit's
head, so the units are no more than the line needs. That capacitance is part of the stage
delay, and the high and low capacitance corners (ss_cold and ff_hot) move the
frequency with it.

## Layout

The whole oscillator is drawn by layout/tunrosc.tcl in Magic from the kit's
device generators and the kit's or2b_1, dlxtn_1 and tap cells (`make layout`,
which writes build/layout/tunrosc.gds). It is 157.5 by 77.3 um, 12,175 um2 of
bounding box, which is within the 22,500 um2 of a 150 by 150 um block but
7.5 um wider than 150 um. Magic's and KLayout's DRC find no error and netgen
matches it to the schematic (`signoff run signoff/tunrosc_layout.toml`).

The trim array (left) and the coupling array (right) stand on one line at the
top. The three stages' units are interleaved unit by unit in each array, with a
dummy at each end tied to the guard ring around the array. Each bit of a trim
string folds out and back, so its two taps and its switch sit together, and
bit 4's far tap sits beside its coupling resistor's near end. Below the arrays
are the tap channel and the row of transmission gates, and below them the
transistor strip: the latch, its gate and tap cell, the bit inverters, the
buffer and sharpener, and the three stages with their capacitors under the
coupling array's far ends. Each device terminal drops a straight first-metal
stub into a routing channel, where each net has a second-metal track, and nets
that live in several channels cross the rows on a third-metal riser.

![Layout](figures/layout.png)

Capacitance of the ring nodes in the extracted netlist (`make layout-report`,
sum of every extracted capacitor on the net), against the wire loads the
schematic carried before the layout was drawn and the plan's budget over them:

| Net | Kind | Extracted (fF) | Schematic estimate (fF) | Over the estimate (fF) | Budget (fF) |
|---|---|---|---|---|---|
| stage1_in | stage input | 15.2 | 2 | 13.2 | 2 |
| stage2_in | stage input | 14.6 | 2 | 12.6 | 2 |
| stage3_in | stage input | 14.8 | 2 | 12.8 | 2 |
| n1 | driver output | 46.9 | 3 | 43.9 |  |
| n2 | driver output | 32.8 | 4 | 28.8 |  |
| n3 | driver output | 38.0 | 3 | 35.0 |  |
| clk_b | buffer output | 5.2 | 1 | 4.2 |  |
| en_latched | latched enable | 21.1 | 3 | 18.1 |  |
| xtrim1_t1 | trim tap | 10.6 | 0 | 10.6 | 1 |
| xtrim1_t3 | trim tap | 12.5 | 0 | 12.5 | 1 |
| xtrim1_t5 | trim tap | 12.6 | 0 | 12.6 | 1 |
| xtrim1_t7 | trim tap | 14.6 | 0 | 14.6 | 1 |
| trim1_out | trim tap | 10.5 | 0 | 10.5 | 1 |
| xtrim2_t1 | trim tap | 11.7 | 0 | 11.7 | 1 |
| xtrim2_t3 | trim tap | 9.8 | 0 | 9.8 | 1 |
| xtrim2_t5 | trim tap | 12.6 | 0 | 12.6 | 1 |
| xtrim2_t7 | trim tap | 15.1 | 0 | 15.1 | 1 |
| trim2_out | trim tap | 10.5 | 0 | 10.5 | 1 |
| xtrim3_t1 | trim tap | 12.5 | 0 | 12.5 | 1 |
| xtrim3_t3 | trim tap | 11.2 | 0 | 11.2 | 1 |
| xtrim3_t5 | trim tap | 10.1 | 0 | 10.1 | 1 |
| xtrim3_t7 | trim tap | 14.3 | 0 | 14.3 | 1 |
| trim3_out | trim tap | 8.9 | 0 | 8.9 | 1 |

The stage inputs and the taps are far over the plan's budgets. The resistors
were re-centred around this capacitance (doc/failures.md), which is why the
rows still hold, but the charge of this wiring is about half of the supply
current, and the supply current row is missed.

## Open items

The supply current on the extracted layout, 16.33 uA at tt against 15 uA,
stands in signoff/pending with its figure. About half of it is the charge of the
layout's wiring each period, and the largest single share is the run of the
drivers' outputs to the far side of the trim array. Three recorded attempts on
the capacitors and R_c did not bring it under 15 uA without breaking supply
pushing at ss_cold (doc/failures.md). The schematic draws 12.51 uA.
