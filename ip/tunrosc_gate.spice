* tunrosc gated first stage

.subckt tunrosc_gate VDD VSS in enable out

* supply compensation load
xcap_p1 VDD in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input NAND
* The ring input sees the same devices as a ring stage, and the enable devices are short
* so the stack does not move Vm.
xin_n edge_b in stack VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.25 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xen_n stack enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_p edge_b in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p edge_b enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sharpening inverter
xmid_n edge edge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid_p edge edge_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* short driver
* Minimum L: a long-L driver's R_on and gate load moved with VDD and pushed the frequency
* 8.4 % at ss. The sharpening inverter gives it a fast edge, so its crowbar is short.
* R_on at ss, 1.62 V is 2.6 / 4.2 kohm (n, -40 / 105 C) and 6.3 / 5.9 kohm (p),
* under a tenth of R_c (about 276 kohm).
xdrv_n out edge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p out edge VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tunrosc_gate
