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
