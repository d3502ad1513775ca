* every ring node of tunrosc with a ground capacitor and a few couplings, written for the coupling test
.subckt ring VDD VSS
C0 stage1_in VSS 1f
C1 xstage1_edge_b VSS 1f
C2 xstage1_edge VSS 1f
C3 xstage1_stack VSS 1f
C4 n1 VSS 5f
C5 xtrim1_t2 VSS 1f
C6 xtrim1_t4 VSS 1f
C7 xtrim1_t6 VSS 1f
C8 xtrim1_t8 VSS 1f
C9 trim1_out VSS 1f
C10 stage2_in VSS 1f
C11 xstage2_edge_b VSS 1f
C12 xstage2_edge VSS 1.6f
C13 n2 VSS 1f
C14 xtrim2_t2 VSS 1f
C15 xtrim2_t4 VSS 1f
C16 xtrim2_t6 VSS 1f
C17 xtrim2_t8 VSS 1f
C18 trim2_out VSS 1f
C19 stage3_in VSS 1f
C20 xstage3_edge_b VSS 1f
C21 xstage3_edge VSS 1f
C22 n3 VSS 7.5f
C23 xtrim3_t2 VSS 1f
C24 xtrim3_t4 VSS 1f
C25 xtrim3_t6 VSS 1f
C26 xtrim3_t8 VSS 1f
C27 trim3_out VSS 1f
C28 clk_b VSS 1f
C29 en_latched VSS 1f
C100 n1 n3 0.3f
C101 n3 n1 0.4f
C102 stage2_in n2 0.6f
C103 xstage2_edge_b stage2_in 0.2f
C104 n2 xtrim2_t2 1.2f
C105 n1 clk_b 2f
C106 trim1_out stage2_in 0.45f
.ends ring
