* a resistor unit without its length
.subckt tunrosc VDD VSS
X0 n1 net_a VSS sky130_fd_pr__res_high_po_0p35 w=0.35
X1 n1 net_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tunrosc
