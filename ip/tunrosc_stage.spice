* tunrosc ring stage
* Devices are sky130_fd_pr; junction areas are written out from W with a 0.29 um contacted diffusion.

.subckt tunrosc_stage VDD VSS in out

* supply compensation load
* Their gate capacitance grows once the swing passes Vt, so the RC delay rises with VDD
* and cancels most of the falling delay of the inverters below.
xcap_n VSS in VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcap_p VDD in VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input inverter
* Short enough to switch within 1 ns of the RC ramp crossing Vm, long enough to keep the
* crowbar current of that ramp near 1 uA. Equal W keeps Vm at a fixed share of VDD.
xin_n edge_b in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_p edge_b in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sharpening inverter
xmid_n edge edge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmid_p edge edge_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* long-L driver
* R_on at ss, 1.62 V, 105 C is 19 kohm (n) and 26 kohm (p), under a tenth of R_c (325 kohm)
xdrv_n out edge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p out edge VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tunrosc_stage
