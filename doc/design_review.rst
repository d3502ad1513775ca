Design review
=============

The first round of findings came from a review of the plan, held before any
design work on the requirements and the plan alone. A second round of cases came
later from a reading of the plan and the specification, and a third from a
reading of the plan for the layout, the model and the logic once the schematic
met its transistor rows. A fourth round came from runs of the drawn design,
when it missed the supply current row, and from a reading of the revised plan.
Each row below gives
the failing case, its severity, what was done and the test or run that covers
it. No limit was eased.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One trim string in one stage gives f(0)/f(31) near 1.29, because the
       slowed stage's node stops settling and its delay saturates.
     - blocks trim
     - A string in every stage, all on TRIM[4:0]. A one-stage string with
       three-times units was simulated again for the second round (case S2) and
       gave a 7.6 % step at code 15 to 16, so the three strings stay.
     - steps bench (f_code0_mhz, f_code31_mhz, span) and trim bench at every
       corner
   * - 2
     - The string's own capacitance weights each unit by what lies downstream,
       so binary weights bend and the MSB-first order is not monotonic.
     - blocks trim
     - Common-centroid order was built and simulated first. The channel
       capacitance of closed switches and the poor gate drive of switches in the
       middle of the string made its carry steps up to 10 %, so the string is
       now LSB first with minimum switches, and each bit has its own unit
       length, fitted from 32-code sweeps at the three corners
       (doc/failures.md).
     - steps bench, row trim_step at every corner
   * - 3
     - A trim ohm at the driver end weighs more delay than an ohm of R_c.
     - risks trim at ss_cold
     - R_u is set from the simulated period step, not from its resistance.
     - steps bench at tt and ss_cold
   * - 4
     - A mid code aimed at 10 to 10.5 MHz leaves f(31) at ff_hot above 10 MHz.
     - blocks trim at ff_hot
     - Mid code aimed below 10 MHz at tt, with f(0) at ss_cold above 10.1 MHz
       and f(31) at ff_hot below 9.9 MHz.
     - trim bench end-code frequencies at ss_cold and ff_hot
   * - 5
     - R_on was budgeted cold only, and the nfet's mobility makes it 2.3 times
       larger at 105 C.
     - minor
     - The drivers are sized at ss and 1.62 V at both ends. With minimum L
       their R_on is 2.6 and 4.2 kohm (n, -40 and 105 C) and 6.3 and 5.9 kohm
       (p), against 371 kohm of R_c on the first schematic and 71 kohm after
       the layout's re-centring pass, so at most 9 % of R_c (operating-point
       runs of the driver devices alone).
     - drift bench, eleven points at every corner
   * - 6
     - CI time: some 540 transients with picosecond steps.
     - risks the 30-minute aim
     - Points of 700 ns with 150 ns to settle, searches and sweeps inside one
       ngspice process, and a trim search that measures two codes around a
       predicted crossing before it widens.
     - the time per bench in the CI log
   * - 7
     - A trim search that keeps a bit while still fast ends on the largest fast
       code, so comparing c with c - 1 changes nothing.
     - blocks logic
     - Compare c with c + 1, with a 256-cycle window (about 4000 reference
       counts at 10 MHz).
     - logic bench, which places 10 MHz at 0.1, 0.5 and 0.9 of a step near
       codes 0, 16 and 31 and requires the nearest code, and the fault
       search_picks_c_minus_1
   * - 8
     - EN falling near the n2 threshold gives a partial CLK pulse.
     - functional fault
     - EN passes through a latch whose output gates the first stage and the
       buffer.
     - disable bench, rows disable_pulse and disable_toggles
   * - 9
     - Reference clock lost during the search leaves TRIM at a trial code.
     - minor
     - Result in its own register, trial codes only while busy, a timeout in
       each clock domain.
     - logic bench, which stops each clock in every trial, and its reset test
       with either clock absent
   * - 10
     - A model law linear in the code misses the transistors by over 3 %.
     - risks model
     - Binary code value with a square term and fitted supply and temperature
       factors, and a code-times-supply factor (third round, L1).
     - model bench, row model at every corner

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - EN falls about 0.1 ns before CLK crosses the latch threshold. The latch
       closes only after CLK has risen, EN_L still falls and CLK is cut to a
       few nanoseconds.
     - functional fault
     - The latch is open only while CLK is low and n1 is high (kit or2b_1 on
       its gate), so it closes one stage delay before n2 rises.
     - disable bench, stepped finely around both CLK edges
   * - S2
     - Nine wide switches a string, 27 in all, swing about 540 fF and need
       some 10 uA.
     - blocks idd
     - Held for the planned sizes. The suggested single string was simulated
       and rejected (see row 1). The strings now have five minimum switches
       each, 15 in all, and the supply current at mid code is under half the
       limit. The price is a larger switch residual (row 2).
     - current bench, row idd
   * - S3
     - A mismatch sample drawn anew at each reset would measure every trim
       code on a different die.
     - could pass a failing die
     - The trim bench measures code 16 again after a reset and in its second
       ngspice process, and fails if it moved by more than 0.01 %. The steps
       bench does the same with code 0.
     - trim bench on the 20 mismatch samples
   * - S4
     - No row holds the trim step to 2 %.
     - misses a requirement
     - A project row, trim_step, on the steps bench at every corner, 1.8 V and
       27 C. The full sign-off run gives 1.77 to 1.83 % on the schematic.
     - steps bench, row trim_step

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A model law with a supply factor fitted at 27 C times a temperature
       factor fitted at 1.8 V misses the ss_cold point at 1.62 V and -40 C by
       about 6 %, because the ring's supply slope changes sign with
       temperature.
     - blocks model
     - The law has squared and supply-times-temperature terms, fitted over the
       whole supply and temperature box. Built so, it still missed its check
       points by 3.8 %, because the trim spans less of the period at a low
       supply. A code-times-supply factor and two fit points at the box's far
       corners (codes 0 and 31) were added (doc/failures.md).
     - model bench, row model at every corner
   * - L2
     - Each fF at a stage input adds about 1.3 % to the period. 10 fF of layout
       capacitance a node takes f(code 0) at ss_cold below 10 MHz and mid code
       at tt out of the pretrim row; long wires from a far tap raise the LSB
       step.
     - blocks trim, pretrim and trim_step
     - Each bit folds out and back so its taps and switch sit together, and the
       arrays stand side by side so each string's far tap meets its coupling
       resistor. The budgets of 2 fF over the estimate at a stage input and
       1 fF on a tap were missed: 12.6 to 13.2 fF over the estimate at the stage
       inputs and 8.9 to 15.1 fF on the taps (doc/failures.md).
       The re-centring pass cut R_c units from 50 to 8.75 um and refitted the
       bit lengths from the extracted netlist, and the compensation capacitors
       grew to hold supply pushing.
     - node capacitance table in the datasheet; trim, pretrim, trim_step and
       supply_pushing on the extracted netlist
   * - L3
     - With the layout key set, a fault patch to ip/ alone changes nothing that
       is simulated; unlabelled inner nets lose their names; a fault that stops
       the ring is a crash, not a catch.
     - blocks the planted faults
     - Both circuit faults (the latch gate without n1, and the bit-2 switch of
       the first string with its gates swapped) patch ip/tunrosc.spice and
       layout/tunrosc.tcl alike and are built with make layout. The layout
       labels every probed net in the top cell. The layout fault crosses one
       trim unit onto another string's tap. The bit-2 fault moves the model's
       error at tt from 1.6 % to 6.0 % (code 4 at 1.98 V and 105 C), by hand
       with signoff sim in a patched copy.
     - [[fault]] entries latch_gate_without_n1 (row disable_pulse),
       trim_bit2_gates_swapped (row model) and trim_tap_crossed (lvs)
   * - L4
     - The logic bench cannot read the model bench's fits from another run
       folder, so it would crash.
     - blocks logic
     - The testbench clocks the search from tunrosc's Verilog view
       (model/tunrosc.v), whose fitted set for each corner is copied from the
       model bench's runs and labelled so, with die factors past both ends of
       the trim range.
     - logic bench, row logic, and the fault search_picks_c_minus_1
   * - L5
     - The reference clock stops mid-search and TRIM stays on the trial code,
       because busy and the trial select live in the reference domain.
     - functional fault in use
     - When the oscillator domain sees no new trial for 64 of its cycles it
       clears busy and the trial select asynchronously, so TRIM goes back to
       the stored result, and the release is synchronised to the reference
       clock. The SDC declares the two clocks asynchronous.
     - logic bench, which stops each clock in every trial of a search

