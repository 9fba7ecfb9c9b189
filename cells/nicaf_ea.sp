* nicaf_ea error amplifier of the tuning regulator
.subckt nicaf_ea inp inn out vdd vss pbias nbias

* level shift
XMsp shp pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2   ; 2 uA follower bias, long so both shifts match
XMsn shn pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2   ; same as XMsp
XMfp vss inp shp shp sg13_lv_pmos w=5u l=2u ng=1      ; lifts inp by about 0.5 V, well on source to avoid body effect
XMfn vss inn shn shn sg13_lv_pmos w=5u l=2u ng=1      ; same as XMfp

* input pair
XMip dp shp tail vss sg13_lv_nmos w=10u l=2u ng=2     ; near weak inversion, low Vgs leaves the tail about 0.25 V
XMin dn shn tail vss sg13_lv_nmos w=10u l=2u ng=2     ; same as XMip
XMt tail nbias vss vss sg13_lv_nmos w=6u l=4u ng=3    ; 2 uA tail, three units of the bias mirror

* PMOS mirrors
XMdp dp dp vdd vdd sg13_lv_pmos w=20u l=4u ng=4       ; weak inversion, so out can rise to within 0.25 V of vdd
XMop out dp vdd vdd sg13_lv_pmos w=20u l=4u ng=4      ; same as XMdp
XMdn dn dn vdd vdd sg13_lv_pmos w=20u l=4u ng=4       ; same as XMdp
XMon ni dn vdd vdd sg13_lv_pmos w=20u l=4u ng=4       ; same as XMdp

* cascoded NMOS mirror
* An NMOS alone gives a gain near 30 at any length in this kit, so the
* output branch is cascoded. The gain then comes from the PMOS side.
XMnc ni ni nm vss sg13_lv_nmos w=2u l=4u ng=1         ; cascode diode, 1 uA
XMnb nm nm vss vss sg13_lv_nmos w=2u l=4u ng=1        ; mirror diode, 1 uA
XMoc out ni no vss sg13_lv_nmos w=2u l=4u ng=1        ; same as XMnc
XMob no nm vss vss sg13_lv_nmos w=2u l=4u ng=1        ; same as XMnb
.ends nicaf_ea
