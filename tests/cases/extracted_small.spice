* three nets with known capacitance, written for the net capacitance test
.subckt small A B C VSS
X0 A B VSS sky130_fd_pr__res_high_po_0p35 l=5
C0 A VSS 1.5f
C1 A B 0.5f
C2 B VSS 2e-15
c3 C VSS 250a
.ends small
