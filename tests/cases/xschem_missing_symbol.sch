v {xschem version=3.4.7 file_version=1.2
* a testbench whose symbol cannot be found
}
G {}
K {}
V {}
S {}
E {}
N -40 -60 -40 -30 {lab=vdd}
C {devices/vsource.sym} -40 0 0 0 {name=vsupply value=1.8 savecurrent=false}
C {devices/gnd.sym} -40 30 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} -40 -60 0 0 {name=p1 lab=vdd}
C {nosuch_tunrosc.sym} 200 0 0 0 {name=xdut}
