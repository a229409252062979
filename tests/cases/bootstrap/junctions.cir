* Junction include of the bootstrap cell on its schematic netlist
* Run in a folder that holds bootstrap.spice and junctions.spice.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include bootstrap.spice
xdut in inb out outb vin vss bootstrap
Vin in 0 0.4
Vinb inb 0 0
Vvin vin 0 0.4
Vvss vss 0 0
.include junctions.spice
.control
set num_threads=1
listing expand
op
print v(xdut.t1) v(xdut.t2)
.endc
.end
