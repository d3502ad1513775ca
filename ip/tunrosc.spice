* tunrosc top level

.subckt tunrosc VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK

* enable latch
* The latch is open only while CLK is low and n1 is high. It closes one stage delay
* before n2 rises, so a disable can never cut a CLK pulse short.
xlatch_gate CLK n1 VSS VSS VDD VDD latch_gate_n sky130_fd_sc_hd__or2b_1
xlatch EN latch_gate_n VSS VSS VDD VDD en_latched sky130_fd_sc_hd__dlxtn_1

* trim bit complements
xbit4 VDD VSS TRIM4 trim4_n tunrosc_bit
xbit3 VDD VSS TRIM3 trim3_n tunrosc_bit
xbit2 VDD VSS TRIM2 trim2_n tunrosc_bit
xbit1 VDD VSS TRIM1 trim1_n tunrosc_bit
xbit0 VDD VSS TRIM0 trim0_n tunrosc_bit

* stage 1, gated
xstage1 VDD VSS stage1_in en_latched n1 tunrosc_gate
xtrim1 VDD VSS n1 trim1_out TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4_n trim3_n trim2_n trim1_n trim0_n tunrosc_trim

* coupling resistor 1
* Eight 33.74 um units of res_high_po, about 34.5 kohm each with its heads: R_c near
* 276 kohm puts f(code 0) 1 % above 10.1 MHz at ss_cold and f(code 31) 1 % under 9.9 MHz
* with ss transistors and low resistors, both at 1.8 V and 27 C on the extracted layout,
* where a production trim runs. Eight units rather than one spread the kit's
* end-lumped substrate capacitance along the line.
xrc1_1 trim1_out rc1_1 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_2 rc1_1 rc1_2 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_3 rc1_2 rc1_3 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_4 rc1_3 rc1_4 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_5 rc1_4 rc1_5 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_6 rc1_5 rc1_6 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_7 rc1_6 rc1_7 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc1_8 rc1_7 stage2_in VSS sky130_fd_pr__res_high_po_0p35 l=33.74

* stage 2
xstage2 VDD VSS stage2_in n2 tunrosc_stage
xtrim2 VDD VSS n2 trim2_out TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4_n trim3_n trim2_n trim1_n trim0_n tunrosc_trim

* coupling resistor 2
xrc2_1 trim2_out rc2_1 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_2 rc2_1 rc2_2 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_3 rc2_2 rc2_3 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_4 rc2_3 rc2_4 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_5 rc2_4 rc2_5 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_6 rc2_5 rc2_6 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_7 rc2_6 rc2_7 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc2_8 rc2_7 stage3_in VSS sky130_fd_pr__res_high_po_0p35 l=33.74

* stage 3
xstage3 VDD VSS stage3_in n3 tunrosc_stage
xtrim3 VDD VSS n3 trim3_out TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim4_n trim3_n trim2_n trim1_n trim0_n tunrosc_trim

* coupling resistor 3
xrc3_1 trim3_out rc3_1 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_2 rc3_1 rc3_2 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_3 rc3_2 rc3_3 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_4 rc3_3 rc3_4 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_5 rc3_4 rc3_5 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_6 rc3_5 rc3_6 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_7 rc3_6 rc3_7 VSS sky130_fd_pr__res_high_po_0p35 l=33.74
xrc3_8 rc3_7 stage1_in VSS sky130_fd_pr__res_high_po_0p35 l=33.74

* output
xbuffer VDD VSS n2 en_latched clk_b tunrosc_buffer
xsharpen VDD VSS clk_b CLK tunrosc_sharpen

.ends tunrosc
