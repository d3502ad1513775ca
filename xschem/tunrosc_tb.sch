v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tunrosc function testbench: CLK at code 16 divided by a toggling flip-flop, typical corner} -660 -800 0 0 0.5 0.5 {}
T {EN rises at 20 ns through a buf_1 driver, and TRIM holds code 16 through five more.} -660 -760 0 0 0.3 0.3 {}
N -640 -630 -640 -660 {lab=vdd}
N -640 -570 -640 -540 {lab=0}
N -520 -630 -520 -660 {lab=vdrv}
N -520 -570 -520 -540 {lab=0}
N -400 -630 -400 -660 {lab=enable_src}
N -400 -570 -400 -540 {lab=0}
N -200 -630 -200 -660 {lab=code_high}
N -200 -570 -200 -540 {lab=0}
N -80 -630 -80 -660 {lab=code_low}
N -80 -570 -80 -540 {lab=0}
N 120 -530 160 -530 {lab=enable_src}
N 120 -470 160 -470 {lab=code_high}
N 120 -410 160 -410 {lab=code_low}
N 120 -350 160 -350 {lab=code_low}
N 120 -290 160 -290 {lab=code_low}
N 120 -230 160 -230 {lab=code_low}
N 240 -530 440 -530 {lab=enable}
N 440 -530 440 -360 {lab=enable}
N 440 -360 500 -360 {lab=enable}
N 240 -470 420 -470 {lab=trim4}
N 420 -470 420 -320 {lab=trim4}
N 420 -320 500 -320 {lab=trim4}
N 240 -410 400 -410 {lab=trim3}
N 400 -410 400 -300 {lab=trim3}
N 400 -300 500 -300 {lab=trim3}
N 240 -350 380 -350 {lab=trim2}
N 380 -350 380 -280 {lab=trim2}
N 380 -280 500 -280 {lab=trim2}
N 240 -290 360 -290 {lab=trim1}
N 360 -290 360 -260 {lab=trim1}
N 360 -260 500 -260 {lab=trim1}
N 240 -230 340 -230 {lab=trim0}
N 340 -230 340 -240 {lab=trim0}
N 340 -240 500 -240 {lab=trim0}
N 600 -410 600 -440 {lab=vdd}
N 600 -190 600 -160 {lab=0}
N 700 -300 760 -300 {lab=clk}
N 760 -300 840 -300 {lab=clk}
N 840 -300 840 -310 {lab=clk}
N 840 -310 870 -310 {lab=clk}
N 760 -240 760 -220 {lab=0}
N 1050 -310 1100 -310 {lab=q}
N 1050 -290 1080 -290 {lab=q_n}
N 1080 -290 1080 -250 {lab=q_n}
N 1080 -250 850 -250 {lab=q_n}
N 850 -250 850 -290 {lab=q_n}
N 850 -290 870 -290 {lab=q_n}
C {devices/vsource.sym} -640 -600 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -640 -660 0 1 {name=p1 lab=vdd}
C {devices/gnd.sym} -640 -540 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -520 -600 0 0 {name=vdrive value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -520 -660 0 1 {name=p2 lab=vdrv}
C {devices/gnd.sym} -520 -540 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 -600 0 0 {name=venable_src value="pwl(0 0 20n 0 21n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -660 0 1 {name=p3 lab=enable_src}
C {devices/gnd.sym} -400 -540 0 0 {name=l3 lab=0}
C {devices/vsource.sym} -200 -600 0 0 {name=vcode_high value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 -660 0 1 {name=p4 lab=code_high}
C {devices/gnd.sym} -200 -540 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -80 -600 0 0 {name=vcode_low value=0 savecurrent=false}
C {devices/lab_pin.sym} -80 -660 0 1 {name=p5 lab=code_low}
C {devices/gnd.sym} -80 -540 0 0 {name=l5 lab=0}
C {sky130_stdcells/buf_1.sym} 200 -530 0 0 {name=xenable_drv VGND=0 VNB=0 VPB=vdrv VPWR=vdrv prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 -530 0 0 {name=p6 lab=enable_src}
C {devices/lab_wire.sym} 250 -530 0 1 {name=p7 lab=enable}
C {sky130_stdcells/buf_1.sym} 200 -470 0 0 {name=xtrim4_drv VGND=0 VNB=0 VPB=vdrv VPWR=vdrv prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 -470 0 0 {name=p8 lab=code_high}
C {devices/lab_wire.sym} 250 -470 0 1 {name=p9 lab=trim4}
C {sky130_stdcells/buf_1.sym} 200 -410 0 0 {name=xtrim3_drv VGND=0 VNB=0 VPB=vdrv VPWR=vdrv prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 -410 0 0 {name=p10 lab=code_low}
C {devices/lab_wire.sym} 250 -410 0 1 {name=p11 lab=trim3}
C {sky130_stdcells/buf_1.sym} 200 -350 0 0 {name=xtrim2_drv VGND=0 VNB=0 VPB=vdrv VPWR=vdrv prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 -350 0 0 {name=p12 lab=code_low}
C {devices/lab_wire.sym} 250 -350 0 1 {name=p13 lab=trim2}
C {sky130_stdcells/buf_1.sym} 200 -290 0 0 {name=xtrim1_drv VGND=0 VNB=0 VPB=vdrv VPWR=vdrv prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 -290 0 0 {name=p14 lab=code_low}
C {devices/lab_wire.sym} 250 -290 0 1 {name=p15 lab=trim1}
C {sky130_stdcells/buf_1.sym} 200 -230 0 0 {name=xtrim0_drv VGND=0 VNB=0 VPB=vdrv VPWR=vdrv prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 -230 0 0 {name=p16 lab=code_low}
C {devices/lab_wire.sym} 250 -230 0 1 {name=p17 lab=trim0}
C {tunrosc.sym} 600 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 600 -440 0 1 {name=p18 lab=vdd}
C {devices/gnd.sym} 600 -160 0 0 {name=l6 lab=0}
C {devices/lab_wire.sym} 710 -300 0 1 {name=p19 lab=clk}
C {devices/capa.sym} 760 -270 0 0 {name=cclk_wire value=10f m=1}
C {devices/gnd.sym} 760 -220 0 0 {name=l7 lab=0}
C {sky130_stdcells/dfxbp_1.sym} 960 -300 0 0 {name=xload VGND=0 VNB=0 VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1100 -310 0 1 {name=p20 lab=q}
C {devices/lab_wire.sym} 1000 -250 0 1 {name=p21 lab=q_n}
C {devices/code_shown.sym} -660 -80 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include $::SKYWATER_STDCELLS/sky130_fd_sc_hd.spice
* ip netlists in [set ::tunrosc_ip [file normalize [xschem get current_dirname]/../ip]]
.include $::tunrosc_ip/tunrosc.spice
.include $::tunrosc_ip/tunrosc_gate.spice
.include $::tunrosc_ip/tunrosc_stage.spice
.include $::tunrosc_ip/tunrosc_trim.spice
.include $::tunrosc_ip/tunrosc_bit.spice
.include $::tunrosc_ip/tunrosc_buffer.spice
.include $::tunrosc_ip/tunrosc_sharpen.spice
.include $::tunrosc_ip/tunrosc_wires.spice
"}
C {devices/code_shown.sym} 560 -80 0 0 {name=CONTROL only_toplevel=true
value="
.param vdd=1.8
.temp 27
.control
save v(clk) v(q)
tran 0.1n 1.3u
wrdata tunrosc_tb.txt v(clk) v(q)
.endc
"}
