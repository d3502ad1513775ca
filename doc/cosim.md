# Trim search on the transistors

The cosim bench runs the production trim search (rtl/trim_search.sv) in Icarus inside ngspice and lets it trim the extracted oscillator. The search sees CLK through an ADC bridge and drives TRIM4 to TRIM0 through DAC bridges and buf_1 drivers, so every window it counts is made by the transistors. The logic bench still checks the search against the Verilog view at every corner and with clocks that stop. This bench checks one search on the layout.

## Testbench

The wrapper tb/cosim/trim_cosim.sv holds trim_search and makes its 156.25 MHz reference clock, so the analog time step follows the ring alone. It releases reset at 50 ns and starts one search four reference cycles later. ngspice's d_cosim model runs it through the Icarus shim (ivlng), which maps ports by position, so the wrapper has exactly one input vector and one output vector.

| Port | Direction | Bits | Connection |
|---|---|---|---|
| osc_clk | in | 1 | CLK through an ADC bridge at VDD/2 |
| status | out | 8 | trim[4:0], done, error and busy, most significant first, through DAC bridges at the rails |

The window is shortened so that a whole search fits in about 25 us of transient.

| Parameter | Value | Note |
|---|---|---|
| WINDOW | 32 | an eighth of the production window |
| TARGET | 500 | 32 x 156.25 MHz / 10 MHz |
| SETTLE, TIMEOUT, IDLE_TIMEOUT | defaults | TIMEOUT follows TARGET (2000 reference cycles) |

A trial then lasts about 40 CLK cycles and one count is 0.2 % of frequency, eight times the production step.

The analog side is that of the trim bench. EN rises through a buf_1 at 20 ns, CLK carries the toggle flip-flop and 10 fF, and each TRIM pin is driven by a buf_1 from the supply. Each buffer input comes from a behavioural select source and 1 kohm with 1 pF, so the control loop can take the pins over from the search.

The transient runs until done rises, or to 50 us if it never does. The control loop then waits 20 ns, reads the stored code from the DAC outputs and hands the pins to DC sources at the same levels. It holds the stored code, code - 1 and code + 1 (where they exist) for 700 ns each. The frequency of each comes from the CLK rises after its first 150 ns, with tunrosc/measure.py, as in the trim bench. The TRIM pins must stay on their rails through each hold, or the bench fails.

Note that Icarus runs only one simulation in a process. A second transient in the same ngspice process prints "This VVP simulation has already run and can not be reused" and then hangs, so the search and the holds are one transient that the control loop pauses and resumes.

The solver caps the step at 0.5 ns. With the trim bench's 0.1 ns cap a search would cost about three times as much. At tt the three frequencies come out 0.06 to 0.09 % above a measurement of the same codes with the trim bench's own fixture and cap (10.10033, 9.98311 and 9.86858 MHz for codes 11 to 13). That check ran benches/points.py's run() by hand on the header and netlist of the tt run below (revision 5f4ddb5, extracted layout).

## Figures and rows

| Figure | Meaning |
|---|---|
| code | code stored by the search, read on the TRIM pins |
| done, error | levels of done and error when the search ends, or at the 50 us limit |
| f_code_minus_1_mhz, f_stored_mhz, f_code_plus_1_mhz | frequency of each held code |
| stored_error_pct | distance of the stored code from 10 MHz, abs(f / 10 MHz - 1) |
| extra_error_pct | stored_error_pct less the larger of 1 % and the smallest distance of the held codes |
| search_us | time at which done rises |
| transient_us, cpu_s | length of the transient, and the CPU time of iverilog and ngspice |

The stored code must be the nearest of the held codes to 10 MHz, or lie within 1 % of it. extra_error_pct is zero or less exactly when that holds, so it is negative on a passing run and the bench lists it in as_printed.

| Row | Figure | Limit |
|---|---|---|
| cosim_nearest | extra_error_pct | at most 0 % |
| cosim_done | done | at least 1 |
| cosim_error | error | at most 0 |

All three rows are taken at 1.8 V and 27 C, where a production trim runs. They carry corners = ["tt"], so CI runs one search. `make cosim-corners` runs the same rows with ss_cold's and ff_hot's process and resistor corners, each into build/cosim_CORNER.

## Results

These figures come from the extracted layout at 1.8 V and 27 C, with tracking tied off. The tt run is the cosim bench of the full sign-off run that `.ci/run` made in a clean clone of revision a6ba64c. The ss_cold and ff_hot runs are `make cosim-corners` on revision 7e77565, whose search took its start one reference cycle earlier, because it did not yet register its controls.

| Corner | Codes on TRIM | Stored code | f(code - 1) | f(stored) | f(code + 1) | Stored error | extra_error_pct | done | error | Search | Transient | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16, 8, 12, 10, 11, 12 | 12 | 10.10769 MHz | 9.99263 MHz | 9.87710 MHz | 0.0737 % | -0.9263 % | 1 | 0 | 23.72 us | 25.84 us | 144 s |
| ss_cold | 16, 8, 4, 2, 1, 2 | 2 | 10.06497 MHz | 9.92423 MHz | 9.79165 MHz | 0.7577 % | -0.2423 % | 1 | 0 | 25.15 us | 27.27 us | 145 s |
| ff_hot | 16, 24, 28, 26, 25, 26 | 25 | 10.13024 MHz | 10.02773 MHz | 9.92774 MHz | 0.2773 % | -0.7227 % | 1 | 0 | 23.54 us | 25.66 us | 139 s |

Every row is met at all three corners. Each search took six trials and ended without a timeout, and the codes on TRIM follow the binary search described in doc/trim_search.md.

At tt and ff_hot the stored code is the nearest of the three. At ss_cold it is not: code 1 is 0.65 % from 10 MHz and code 2 is 0.76 %, about half a count apart in a 32-cycle window, so the choice between them falls to where the window edges land on the reference clock. The search stored code 2, which meets the row by its 1 % tolerance. With the production window a count is 0.025 %.

A corner costs 139 to 145 CPU-seconds by the bench's own count, under the budget of about 300 for a corner. CI runs only tt.

## Not run

The bench has not been run on mismatch samples, at other supplies and temperatures, at the corner crossings or with the production window of 256 cycles, which would need about 200 us of transient. The stop cases (a clock that stops during a search) are left to the logic bench.
