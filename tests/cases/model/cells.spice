* extracted core and leaf cells, cut down for the model bench tests
.subckt vco_core vbn vbp iref sum dump ref park parkb vdd vss
X0 p1 p6p x1_tail vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
Cw0 dump n1 1.5e-15
Cw1 p1 n1 2e-15
Cw2 p1 vss 10e-15
Cw3 n1 vss 12e-15
Cw4 p2 vss 13e-15
Cw5 n2 vss 13e-15
Cw6 p3 vss 13e-15
Cw7 n3 vss 13e-15
Cw8 p4 vss 13e-15
Cw9 n4 vss 13e-15
Cw10 p5 vss 13e-15
Cw11 n5 vss 13e-15
Cw12 p6p vss 14e-15
Cw13 p6n vss 16e-15
.ends vco_core

.subckt gm_cell inp inn sum dump vbn vbp iref parkb vdd vss
XM1 xn inp t1 vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMl1 xn vbp vdd vdd sg13_lv_pmos w=2.4u l=0.26u ng=1 m=1
.ends
