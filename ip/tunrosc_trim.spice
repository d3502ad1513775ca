* tunrosc trim string
* Written by ip/tunrosc_trim.py; edit the script, not this file.

.subckt tunrosc_trim VDD VSS near far TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_N TRIM3_N TRIM2_N TRIM1_N TRIM0_N

* bit 0
xr1 near t1 VSS sky130_fd_pr__res_high_po_0p35 l=1.123
xr2 t1 t2 VSS sky130_fd_pr__res_high_po_0p35 l=1.123
xsw0_n near TRIM0_N t2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0_p near TRIM0 t2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xr3 t2 t3 VSS sky130_fd_pr__res_high_po_0p35 l=2.706
xr4 t3 t4 VSS sky130_fd_pr__res_high_po_0p35 l=2.706
xsw1_n t2 TRIM1_N t4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1_p t2 TRIM1 t4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xr5 t4 t5 VSS sky130_fd_pr__res_high_po_0p35 l=5.876
xr6 t5 t6 VSS sky130_fd_pr__res_high_po_0p35 l=5.876
xsw2_n t4 TRIM2_N t6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2_p t4 TRIM2 t6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xr7 t6 t7 VSS sky130_fd_pr__res_high_po_0p35 l=12.933
xr8 t7 t8 VSS sky130_fd_pr__res_high_po_0p35 l=12.933
xsw3_n t6 TRIM3_N t8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3_p t6 TRIM3 t8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
xr9 t8 t9 VSS sky130_fd_pr__res_high_po_0p35 l=15.078
xr10 t9 t10 VSS sky130_fd_pr__res_high_po_0p35 l=15.078
xr11 t10 t11 VSS sky130_fd_pr__res_high_po_0p35 l=15.078
xr12 t11 far VSS sky130_fd_pr__res_high_po_0p35 l=15.078
xsw4_n t8 TRIM4_N far VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4_p t8 TRIM4 far VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tunrosc_trim
