* Two devices on separate nodes, for the terminal-voltage tests
.subckt pair A B
XA A inner_a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XB B inner_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends pair
Xtop a b pair
.end
