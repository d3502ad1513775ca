* tunrosc switches: closed trim string and one transmission gate, small-signal resistance

* supplies and trim levels
vsupply vdd 0 {vdd}
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}

* Every device sits at its own level with half of vstep above and half below it,
* so one sweep of vstep gives a centred difference at all levels at once.
vstep step 0 0

* whole string at code 0, near to far
vlevel_string10 string10_level 0 {0.1*vdd}
estring10_near string10_drive string10_level step 0 0.5
estring10_far string10_far string10_level step 0 -0.5
vsense_string10 string10_drive string10_near 0
xstring10 vdd 0 string10_near string10_far trim_low trim_low trim_low trim_low trim_low
+ trim_high trim_high trim_high trim_high trim_high tunrosc_trim

vlevel_string25 string25_level 0 {0.25*vdd}
estring25_near string25_drive string25_level step 0 0.5
estring25_far string25_far string25_level step 0 -0.5
vsense_string25 string25_drive string25_near 0
xstring25 vdd 0 string25_near string25_far trim_low trim_low trim_low trim_low trim_low
+ trim_high trim_high trim_high trim_high trim_high tunrosc_trim

vlevel_string75 string75_level 0 {0.75*vdd}
estring75_near string75_drive string75_level step 0 0.5
estring75_far string75_far string75_level step 0 -0.5
vsense_string75 string75_drive string75_near 0
xstring75 vdd 0 string75_near string75_far trim_low trim_low trim_low trim_low trim_low
+ trim_high trim_high trim_high trim_high trim_high tunrosc_trim

vlevel_string90 string90_level 0 {0.9*vdd}
estring90_near string90_drive string90_level step 0 0.5
estring90_far string90_far string90_level step 0 -0.5
vsense_string90 string90_drive string90_near 0
xstring90 vdd 0 string90_near string90_far trim_low trim_low trim_low trim_low trim_low
+ trim_high trim_high trim_high trim_high trim_high tunrosc_trim

* one closed gate, sized as in the string
vlevel_gate10 gate10_level 0 {0.1*vdd}
egate10_near gate10_drive gate10_level step 0 0.5
egate10_far gate10_far gate10_level step 0 -0.5
vsense_gate10 gate10_drive gate10_near 0
xgate10_n gate10_near trim_high gate10_far 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate10_p gate10_near trim_low gate10_far vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vlevel_gate25 gate25_level 0 {0.25*vdd}
egate25_near gate25_drive gate25_level step 0 0.5
egate25_far gate25_far gate25_level step 0 -0.5
vsense_gate25 gate25_drive gate25_near 0
xgate25_n gate25_near trim_high gate25_far 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate25_p gate25_near trim_low gate25_far vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vlevel_gate75 gate75_level 0 {0.75*vdd}
egate75_near gate75_drive gate75_level step 0 0.5
egate75_far gate75_far gate75_level step 0 -0.5
vsense_gate75 gate75_drive gate75_near 0
xgate75_n gate75_near trim_high gate75_far 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate75_p gate75_near trim_low gate75_far vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vlevel_gate90 gate90_level 0 {0.9*vdd}
egate90_near gate90_drive gate90_level step 0 0.5
egate90_far gate90_far gate90_level step 0 -0.5
vsense_gate90 gate90_drive gate90_near 0
xgate90_n gate90_near trim_high gate90_far 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate90_p gate90_near trim_low gate90_far vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0 resistors alone, mid supply, at the unit length of ip/tunrosc_trim.py
vlevel_bit0 bit0_level 0 {0.5*vdd}
ebit0_near bit0_drive bit0_level step 0 0.5
ebit0_far bit0_far bit0_level step 0 -0.5
vsense_bit0 bit0_drive bit0_near 0
xbit0_r1 bit0_near bit0_tap 0 sky130_fd_pr__res_high_po_0p35 l=1.123
xbit0_r2 bit0_tap bit0_far 0 sky130_fd_pr__res_high_po_0p35 l=1.123

.control
dc vstep -2m 2m 2m
let step_v = v(step)[2] - v(step)[0]
let string_10_kohm = 1e-3*step_v/(i(vsense_string10)[2] - i(vsense_string10)[0])
let string_25_kohm = 1e-3*step_v/(i(vsense_string25)[2] - i(vsense_string25)[0])
let string_75_kohm = 1e-3*step_v/(i(vsense_string75)[2] - i(vsense_string75)[0])
let string_90_kohm = 1e-3*step_v/(i(vsense_string90)[2] - i(vsense_string90)[0])
let gate_10_kohm = 1e-3*step_v/(i(vsense_gate10)[2] - i(vsense_gate10)[0])
let gate_25_kohm = 1e-3*step_v/(i(vsense_gate25)[2] - i(vsense_gate25)[0])
let gate_75_kohm = 1e-3*step_v/(i(vsense_gate75)[2] - i(vsense_gate75)[0])
let gate_90_kohm = 1e-3*step_v/(i(vsense_gate90)[2] - i(vsense_gate90)[0])
let bit0_resistors_kohm = 1e-3*step_v/(i(vsense_bit0)[2] - i(vsense_bit0)[0])
print string_10_kohm string_25_kohm string_75_kohm string_90_kohm
print gate_10_kohm gate_25_kohm gate_75_kohm gate_90_kohm
print bit0_resistors_kohm
.endc
.end
