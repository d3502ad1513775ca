# tunrosc

tunrosc is a 10 MHz always-on housekeeping clock for an optical-link transceiver
on SKY130. It keeps the watchdog, the link-status polling and the digital
diagnostics clocked while the reference clock and the PLL are powered down. On
its extracted layout it draws 16.3 uA at the typical corner, over the 15 uA
that the specification allows (see Results and signoff/pending).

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

## Running it

The whole oscillator at the typical corner, printing its frequency, supply
current and duty cycle:

    make sim

It runs all three benches and exits non-zero if any row they judge is missed,
which today is the supply current on the extracted layout.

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
stands there the run ends SIGNOFF OPEN. Today that is the supply current on the
extracted layout. `make test` takes about 20 minutes on 8 cores and about 6,800
CPU-seconds, of which the OpenROAD flow of the trim search takes about 300.

The datasheet curves in doc/figures/ are drawn from the last full sign-off run
with `make plots`, which also needs matplotlib, and its tables by corner with
`python3 doc/tables.py`. `make model`, `make logic` and `make flow` build the
Verilog-A model, run the trim search's Icarus bench and run its OpenROAD flow
on their own.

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
