* Buffers block transient at tt 27 C, VIN = 0.4 V
* Run in a folder that holds buffers.spice, written by tests/test_buffers.py
* from the netlist writers of the block and its subcells.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include buffers.spice
.temp 27
.param vin=0.4 period=200n edge=1n vload=0.8 unit=31.6u

* Drive A and B in opposite phases, first rising edge of A at 100 ns
Vvin vin 0 {vin}
Vvss vss 0 0
Va a 0 pulse(0 {vin} {period/2} {edge} {edge} {period/2-edge} {period})
Vb b 0 pulse({vin} 0 {period/2} {edge} {edge} {period/2-edge} {period})

* Drive R1 a quarter period later, so CLKOUT is told apart from CLK
Vr1 r1 0 pulse(0 {vin} {3*period/4} {edge} {edge} {period/2-edge} {period})

* Load each clock with three pumping capacitors of 1.5 pF, top plates on 0.8 V
Vload load 0 {vload}
Xload_a1 load clk cap_cmim w={unit} l={unit}
Xload_a2 load clk cap_cmim w={unit} l={unit}
Xload_a3 load clk cap_cmim w={unit} l={unit}
Xload_b1 load clkb cap_cmim w={unit} l={unit}
Xload_b2 load clkb cap_cmim w={unit} l={unit}
Xload_b3 load clkb cap_cmim w={unit} l={unit}
Cclkout clkout 0 5f

xdut a b r1 clk clkb clkout vin vss buffers

* Start the capacitor tops at their precharge levels, since T2 has no DC path
.ic v(xdut.xbootstrap_a.t1)={vin} v(xdut.xbootstrap_a.t2)=0 v(xdut.xbootstrap_b.t1)={vin} v(xdut.xbootstrap_b.t2)=0

* Run ten periods and write every wave against one time column
.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
tran 0.2n 2u
wrdata waves.txt v(a) v(b) v(r1) v(clk) v(clkb) v(clkout)
echo "done = 1"
.endc
.end