Smaller points from the same reading:

- The jitter bench reads only ports and labelled top-cell nets. On the
  extracted netlist it needed a nodeset for the enable latch and lost the upper
  bound of its resistor-noise check (doc/failures.md).
- The supply current is judged on the extracted layout by signoff/tunrosc.toml
  and on the schematic, with its estimated wire loads, by
  signoff/tunrosc_schematic.toml at tt.
- A kit tap cell (sky130_fd_sc_hd__tapvpwrvgnd_1) sits beside the latch and its
  gate.
- .ci/run prints each bench's run time, their sum, and the CPU time of the
  whole make test.

Fourth round
------------

Findings R1 to R4 come from runs of the drawn design as it stood with routing
channels; D1 to D5 from a reading of the revised plan against the limits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Supply pushing depends on the code. Over 1.62 to 1.98 V at 27 C code 0
       moved 8.85 % at ss_cold, so a die at ss that trims to code 0 would miss
       the 8 % row, while the trimmed code sat at 7.87 %.
     - blocks supply pushing for such a die
     - The drift bench sweeps codes 0 and 31 over the five supplies at 27 C as
       well, and the project row supply_pushing_ends holds the larger spread to
       8 % at every corner. After the re-balance code 0 at ss_cold moves about
       5.5 %.
     - drift bench, rows supply_pushing and supply_pushing_ends at every corner
   * - R2
     - Wiring on each stage's internal nets (3.5 to 5.1 fF) slows the inverters
       whose delay falls with VDD, which is what code 0 at ss_cold follows.
     - blocks supply pushing at the range ends
     - Point-to-point layout: each stage's inverters stand side by side in a
       strip with a 1 um channel. edge_b and edge now carry 1.8 to 2.4 fF, still
       over the 1.5 fF budget (doc/failures.md); the re-balance absorbs the
       rest.
     - node table of `make layout-report` in the datasheet; drift bench
   * - R3
     - Channel tracks put 33 to 47 fF on the driver outputs, 9 to 15 fF on the
       taps and 15 fF on the stage inputs, and coupled ring nodes of different
       stages by up to 3.4 fF.
     - risks pushing and jitter, and is half of the supply current
     - Devices at computed coordinates, wires from pin to pin, ring nodes that
       leave a strip on fourth metal at heights of their own. Driver outputs
       7.8 to 9.6 fF (budget 8), stage inputs 7.5 to 9.9 fF (budget 5), taps
       5.3 to 6.9 fF (budget 3); driver-output pairs under 0.5 fF, tap pairs
       0.82 to 1.07 fF and stage-input pairs 0.83 to 0.89 fF (budget 0.5). The
       misses are written in the datasheet with their causes.
     - node and coupling tables of `make layout-report` in the datasheet
   * - R4
     - 16.3 uA at tt on the extracted layout, against 15 uA.
     - blocks the supply current row
     - Less gate and more R once the wiring was cut: one hvt pfet of 4/2 um a
       stage (8 um2 against 32 um2) and R_c of 259 kohm, with the input
       inverter's nfet at 0.63 um. The current is 9.46 uA, inside the plan's
       10 uA budget.
     - current bench on the extracted layout, row idd; idd_schematic
   * - D1
     - A per-bit switch rule of a tenth of the bit's resistance asks for about
       23 um of pfet on the LSB, which would load the taps and the current.
     - would break the plan's own budgets
     - No per-bit rule. The switches stay minimum and the closed string's
       residual is tabulated at each corner (benches/switches.sp). Its pfet
       half, which carries the rising edge near VDD, leaves 38 kohm at tt and
       60 kohm at ss_cold, against 259 kohm of R_c; pushing at code 0, where it
       weighs most, is met without widening.
     - switch table in the datasheet (`signoff sim signoff/tunrosc.toml
       switches`, outside CI); drift bench at code 0
   * - D2
     - R_c of 300 kohm brings about 50 fF of resistor substrate capacitance,
       which is linear and dilutes the MOS capacitors.
     - minor
     - R_c of 259 kohm with a quarter of the old gate, chosen by the supply
       sweeps of the extracted netlist in doc/failures.md.
     - drift bench at codes 0 and 31
   * - D3
     - With a flat supply curve the resistor's temperature coefficient still
       shortens the code-0 half period at ff_hot, 1.98 V and 105 C, towards the
       35 ns code-change row.
     - risks code_change_pulse at ff_hot
     - f(0) at ff_hot over f(0) at ss_cold is 1.34 at 1.8 V and 27 C (bound
       about 1.37). The code-change row is met at ff_hot with about 1.2 ns to
       spare, less than before the re-balance (2.1 ns).
     - codechange bench at ff_hot, row code_change_pulse
   * - D4
     - A stage input beside its own stage's driver output or edge_b can be
       kicked back past its threshold and make a double edge.
     - risks function, duty and the toggle rows
     - Each strip takes its input at the left end and drives out at the right,
       and the input's drop and its driver output's run are on different
       metals several um apart. Every such pair extracts under 0.5 fF.
     - coupling table of `make layout-report`; function, duty, disable and
       codechange benches
   * - D5
     - Three supplies read the bowed supply curve of codes 0 and 31 about
       0.4 % low at ff_hot.
     - minor
     - Codes 0 and 31 are swept over the same five supplies as the trimmed
       code.
     - drift bench

