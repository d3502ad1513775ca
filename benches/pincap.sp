* tunrosc pin capacitance: charge into EN and each TRIM input over one 0 to VDD edge, C = Q / VDD

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* The TRIM bits rise one at a time while EN is low, so the ring stays parked
* and no ring edge reaches the measured charge. EN rises last.
vcode4 code4 0 pwl(0 0 10n 0 10.1n {vdd})
vcode3 code3 0 pwl(0 0 20n 0 20.1n {vdd})
vcode2 code2 0 pwl(0 0 30n 0 30.1n {vdd})
vcode1 code1 0 pwl(0 0 40n 0 40.1n {vdd})
vcode0 code0 0 pwl(0 0 50n 0 50.1n {vdd})
venable_src enable_src 0 pwl(0 0 60n 0 60.1n {vdd})

* drivers, each through a zero-volt source that senses the pin current
xtrim4_drv code4 0 0 vdrv vdrv trim4_drv sky130_fd_sc_hd__buf_1
xtrim3_drv code3 0 0 vdrv vdrv trim3_drv sky130_fd_sc_hd__buf_1
xtrim2_drv code2 0 0 vdrv vdrv trim2_drv sky130_fd_sc_hd__buf_1
xtrim1_drv code1 0 0 vdrv vdrv trim1_drv sky130_fd_sc_hd__buf_1
xtrim0_drv code0 0 0 vdrv vdrv trim0_drv sky130_fd_sc_hd__buf_1
xenable_drv enable_src 0 0 vdrv vdrv enable_drv sky130_fd_sc_hd__buf_1
vsense_trim4 trim4_drv trim4 0
vsense_trim3 trim3_drv trim3 0
vsense_trim2 trim2_drv trim2 0
vsense_trim1 trim1_drv trim1 0
vsense_trim0 trim0_drv trim0 0
vsense_en enable_drv enable 0

* oscillator with its rated load
xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f

.control
save vdd clk i(vsense_trim4) i(vsense_trim3) i(vsense_trim2) i(vsense_trim1) i(vsense_trim0) i(vsense_en)
tran 10p 65n
meas tran supply avg v(vdd) from=1n to=9n
meas tran clk_high max v(clk) from=1n to=59n
meas tran q_trim4 integ i(vsense_trim4) from=9n to=15n
meas tran q_trim3 integ i(vsense_trim3) from=19n to=25n
meas tran q_trim2 integ i(vsense_trim2) from=29n to=35n
meas tran q_trim1 integ i(vsense_trim1) from=39n to=45n
meas tran q_trim0 integ i(vsense_trim0) from=49n to=55n
meas tran q_en integ i(vsense_en) from=59n to=65n
let cap_trim4_ff = 1e15*q_trim4/supply
let cap_trim3_ff = 1e15*q_trim3/supply
let cap_trim2_ff = 1e15*q_trim2/supply
let cap_trim1_ff = 1e15*q_trim1/supply
let cap_trim0_ff = 1e15*q_trim0/supply
let cap_en_ff = 1e15*q_en/supply
let clk_parked_mv = 1e3*clk_high
print cap_en_ff cap_trim4_ff cap_trim3_ff cap_trim2_ff cap_trim1_ff cap_trim0_ff clk_parked_mv
.endc
.end
