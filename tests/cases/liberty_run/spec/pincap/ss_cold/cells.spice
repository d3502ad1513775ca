* trimmed copy of the cells of bench pincap
* tunrosc, extracted by Magic
.subckt tunrosc VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
X0 VSS EN xlatch_a_299_47 VSS sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
.ends
