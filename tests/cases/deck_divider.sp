* resistor divider, half of 1 V
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
