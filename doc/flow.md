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
| osc_clk | 69.3 ns (14.4 MHz), from flow/osc_clock.tcl | the shortest period the part can make, at code 0 over the whole supply and temperature box |
| clock groups | asynchronous | every crossing passes a two-flop synchroniser |
| multicycle, 2 setup and 1 hold | from count_low, count_high, weighted_low and weighted_high to weighted_low and weighted_high (flow/compare_paths.tcl) | the comparison of two counts steps these registers every other reference cycle |
| derate | 0.95 early, 1.05 late | makes every path 5 % worse, clocks and nets included |
| input delay | 0.2 to 2.0 ns from ref_clk | start, load, track, code_in and rst_n come from reference-domain logic |
| output delay | 0.0 to 2.0 ns to ref_clk | all outputs are reference-domain registers, apart from the stall term below |
| driving cell | sky130_fd_sc_hd__buf_2 | a plain neighbouring buffer |
| output load | 20 fF | the TRIM gates of the ring and a short wire |

Because rst_n is timed against ref_clk, its release must come from a reference-clocked register or reset synchroniser outside the block. The port delays count from the mean clock arrival at the registers (at_mean_arrival from /opt/signoff/sdc.tcl). Before the tree is built that is the ideal clock edge, so after clock tree synthesis the SDC is sourced again in flow/post_cts.tcl and timing is repaired there, with the stock CTS repair switched off.

The clock groups cut more than the synchronised registers, and we checked each path they cut. The oscillator-domain stall clears the search registers asynchronously, but the clear is released through search_sync, and busy clears the oscillator domain through osc_sync in the same way. rst_n also reaches the three stall flip-flops in the oscillator domain directly. That release is safe because their D inputs equal their reset values while rst_n is low. The stall level also goes straight to the done and error outputs, so these two outputs can change without ref_clk, and the logic that reads them must synchronise them.

## Flow settings

The die is square and sized by the flow from a core utilisation of 40 %, with a placement density of 0.45. At 0.6 the detailed router spent about a third more CPU time on the same logic (559 s of ORFS user time against 432 s in two runs on the tree of revision 59ed186). The kit's adder map builds ripple adders from half and full adder cells, and the 15-bit adders of the comparison step then missed setup at the slow corner by 1.55 ns. The flow therefore leaves adder mapping to ABC and lets repair_timing swap in parallel-prefix adders (SWAP_ARITH_OPERATORS, which needs the hierarchical mode). Hold is repaired to a margin of 0.1 ns, because the flow's parasitic estimates differ from the extracted ones, and setup to a margin of 0.2 ns, because small changes to the RTL moved the routed setup slack by about that much (doc/failures.md). The comparison of two counts steps its shift-and-add registers every other reference cycle, and the SDC gives those paths two cycles (flow/compare_paths.tcl).

One run takes about 450 CPU seconds. Pin access, which ORFS runs once before global routing and again in the detailed router, takes about 150 s of that, and the detailed router most of the rest.

## Results

The last run was the `flow` bench of the full sign-off run that `.ci/run` made in a clean clone of revision a6ba64c, with the tracking mode.

| Figure | Value |
|---|---|
| setup_slack_ns | 0.365 (slow corner) |
| hold_slack_ns | 0.140 (fast corner) |
| violations | 0 |
| cells | 2045, without tap and filler cells |
| die | 200.95 um by 200.95 um |
| ORFS time | 428 s wall, 416 s user and 11 s system CPU |

Before the tracking mode the search had 1852 cells and 0.162 ns of setup slack, with its worst path through the comparison's subtraction.

## The oscillator with its trim search

rtl/tunrosc_cal.sv (module tunrosc_cal) is the block as it will be integrated. It holds the tunrosc macro (instance oscillator) and the trim search (instance search). The search drives TRIM4 to TRIM0 from its trim output, and the macro's CLK reaches osc_clk through one kit clock buffer, osc_buffer (sky130_fd_sc_hd__clkbuf_4). The track input of the top goes straight to the search.

| Port | Direction | Meaning |
|---|---|---|
| ref_clk | input | reference clock, 156.25 MHz |
| rst_n | input | asynchronous reset of the search, active low |
| start, load, track, code_in[4:0] | input | reference-domain controls of the search (doc/trim_search.md) |
| EN | input | oscillator enable |
| result[4:0], busy, done, error | output | results of the search |
| VDD, VSS | inout | supplies, present with USE_POWER_PINS |

`make cal` runs flow/cal/run.sh, and the signoff bench `cal` runs the same script without the picture. It takes the top through the stock ORFS flow as flow/run.sh does for the search alone, on one thread, with the macro read from the views that `make layout views` writes (tunrosc.lef, tunrosc_slow.lib at the slow corner, tunrosc_fast.lib at the fast corner, and tunrosc.gds). Synthesis, corners, hold margin and the post-CTS repair are those of the search's own flow. flow/cal/constraint.sdc puts osc_clk on the pin oscillator/CLK at the period from flow/osc_clock.tcl, and EN gets no delay because the macro's Liberty has no timing arcs. The timer therefore starts osc_clk with a zero slew at the pin, which matters little against a 69.3 ns period.

