# Trim-search flow

The trim search (rtl/trim_search.sv) is the only logic in tunrosc. We take it through the stock OpenROAD-flow-scripts flow for sky130hd with one script, flow/run.sh, so that its slack at the slow and fast corners and its routing violations are judged by signoff like any other figure. The script is run by `make flow` and by the signoff bench `flow`.

## What runs

flow/run.sh calls the ORFS Makefile with flow/config.mk on one thread. It runs Yosys (with the slang front end), floorplan, placement, clock tree synthesis, global and detailed routing with antenna repair, and RC extraction of the routed layout. GDS is not written, because nothing here reads it. A separate OpenROAD session then loads the final database and its SPEF at both corners, sources flow/constraint.sdc again and writes the worst slacks and the antenna count, which flow/figures.py turns into the three figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack over the slow and fast corners |
| hold_slack_ns | worst hold or removal slack over the slow and fast corners |
| violations | detailed-routing DRC count plus nets that fail the antenna check |

The script works in $SIGNOFF_DIR when signoff sets it and in build/flow otherwise, and starts each run from empty ORFS folders. It exits non-zero when an ORFS step fails or when a report is missing or cannot be read. The ORFS log is flow.log and the final timing session's log, with the worst paths, is figures.log.

## Corners

| Corner | Liberty | Why this view |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | the cells are slower cold than hot at 1.6 V, and the project's slow corner is -40 C at 1.62 V |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest cells, so the smallest hold slack |

Note that signoff's own default for sky130hd is the hot ss view. On an early run with a stand-in for the RTL, the cold view gave 1.1 ns less setup slack than ss_100C_1v60, and ff_100C_1v95 gave 13 ps more hold slack than the cold ff view.

## Constraints

| Item | Value | Reason |
|---|---|---|
| ref_clk | 6.4 ns (156.25 MHz) | the reference clock |
| osc_clk | 71.4 ns (14 MHz) | the fastest the oscillator runs, at code 0 and the fast corner |
| clock groups | asynchronous | every crossing passes a two-flop synchroniser |
| derate | 0.95 early, 1.05 late | makes every path 5 % worse, clocks and nets included |
| input delay | 0.2 to 2.0 ns from ref_clk | start, load, code_in and rst_n come from reference-domain logic |
| output delay | 0.0 to 2.0 ns to ref_clk | all outputs are reference-domain registers, apart from the stall term below |
| driving cell | sky130_fd_sc_hd__buf_2 | a plain neighbouring buffer |
| output load | 20 fF | the TRIM gates of the ring and a short wire |

Because rst_n is timed against ref_clk, its release must come from a reference-clocked register or reset synchroniser outside the block. The port delays count from the mean clock arrival at the registers (at_mean_arrival from /opt/signoff/sdc.tcl). Before the tree is built that is the ideal clock edge, so after clock tree synthesis the SDC is sourced again in flow/post_cts.tcl and timing is repaired there, with the stock CTS repair switched off.

The clock groups cut more than the synchronised registers, and we checked each path they cut. The oscillator-domain stall clears the search registers asynchronously, but the clear is released through search_sync, and busy clears the oscillator domain through osc_sync in the same way. rst_n also reaches the three stall flip-flops in the oscillator domain directly. That release is safe because their D inputs equal their reset values while rst_n is low. The stall level also goes straight to the done and error outputs, so these two outputs can change without ref_clk, and the logic that reads them must synchronise them.

## Flow settings

The die is square and sized by the flow from a core utilisation of 40 %, with a placement density of 0.6. The kit's adder map builds ripple adders from half and full adder cells, and the 15-bit adders of the comparison step then missed setup at the slow corner by 1.55 ns. The flow therefore leaves adder mapping to ABC and lets repair_timing swap in parallel-prefix adders (SWAP_ARITH_OPERATORS, which needs the hierarchical mode). Hold is repaired to a margin of 0.1 ns, because the flow's parasitic estimates differ from the extracted ones.

One run takes about 300 CPU seconds. About 180 s of that is pin access, which ORFS runs once before global routing and again in the detailed router.

## Results

The last run was `make flow` in build/flow on rtl/trim_search.sv as of commit 0211397.

| Figure | Value |
|---|---|
| setup_slack_ns | 0.162 (slow corner) |
| hold_slack_ns | 0.100 (fast corner) |
| violations | 0 |
| cells | 1852, without tap and filler cells |
| die | 182.82 um by 182.82 um |
| ORFS time | 308 s wall, 298 s user and 10 s system CPU |

The worst setup path starts at count_high, goes through the subtraction that forms its distance from TARGET, and ends at weighted_high.
