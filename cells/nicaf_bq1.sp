* nicaf_bq1: first biquad, Q 0.541, two-integrator loop of four cells
.subckt nicaf_bq1 inp inn outp outn vreg vss bank_a_en band_en

* integrator loop
Xin inp inn n1p n1n xin_yp xin_yn vreg vss nicaf_gm_in        ; input cell, sized for matching
Xq n1p n1n n1n n1p xq_yp xq_yn vreg vss nicaf_gm            ; damping, wired as a resistor
Xfb outp outn n1n n1p xfb_yp xfb_yn vreg vss nicaf_gm         ; feedback, inverting
X2 n1p n1n outp outn x2_yp x2_yn vreg vss nicaf_gm          ; second integrator

* common-mode loads
Xl1 n1p n1n vreg vss nicaf_cml_in    ; sized for the input cell's lower output conductance
Xl2 outp outn vreg vss nicaf_cml1

* first integrating capacitor, 2 C1 from each node to vss
* C1 is grounded rather than floating, at four times the MIM area, so that node 1 also has
* capacitance for the common mode (13.2 pF per side at 10 MHz, 5.3 pF at 20 MHz, with XCff).
* The input cell's common-mode current rises with
* frequency past its copy pole, and without this capacitance the common-mode swing on node 1
* reached 0.37 of the input at 10 MHz, which the mismatch of Xq and X2 turned into signal.
XC1p1 n1p vss cap_cmim w=39.36u l=39.36u       ; 2.33 pF, with XCffp 5.3 pF per side at 20 MHz
XC1n1 n1n vss cap_cmim w=39.36u l=39.36u

* bank A of C1, in for 10 and 5 MHz
XA1p1 n1p a1p cap_cmim w=51.1u l=51.1u       ; 7.85 pF per side, 13.2 pF with the fixed part
XA1p2 n1p a1p cap_cmim w=51.1u l=51.1u
XA1n1 n1n a1n cap_cmim w=51.1u l=51.1u
XA1n2 n1n a1n cap_cmim w=51.1u l=51.1u
XSA1p a1p bank_a_en vss vss sg13_lv_nmos w=36u l=0.13u ng=6   ; Ron C about 0.17 ns on 7.85 pF at ss_hot
XSA1n a1n bank_a_en vss vss sg13_lv_nmos w=36u l=0.13u ng=6   ; same
XRA1p a1p vss vss rppd w=0.5u l=190u         ; 100 kOhm bleed
XRA1n a1n vss vss rppd w=0.5u l=190u         ; same

* copy pole feedforward
* The input cell's copy stage lags, so a common-mode input leaves a current of about
* s G/wp v in each output. A capacitor of about G/wp, the copy node's own capacitance, from
* each input to its node 1 returns that current, and its node end is part of C1.
XCffp inp n1p cap_cmim w=44.67u l=44.67u     ; 3.0 pF, about G/wp of the input cell
XCffn inn n1n cap_cmim w=44.67u l=44.67u     ; same as XCffp

* second integrating capacitor, two antiparallel halves
XC2a1 outp outn cap_cmim w=44.3u l=44.3u     ; C2 = 11.8 pF at 20 MHz in four units
XC2a2 outp outn cap_cmim w=44.3u l=44.3u
XC2b1 outn outp cap_cmim w=44.3u l=44.3u     ; second half, top plate on outn
XC2b2 outn outp cap_cmim w=44.3u l=44.3u

* bank A of C2, floating, in for 10 and 5 MHz
* Each half has its own switch to the far node. A floating bank costs a quarter of the
* MIM of a grounded one. The switch sits at the node's common mode, so it is about three and
* a half times as wide as a grounded one for the same capacitance.
XA2p1 outp a2p cap_cmim w=48.09u l=48.09u    ; 6.95 pF per half, C2 = 25.7 pF with the fixed part
XA2p2 outp a2p cap_cmim w=48.09u l=48.09u
XA2n1 outn a2n cap_cmim w=48.09u l=48.09u
XA2n2 outn a2n cap_cmim w=48.09u l=48.09u
XSA2p a2p bank_a_en outn vss sg13_lv_nmos w=120u l=0.13u ng=24  ; Ron C at most 0.25 ns at ss_cold
XSA2n a2n bank_a_en outp vss sg13_lv_nmos w=120u l=0.13u ng=24  ; same
XRA2p a2p vss vss rppd w=0.5u l=380u         ; 200 kOhm bleed
XRA2n a2n vss vss rppd w=0.5u l=380u         ; same

