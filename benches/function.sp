* tunrosc function: CLK divided by a toggling load flip-flop, mid code

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* enable and trim drivers
venable_src enable_src 0 pwl(0 0 20n 0 21n {vdd})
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
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f

.control
tran 0.1n 1.3u
wrdata function.txt v(clk) v(q)
.endc
.end
