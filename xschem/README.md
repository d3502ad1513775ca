# tunrosc in xschem

tunrosc.sym is the xschem symbol of the tunrosc subcircuit, and tunrosc_tb.sch
is the function testbench drawn with it and the kit's symbols. The testbench is
the same circuit as the function bench of the sign-off (a buf_1 driver on EN and
on every TRIM bit, code 16, the toggling sky130_fd_sc_hd__dfxbp_1 load and 10 fF
of wire on CLK), so a designer who places the oscillator in xschem can start
from it.

## Symbol

The symbol is of type subcircuit. Its pins are in exactly the port order of
`.subckt tunrosc` in ip/tunrosc.spice, and an instance netlists as one line:

```
xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc
```

| Pin | Side | Direction |
|---|---|---|
| VDD | top | inout |
| VSS | bottom | inout |
| EN | left | in |
| TRIM4 to TRIM0 | left | in |
| CLK | right | out |

The symbol has no schematic beneath it. Its spice_sym_def attribute stands in
for the subcircuit, so xschem never looks for a tunrosc.sch and the definition
comes from the ip/ netlists. Every schematic that places the symbol must
therefore include them, next to the kit's models and standard cells:

```
.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include $::SKYWATER_STDCELLS/sky130_fd_sc_hd.spice
.include /path/to/tunrosc/ip/tunrosc.spice
```

followed by tunrosc_gate, tunrosc_stage, tunrosc_trim, tunrosc_bit,
tunrosc_buffer and tunrosc_sharpen in the same way, and then
ip/tunrosc_wires.spice, the estimated wire loads. That file puts the extracted
layout's capacitance on the nets inside the instance by their hierarchical
names (xdut.n1, xdut.xstage1.edge_b), so the instance must be named xdut and
its VSS pin must be on ground. Under any other name ngspice gives no error,
the capacitors hang on nets of their own and the ring runs as if they were
not there. The MODELS block of
tunrosc_tb.sch does all this with paths taken from the schematic's own folder,
and the kit's xschemrc points SKYWATER_MODELS at libs.tech/combined.

## Opening and running

xschem looks for a symbol given by a bare file name in its working folder, so
we start it in this folder:

```
cd xschem
xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc tunrosc_tb.sch
```

To place tunrosc.sym in another design, add this folder to
XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc appends to the library
path. ngspice needs `set ngbehavior=hsa` in its .spiceinit for the combined
models.

`make xschem` runs the whole bench in batch. It netlists tunrosc_tb.sch into
build/xschem, checks that the tunrosc instance line carries the nets drawn on
each pin in the subckt's port order, runs the netlist in ngspice at tt on one
thread and measures CLK and the flip-flop output with tunrosc/measure.py. It
fails if a step fails or if the divide ratio lies outside 1.98 to 2.02. The run
costs about 20 CPU-seconds, so `make test` includes it. tests/test_xschem.py
repeats the pin check, and also checks that it rejects a copy of the symbol with
two pins swapped (tests/cases/xschem_swapped.sym).

## Results

These figures come from `make xschem` on revision 20ad30c, on the schematic,
that is, the ip/ netlists with their estimated wire loads, at tt, 1.8 V and
27 C, at code 16.

| Figure | Value |
|---|---|
| CLK frequency | 9.658 MHz |
| divide ratio of the load flip-flop | 1.99999 |

The extracted layout runs at 9.53 MHz at the same point. Trim figures come
from the extracted layout (see the README's Results).
