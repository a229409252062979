v {xschem version=3.4.7 file_version=1.2
* Burst controller symbol
*
* Write the d_cosim instance of rtl/burst_controller.v. d_cosim matches ports
* by position, so the format lists them in the order of the Verilog port list.
* Keep a space around each @@ token, since xschem reads a bracket next to it
* as part of the pin name.
* The model line comes from a code block of the schematic.
}
G {}
K {type=primitive
format="@name [ @@ABOVE @@CLKOUT ] [ @@STOP ] @model"
template="name=acontroller model=controller"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ABOVE dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLKOUT dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=STOP dir=out}
T {burst_controller} -55 -7.5 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {d_cosim model @model} -60 45 0 0 0.15 0.15 {}
T {ABOVE} -55 -27.5 0 0 0.15 0.15 {}
T {CLKOUT} -55 12.5 0 0 0.15 0.15 {}
T {STOP} 55 -7.5 0 1 0.15 0.15 {}
