* nicaf_gm_in: the transconductor sized for matching, bq1's input cell
* Each device is three unit-length segments in series at three times the width, so the
* gate area is nine times the unit's at the same W/L and the threshold keeps tracking
* the 0.5 um cells (a single 1.5 um device sits about 60 mV lower).
.subckt nicaf_gm_in inp inn outp outn vreg vss

* main inverter, outp side
XMn1pa outp inn n1p1 vss sg13_lv_nmos w=31.2u l=0.5u ng=6     ; 3x unit width per segment for 9x area, 4 % more to match the unit Gm
XMn1pb n1p1 inn n1p2 vss sg13_lv_nmos w=31.2u l=0.5u ng=6     ; series segment
XMn1pc n1p2 inn vss vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; series segment
XMp1pa outp inn p1p1 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; 3x unit width, n/p 1:3
XMp1pb p1p1 inn p1p2 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment
XMp1pc p1p2 inn vreg vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment

* main inverter, outn side
XMn1na outn inp n1n1 vss sg13_lv_nmos w=31.2u l=0.5u ng=6     ; as outp side
XMn1nb n1n1 inp n1n2 vss sg13_lv_nmos w=31.2u l=0.5u ng=6     ; series segment
XMn1nc n1n2 inp vss vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; series segment
XMp1na outn inp p1n1 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; as outp side
XMp1nb p1n1 inp p1n2 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment
XMp1nc p1n2 inp vreg vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment

* copy stage, yp = -alpha v(inp)
XMn2pa yp inp n2p1 vss sg13_lv_nmos w=31.2u l=0.5u ng=6       ; full size copy
XMn2pb n2p1 inp n2p2 vss sg13_lv_nmos w=31.2u l=0.5u ng=6     ; series segment
XMn2pc n2p2 inp vss vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; series segment
XMp2pa yp inp p2p1 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18     ; full size copy
XMp2pb p2p1 inp p2p2 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment
XMp2pc p2p2 inp vreg vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment

* copy stage, yn = -alpha v(inn)
XMn2na yn inn n2n1 vss sg13_lv_nmos w=31.2u l=0.5u ng=6       ; full size copy
XMn2nb n2n1 inn n2n2 vss sg13_lv_nmos w=31.2u l=0.5u ng=6     ; series segment
XMn2nc n2n2 inn vss vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; series segment
XMp2na yn inn p2n1 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18     ; full size copy
XMp2nb p2n1 inn p2n2 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment
XMp2nc p2n2 inn vreg vreg sg13_lv_pmos w=93.6u l=0.5u ng=18   ; series segment

* copy loads, diode connected
XMn3pa yp yp n3p1 vss sg13_lv_nmos w=30.6u l=0.5u ng=6      ; 2 % narrow: the stacked devices have less output conductance to cancel
XMn3pb n3p1 yp n3p2 vss sg13_lv_nmos w=30.6u l=0.5u ng=6    ; series segment
XMn3pc n3p2 yp vss vss sg13_lv_nmos w=30.6u l=0.5u ng=6     ; series segment
XMp3pa yp yp p3p1 vreg sg13_lv_pmos w=91.8u l=0.5u ng=18    ; 2 % narrow
XMp3pb p3p1 yp p3p2 vreg sg13_lv_pmos w=91.8u l=0.5u ng=18  ; series segment
XMp3pc p3p2 yp vreg vreg sg13_lv_pmos w=91.8u l=0.5u ng=18  ; series segment
XMn3na yn yn n3n1 vss sg13_lv_nmos w=30.6u l=0.5u ng=6      ; 2 % narrow
XMn3nb n3n1 yn n3n2 vss sg13_lv_nmos w=30.6u l=0.5u ng=6    ; series segment
XMn3nc n3n2 yn vss vss sg13_lv_nmos w=30.6u l=0.5u ng=6     ; series segment
XMp3na yn yn p3n1 vreg sg13_lv_pmos w=91.8u l=0.5u ng=18    ; 2 % narrow
XMp3nb p3n1 yn p3n2 vreg sg13_lv_pmos w=91.8u l=0.5u ng=18  ; series segment
XMp3nc p3n2 yn vreg vreg sg13_lv_pmos w=91.8u l=0.5u ng=18  ; series segment

* cross inverter, outp side
XMn4pa outp yp n4p1 vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; equal to the main inverter
XMn4pb n4p1 yp n4p2 vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; series segment
XMn4pc n4p2 yp vss vss sg13_lv_nmos w=31.2u l=0.5u ng=6       ; series segment
XMp4pa outp yp p4p1 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18    ; equal to the main inverter
XMp4pb p4p1 yp p4p2 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18    ; series segment
XMp4pc p4p2 yp vreg vreg sg13_lv_pmos w=93.6u l=0.5u ng=18    ; series segment

* cross inverter, outn side
XMn4na outn yn n4n1 vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; equal to the main inverter
XMn4nb n4n1 yn n4n2 vss sg13_lv_nmos w=31.2u l=0.5u ng=6      ; series segment
XMn4nc n4n2 yn vss vss sg13_lv_nmos w=31.2u l=0.5u ng=6       ; series segment
XMp4na outn yn p4n1 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18    ; equal to the main inverter
XMp4nb p4n1 yn p4n2 vreg sg13_lv_pmos w=93.6u l=0.5u ng=18    ; series segment
XMp4nc p4n2 yn vreg vreg sg13_lv_pmos w=93.6u l=0.5u ng=18    ; series segment

* copy node wiring
XCyp yp vss cparasitic c=12f    ; estimated wire load, larger cell
XCyn yn vss cparasitic c=12f    ; estimated wire load
.ends nicaf_gm_in
