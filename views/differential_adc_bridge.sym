v {xschem version=3.4.7 file_version=1.2
* Two-channel differential ADC bridge symbol
*
* Write one XSPICE adc_bridge instance whose two inputs read each against the
* reference pin, as %vd ports. The model line comes from a code block.
* Write %% for the % of %vd, since xschem drops a single one. Keep a space
* around each @@ token, since xschem reads a bracket next to it as part of
* the pin name. ngspice reads the spaced ports as the bench's.
}
G {}
K {type=primitive
format="@name [ %%vd( @@input1 @@reference ) %%vd( @@input2 @@reference ) ] [ @@output1 @@output2 ] @model"
template="name=abridge_in model=bridge_in"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=input1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=input2 dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=reference dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=output1 dir=out}
B 5 57.5 17.5 62.5 22.5 {name=output2 dir=out}
T {ADC} -15 -7.5 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
T {@model} -20 -32.5 0 0 0.15 0.15 {}
T {1} -35 -27.5 0 0 0.15 0.15 {}
T {2} -35 12.5 0 0 0.15 0.15 {}
T {ref} 5 25 0 0 0.15 0.15 {}
