* tunrosc trim string
* Written by ip/tunrosc_trim.py; edit the script, not this file.

.subckt tunrosc_trim VDD VSS near far TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_N TRIM3_N TRIM2_N TRIM1_N TRIM0_N

* bit 0
xr1 near t1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.2
xsw0_n near TRIM0_N t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0_p near TRIM0 t1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xr2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.54
xr3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.54
xsw1_n t1 TRIM1_N t3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1_p t1 TRIM1 t3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xr4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.25
xr5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=5.25
xr6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=5.25
xr7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=5.25
xsw2_n t3 TRIM2_N t7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2_p t3 TRIM2 t7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xr8 t7 t8 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr9 t8 t9 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr10 t9 t10 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr11 t10 t11 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr12 t11 t12 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr13 t12 t13 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr14 t13 t14 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xr15 t14 t15 VSS sky130_fd_pr__res_high_po w=0.35 l=5.34
xsw3_n t7 TRIM3_N t15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3_p t7 TRIM3 t15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
xr16 t15 t16 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr17 t16 t17 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr18 t17 t18 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr19 t18 t19 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr20 t19 t20 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr21 t20 t21 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr22 t21 t22 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr23 t22 t23 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr24 t23 t24 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr25 t24 t25 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr26 t25 t26 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr27 t26 t27 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr28 t27 t28 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr29 t28 t29 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr30 t29 t30 VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xr31 t30 far VSS sky130_fd_pr__res_high_po w=0.35 l=5.99
xsw4_n t15 TRIM4_N far VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4_p t15 TRIM4 far VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tunrosc_trim
