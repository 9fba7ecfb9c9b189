* nicaf_bq2: second biquad, Q 1.307, two-integrator loop of four cells
.subckt nicaf_bq2 inp inn outp outn vreg vss bank_a_en band_en

* integrator loop
Xin inp inn n1p n1n xin_yp xin_yn vreg vss nicaf_gm           ; input
Xq n1p n1n n1n n1p xq_yp xq_yn vreg vss nicaf_gm            ; damping, wired as a resistor
Xfb outp outn n1n n1p xfb_yp xfb_yn vreg vss nicaf_gm         ; feedback, inverting
X2 n1p n1n outp outn x2_yp x2_yn vreg vss nicaf_gm          ; second integrator

* common-mode loads
Xl1 n1p n1n vreg vss nicaf_cml3
Xl2 outp outn vreg vss nicaf_cml1

* integrating capacitors, split in two antiparallel halves for symmetry
XC1a n1p n1n cap_cmim w=53.55u l=53.55u      ; C1 = 8.6 pF at 20 MHz, C1/C2 3 % under the 10 MHz ratio
XC1b n1n n1p cap_cmim w=53.55u l=53.55u      ; second half
XC2a outp outn cap_cmim w=41.53u l=41.53u    ; C2 = 5.2 pF at 20 MHz
XC2b outn outp cap_cmim w=41.53u l=41.53u    ; second half

* bank A, floating, in for 10 and 5 MHz
XA1p n1p a1p cap_cmim w=57.03u l=57.03u      ; C1 = 18.4 pF with the fixed part
XA1n n1n a1n cap_cmim w=57.03u l=57.03u
XSA1p a1p bank_a_en n1n vss sg13_lv_nmos w=90u l=0.13u ng=18  ; floating, Ron C at most 0.25 ns
XSA1n a1n bank_a_en n1p vss sg13_lv_nmos w=90u l=0.13u ng=18  ; same
XRA1p a1p vss vss rppd w=0.5u l=380u         ; 200 kOhm bleed
XRA1n a1n vss vss rppd w=0.5u l=380u         ; same
XA2p outp a2p cap_cmim w=42.99u l=42.99u  ; C2 = 10.75 pF with the fixed part
XA2n outn a2n cap_cmim w=42.99u l=42.99u
XSA2p a2p bank_a_en outn vss sg13_lv_nmos w=60u l=0.13u ng=12  ; floating, Ron C at most 0.25 ns
XSA2n a2n bank_a_en outp vss sg13_lv_nmos w=60u l=0.13u ng=12  ; same
XRA2p a2p vss vss rppd w=0.5u l=380u         ; 200 kOhm bleed
XRA2n a2n vss vss rppd w=0.5u l=380u         ; same

* 5 MHz banks: 2 C1 from each node to a grounded switch
XB1p1 n1p b1p cap_cmim w=79.4u l=79.4u       ; four halves make 2 C1 per side
XB1p2 n1p b1p cap_cmim w=79.4u l=79.4u
XB1p3 n1p b1p cap_cmim w=79.4u l=79.4u
XB1p4 n1p b1p cap_cmim w=79.4u l=79.4u
XB1n1 n1n b1n cap_cmim w=79.4u l=79.4u
XB1n2 n1n b1n cap_cmim w=79.4u l=79.4u
XB1n3 n1n b1n cap_cmim w=79.4u l=79.4u
XB1n4 n1n b1n cap_cmim w=79.4u l=79.4u
XS1p b1p band_en vss vss sg13_lv_nmos w=40u l=0.13u ng=8    ; 17 ohm at ss_cold, Ron C 0.6 ns on 37.9 pF
XS1n b1n band_en vss vss sg13_lv_nmos w=40u l=0.13u ng=8    ; same
XR1p b1p vss vss rppd w=0.5u l=81u           ; 42 kOhm bleed keeps the open plate at vss, 1.6 us on 37.9 pF
XR1n b1n vss vss rppd w=0.5u l=81u           ; same

* 5 MHz banks: 2 C2 from each node
XB2p1 outp b2p cap_cmim w=60.7u l=60.7u      ; four halves make 2 C2 per side
XB2p2 outp b2p cap_cmim w=60.7u l=60.7u
XB2p3 outp b2p cap_cmim w=60.7u l=60.7u
XB2p4 outp b2p cap_cmim w=60.7u l=60.7u
XB2n1 outn b2n cap_cmim w=60.7u l=60.7u
XB2n2 outn b2n cap_cmim w=60.7u l=60.7u
XB2n3 outn b2n cap_cmim w=60.7u l=60.7u
XB2n4 outn b2n cap_cmim w=60.7u l=60.7u
XS2p b2p band_en vss vss sg13_lv_nmos w=25u l=0.13u ng=5    ; 26 ohm at ss_cold, Ron C 0.6 ns on 22.2 pF
XS2n b2n band_en vss vss sg13_lv_nmos w=25u l=0.13u ng=5   ; same
XR2p b2p vss vss rppd w=0.5u l=138u          ; 72 kOhm bleed, 1.6 us on 22.2 pF
XR2n b2n vss vss rppd w=0.5u l=138u          ; same

* wiring
* Estimated from the drawn bq1, whose extracted nodes carry 371 to 377 fF (node 1), 560 to
* 567 fF (node 2) and 34 fF (each unit cell's copy node), most of it MIM plate edges and the
* cells' gate tracks.
XCw1p n1p vss cparasitic c=370f    ; estimated wire load, node 1
XCw1n n1n vss cparasitic c=370f
XCw2p outp vss cparasitic c=560f   ; estimated wire load, node 2
XCw2n outn vss cparasitic c=560f
XCyinp xin_yp vss cparasitic c=34f   ; estimated wire load, each cell's copy nodes
XCyinn xin_yn vss cparasitic c=34f
XCyqp xq_yp vss cparasitic c=34f
XCyqn xq_yn vss cparasitic c=34f
XCyfbp xfb_yp vss cparasitic c=34f
XCyfbn xfb_yn vss cparasitic c=34f
XCy2p x2_yp vss cparasitic c=34f
XCy2n x2_yn vss cparasitic c=34f
.ends nicaf_bq2
