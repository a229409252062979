* Junction capacitance of a generated include, attached by hierarchical node names

* Run in a folder that holds the kit's .spiceinit and the include junctions.spice
.lib cornerDIO.lib dio_tt

* Stand in for an extracted cell. Each port reaches an internal node through 1 ohm,
* so the include must attach to the internal nodes by their flattened names.
.subckt dut tap iso vss well vss2
Rtap tap pw 1
Riso iso nw 1
Rvss vss sub 1
Rwell well nwp 1
Rvss2 vss2 sub2 1
.ends dut

Xdut tap iso vss well vss2 dut
Vtap tap 0 0
Viso iso 0 dc 0 ac 1
Vvss vss 0 0
Vwell well 0 dc 0 ac 1
Vvss2 vss2 0 0

.include junctions.spice

.control
set num_threads=1
* Measure at 0 V reverse bias
ac lin 1 1e6 1e6
let c_pwell_0 = imag(i(vtap)) / (2 * pi * 1e6)
let c_tub_0 = imag(i(vvss)) / (2 * pi * 1e6)
let c_nwell_0 = imag(i(vvss2)) / (2 * pi * 1e6)
print c_pwell_0 c_tub_0 c_nwell_0
* Measure at 1 V reverse bias
alter viso dc = 1
alter vwell dc = 1
ac lin 1 1e6 1e6
let c_pwell_1 = imag(i(vtap)) / (2 * pi * 1e6)
let c_tub_1 = imag(i(vvss)) / (2 * pi * 1e6)
let c_nwell_1 = imag(i(vvss2)) / (2 * pi * 1e6)
print c_pwell_1 c_tub_1 c_nwell_1
listing expand
.endc
.end
