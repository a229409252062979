* cap_array, a small stand-in of Magic's extraction with round values
.subckt cap_array P1 P1_BOTTOM Q1 Q1_BOTTOM P2 P2_BOTTOM Q2 Q2_BOTTOM P3 P3_BOTTOM Q3 Q3_BOTTOM
X0 P1 P1_BOTTOM cap_cmim l=15.8u w=15.8u
Cw0 P1 P1_BOTTOM 5e-15
Cw1 P1_BOTTOM Q1_BOTTOM 20e-15
Cw2 P1_BOTTOM Q2_BOTTOM 3e-15
Cw3 Q1_BOTTOM untied_substrate 11e-15
Cw4 P3_BOTTOM Q3 7e-15
Cw5 P2_BOTTOM Q2_BOTTOM 10e-15
Cw6 P1 Q1 4e-15
Rsubstrate untied_substrate 0 1m
.ends cap_array
.subckt other P1_BOTTOM Q1_BOTTOM
Cw9 P1_BOTTOM Q1_BOTTOM 100e-15
.ends other
