# Trim search

The trim search (rtl/trim_search.sv) finds the TRIM code that brings tunrosc nearest 10 MHz against a 156.25 MHz reference clock. For each trial code it lets the oscillator make a window of 256 of its own cycles and counts the reference cycles inside that window. At exactly 10 MHz the window holds 4000 reference cycles, so one count is 0.025 % of frequency. A higher code lowers the frequency, so a count below 4000 means the oscillator is still fast at that code.

The block runs on two clocks that have no phase relation: the reference clock and CLK of tunrosc. The window is made in the oscillator domain and its level crosses into the reference domain through two flip-flops, where the counting and the search happen.

## Ports

| Port | Direction | Width | Clock | Description |
|---|---|---|---|---|
| ref_clk | in | 1 | | reference clock, 156.25 MHz |
| rst_n | in | 1 | async | reset, active low |
| start | in | 1 | ref_clk | starts a search when the block is idle |
| load | in | 1 | ref_clk | writes code_in to the result when the block is idle |
| code_in | in | 5 | ref_clk | code written by load |
| track | in | 1 | ref_clk | keeps the stored code near 10 MHz while no search runs (level) |
| osc_clk | in | 1 | | CLK of tunrosc |
| trim | out | 5 | | to TRIM4..TRIM0 |
| result | out | 5 | ref_clk | stored code |
| busy | out | 1 | ref_clk | a search is running |
| done | out | 1 | see below | a search has ended, held until the next start or load |
| error | out | 1 | see below | a timeout ended the search and the result was kept |

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 256 | oscillator cycles in a window |
| TARGET | 4000 | reference cycles in a window at 10 MHz (WINDOW x 156.25 / 10) |
| SETTLE | 4 | oscillator cycles between seeing a new trial and opening its window |
| TIMEOUT | 16000 | reference cycles a trial may take before the oscillator is taken as stopped |
| IDLE_TIMEOUT | 64 | oscillator cycles without a new trial before the reference clock is taken as stopped |
| TRACK_INTERVAL | 65536 | reference cycles from the end of one tracking measurement to the next (419 us) |
| DEAD_BAND | 42 | counts off TARGET that tracking leaves alone, TARGET / 100 + 2 at least |
| RESET_CODE | 16 | result after reset |

## Operation

While the block is idle, trim follows result. Start, load, track and code_in are registered on the reference clock before use, so each takes effect one edge after it is sampled. A load writes code_in to result, and trim takes the new code on the second reference edge after load rises. The reset code is 16, the middle of the range.

A start pulse raises busy and begins a search. From then until the search ends, trim carries the trial code and result is left alone. The search first tries each bit from the MSB down, keeping a bit while the count stays below TARGET. It ends on the largest code c that is still fast. Then c and c + 1 are compared and the one nearer 10 MHz is written to result. The comparison is made in frequency, so each count's distance from TARGET is weighed against that count (the two distances are cross-multiplied by the other code's count). When code 31 is still fast, there is nothing above it and 31 is kept. When code 1 is slow, code 0 is measured as well and 0 and 1 are compared.

For example, a tt part whose 10 MHz lies halfway between codes 15 and 16 tries codes 16 (slow), 8, 12, 14 and 15 (all fast), so c is 15. Code 16 is measured again in a sixth trial and the nearer of 15 and 16 is stored. When bit 0 was dropped, its trial already measured c + 1 and the search needs only five trials.

At the end busy falls, done rises and trim returns to result, which now holds the new code. Start and load are ignored while busy is high, and a load in the same cycle as a start wins. Start is level-sensitive, so a start held high begins a new search as soon as one ends.

## Timing

Every trial begins with a new code on trim. The oscillator domain sees the new trial two or three cycles later, waits SETTLE cycles so the ring runs at the new code, and then holds the window open for 256 cycles. The reference domain sees the window close two or three reference cycles later and starts the next trial on the following edge. The first trial takes two more oscillator cycles, because the oscillator-domain logic leaves reset only when the search releases it, four reference cycles after the start is taken.

| Step | Oscillator cycles | Reference cycles |
|---|---|---|
| a trial | about 263 | about 4 |
| comparison of c and c + 1 | | 32, two a step of the product |
| a search (5 or 6 trials) | 1315 to 1580 | about 60 |

