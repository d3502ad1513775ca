* tunrosc standby: supply current with EN low after the ring has run, mid code

.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* enable and trim drivers
venable_src enable_src 0 pwl(0 0 20n 0 21n {vdd} 400n {vdd} 401n 0)
xenable_drv enable_src 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_1
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
xtrim4_drv code4 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1
xtrim3_drv code3 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
xtrim2_drv code2 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
xtrim1_drv code1 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
xtrim0_drv code0 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1

* oscillator
xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc

* toggle flip-flop load and clock wire
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f

.control
tran 0.1n 1.4u
meas tran standby_a avg i(vsupply) from=900n to=1.4u
meas tran clk_high max v(clk) from=900n to=1.4u
let standby_ua = -1e6*standby_a
let clk_parked_mv = 1e3*clk_high
print standby_ua clk_parked_mv
.endc
.end
