* nicaf_gm: pseudo-differential inverter transconductor with common-mode feedforward
.subckt nicaf_gm inp inn outp outn yp yn vreg vss

* main inverters, driven by the opposite input
XMn1p outp inn vss vss sg13_lv_nmos w=10u l=0.5u ng=2    ; unit: G = 1 mS at code 8 in moderate inversion, 5 um fingers
XMp1p outp inn vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6  ; n/p 1:3 puts the trip point near 0.44 vreg
XMn1n outn inp vss vss sg13_lv_nmos w=10u l=0.5u ng=2    ; unit
XMp1n outn inp vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6  ; unit

* copy stages: yp = -alpha v(inp), yn = -alpha v(inn)
XMn2p yp inp vss vss sg13_lv_nmos w=10u l=0.5u ng=2      ; full size, so alpha is a ratio of like devices
XMp2p yp inp vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6    ; full size
XMn2n yn inn vss vss sg13_lv_nmos w=10u l=0.5u ng=2      ; full size
XMp2n yn inn vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6    ; full size

* copy loads, diode connected
XMn3p yp yp vss vss sg13_lv_nmos w=9.5u l=0.5u ng=2      ; 5 % narrow: the copy and diode output conductance would leave alpha 6 % low
XMp3p yp yp vreg vreg sg13_lv_pmos w=28.5u l=0.5u ng=6   ; 5 % narrow, same finger count
XMn3n yn yn vss vss sg13_lv_nmos w=9.5u l=0.5u ng=2      ; 5 % narrow
XMp3n yn yn vreg vreg sg13_lv_pmos w=28.5u l=0.5u ng=6   ; 5 % narrow

* cross inverters, driven by the same-side copy
XMn4p outp yp vss vss sg13_lv_nmos w=10u l=0.5u ng=2     ; equal to the main inverter, so the common mode cancels
XMp4p outp yp vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6   ; equal to the main inverter
XMn4n outn yn vss vss sg13_lv_nmos w=10u l=0.5u ng=2     ; equal to the main inverter
XMp4n outn yn vreg vreg sg13_lv_pmos w=30u l=0.5u ng=6   ; equal to the main inverter
.ends nicaf_gm
