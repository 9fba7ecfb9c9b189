* nicaf_ea error amplifier of the tuning regulator
.subckt nicaf_ea inp inn out vdd vss pbias nbias

* level shift
* The shift sets where the pair sits between its two limits: the tail leaves
* saturation at code 0 when hot and fast, and XMin at code 15 when hot and slow.
* At 3.5 um by 4 um each keeps about 40 mV above its saturation voltage.
XMsp shp pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2   ; 2 uA follower bias, long so both shifts match
XMsn shn pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2   ; same as XMsp
XMfp vss inp shp shp sg13_lv_pmos w=3.5u l=4u ng=1    ; lifts inp by about 0.6 V, well on source to avoid body effect
XMfn vss inn shn shn sg13_lv_pmos w=3.5u l=4u ng=1    ; same as XMfp

* input pair
* The pair is long because its output conductance, about eight times the
* mirror's, sets the gain. At 32 um the gain is near 60, which keeps F within
* about 1.3 mV of the tap while pg moves over codes and corners.
XMip dp shp tail vss sg13_lv_nmos w=5u l=32u ng=1     ; F side, drives the mirror diode so pg rises with F
XMin out shn tail vss sg13_lv_nmos w=5u l=32u ng=1    ; same as XMip, tap side
XMt tail nbias vss vss sg13_lv_nmos w=6u l=4u ng=3    ; 2 uA tail, three units of the bias mirror

* PMOS mirror
XMdp dp dp vdd vdd sg13_lv_pmos w=25u l=8u ng=5       ; weak inversion, diode near the pass gate voltage so the offset stays small
XMop out dp vdd vdd sg13_lv_pmos w=25u l=8u ng=5      ; same as XMdp
.ends nicaf_ea
