* nicaf_cml1: common-mode load of a node pair driven by one cell
.subckt nicaf_cml1 ap an vreg vss

* self-connected inverters, +0.095 G to the trip point
XMnap ap ap vss vss sg13_lv_nmos w=0.95u l=0.5u ng=1     ; 0.095 of a unit inverter
XMpap ap ap vreg vreg sg13_lv_pmos w=2.85u l=0.5u ng=1   ; n/p 1:3 as the cells
XMnan an an vss vss sg13_lv_nmos w=0.95u l=0.5u ng=1     ; 0.095 of a unit inverter
XMpan an an vreg vreg sg13_lv_pmos w=2.85u l=0.5u ng=1   ; n/p 1:3

* cross-driven inverters, -0.165 G differential
* The cross pair is 0.07 G stronger than the self pair, so the load nulls the driving
* cell's output conductance (A0 is only about 30 dB) and still gives 0.26 G to the common mode.
XMnbp ap an vss vss sg13_lv_nmos w=1.65u l=0.5u ng=1     ; 0.165 of a unit inverter
XMpbp ap an vreg vreg sg13_lv_pmos w=4.95u l=0.5u ng=1   ; n/p 1:3
XMnbn an ap vss vss sg13_lv_nmos w=1.65u l=0.5u ng=1     ; 0.165 of a unit inverter
XMpbn an ap vreg vreg sg13_lv_pmos w=4.95u l=0.5u ng=1   ; n/p 1:3
.ends nicaf_cml1
