* Stacked inverter inside a stage cell, for the terminal-voltage tests
.subckt half A Y VIN VSS
XN1 Y A NSERIES VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2 NSERIES A VSS VSS sg13_lv_nmos
+ w=0.3u l=0.13u ng=1
.ends half
.subckt stage IN OUT VIN VSS
Xstage1 IN OUT VIN VSS half
XP1 OUT IN VIN VIN sg13_lv_pmos w = 0.6u l = 0.13u ng=1 ; spaces around = on purpose
XC1 OUT VSS cap_cmim w=5u l=5u
.ends stage
Vvin vin 0 0.4
Xdut in out vin 0 stage
Cload out 0 1f
.control
tran 1n 1u
.endc
.end
