* small extracted netlist, written by hand for the net capacitance tests
.subckt small a b c
X0 a b cap_cmim l=10u w=10u
Cw0 a b 3.0f
Cw1 a untied_substrate 6.5f
Cw2 b untied_substrate 2.2e-14
C3 c 0 1p
.ends small
