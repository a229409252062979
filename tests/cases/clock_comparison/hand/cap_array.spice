* cap_array, extracted by Magic
.subckt cap_array P1 P1_BOTTOM Q1 Q1_BOTTOM P2 P2_BOTTOM Q2 Q2_BOTTOM P3 P3_BOTTOM Q3 Q3_BOTTOM
X0 Q1 Q1_BOTTOM cap_cmim l=15.8u w=15.8u
X1 Q2 Q2_BOTTOM cap_cmim l=15.8u w=15.8u
X2 P1 P1_BOTTOM cap_cmim l=15.8u w=15.8u
X3 Q3 Q3_BOTTOM cap_cmim l=15.8u w=15.8u
X4 Q3 Q3_BOTTOM cap_cmim l=15.8u w=15.8u
X5 Q3 Q3_BOTTOM cap_cmim l=15.8u w=15.8u
X6 P1 P1_BOTTOM cap_cmim l=15.8u w=15.8u
X7 P2 P2_BOTTOM cap_cmim l=15.8u w=15.8u
X8 P1 P1_BOTTOM cap_cmim l=15.8u w=15.8u
X9 P2 P2_BOTTOM cap_cmim l=15.8u w=15.8u
X10 Q2 Q2_BOTTOM cap_cmim l=15.8u w=15.8u
X11 P3 P3_BOTTOM cap_cmim l=15.8u w=15.8u
X12 P3 P3_BOTTOM cap_cmim l=15.8u w=15.8u
X13 Q1 Q1_BOTTOM cap_cmim l=15.8u w=15.8u
X14 P3 P3_BOTTOM cap_cmim l=15.8u w=15.8u
X15 P2 P2_BOTTOM cap_cmim l=15.8u w=15.8u
X16 P2 P2_BOTTOM cap_cmim l=15.8u w=15.8u
X17 Q1 Q1_BOTTOM cap_cmim l=15.8u w=15.8u
X18 P3 P3_BOTTOM cap_cmim l=15.8u w=15.8u
X19 Q3 Q3_BOTTOM cap_cmim l=15.8u w=15.8u
X20 P1 P1_BOTTOM cap_cmim l=15.8u w=15.8u
X21 Q2 Q2_BOTTOM cap_cmim l=15.8u w=15.8u
X22 Q2 Q2_BOTTOM cap_cmim l=15.8u w=15.8u
X23 Q1 Q1_BOTTOM cap_cmim l=15.8u w=15.8u
Cw0 P1 P1_BOTTOM 5.61567e-15
Cw1 P1 P2 5.0856e-16
Cw2 P1 P2_BOTTOM 1.12998e-15
Cw3 P1 P3 4.7038e-16
Cw4 P1 P3_BOTTOM 1.14714e-15
Cw5 P1 Q1 1.73909e-14
Cw6 P1 Q1_BOTTOM 1.4692e-15
Cw7 P1 Q2 4.817e-16
Cw8 P1 Q2_BOTTOM 1.13583e-15
Cw9 P1 Q3 5.8351e-16
Cw10 P1 Q3_BOTTOM 1.24682e-15
Cw11 P1 untied_substrate 6.74881e-15
Cw12 P1_BOTTOM P2 3.2681e-16
Cw13 P1_BOTTOM P2_BOTTOM 2.3034e-16
Cw14 P1_BOTTOM P3 3.4267e-16
Cw15 P1_BOTTOM P3_BOTTOM 2.2715e-16
Cw16 P1_BOTTOM Q1 7.0208e-16
Cw17 P1_BOTTOM Q1_BOTTOM 1.80298e-14
Cw18 P1_BOTTOM Q2 3.3099e-16
Cw19 P1_BOTTOM Q2_BOTTOM 2.2798e-16
Cw20 P1_BOTTOM Q3 1.37993e-14
Cw21 P1_BOTTOM Q3_BOTTOM 1.67568e-15
Cw22 P1_BOTTOM untied_substrate 1.31054e-14
Cw23 P2 P2_BOTTOM 4.83131e-15
Cw24 P2 P3 6.119e-16
Cw25 P2 P3_BOTTOM 3.5111e-16
Cw26 P2 Q1 1.73473e-14
Cw27 P2 Q1_BOTTOM 7.1038e-16
Cw28 P2 Q2 1.74495e-14
Cw29 P2 Q2_BOTTOM 6.9977e-16
Cw30 P2 Q3 4.2324e-16
Cw31 P2 Q3_BOTTOM 3.9758e-16
Cw32 P2 untied_substrate 4.16546e-15
Cw33 P2_BOTTOM P3 3.389e-16
Cw34 P2_BOTTOM P3_BOTTOM 2.3045e-16
Cw35 P2_BOTTOM Q1 6.7696e-16
Cw36 P2_BOTTOM Q1_BOTTOM 1.80299e-14
Cw37 P2_BOTTOM Q2 7.259e-16
Cw38 P2_BOTTOM Q2_BOTTOM 1.81812e-14
Cw39 P2_BOTTOM Q3 3.4308e-16
Cw40 P2_BOTTOM Q3_BOTTOM 1.04517e-15
Cw41 P2_BOTTOM untied_substrate 1.15109e-14
Cw42 P3 P3_BOTTOM 4.84701e-15
Cw43 P3 Q1 5.7675e-16
Cw44 P3 Q1_BOTTOM 3.4661e-16
Cw45 P3 Q2 1.73172e-14
Cw46 P3 Q2_BOTTOM 7.2002e-16
Cw47 P3 Q3 1.73072e-14
Cw48 P3 Q3_BOTTOM 7.4058e-16
Cw49 P3 untied_substrate 4.1688e-15
Cw50 P3_BOTTOM Q1 3.7668e-16
Cw51 P3_BOTTOM Q1_BOTTOM 6.1828e-16
Cw52 P3_BOTTOM Q2 6.9412e-16
Cw53 P3_BOTTOM Q2_BOTTOM 1.80299e-14
Cw54 P3_BOTTOM Q3 7.3133e-16
Cw55 P3_BOTTOM Q3_BOTTOM 1.8847e-14
Cw56 P3_BOTTOM untied_substrate 1.14451e-14
Cw57 Q1 Q1_BOTTOM 4.82796e-15
Cw58 Q1 Q2 4.704e-16
Cw59 Q1 Q2_BOTTOM 3.3981e-16
Cw60 Q1 Q3 6.9592e-16
Cw61 Q1 Q3_BOTTOM 3.9758e-16
Cw62 Q1 untied_substrate 4.10802e-15
Cw63 Q1_BOTTOM Q2 3.3512e-16
Cw64 Q1_BOTTOM Q2_BOTTOM 2.3045e-16
Cw65 Q1_BOTTOM Q3 3.5098e-16
Cw66 Q1_BOTTOM Q3_BOTTOM 1.04434e-15
Cw67 Q1_BOTTOM untied_substrate 1.14451e-14
Cw68 Q2 Q2_BOTTOM 4.83657e-15
Cw69 Q2 Q3 4.3934e-16
Cw70 Q2 Q3_BOTTOM 3.9758e-16
Cw71 Q2 untied_substrate 4.19315e-15
Cw72 Q2_BOTTOM Q3 3.4475e-16
Cw73 Q2_BOTTOM Q3_BOTTOM 1.04753e-15
Cw74 Q2_BOTTOM untied_substrate 1.15109e-14
Cw75 Q3 Q3_BOTTOM 4.89217e-15
Cw76 Q3 untied_substrate 6.17064e-15
Cw77 Q3_BOTTOM untied_substrate 1.33807e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
