* wire loads with one node misspelled (xstage2.edgeb)
cw_n1 xdut.n1 0 7.8f
cw_xstage2_edge_b xdut.xstage2.edgeb 0 1.8f
cw_xtrim3_t11 xdut.xtrim3.t11 0 1.9f
