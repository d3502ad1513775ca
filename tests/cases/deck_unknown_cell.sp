* instance of a subcircuit that is not defined
v1 in 0 1
x1 in 0 nocell
.control
op
.endc
.end
