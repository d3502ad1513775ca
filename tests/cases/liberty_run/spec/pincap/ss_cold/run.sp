* run at ss, 1.62 V, -40 C, res high, cap high
.temp -40
.param vdd=1.62
.include cells.spice
