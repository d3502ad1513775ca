* a piece of an extracted ring, written for the noise-source tests
.subckt tunrosc VDD VSS EN CLK
X0 n1 net_a VSS sky130_fd_pr__res_high_po_0p35 l=33.74
X1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=1.12
X2 xstage1_edge_b stage1_in VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=0.25
X3 xstage1_edge_b stage1_in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1827 pd=1.84 as=0.1827 ps=1.84 w=0.63 l=0.25
X4 net_a stage1_in VSS sky130_fd_pr__res_high_po_0p35 l=15.08
C0 stage1_in VSS 1f
.ends tunrosc
