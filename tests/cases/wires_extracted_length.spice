* wire loads: the middle unit drawn 4 um long where the schematic has 3 um
.subckt top VDD VSS in out
X0 net_b out VSS sky130_fd_pr__res_high_po_0p35 l=2
X1 xa_inner in VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 xa_inner in VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 net_a net_b VSS sky130_fd_pr__res_high_po_0p35 l=4
X4 mid net_a VSS sky130_fd_pr__res_high_po_0p35 l=2
X5 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=2
X6 mid xa_inner VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 mid xa_inner VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 mid VSS 4f
C1 xa_inner VSS 1f
C2 net_a VSS 1.5f
C3 net_b VSS 0.5f
C4 net_a mid 0.25f
.ends
