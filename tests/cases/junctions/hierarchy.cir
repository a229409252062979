* Top-level elements on nodes inside subcircuit instances, ngspice 45

.subckt leaf a b
R1 a m1 1k
R2 m1 b 1k
.ends leaf

.subckt inner a b
R1 a n1 1k
R2 n1 b 1k
X1 a b leaf
.ends inner

.subckt onecap p n
C1 p n 1p
.ends onecap

V1 in 0 dc 0 ac 1
XDUT in 0 inner

* Attach 1 pF to the internal node n1 in lower case
C1 xdut.n1 0 1p
* Attach 1 pF more to the same node in upper case
C2 XDUT.N1 0 1p
* Attach 1 pF two levels down through a subcircuit instance
Xcap xdut.x1.m1 0 onecap
* Name the port a of xdut by its path, which ngspice takes as a new node
R3 xdut.a 0 1meg

.control
set num_threads=1
ac lin 1 1e6 1e6
let phase_n1 = cph(v(xdut.n1))
let phase_m1 = cph(v(xdut.x1.m1))
let port_a = mag(v(xdut.a))
print phase_n1 phase_m1 port_a
listing expand
.endc
.end
