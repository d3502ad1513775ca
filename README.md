# tunrosc

tunrosc is a 10 MHz always-on housekeeping clock for an optical-link transceiver
on SKY130. It keeps the watchdog, the link-status polling and the digital
diagnostics clocked while the reference clock and the PLL are powered down. On
its extracted layout it draws @IDD@ uA at the typical corner, against the
15 uA that the specification allows, and every row of the specification is met
at every corner (see Results).

The oscillator is a three-stage ring whose stages are coupled through large
res_high_po resistors. Each stage input charges along an RC curve whose slope
scales with VDD, and because the switching threshold is a fixed share of VDD,
the delay to threshold hardly depends on the supply. A 5-bit trim inserts
binary-weighted series resistance into every stage, and a gated, current-limited
buffer and a sharpening inverter turn the fastest ring node into CLK for one
sky130_fd_sc_hd flip-flop.

Beside the oscillator come a Verilog-A model of it (model/tunrosc.va) whose
period law is fitted at each corner to the extracted layout, and the production
trim search (rtl/trim_search.sv), which finds the code nearest 10 MHz against
the 156.25 MHz reference clock and goes through the stock OpenROAD flow for
sky130hd.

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
| EN | input | high runs the oscillator; low parks every node and holds CLK low after the current high phase |
| TRIM4 to TRIM0 | input | trim code, static while running; a higher code lowers the frequency |
| CLK | output | rail to rail, for one flip-flop clock pin and about 10 fF of wire |

## Results

All figures are from the extracted layout, simulated in ngspice, by the full
sign-off run `signoff run signoff/tunrosc.toml` that `.ci/run` made in a clean
clone of this revision, unless a status says otherwise. The supply current on
the schematic is from `signoff run signoff/tunrosc_schematic.toml` in the same
run. doc/datasheet.md has the curves, the trim table, the layout and its node
capacitances.

@ELECTRICAL_TABLE@

## Running it

The whole oscillator at the typical corner, printing its frequency, supply
current and duty cycle:

    make sim

It runs all three benches and exits non-zero if any row they judge is missed.

The tests, the netlist check and sign-off of every configuration in signoff/:

    make test

Both need ngspice 45, Magic 8.3, netgen, KLayout, OpenVAF, Icarus Verilog 13,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME,
Python 3.11 with numpy and pytest, the sky130A PDK under $PDK_ROOT and
`signoff`, the project's sign-off tool, which judges every specification row at
every corner. `make layout` draws the oscillator with Magic into
build/layout/tunrosc.gds, and every sign-off row of the oscillator is judged on
its extracted netlist. Only a run whose last line is SIGNOFF PASS is signed off.
signoff/pending lists what is still open, each with its reason, and while a row
stands there the run ends SIGNOFF OPEN. Today the list is empty and every
configuration ends SIGNOFF PASS. `make test` takes about @MINUTES@ minutes on
8 cores and about @CPU@ CPU-seconds, of which the OpenROAD flow of the trim
search takes about 300.

The datasheet curves in doc/figures/ are drawn from the last full sign-off run
with `make plots`, which also needs matplotlib, and its tables by corner with
`python3 doc/tables.py`. `make model`, `make logic` and `make flow` build the
Verilog-A model, run the trim search's Icarus bench and run its OpenROAD flow
on their own.

`make layout-report` prints the ring nodes' extracted capacitance and their
worst coupled pairs against the plan's budgets and redraws the layout picture.
The switch deck is run by hand at a corner with `signoff sim
signoff/tunrosc.toml switches --corner tt`; no row uses it, so sign-off does
not run it.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ip/tunrosc_trim.spice is written by ip/tunrosc_trim.py |
| benches/ | ngspice decks and the command benches for searches and sweeps |
| tunrosc/ | measurement, trim-code and model-fit code, with its tests in tests/ |
| tests/faults/ | planted faults, each a patch that the sign-off run applies to a copy |
| layout/ | the Magic script that draws the whole oscillator |
| model/ | the Verilog-A model, compiled by `make model` |
| rtl/ | the production trim search in SystemVerilog |
| tb/ | its Icarus testbench and behavioural oscillator |
| flow/ | the OpenROAD flow script and constraints of the trim search |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failure notes and the corner crossings |
