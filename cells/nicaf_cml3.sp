* nicaf_cml3: common-mode load of a biquad's first node pair, driven by three cells
.subckt nicaf_cml3 ap an vreg vss

* self-connected inverters, +0.10 G to the trip point
XMnap ap ap vss vss sg13_lv_nmos w=1u l=0.5u ng=1        ; 0.10 of a unit inverter
XMpap ap ap vreg vreg sg13_lv_pmos w=3u l=0.5u ng=1      ; n/p 1:3 as the cells
XMnan an an vss vss sg13_lv_nmos w=1u l=0.5u ng=1        ; 0.10 of a unit inverter
XMpan an an vreg vreg sg13_lv_pmos w=3u l=0.5u ng=1      ; n/p 1:3

* cross-driven inverters, -0.30 G differential
* Three cell outputs load this pair, so the cross pair is 0.20 G stronger than the self
* pair. The common mode sees 0.40 G, which also holds down the input cell's common-mode current.
XMnbp ap an vss vss sg13_lv_nmos w=3u l=0.5u ng=1        ; 0.30 of a unit inverter
XMpbp ap an vreg vreg sg13_lv_pmos w=9u l=0.5u ng=2      ; n/p 1:3, 4.5 um fingers
XMnbn an ap vss vss sg13_lv_nmos w=3u l=0.5u ng=1        ; 0.30 of a unit inverter
XMpbn an ap vreg vreg sg13_lv_pmos w=9u l=0.5u ng=2      ; n/p 1:3
.ends nicaf_cml3