### Floorplan and buffer

![Routed top](figures/cal_routed.png)

The picture is the routed top from `bash flow/cal/run.sh doc/figures/cal_routed.png` (what `make cal` runs) on the tree of revision 59ed186, with the supply nets hidden.

The die is sized from a core utilisation of 50 %, which counts the macro, so the logic is about as dense as in the search's own flow at 40 %. The macro is mirrored about x and placed in the lower left corner of the core, so its TRIM and EN pins face the logic above it and its CLK pin and supply straps face the logic to its right. The die margin of 10 um is its halo on the left and bottom, and the rows stop 10 um above it and 2 um right of it. The stock sky130hd grid reaches the two met4 straps with its met5 stripes, one via on each, and in the last run the router kept every wire off the macro apart from the short ends that land on its pins.

Two changes to layout/lef.tcl were needed before the flow could use the macro. The stock grid keeps a met5 stripe a macro halo (2 um) and a spacing (1.6 um) clear of an obstruction, so with the column over the straps opened only 1.6 um left of VSS, no stripe reached the VSS strap and check_power_grid listed the macro. The column now opens 5.2 um left of it. The router also takes the obstruction as one wide shape, whose spacing is 0.4 um, and a wire on each TRIM and EN pin failed the old 0.3 um clearance. That gave 12 violations that the detailed router could not remove in 60 iterations, so met3 and met4 now keep 0.4 um round each pin.

flow/cal/tapcell.tcl places osc_buffer in the first row right of the CLK pin, 2.08 um from the macro's edge, and fixes it there. The buffer and the net from CLK to it are marked dont_touch before the floorplan's first repair (flow/cal/dont_touch.tcl). global_connect skips an instance marked so, and flow/cal/pdn.tcl therefore lifts the mark while the kit script connects the supplies. CTS skips the one-sink net osc_pin and builds the osc_clk tree from the buffer's output. The CLK pin then drives the buffer's input and a few um of wire, against a rating of one flip-flop clock pin and 10 fF.

### Figures of the top

flow/cal/figures.tcl, like flow/figures.tcl, loads the final database, its SPEF and the SDC through flow/routed.tcl and takes the slacks and antennas there. The SPEF is read once for each corner, because read once for both it left the fast corner with the slow corner's reduced nets, 0.2 fF short on the CLK net and 7 ps off on hold. The script then runs check_power_grid on the macro's supply nets and writes the CLK load, and flow/cal/cal_figures.py prints these figures.

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | worst setup or recovery slack at each corner |
| hold_slack_slow_ns, hold_slack_fast_ns | worst hold or removal slack at each corner |
| setup_slack_ns, hold_slack_ns | the worse of the two corners |
| routing_violations | detailed-routing DRC count |
| antenna_violations | nets that fail the antenna check |
| violations | the sum of the two counts |
| unconnected_supply_pins | macro supply pins on no net, or on a net where check_power_grid lists the macro as unconnected |
| clk_load_ff | extracted load on the CLK net (wire and buffer pin) at the corner with the smaller margin |
| clk_max_capacitance_ff | max_capacitance of CLK in the macro's Liberty at that corner |
| clk_load_margin_ff | rating less load |

The rows cal_setup and cal_hold ask for a slack of 0 or more, cal_violations and cal_unconnected_supply for 0, and cal_clk_load for a margin of 0 or more. A missing report, an unread line, or a check_power_grid that stops for any other reason than an unconnected shape or instance fails the bench.

The last run was the `cal` bench of the full sign-off run that `.ci/run` made in a clean clone of revision a6ba64c, with the tracking mode and the track input wired, and `make cal` on the tree of revision 59ed186 gave the same figures and the picture. The figures come from the flow on the macro's views, whose Liberty comes from the pin-capacitance and standby runs on the extracted layout.

| Figure | Value |
|---|---|
| setup_slack_ns | 0.384 (slow corner), 3.667 at the fast corner |
| hold_slack_ns | 0.130 (fast corner), 0.189 at the slow corner |
| violations | 0 (0 routing, 0 antenna) |
| unconnected_supply_pins | 0 |
| CLK load | 2.481 fF at slow (0.418 fF of wire), 2.677 fF at fast |
| CLK rating | 11.517 fF at slow, 11.854 fF at fast |
| clk_load_margin_ff | 9.036 (slow corner) |
| cells | 2046, without tap and filler cells |
| die | 238.80 um by 238.80 um |
| ORFS time | 555 s wall, 543 s user and 12 s system CPU |

Pin access takes about 160 s of the ORFS time, because it runs before global routing and again in the detailed router, and the detailed router most of the rest. The worst setup path runs from weighted_high to the trial register through the comparison that ends the product. The CLK figures did not move from the run before the tracking mode, because the buffer and its net are fixed. No GDS of the top was written, so it has had no DRC or LVS. The top's RTL is simulated by tb/tb_tunrosc_cal.sv in the logic bench, with the Verilog view as the macro and the kit's clock buffer as a wire: one search, then tracking back to the nearest code from a load two codes away.
