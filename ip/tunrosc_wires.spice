* tunrosc estimated wire loads, for simulations of the schematic alone
* Written by ip/tunrosc_wires.py; edit the script, not this file.
* Capacitors summed from the extracted layout, onto the nets of the instance xdut with VSS on node 0.
* Ports are left out, because the level above names them.

* tunrosc
cw_n1 xdut.n1 0 7.8f
cw_latch_gate_n xdut.latch_gate_n 0 0.9f
cw_en_latched xdut.en_latched 0 6.8f
cw_trim4_n xdut.trim4_n 0 5.2f
cw_trim3_n xdut.trim3_n 0 5.3f
cw_trim2_n xdut.trim2_n 0 5.3f
cw_trim1_n xdut.trim1_n 0 5.3f
cw_trim0_n xdut.trim0_n 0 5.3f
cw_stage1_in xdut.stage1_in 0 9.9f
cw_trim1_out xdut.trim1_out 0 5.3f
cw_rc1_1 xdut.rc1_1 0 2.1f
cw_rc1_2 xdut.rc1_2 0 2.1f
cw_rc1_3 xdut.rc1_3 0 2.1f
cw_rc1_4 xdut.rc1_4 0 2.1f
cw_rc1_5 xdut.rc1_5 0 2.1f
cw_rc1_6 xdut.rc1_6 0 2.2f
cw_rc1_7 xdut.rc1_7 0 2.1f
cw_stage2_in xdut.stage2_in 0 8.2f
cw_n2 xdut.n2 0 9.6f
cw_trim2_out xdut.trim2_out 0 5.4f
cw_rc2_1 xdut.rc2_1 0 2.3f
cw_rc2_2 xdut.rc2_2 0 2.3f
cw_rc2_3 xdut.rc2_3 0 2.3f
cw_rc2_4 xdut.rc2_4 0 2.3f
cw_rc2_5 xdut.rc2_5 0 2.3f
cw_rc2_6 xdut.rc2_6 0 2.3f
cw_rc2_7 xdut.rc2_7 0 2.3f
cw_stage3_in xdut.stage3_in 0 7.5f
cw_n3 xdut.n3 0 9.2f
cw_trim3_out xdut.trim3_out 0 6.2f
cw_rc3_1 xdut.rc3_1 0 2.2f
cw_rc3_2 xdut.rc3_2 0 2.1f
cw_rc3_3 xdut.rc3_3 0 2.2f
cw_rc3_4 xdut.rc3_4 0 2.1f
cw_rc3_5 xdut.rc3_5 0 2.2f
cw_rc3_6 xdut.rc3_6 0 2.1f
cw_rc3_7 xdut.rc3_7 0 2.2f
cw_clk_b xdut.clk_b 0 3.5f

* xstage1
cw_xstage1_edge_b xdut.xstage1.edge_b 0 2.4f
cw_xstage1_stack xdut.xstage1.stack 0 0.9f
cw_xstage1_edge xdut.xstage1.edge 0 1.9f

* xtrim1
cw_xtrim1_t1 xdut.xtrim1.t1 0 1.9f
cw_xtrim1_t2 xdut.xtrim1.t2 0 5.5f
cw_xtrim1_t3 xdut.xtrim1.t3 0 1.9f
cw_xtrim1_t4 xdut.xtrim1.t4 0 5.5f
cw_xtrim1_t5 xdut.xtrim1.t5 0 1.9f
cw_xtrim1_t6 xdut.xtrim1.t6 0 5.5f
cw_xtrim1_t7 xdut.xtrim1.t7 0 1.9f
cw_xtrim1_t8 xdut.xtrim1.t8 0 5.9f
cw_xtrim1_t9 xdut.xtrim1.t9 0 1.9f
cw_xtrim1_t10 xdut.xtrim1.t10 0 1.9f
cw_xtrim1_t11 xdut.xtrim1.t11 0 1.9f

* xstage2
cw_xstage2_edge_b xdut.xstage2.edge_b 0 1.8f
cw_xstage2_edge xdut.xstage2.edge 0 1.9f

* xtrim2
cw_xtrim2_t1 xdut.xtrim2.t1 0 2.0f
cw_xtrim2_t2 xdut.xtrim2.t2 0 6.1f
cw_xtrim2_t3 xdut.xtrim2.t3 0 2.0f
cw_xtrim2_t4 xdut.xtrim2.t4 0 6.2f
cw_xtrim2_t5 xdut.xtrim2.t5 0 2.0f
cw_xtrim2_t6 xdut.xtrim2.t6 0 6.2f
cw_xtrim2_t7 xdut.xtrim2.t7 0 2.0f
cw_xtrim2_t8 xdut.xtrim2.t8 0 6.6f
cw_xtrim2_t9 xdut.xtrim2.t9 0 2.0f
cw_xtrim2_t10 xdut.xtrim2.t10 0 2.0f
cw_xtrim2_t11 xdut.xtrim2.t11 0 1.9f

* xstage3
cw_xstage3_edge_b xdut.xstage3.edge_b 0 1.8f
cw_xstage3_edge xdut.xstage3.edge 0 1.9f

* xtrim3
cw_xtrim3_t1 xdut.xtrim3.t1 0 1.9f
cw_xtrim3_t2 xdut.xtrim3.t2 0 6.4f
cw_xtrim3_t3 xdut.xtrim3.t3 0 1.9f
cw_xtrim3_t4 xdut.xtrim3.t4 0 6.5f
cw_xtrim3_t5 xdut.xtrim3.t5 0 1.9f
cw_xtrim3_t6 xdut.xtrim3.t6 0 6.5f
cw_xtrim3_t7 xdut.xtrim3.t7 0 1.9f
cw_xtrim3_t8 xdut.xtrim3.t8 0 6.9f
cw_xtrim3_t9 xdut.xtrim3.t9 0 1.9f
cw_xtrim3_t10 xdut.xtrim3.t10 0 2.0f
cw_xtrim3_t11 xdut.xtrim3.t11 0 1.9f

* xbuffer
cw_xbuffer_vdd_limited xdut.xbuffer.vdd_limited 0 1.5f
cw_xbuffer_vss_limited xdut.xbuffer.vss_limited 0 0.7f
cw_xbuffer_stack xdut.xbuffer.stack 0 1.2f
