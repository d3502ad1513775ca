# tunrosc datasheet

tunrosc is a 10 MHz housekeeping clock for SKY130 that stays on while the
reference clock and the PLL sleep. It is a three-stage ring in which every stage
drives the next stage's input through a large poly resistor, R_c. The input
therefore charges along an RC curve whose slope scales with VDD. The stage
switches at a fixed share of VDD, so the time to reach it hardly depends on the
supply, and the ring's frequency is set by R_c and the input capacitance rather
than by the transistors.

All figures below are from the schematic, simulated in ngspice 45 with junction
areas and estimated wire loads, by the full sign-off run
`signoff run signoff/tunrosc.toml` of this revision. The layout is not drawn
yet, so no figure comes from an extracted layout, and the Verilog-A model is not
built yet, so none comes from the model.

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

Each ring stage has four parts. A pair of MOS capacitors (1.5/2 um nfet and
pfet) loads the stage input. A short input inverter (0.42/0.25 um) turns the
slow RC ramp into an edge, a sharpening inverter makes the edge fast, and a
minimum-length driver (0.42/0.15 um n, 0.84/0.15 um p) drives the trim string
and R_c into the next stage. The first stage is a NAND whose second input is the
latched enable, so a low EN parks n1 high and every node after it at a defined
level.

The inverters' own delay still falls as VDD rises. The MOS capacitors
compensate it. Their gate capacitance rises once the swing passes the threshold
voltage, so the RC part of the delay grows with VDD, and the two trends cancel
to within a few percent over 1.62 to 1.98 V.

EN passes through the kit's sky130_fd_sc_hd__dlxtn_1 latch, which is open only
while CLK is low and n1 is high. The latch closes one stage delay before n2
rises, so EN can change at any time without cutting a CLK pulse short. The
latched enable also gates the current-limited output buffer, whose long-L rail
devices keep the crowbar current of the slow ring node low. A sharpening
inverter after the buffer drives CLK.

## Trim

Each stage has a string of 31 res_high_po units between its driver and R_c,
in five bits of 1, 2, 4, 8 and 16 units. Each bit is shorted by a minimum
transmission gate (0.42/0.15 um) when its TRIM bit is low, so code 0 is the
fastest. All three strings share TRIM[4:0]. The string is placed LSB first from
the driver, so the closed switches sit where their channel capacitance loads
nothing. Each bit has its own unit length (6.2, 5.54, 5.25, 5.34 and 5.99 um
for bits 0 to 4), fitted from 32-code sweeps to give even period steps.

The steps and trim benches of the full sign-off run give, at 1.8 V and 27 C:

| Corner | f(code 0) | f(code 16) | f(code 31) | f(0)/f(31) | Largest step | Code nearest 10 MHz | Its error |
|---|---|---|---|---|---|---|---|
| tt | 12.22 MHz | 9.59 MHz | 8.07 MHz | 1.514 | 1.81 % | 13 | 0.22 % |
| ss_cold | 10.39 MHz | 8.17 MHz | 6.88 MHz | 1.510 | 1.83 % | 2 | 0.24 % |
| ff_hot | 14.59 MHz | 11.47 MHz | 9.68 MHz | 1.508 | 1.77 % | 28 | 0.29 % |

On the 20 fixed-seed mismatch samples at tt the trim bench chose code 12 six
times and code 13 fourteen times, and the largest error was 0.50 %. The ends of
the range leave 3.9 % at ss_cold (f(0) above 10 MHz) and 3.2 % at ff_hot
(f(31) below 10 MHz) for the spread that the three corners do not cover.

![Frequency against trim code](figures/frequency_code.png)

## Electrical characteristics

