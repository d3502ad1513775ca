* tunrosc gated current-limited buffer

.subckt tunrosc_buffer VDD VSS in enable out

* rail current limits
* Long-L rail devices hold the crowbar current of the NAND to a few uA while n2 crosses mid-rail.
xlim_p vdd_limited VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlim_n vss_limited VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND of n2 and the latched enable
xin_p out in vdd_limited VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p out enable vdd_limited VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_n out in stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n stack enable vss_limited VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tunrosc_buffer