At 10 MHz a trial takes about 26.4 us, so a search takes 132 to 159 us. The trials run at the trial codes, so a search on a real part takes somewhat longer when most trial codes are slow. The logic bench times a tt part with 10 MHz halfway between codes 16 and 17 at 135.4 us (five trials).

## Tracking

A search trims the part at one supply and temperature, and the frequency then drifts with both (8.6 % over the full range in the drift row). With track high, the block keeps the stored code near 10 MHz while the reference clock runs. TRACK_INTERVAL reference cycles after the last tracking measurement, it measures one window at the stored code. When the count is within DEAD_BAND of TARGET nothing else happens. Otherwise it measures the neighbour toward 10 MHz (the next code up when the count is below TARGET) and keeps whichever of the two is nearer, with the same cross-multiplied comparison as the last step of a search. A tie keeps the stored code. The neighbour is driven on trim for its own window only, so a trial code appears on TRIM only when the stored code has left the band.

The band is what keeps a part at constant temperature still. After a search the error is at most half the local step, which is at most 1 % (40 counts) under the 2 % step limit. With 2 counts for the count's own quantisation the default band of 42 counts holds every such part, so it never drives a trial code. A band of half a measured step would not, because a part stepping 1.96 % with 10 MHz mid-step sits 39 counts off at both codes. So DEAD_BAND must be at least TARGET / 100 + 2, and elaboration stops on a smaller value. A part that drifts leaves the band and moves one code, and its frequency stays within the band, one count and one interval's drift, as long as a code nearer 10 MHz lies inside the trim range. A part whose drift carries 10 MHz past code 0 or 31, as a slow part trimmed near code 0 does when hot, stays on that end code and drifts as at fixed trim. On a part whose step is wider than twice the band, the neighbour measurement is what stops a hop back and forth, because the neighbour is no nearer.

For example, the recorded tt table of the tracking testbench is trimmed at 27 C to code 12, which counts 4007. The part slows by about 0.05 % a degree as it warms, so after about 15 C the count passes 4042. Code 11, one step of 1.2 % faster, is then measured at about 3993 counts and stored.

Each tracking window releases the oscillator domain for exactly one window (the oscillator domain is held in reset whenever no window is wanted), so the stall timeout is armed only while a window is wanted. A start or load aborts a tracking measurement at once, drops its count and restarts the interval, and a load is never overwritten by a tracking move. Track low also ends a measurement in progress. Tracking never moves the code while busy is high, and it does not raise done.

## Errors

A search ends with error in two cases. Both leave result unchanged, clear busy, put trim back on result and raise done and error.

- The oscillator has stopped or runs below about 2.6 MHz. A trial that lasts TIMEOUT reference cycles (102.4 us) ends the search in the reference domain.
- The reference clock has stopped. The oscillator domain sees no new trial for IDLE_TIMEOUT cycles after a window (6.4 us at 10 MHz) and raises its stall flag. This takes at most one window plus 64 cycles, about 33 us at 10 MHz.

The stall flag clears busy and the trial select asynchronously, because a stopped reference clock cannot clear them. The same flag drives done and error directly, so both read 1 while the reference clock is absent. When the reference clock comes back, the reference domain takes over the error through a two-flip-flop handshake, the stall flag falls, and the search logic leaves its reset two reference edges later. Start is ignored until then. If the oscillator stops as well while the flag is up, the flag stays up until the oscillator runs again or the block is reset.

A clock that stops in a tracking window ends it in the same way, with done and error raised and the stored code kept. A reference clock that stops between tracking windows leaves everything as it is, and an oscillator that stops between them is caught by the timeout of the next window. Tracking pauses while error is high.

Error and done stay high until the next start or load.

Note that a pause of either clock shorter than its timeout is not caught. It only spoils the count of the trial it falls in, so a search that overlaps a reference clock relock should be run again.

## Reset

Reset is asynchronous and needs neither clock. It gives the following state, which holds with either clock absent.

| Output | Value |
|---|---|
| trim | 16 |
| result | 16 |
| busy | 0 |
| done | 0 |
| error | 0 |

