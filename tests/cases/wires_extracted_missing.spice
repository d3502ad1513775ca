* wire loads: the inner net of xa missing from the layout
.subckt top VDD VSS in out
X0 net_b out VSS sky130_fd_pr__res_high_po_0p35 l=2
X3 net_a net_b VSS sky130_fd_pr__res_high_po_0p35 l=3
X4 mid net_a VSS sky130_fd_pr__res_high_po_0p35 l=2
X5 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=2
C0 mid VSS 4f
C2 net_a VSS 1.5f
C3 net_b VSS 0.5f
C4 net_a mid 0.25f
.ends