* 5 MHz banks: 2 C1 from each node to a grounded switch
XB1p1 n1p b1p cap_cmim w=51.1u l=51.1u       ; four halves make 2 C1 per side
XB1p2 n1p b1p cap_cmim w=51.1u l=51.1u
XB1p3 n1p b1p cap_cmim w=51.1u l=51.1u
XB1p4 n1p b1p cap_cmim w=51.1u l=51.1u
XB1n1 n1n b1n cap_cmim w=51.1u l=51.1u
XB1n2 n1n b1n cap_cmim w=51.1u l=51.1u
XB1n3 n1n b1n cap_cmim w=51.1u l=51.1u
XB1n4 n1n b1n cap_cmim w=51.1u l=51.1u
XS1p b1p band_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4    ; 33 ohm at ss_cold, Ron C 0.5 ns on 15.7 pF
XS1n b1n band_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4    ; same
XR1p b1p vss vss rppd w=0.5u l=190u          ; 100 kOhm bleed keeps the open plate at vss, 1.6 us on 15.7 pF
XR1n b1n vss vss rppd w=0.5u l=190u          ; same

* 5 MHz banks: 2 C2 from each node
XB2p1 outp b2p cap_cmim w=47.2u l=47.2u      ; sixteen units make 2 C2 per side
XB2p2 outp b2p cap_cmim w=47.2u l=47.2u
XB2p3 outp b2p cap_cmim w=47.2u l=47.2u
XB2p4 outp b2p cap_cmim w=47.2u l=47.2u
XB2p5 outp b2p cap_cmim w=47.2u l=47.2u
XB2p6 outp b2p cap_cmim w=47.2u l=47.2u
XB2p7 outp b2p cap_cmim w=47.2u l=47.2u
XB2p8 outp b2p cap_cmim w=47.2u l=47.2u
XB2p9 outp b2p cap_cmim w=47.2u l=47.2u
XB2p10 outp b2p cap_cmim w=47.2u l=47.2u
XB2p11 outp b2p cap_cmim w=47.2u l=47.2u
XB2p12 outp b2p cap_cmim w=47.2u l=47.2u
XB2p13 outp b2p cap_cmim w=47.2u l=47.2u
XB2p14 outp b2p cap_cmim w=47.2u l=47.2u
XB2p15 outp b2p cap_cmim w=47.2u l=47.2u
XB2p16 outp b2p cap_cmim w=47.2u l=47.2u
XB2n1 outn b2n cap_cmim w=47.2u l=47.2u
XB2n2 outn b2n cap_cmim w=47.2u l=47.2u
XB2n3 outn b2n cap_cmim w=47.2u l=47.2u
XB2n4 outn b2n cap_cmim w=47.2u l=47.2u
XB2n5 outn b2n cap_cmim w=47.2u l=47.2u
XB2n6 outn b2n cap_cmim w=47.2u l=47.2u
XB2n7 outn b2n cap_cmim w=47.2u l=47.2u
XB2n8 outn b2n cap_cmim w=47.2u l=47.2u
XB2n9 outn b2n cap_cmim w=47.2u l=47.2u
XB2n10 outn b2n cap_cmim w=47.2u l=47.2u
XB2n11 outn b2n cap_cmim w=47.2u l=47.2u
XB2n12 outn b2n cap_cmim w=47.2u l=47.2u
XB2n13 outn b2n cap_cmim w=47.2u l=47.2u
XB2n14 outn b2n cap_cmim w=47.2u l=47.2u
XB2n15 outn b2n cap_cmim w=47.2u l=47.2u
XB2n16 outn b2n cap_cmim w=47.2u l=47.2u
XS2p b2p band_en vss vss sg13_lv_nmos w=60u l=0.13u ng=12   ; 11 ohm at ss_cold, Ron C 0.6 ns on 53.5 pF
XS2n b2n band_en vss vss sg13_lv_nmos w=60u l=0.13u ng=12   ; same
XR2p b2p vss vss rppd w=0.5u l=58u           ; 30 kOhm bleed, 1.6 us on 53.5 pF
XR2n b2n vss vss rppd w=0.5u l=58u           ; same
.ends nicaf_bq1
