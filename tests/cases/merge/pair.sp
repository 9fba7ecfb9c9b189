* pair: two half cells on the same nets and a two-finger device, for the finger merge tests
.subckt pair a b vdd vss
X1 a b vdd vss half
X2 a b vdd vss half
XMd b a vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XC1 a vss cap_cmim w=10u l=10u
.ends pair
