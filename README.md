# tunrosc

tunrosc is a 10 MHz always-on housekeeping clock for an optical-link transceiver
on SKY130. It keeps the watchdog, the link-status polling and the digital
diagnostics clocked while the reference clock and the PLL are powered down. On
its extracted layout it draws 9.36 uA at the typical corner, against the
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
period law is fitted at each corner to the extracted layout, a Verilog view
with the same law (model/tunrosc.v), the LEF and Liberty views that an SoC flow
places it from, an xschem symbol with an example bench, and the production
trim search (rtl/trim_search.sv), which finds the code nearest 10 MHz against
the 156.25 MHz reference clock and, with track high, steps the code toward
10 MHz whenever the temperature's drift takes the part out of its dead band. A
part whose drift carries 10 MHz past code 0 or 31 stays on that end code and
drifts as at fixed trim. rtl/tunrosc_cal.sv places the oscillator macro from its own
views beside that search, and both go through the stock OpenROAD flow for
sky130hd. The search has also run in Icarus inside ngspice against the extracted
oscillator (d_cosim). doc/datasheet.md has an Integration section with the pins,
the power connection and the clock period to declare (69.3 ns).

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
| TRIM4 to TRIM0 | input | trim code; a higher code lowers the frequency, and a change while running gives no short pulse |
| CLK | output | rail to rail, for one flip-flop clock pin and about 10 fF of wire |

VDD and VSS are fourth-metal straps at the cell's right edge, where the stock
sky130hd grid's fifth-metal stripes drop onto them. EN and TRIM4 to TRIM0 leave
at the bottom edge on fourth metal, and CLK at the right edge on third metal.

## Results

All figures are from the extracted layout, simulated in ngspice, by the full
sign-off run `signoff run signoff/tunrosc.toml` that `.ci/run` made in a clean
clone of revision a6ba64c, unless a status says otherwise. signoff's own table
labels the rows of the plain decks "met on the schematic", but each of their run
folders simulates the netlist that Magic extracted from the layout, which is
what the status here says. Revisions after it changed documents, two pieces of
measurement code and the schematic's estimated wire loads, and none of them
changes the circuit or the layout that the extracted runs simulate. The two
rows on the schematic are from `signoff run signoff/tunrosc_schematic.toml` on
revision 20ad30c, with those wire loads. doc/datasheet.md has the curves, the
trim table, the layout and its node capacitances.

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

## Running it

The whole oscillator at the typical corner, printing its frequency, supply
current and duty cycle:

    make sim

It runs all three benches and exits non-zero if any row they judge is missed.

The tests, the netlist check and sign-off of every configuration in signoff/:

    make test

Both need ngspice 45, Magic 8.3, netgen, KLayout, OpenVAF, Icarus Verilog 13, xschem 3.4,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME,
Python 3.11 with numpy and pytest, the sky130A PDK under $PDK_ROOT and
`signoff`, the project's sign-off tool, which judges every specification row at
every corner. `make layout` draws the oscillator with Magic into
build/layout/tunrosc.gds, and every sign-off row of the oscillator is judged on
its extracted netlist. Only a run whose last line is SIGNOFF PASS is signed off.
signoff/pending lists what is still open, each with its reason, and while a row
stands there the run ends SIGNOFF OPEN. Today the list is empty and every
configuration ends SIGNOFF PASS. In the clean-clone `.ci/run` of revision
a6ba64c on an otherwise idle machine, `make test` took 29.9 minutes on 8 cores
and 10,112 CPU-seconds (10,011 user and 101 system), about 12 % over the 9,000
that CI aims at, or some 85 minutes on a two-core machine. The trim bench takes
about 2,900 of them (20 mismatch samples of 14 points each), the planted faults
about 1,100 (the latch fault reruns the disable bench at every corner), and the
two OpenROAD flows, of the trim search and of tunrosc_cal with the macro, about
1,000 together. To make room for the cal and cosim benches, the corner runs of
the trim and drift benches no longer measure the carry codes, the disable
bench's coarse grid went from 2.5 to 5 ns, and the trim search's flow places at
a density of 0.45. The tracking logic nearly doubled the search's own flow, so
the total is still over the aim, and the design review's row E2 records it.

The datasheet curves in doc/figures/ are drawn from the last full sign-off run
with `make plots`, which also needs matplotlib, and its tables by corner with
`python3 doc/tables.py`. `make model`, `make logic` and `make flow` build the
Verilog-A model, run the trim search's Icarus bench and run its OpenROAD flow
on their own. `make views` writes the LEF and the slow and fast Liberty into
build/views, and `make xschem` netlists the xschem bench in batch and runs it
at tt on the schematic. Both are part of `make test`. `make cal` takes the
oscillator macro and its trim search through the flow together and redraws the
routed picture (doc/figures/cal_routed.png). The signoff benches `cal` (that
flow) and `cosim` (a trim search in Icarus inside ngspice against the extracted
oscillator, at tt) run in CI.

Four runs are too long for CI and are made by hand, with their results
recorded: `make mismatch-steps` sweeps all 32 codes on the 20 mismatch samples
at tt and with ff_hot's models (about 3 hours of CPU, doc/mismatch_steps.md),
`make crossings CROSSINGS_FLAGS=-j3` runs the shortest bench of each
behaviour at the four corner crossings (doc/crossings.md), `make cosim-corners`
runs the transistor-level trim search at ss_cold and ff_hot (doc/cosim.md), and
`make jitter-transient` measures the period jitter in transient runs with seeded
noise sources (about 40 minutes of CPU, doc/jitter_transient.md).

`make layout-report` prints the ring nodes' extracted capacitance and their
worst coupled pairs against the plan's budgets and redraws the layout picture.
After a layout change, `make wires` writes the schematic's estimated wire loads
(ip/tunrosc_wires.spice) again from the extracted layout, and `make
check-netlists`, part of `make test`, fails while the committed file differs.
The switch deck is run by hand at a corner with `signoff sim
signoff/tunrosc.toml switches --corner tt`; no row uses it, so sign-off does
not run it.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ip/tunrosc_trim.spice is written by ip/tunrosc_trim.py, and ip/tunrosc_wires.spice, the schematic's estimated wire loads, by ip/tunrosc_wires.py |
| benches/ | ngspice decks and the command benches for searches and sweeps |
| tunrosc/ | measurement, trim-code and model-fit code, with its tests in tests/ |
| tests/faults/ | planted faults, each a patch that the sign-off run applies to a copy |
| layout/ | the Magic scripts that draw the whole oscillator and write its LEF |
| model/ | the Verilog-A model, compiled by `make model`, and the Verilog view |
| rtl/ | the production trim search in SystemVerilog, and tunrosc_cal, the macro beside it |
| tb/ | Icarus testbenches of the trim search, its tracking mode and the Verilog view, and the d_cosim wrapper |
| xschem/ | the xschem symbol and the function bench drawn in xschem |
| flow/ | the OpenROAD flow scripts and constraints of the trim search and of tunrosc_cal (flow/cal), and the clock period to declare |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failure notes and the corner crossings |