The search logic leaves reset two reference edges after rst_n rises, so a start sampled from the second edge on is taken on the third. A load sampled on the first edge is taken on the second. The oscillator-domain logic is held in reset whenever no window is wanted, so it draws no switching power between searches and between tracking windows.

## Clocks and constraints

The two clocks are asynchronous groups. Every signal that crosses between them goes through two flip-flops, whose first stages are named with _meta: window_meta, stall_meta, request_meta and ack_meta. Two reset synchronisers (search_sync and osc_sync) clear at once and release on their own clock. The search one is cleared by rst_n or the stall flag, the oscillator one by rst_n or by the reference domain's open register low (no window wanted). The done and error outputs take the stall flag from the oscillator domain, and trim is a multiplexer between the trial and result registers, so none of these three is a register output of one clock.

## Verification

The logic bench (benches/logic.py, run by hand with `make logic`) compiles tb/ and the RTL with Icarus and runs the testbench. It prints the testbench's failure count, the timed search and the CPU time of Icarus. The oscillator is tunrosc's own Verilog view (model/tunrosc.v), one instance for each corner's fitted set, with its die factor set by the testbench. The view carries the Verilog-A model's period law and parameter sets, which come from the model bench's runs on the extracted layout, so the law sits in one place. The bench cannot read the model bench's run folders itself, because a sign-off run empties them and runs the logic bench on its own.

The testbench checks the following, and prints a line for each failure:

- every search ends on the code nearest 10 MHz, or on one within 2 counts of it, at each corner for dies fast at every code, slow at every code, with 10 MHz at 0.1, 0.5 and 0.9 of the steps after codes 0, 16 and 30, and at a few points between;
- either clock stopped in each of the six trials of a search raises error, clears busy, puts trim back on the stored code, leaves no unknown output, and the next search works;
- reset with both clocks absent, with either one absent, and in a search gives the reset state with no x or z on any output;
- load writes result and trim follows it, load is ignored in a search, and load clears an error.

A second testbench, tb/tb_tracking.sv, runs tracking on per-code frequency tables in the view (table_ns, which takes the place of the law's code terms and keeps its supply and temperature factor). There are four tables: the steps bench's 32 codes at tt from a recorded run (tests/cases/tracking_steps_tt.txt, labelled with the run), a table whose carry steps sit at the 2 % limit with 10 MHz mid-step at 27 C, one with every step at 2 %, and one with a 2.5 % step past the limit with 10 MHz mid-step. Each table gets a search at 27 C, then track rises and the temperature is held, ramped to -40 C, held, ramped to 105 C, held and ramped back to -40 C and held, at 0.1 C/us (about 4 C an interval of the testbench's TRACK_INTERVAL of 2048). It counts these as failures:

- a window of the stored code farther from TARGET than the band, one count and the drift since the previous window began (for the 2.5 % table the band is widened to half its step);
- a trial code driven at constant temperature (from 120 us into a hold), on the tables within the limit, or two opposite moves in one hold on any table;
- a result change while busy is high, or an error raised in a ramp;
- a load in a window of the stored code, in one of the neighbour, during the comparison or between windows that is not on result and trim at once and for the following interval;
- any code change after either clock stops in a window of the stored code, in one of the neighbour or between windows, other than trim returning to the stored code, and a missing error in the cases that must raise one;
- a search started in a tracking window that does not end on the nearest code, and a reset in a tracking window that does not give the reset state.

A third testbench, tb/tb_tunrosc_cal.sv, runs the top (rtl/tunrosc_cal.sv) with the view as the macro: one search, then tracking from a load two codes off back to the nearest code. The logic bench prints the sum of the three testbenches' failures, and the search testbench's reset tests run with track high.

The fault tests/faults/search_picks_c_minus_1.patch makes the last step store c - 1 where c + 1 is nearer. It gives 316 failures in `make logic` on a patched copy (33 in the search testbench, the rest in tracking, whose comparison shares the step), where the design gives none. The fault tests/faults/tracking_moves_without_neighbour.patch moves the stored code toward 10 MHz as soon as a window leaves the band, without measuring the neighbour. It is caught by the table with the 2.5 % step, where the code hops between 15 and 16 at 27 C (14 failures in `make logic` on a patched copy, 8 of them opposite moves on that table).
