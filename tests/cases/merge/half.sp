* half: one inverter of the finger merge tests
.subckt half in out vdd vss
XMn out in vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XMp out in vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
.ends half
