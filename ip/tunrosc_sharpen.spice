* tunrosc sharpening inverter

.subckt tunrosc_sharpen VDD VSS in out

* clock driver
* Sized for an edge under 1 ns into one flip-flop clock pin and 10 fF of wire.
xout_n out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tunrosc_sharpen
