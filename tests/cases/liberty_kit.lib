/* Two cells in the shape of the kit's Liberty for the tests; dfxbp_1 CLK as in sky130_fd_sc_hd__ss_n40C_1v60 */
library ("sky130_fd_sc_hd__ss_n40C_1v60") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0017800000;
            clock : "true";
        }
    }
    cell ("sky130_fd_sc_hd__dfxbp_1") {
        area : 23.772800000;
        pin ("CLK") {
            clock : "true";
            internal_power () {
                fall_power ("scalar") {
                    values ("0.0000000000");
                }
            }
            capacitance : 0.0015170000;
            fall_capacitance : 0.0014480000;
            rise_capacitance : 0.0015870000;
        }
        pin ("D") {
            capacitance : 0.0016800000;
        }
    }
}