Every figure is from the schematic, by the full sign-off run
`signoff run signoff/tunrosc.toml` that `.ci/run` made in a clean clone of this
revision. Where a row names temp and vdd, that is the point of the run,
and the row's bench sweeps around it as the row asks.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| clock divided by the load flip-flop, typical corner | at least 1.98, at most 2.02 | 2 | tt |  | met on the schematic |
| clock divided by the load flip-flop, over supply and temperature | at least 1.98, at most 2.02 | 2.0001 | ss_cold temp=105 vdd=1.62 | 1.9999 to 2.0001 | met on the schematic |
| frequency error at mid code before trim | at most 10 % | 4.1231 % | tt |  | met on the schematic |
| error of the best trim code from 10 MHz, 1.8 V and 27 C | at most 1 % | 0.2914 % | ff_hot temp=27 vdd=1.8 | 0.2209 to 0.2914 | met on the schematic |
| error of the best trim code on mismatch samples, 1.8 V and 27 C | at most 1 % | 0.5028 % | tt temp=27 vdd=1.8 sample 19 | 0.0016 to 0.5028 | met on the schematic |
| peak-to-peak frequency change over 1.62 to 1.98 V at 27 C, trim fixed | at most 8 % | 3.8094 % | ss_cold temp=27 vdd=1.8 | 1.2573 to 3.8094 | met on the schematic |
| largest departure from the trimmed frequency over supply and temperature, trim fixed | at most 20 % | 8.5141 % | ss_cold temp=27 vdd=1.8 | 6.3213 to 8.5141 | met on the schematic |
| supply current with buffer and load, mid code | at most 15 uA | 5.7528 uA | tt |  | met on the schematic |
| enable to first full-swing clock edge | at most 1000 ns | 29.338 ns | ss_cold temp=-40 vdd=1.62 | 20.767 to 29.338 | met on the schematic |
| time from the last full-swing clock edge to the end of a 4 us run | at most 400 ns | 56.832 ns | ss_cold temp=105 vdd=1.62 | 5.185 to 56.832 | met on the schematic |
| buffered duty cycle | at least 40, at most 60 % | 45.468 % | ff_hot temp=-40 vdd=1.98 | 45.468 to 49.156 | met on the schematic |
| Verilog-A model frequency against the transistors | at most 3 % |  |  |  | not built yet, in signoff/pending |
| failed checks of the trim logic bench and reset test | at most 0 |  |  |  | not built yet, in signoff/pending |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 ns |  |  |  | not built yet, in signoff/pending |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 ns |  |  |  | not built yet, in signoff/pending |
| routing and antenna violations after detailed routing | at most 0 |  |  |  | not built yet, in signoff/pending |
| frequency sigma over mean on mismatch samples, mid code, before trim | at most 0.02 | 0.00412 | tt, sigma/mean of 20 samples |  | met on the schematic (stretch) |
| rms period jitter, an estimate from .noise | at most 0.1 % | 0.02396 % | ff_hot | 0.0173 to 0.02396 | met on the schematic (stretch) |
| largest frequency step over the 31 code changes, 1.8 V and 27 C | at most 2 % | 1.8315 % | ss_cold temp=27 vdd=1.8 | 1.7703 to 1.8315 | met on the schematic |
| shortest CLK high pulse while EN falls at every phase of a period | at least 35 ns | 43.215 ns | ff_hot | 43.215 to 62.418 | met on the schematic |
| load flip-flop toggles that differ from the full CLK pulses, EN falling at every phase | at most 0 | 0 | every corner |  | met on the schematic |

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
0.35 um width (317 ohm per square), which gives R_c of about 371 kohm in eight
50 um units. Its process spread is covered by the trim range.

Substrate capacitance. The kit's res_high_po model lumps the resistor's
substrate capacitance at its two ends. A single long resistor would put all of
it on the driver and the next input, so each R_c is split into eight series
units to make the line look distributed. That capacitance is part of the stage
delay, and the high and low capacitance corners (ss_cold and ff_hot) move the
frequency with it.

## Not built yet

The Verilog-A model, the production trim search logic and its flow, the layout
with its extracted re-simulation, the planted faults and the once-only runs at
the corner crossings are not built yet. Each stands in signoff/pending.
