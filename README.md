# tunrosc

tunrosc is a 10 MHz always-on housekeeping clock for an optical-link transceiver
on SKY130. It keeps the watchdog, the link-status polling and the digital
diagnostics clocked while the reference clock and the PLL are powered down, and
it draws about 6 uA.

The oscillator is a three-stage ring whose stages are coupled through large
res_high_po resistors. Each stage input charges along an RC curve whose slope
scales with VDD, and because the switching threshold is a fixed share of VDD,
the delay to threshold hardly depends on the supply. A 5-bit trim inserts
binary-weighted series resistance into every stage, and a gated, current-limited
buffer and a sharpening inverter turn the fastest ring node into CLK for one
sky130_fd_sc_hd flip-flop.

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

All figures are from the schematic, simulated in ngspice with junction areas
and estimated wire loads, by the full sign-off run `signoff run
signoff/tunrosc.toml` that `.ci/run` made in a clean clone of this revision. The
layout is not drawn yet. doc/datasheet.md has the curves and the trim table.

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

## Running it

The whole oscillator at the typical corner, printing its frequency, supply
current and duty cycle:

    make sim

The tests, the netlist check and sign-off of every configuration in signoff/:

    make test

Both need ngspice 45, Python 3.11 with numpy and pytest, the sky130A PDK under
$PDK_ROOT and `signoff`, the project's sign-off tool, which judges every
specification row at every corner. Only a run whose last line is SIGNOFF PASS
is signed off. Until every part is built the run ends SIGNOFF OPEN, and
signoff/pending lists what is still open, each with its reason. `make test`
takes about 15 minutes on 8 cores.

The datasheet curves in doc/figures/ are drawn from the last full sign-off run
with `make plots`, which also needs matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ip/tunrosc_trim.spice is written by ip/tunrosc_trim.py |
| benches/ | ngspice decks and the command benches for searches and sweeps |
| tunrosc/ | measurement and trim-code code, with its tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design failure notes |
