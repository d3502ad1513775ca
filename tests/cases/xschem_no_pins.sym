v {xschem version=3.4.7 file_version=1.2
* a symbol body with no pins
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
T {@symname} 20 -30 0 0 0.3 0.3 {}
