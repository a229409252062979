* Stage cell with a line that the flattener cannot read, for the terminal-voltage tests
.subckt stage IN OUT VIN VSS
XN1 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Q1 OUT IN VSS npn13g2
XP1 OUT IN VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends stage
Xdut in out vin 0 stage
.end
