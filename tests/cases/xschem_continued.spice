* tunrosc with its port list and an instance split over continuation lines

.subckt tunrosc VDD VSS EN
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CLK trim_offset=0
.ends tunrosc

xdut vdd 0 enable trim4 trim3
+ trim2 trim1 trim0 clk tunrosc trim_offset=1
.end
