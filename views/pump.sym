v {xschem version=3.4.7 file_version=1.2
* Pump symbol
*
* Netlist the pump as one line with spice_primitive, since xschem would
* otherwise write an empty pump subcircuit that shadows the extracted one.
* The sim_pinnumber attributes set the port order of cells/pump.spice.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=inout sim_pinnumber=1}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUT dir=out sim_pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=STOP dir=in sim_pinnumber=3}
B 5 97.5 37.5 102.5 42.5 {name=CLKOUT dir=out sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
T {@symname} -27.5 -12.5 0 0 0.35 0.35 {}
T {@name} -80 -80 0 0 0.25 0.25 {}
T {VIN} -75 -47.5 0 0 0.2 0.2 {}
T {STOP} -75 32.5 0 0 0.2 0.2 {}
T {VOUT} 75 -47.5 0 1 0.2 0.2 {}
T {CLKOUT} 75 32.5 0 1 0.2 0.2 {}
T {VSS} -12.5 40 0 0 0.2 0.2 {}
