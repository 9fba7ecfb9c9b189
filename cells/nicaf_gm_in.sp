* nicaf_gm_in: the transconductor sized for matching, bq1's input cell
* The NMOS is five 0.5 um segments in series at five times the unit width and the PMOS two
* at twice the width. Series unit-length segments keep the threshold of the 0.5 um cells, and
* most of the gate area goes to the NMOS, whose threshold mismatch per area is the larger.
.subckt nicaf_gm_in inp inn outp outn yp yn vreg vss

* main inverter, outp side
XMn1pa outp inn n1p1 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; 25x unit gate area, 6 % wide to match the unit Gm
XMn1pb n1p1 inn n1p2 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn1pc n1p2 inn n1p3 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn1pd n1p3 inn n1p4 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn1pe n1p4 inn vss vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMp1pa outp inn p1p1 vreg sg13_lv_pmos w=61u l=0.5u ng=12       ; 4x unit gate area, n/p 1:3 in W/L
XMp1pb p1p1 inn vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12       ; series segment

* main inverter, outn side
XMn1na outn inp n1n1 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; as outp side
XMn1nb n1n1 inp n1n2 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn1nc n1n2 inp n1n3 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn1nd n1n3 inp n1n4 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn1ne n1n4 inp vss vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMp1na outn inp p1n1 vreg sg13_lv_pmos w=61u l=0.5u ng=12       ; as outp side
XMp1nb p1n1 inp vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12       ; series segment

* copy stage, yp = -alpha v(inp)
XMn2pa yp inp n2p1 vss sg13_lv_nmos w=52.8u l=0.5u ng=10        ; full size copy
XMn2pb n2p1 inp n2p2 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn2pc n2p2 inp n2p3 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn2pd n2p3 inp n2p4 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn2pe n2p4 inp vss vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMp2pa yp inp p2p1 vreg sg13_lv_pmos w=61u l=0.5u ng=12         ; full size copy
XMp2pb p2p1 inp vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12       ; series segment

* copy stage, yn = -alpha v(inn)
XMn2na yn inn n2n1 vss sg13_lv_nmos w=52.8u l=0.5u ng=10        ; full size copy
XMn2nb n2n1 inn n2n2 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn2nc n2n2 inn n2n3 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn2nd n2n3 inn n2n4 vss sg13_lv_nmos w=52.8u l=0.5u ng=10      ; series segment
XMn2ne n2n4 inn vss vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMp2na yn inn p2n1 vreg sg13_lv_pmos w=61u l=0.5u ng=12         ; full size copy
XMp2nb p2n1 inn vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12       ; series segment

* copy loads, diode connected
XMn3pa yp yp n3p1 vss sg13_lv_nmos w=52u l=0.5u ng=10        ; 1.5 % narrow for the copy and diode output conductance
XMn3pb n3p1 yp n3p2 vss sg13_lv_nmos w=52u l=0.5u ng=10      ; series segment
XMn3pc n3p2 yp n3p3 vss sg13_lv_nmos w=52u l=0.5u ng=10      ; series segment
XMn3pd n3p3 yp n3p4 vss sg13_lv_nmos w=52u l=0.5u ng=10      ; series segment
XMn3pe n3p4 yp vss vss sg13_lv_nmos w=52u l=0.5u ng=10       ; series segment
XMp3pa yp yp p3p1 vreg sg13_lv_pmos w=60.1u l=0.5u ng=12       ; 1.5 % narrow
XMp3pb p3p1 yp vreg vreg sg13_lv_pmos w=60.1u l=0.5u ng=12     ; series segment
XMn3na yn yn n3n1 vss sg13_lv_nmos w=52u l=0.5u ng=10        ; 1.5 % narrow
XMn3nb n3n1 yn n3n2 vss sg13_lv_nmos w=52u l=0.5u ng=10      ; series segment
XMn3nc n3n2 yn n3n3 vss sg13_lv_nmos w=52u l=0.5u ng=10      ; series segment
XMn3nd n3n3 yn n3n4 vss sg13_lv_nmos w=52u l=0.5u ng=10      ; series segment
XMn3ne n3n4 yn vss vss sg13_lv_nmos w=52u l=0.5u ng=10       ; series segment
XMp3na yn yn p3n1 vreg sg13_lv_pmos w=60.1u l=0.5u ng=12       ; 1.5 % narrow
XMp3nb p3n1 yn vreg vreg sg13_lv_pmos w=60.1u l=0.5u ng=12     ; series segment

* cross inverter, outp side
XMn4pa outp yp n4p1 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; equal to the main inverter
XMn4pb n4p1 yp n4p2 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMn4pc n4p2 yp n4p3 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMn4pd n4p3 yp n4p4 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMn4pe n4p4 yp vss vss sg13_lv_nmos w=52.8u l=0.5u ng=10        ; series segment
XMp4pa outp yp p4p1 vreg sg13_lv_pmos w=61u l=0.5u ng=12        ; equal to the main inverter
XMp4pb p4p1 yp vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12        ; series segment

* cross inverter, outn side
XMn4na outn yn n4n1 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; equal to the main inverter
XMn4nb n4n1 yn n4n2 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMn4nc n4n2 yn n4n3 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMn4nd n4n3 yn n4n4 vss sg13_lv_nmos w=52.8u l=0.5u ng=10       ; series segment
XMn4ne n4n4 yn vss vss sg13_lv_nmos w=52.8u l=0.5u ng=10        ; series segment
XMp4na outn yn p4n1 vreg sg13_lv_pmos w=61u l=0.5u ng=12        ; equal to the main inverter
XMp4nb p4n1 yn vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12        ; series segment
.ends nicaf_gm_in
