* nicaf_gm_in: the transconductor sized for matching, bq1's input cell
* Each device is a stack of 0.5 um segments, so its threshold stays that of the 0.5 um cells.
* The copy stage runs at 1.75 G, which lifts the copy pole and leaves room for more area on
* the copy node. Main and copy inverters load only the inputs, so they carry the most area.
.subckt nicaf_gm_in inp inn outp outn yp yn vreg vss

* main inverter, outp side
XMn1pa outp inn n1p1 vss sg13_lv_nmos w=95.04u l=0.5u ng=18           ; 86x unit gate area, 6 % wide to match the unit Gm
XMn1pb n1p1 inn n1p2 vss sg13_lv_nmos w=95.04u l=0.5u ng=18           ; series segment
XMn1pc n1p2 inn n1p3 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1pd n1p3 inn n1p4 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1pe n1p4 inn n1p5 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1pf n1p5 inn n1p6 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1pg n1p6 inn n1p7 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1ph n1p7 inn n1p8 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1pi n1p8 inn vss vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMp1pa outp inn p1p1 vreg sg13_lv_pmos w=91.5u l=0.5u ng=18           ; 9x unit gate area, n/p 1:3 in W/L
XMp1pb p1p1 inn p1p2 vreg sg13_lv_pmos w=91.5u l=0.5u ng=18           ; series segment
XMp1pc p1p2 inn vreg vreg sg13_lv_pmos w=91.5u l=0.5u ng=18

* main inverter, outn side
XMn1na outn inp n1n1 vss sg13_lv_nmos w=95.04u l=0.5u ng=18           ; as the outp side
XMn1nb n1n1 inp n1n2 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1nc n1n2 inp n1n3 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1nd n1n3 inp n1n4 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1ne n1n4 inp n1n5 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1nf n1n5 inp n1n6 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1ng n1n6 inp n1n7 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1nh n1n7 inp n1n8 vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMn1ni n1n8 inp vss vss sg13_lv_nmos w=95.04u l=0.5u ng=18
XMp1na outn inp p1n1 vreg sg13_lv_pmos w=91.5u l=0.5u ng=18           ; as the outp side
XMp1nb p1n1 inp p1n2 vreg sg13_lv_pmos w=91.5u l=0.5u ng=18
XMp1nc p1n2 inp vreg vreg sg13_lv_pmos w=91.5u l=0.5u ng=18

* copy stage, yp = -alpha v(inp)
XMn2pa yp inp n2p1 vss sg13_lv_nmos w=129.35u l=0.5u ng=26            ; 1.75 G, 91x unit gate area
XMn2pb n2p1 inp n2p2 vss sg13_lv_nmos w=129.35u l=0.5u ng=26          ; series segment
XMn2pc n2p2 inp n2p3 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2pd n2p3 inp n2p4 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2pe n2p4 inp n2p5 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2pf n2p5 inp n2p6 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2pg n2p6 inp vss vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMp2pa yp inp p2p1 vreg sg13_lv_pmos w=160u l=0.5u ng=32           ; 1.75 G, 16x unit gate area
XMp2pb p2p1 inp p2p2 vreg sg13_lv_pmos w=160u l=0.5u ng=32         ; series segment
XMp2pc p2p2 inp vreg vreg sg13_lv_pmos w=160u l=0.5u ng=32

* copy stage, yn = -alpha v(inn)
XMn2na yn inn n2n1 vss sg13_lv_nmos w=129.35u l=0.5u ng=26            ; as the outp side
XMn2nb n2n1 inn n2n2 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2nc n2n2 inn n2n3 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2nd n2n3 inn n2n4 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2ne n2n4 inn n2n5 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2nf n2n5 inn n2n6 vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMn2ng n2n6 inn vss vss sg13_lv_nmos w=129.35u l=0.5u ng=26
XMp2na yn inn p2n1 vreg sg13_lv_pmos w=160u l=0.5u ng=32           ; as the outp side
XMp2nb p2n1 inn p2n2 vreg sg13_lv_pmos w=160u l=0.5u ng=32
XMp2nc p2n2 inn vreg vreg sg13_lv_pmos w=160u l=0.5u ng=32

* copy loads, diode connected, yp side
XMn3pa yp yp n3p1 vss sg13_lv_nmos w=89.91u l=0.5u ng=18               ; 1.75 G, 2.7 % narrow for the output conductance
XMn3pb n3p1 yp n3p2 vss sg13_lv_nmos w=89.91u l=0.5u ng=18             ; series segment
XMn3pc n3p2 yp n3p3 vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMn3pd n3p3 yp n3p4 vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMn3pe n3p4 yp vss vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMp3pa yp yp p3p1 vreg sg13_lv_pmos w=103.8u l=0.5u ng=20            ; 1.75 G, 2.7 % narrow
XMp3pb p3p1 yp vreg vreg sg13_lv_pmos w=103.8u l=0.5u ng=20          ; series segment

* copy loads, diode connected, yn side
XMn3na yn yn n3n1 vss sg13_lv_nmos w=89.91u l=0.5u ng=18               ; as the outp side
XMn3nb n3n1 yn n3n2 vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMn3nc n3n2 yn n3n3 vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMn3nd n3n3 yn n3n4 vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMn3ne n3n4 yn vss vss sg13_lv_nmos w=89.91u l=0.5u ng=18
XMp3na yn yn p3n1 vreg sg13_lv_pmos w=103.8u l=0.5u ng=20            ; as the outp side
XMp3nb p3n1 yn vreg vreg sg13_lv_pmos w=103.8u l=0.5u ng=20

* cross inverter, outp side
XMn4pa outp yp n4p1 vss sg13_lv_nmos w=73.92u l=0.5u ng=14            ; 52x unit gate area, sized by the copy pole
XMn4pb n4p1 yp n4p2 vss sg13_lv_nmos w=73.92u l=0.5u ng=14            ; series segment
XMn4pc n4p2 yp n4p3 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4pd n4p3 yp n4p4 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4pe n4p4 yp n4p5 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4pf n4p5 yp n4p6 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4pg n4p6 yp vss vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMp4pa outp yp p4p1 vreg sg13_lv_pmos w=61u l=0.5u ng=12              ; 4x unit gate area
XMp4pb p4p1 yp vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12              ; series segment

* cross inverter, outn side
XMn4na outn yn n4n1 vss sg13_lv_nmos w=73.92u l=0.5u ng=14            ; as the outp side
XMn4nb n4n1 yn n4n2 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4nc n4n2 yn n4n3 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4nd n4n3 yn n4n4 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4ne n4n4 yn n4n5 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4nf n4n5 yn n4n6 vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMn4ng n4n6 yn vss vss sg13_lv_nmos w=73.92u l=0.5u ng=14
XMp4na outn yn p4n1 vreg sg13_lv_pmos w=61u l=0.5u ng=12              ; as the outp side
XMp4nb p4n1 yn vreg vreg sg13_lv_pmos w=61u l=0.5u ng=12
.ends nicaf_gm_in
