v {xschem version=3.4.7 file_version=1.2
* tunrosc.sym with the EN and TRIM4 pins swapped in file order, which must fail the pin check
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* tunrosc is defined in ip/tunrosc.spice and the ip/ netlists it calls, which the testbench includes"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM4 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CLK dir=out}
T {VDD} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 72 0 0 0.2 0.2 {hcenter=true}
T {EN} -75 -67 0 0 0.2 0.2 {}
T {TRIM4} -75 -27 0 0 0.2 0.2 {}
T {TRIM3} -75 -7 0 0 0.2 0.2 {}
T {TRIM2} -75 13 0 0 0.2 0.2 {}
T {TRIM1} -75 33 0 0 0.2 0.2 {}
T {TRIM0} -75 53 0 0 0.2 0.2 {}
T {CLK} 75 -7 0 1 0.2 0.2 {}
T {@symname} 20 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -110 0 0 0.2 0.2 {}