Fifth round
-----------

Held after the whole specification was signed off on the extracted layout
(commit 7f4f89f). R1 to R3 come from runs of that design: the steps bench on
the 20 mismatch samples at tt and with ff_hot's models, the recorded crossings
and the code-change row. E1 to E5 come from a reading of the plan for the
margin, the views, the macro's flow and the tracking mode against the limits,
the built RTL, the stock flow's power grid script and the kit's technology
files. W1 comes from a later run of the schematic, and W2 from a later run at a
crossing that `make crossings` does not take.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The largest trim step on the mismatch samples reached 1.96 % at tt, with
       mean plus three sigma at 2.01 % (tt) and 2.03 % (ff_hot's models),
       against the 2 % limit and the plan's 1.8 % budget. The step at code 0
       is about (span - 1) / 31, and the span was 1.51 at ff_hot.
     - about one die in a few hundred misses the step limit
     - Span cut to 1.43 (tt) and 1.44 (ff_hot) and the bits refitted with the
       low bits a little heavy and bit 4 a little light, for the mismatch
       spread of the carries (doc/failures.md). The steps bench reads a
       largest step of 1.53 % (tt), 1.44 % (ss_cold) and 1.56 % (ff_hot),
       and on the 20 mismatch samples mean plus three sigma is 1.687 % at
       tt and 1.714 % with ff_hot's models (`make mismatch-steps` on
       revision f99e3bf).
     - row trim_step at every corner; row trim_step_mismatch (the carry
       transitions on 20 samples, trim bench); `make mismatch-steps`,
       recorded in doc/mismatch_steps.md
   * - R2
     - The lowest f(code 0) is at the ff_highrc_hot crossing (10.40 MHz), not
       at a sign-off corner, so a span cut judged at the corners alone could
       take that crossing under 10.1 MHz.
     - would leave a die that no code trims
     - The ends are held where a production trim runs, at 1.8 V and 27 C,
       with the transistors and passives of every corner and of the four
       crossings that `make crossings` takes. Of those runs the slowest code
       0 is at ss_cold (10.20 MHz) and the fastest code 31 with ss
       transistors and low resistors (9.78 MHz), each 1 % inside its bound, after a first centring on the crossings' own supplies and
       temperatures had left that crossing at 10.12 MHz (doc/failures.md).
       At 1.62 V and 105 C, where no trim is made, code 0 of the ff and high
       resistor crossing runs at 9.88 MHz.
     - `make crossings` on the final design, whose trim bench runs at 1.8 V
       and 27 C (doc/crossings.md)
   * - R3
     - The shortest CLK pulse while TRIM flips was 36.18 ns at ff_hot against
       the 35 ns row.
     - thin margin
     - The longer R_c that the span cut needs lengthens the code-0 period at
       ff_hot: the pulse reads 37.96 ns there in the full sign-off run of
       revision 83f4f6e, 1.8 ns more than before.
     - codechange bench, row code_change_pulse
   * - E1
     - VDD and VSS were only on 0.5 um third-metal straps, which the stock
       sky130hd grid cannot reach (it connects a macro where its fifth-metal
       stripes cross fourth-metal pins), and a top route on fifth metal over
       a ring node would couple about 0.115 fF a um.
     - blocks integration, risks a double edge
     - Fourth-metal straps 1.4 um wide and 40.6 and 43.5 um tall in an edge
       column that no ring node crosses, as the LEF's power pins. The LEF
       obstructs first to fourth metal over the whole cell but the pins, and
       fifth metal but the strap column. The straps add under 0.001 fF to any
       ring node; the TRIM pins' routes to the edge add up to 0.07 fF to a
       tap (`make layout-report` before and after). The top's flow then
       found the VSS strap still off the grid, because the stripes keep a
       halo and a spacing from an obstruction, so the met5 column opens
       5.2 um left of VSS, and met3 and met4 keep 0.4 um round each pin.
     - sign-off's lef, DRC and LVS checks in signoff/tunrosc_layout.toml;
       every row on the new extraction; check_power_grid on VDD and VSS in
       the cal bench (row cal_unconnected_supply)
   * - E2
     - The step row as a full 32-code sweep on 20 samples would cost about
       5,300 CPU-seconds, more than CI can take on two cores.
     - blocks CI on a two-core machine
     - The trim bench measures the carry transitions (codes 0 to 4, 7, 8, 15
       and 16) in the process that it already runs for each sample. Its 23
       runs took 2,748 s in the clean-clone CI of revision e95d0e7, about
       120 s each, and the whole `make test` 9,276 CPU-seconds, 3 % over the
       aim of about 9,000 and about 77 minutes on two cores. The full sweep is
       the make target mismatch-steps. The d_cosim search runs at tt in CI
       (144 s) and at ss_cold and ff_hot in `make cosim-corners`. To make
       room, the corner runs of the trim and drift benches dropped the carry
       codes, the disable bench's coarse grid went from 2.5 to 5 ns, and the
       search's flow places at 0.45. The top's flow took 562 s, and the
       tracking logic grew the search's own flow from about 340 to 433 s, so
       the clean-clone CI of revision a6ba64c took 10,112 CPU-seconds, about
       12 % over the aim and some 85 minutes on two cores, in 29.9 minutes on
       eight.
     - the CPU line that .ci/run prints
   * - E5
     - The SDC declared osc_clk at 71.4 ns, but ff_hot's fitted law gave about
       67.8 ns at code 0, 1.98 V and -40 C, so timing was judged on a clock
       slower than the part. A clock tree rooted at CLK across a halo would
       load it past its rating.
     - timing judged on too slow a clock; CLK overloaded
     - One period from the three corners' fitted laws over the whole box, less
       three sigma of the die spread and the model's error: 69.3 ns, written
       by flow/clock_period.py to flow/osc_clock.tcl, which both SDCs source;
       the Liberty states it on CLK. CLK's max_capacitance in the Liberty is
       one flip-flop pin and 10 fF, and tunrosc_cal places a dont_touch
       clkbuf_4 2.08 um from the pin, where the clock tree starts.
     - trim search flow at 69.3 ns (flow bench, rows flow_setup and
       flow_hold); the cal bench's slack at 69.3 ns and its row
       cal_clk_load, the routed CLK load against max_capacitance
   * - E3
     - The oscillator domain was held in reset whenever busy was low, the
       stall fired after 64 oscillator cycles without a request, and a load
       was taken only while busy was low, so a tracking window would never
       open, would raise a false stall, or would drop a load.
     - blocks the tracking mode
     - The oscillator domain is released by its own register (open) for
       exactly one window a request, search or tracking, so the stall is
       armed only while a window is wanted. A start or load aborts a
       tracking measurement, drops its count and restarts the interval.
     - tb/tb_tracking.sv in the logic bench: loads in a window of the stored
       code, of the neighbour, in the comparison and between windows; either
       clock stopped in each of those windows and between them; a start in
       each window; a reset in a window; no error over four ramps
   * - E4
     - A dead band of half the measured largest step dithers on a die whose
       step is 1.96 % with 10 MHz mid-step (39 counts off at both codes,
       band 36). The Verilog law had no carry steps, and a temperature given
       as a parameter cannot ramp.
     - the tracking bench would pass on a design that dithers
     - DEAD_BAND defaults to TARGET / 100 + 2 (42 counts) and elaboration
       stops on less, and a move is kept only when the neighbour measures
       nearer. The Verilog view takes a per-code table (table_ns) and keeps
       vdd and temperature as variables that a testbench ramps.
     - tb/tb_tracking.sv on the recorded tt table, carries at 2 %, every
       step at 2 % and one step at 2.5 %, each through a -40 to 105 C ramp;
       the planted fault tracking_moves_without_neighbour
   * - W1
     - The schematic carried no wire loads: 16.15 MHz at mid code and tt
       against 9.53 MHz extracted.
     - schematic runs misleading
     - ip/tunrosc_wires.spice, each net's extracted capacitance
     - row pretrim_schematic; make check-netlists
   * - W2
     - sf transistors with high resistors and capacitors put code 0 under
       the 10.1 MHz bound at 1.8 V and 27 C.
     - a die may not trim
     - none; stated under Trim in the datasheet
     - no run of the project
