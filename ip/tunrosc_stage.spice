* tunrosc ring stage
* Devices are sky130_fd_pr; junction areas are written out from W with a 0.29 um contacted diffusion.

.subckt tunrosc_stage VDD VSS in out

* supply compensation load
* Its gate capacitance grows once the swing passes Vt, so the RC delay rises with VDD and
* cancels most of the falling delay of the inverters below. Gate area is traded against R_c
* until codes 0 and 31 push alike at ss and ff (5-point supply sweeps of the extracted
* netlist). The hvt threshold switches the capacitance in later in the swing, which helped
* both ends a little.
xcap_p1 VDD in VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input inverter
* Short enough to switch within 1 ns of the RC ramp crossing Vm, long enough to keep the
* crowbar current of that ramp near 1 uA. The nfet at 1.5 times the pfet's width took
* pushing down at both ss code 0 and ff code 31, where a wider or narrower one only moved
* one against the other.
xin_n edge_b in VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.25 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xin_p edge_b in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

.ends tunrosc_stage
