* The cells of bench pincap, tunrosc from its schematic
* tunrosc
.subckt tunrosc VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
xlatch EN latch_gate_n VSS VSS VDD VDD en_latched sky130_fd_sc_hd__dlxtn_1
.ends
