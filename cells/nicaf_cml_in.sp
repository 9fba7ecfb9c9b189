* nicaf_cml_in: common-mode load of bq1's first node pair, behind the input cell
.subckt nicaf_cml_in ap an vreg vss

* self-connected inverters, +0.125 G to the trip point
XMnap ap ap vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1      ; 0.125 of a unit inverter
XMpap ap ap vreg vreg sg13_lv_pmos w=3.75u l=0.5u ng=1    ; n/p 1:3 as the cells
XMnan an an vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1      ; 0.125 of a unit inverter
XMpan an an vreg vreg sg13_lv_pmos w=3.75u l=0.5u ng=1    ; n/p 1:3

* cross-driven inverters, -0.275 G differential
* Two unit cells and the stacked input cell (0.4 of a unit's output conductance) load this
* pair, so the cross pair is 0.15 G stronger than the self pair. The common mode sees 0.40 G.
XMnbp ap an vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1      ; 0.275 of a unit inverter
XMpbp ap an vreg vreg sg13_lv_pmos w=8.25u l=0.5u ng=2    ; n/p 1:3, 4.1 um fingers
XMnbn an ap vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1      ; 0.275 of a unit inverter
XMpbn an ap vreg vreg sg13_lv_pmos w=8.25u l=0.5u ng=2    ; n/p 1:3
.ends nicaf_cml_in
