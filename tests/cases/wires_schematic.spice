* wire loads: a schematic with an inner cell and a chain of three resistor units
.subckt top VDD VSS in out
xa VDD VSS in mid cell_a
xr1 mid j1 VSS sky130_fd_pr__res_high_po_0p35 l=2.0
xr2 j1 j2 VSS sky130_fd_pr__res_high_po_0p35 l=3.0
xr3 j2 out VSS sky130_fd_pr__res_high_po_0p35 l=2.0
.ends top

.subckt cell_a VDD VSS a y
xn inner a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp inner a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 y inner VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 y inner VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cell_a
