* tunrosc disable: EN falls at stepped phases of the clock, mid code
.include $header
.include $netlist
.include $kit

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* enable and trim drivers
venable_src enable_src 0 pwl(
$enable_pwl
+ )
xenable_drv enable_src 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_1
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
xtrim4_drv code_high 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1
xtrim3_drv code_low 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
xtrim2_drv code_low 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
xtrim1_drv code_low 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
xtrim0_drv code_low 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1

* oscillator
xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc

* toggle flip-flop load and clock wire
* The flip-flop has no reset, and its operating point came out at Q = 0.42 V at
* one corner crossing, so the first clock edge made no clean toggle. It starts
* from Q low.
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f
.nodeset v(q)=0 v(q_n)={vdd}

* step control
* The default charge tolerance (10 fC) is larger than the charge on the clock and
* latch nodes, so an edge there passes in one or two steps and the trapezoid rule
* rings. A tighter chgtol and trtol shorten the step on every edge and nowhere else.
* At ff_hot the trapezoid rule also flipped the load flip-flop with CLK held low,
* during the quiet 20 ns after an enable, so the deck integrates with gear.
.option chgtol=1e-15 trtol=1 method=gear

.control
* After a breakpoint the step can fall below what 10 printed digits resolve,
* and the waveform reader refuses a repeated time with two values.
set numdgt=15
tran $step $stop 0 $max_step
wrdata $output v(clk) v(q) v(enable) v(xdut.n1) v(xdut.n2) v(xdut.en_latched)
.endc
.end
