* nicaf_bq1: first biquad, Q 0.541, two-integrator loop of four cells
.subckt nicaf_bq1 inp inn outp outn vreg vss band_en

* integrator loop
Xin inp inn n1p n1n vreg vss nicaf_gm_in        ; input cell, sized for matching
Xq n1p n1n n1n n1p vreg vss nicaf_gm            ; damping, wired as a resistor
Xfb outp outn n1n n1p vreg vss nicaf_gm         ; feedback, inverting
X2 n1p n1n outp outn vreg vss nicaf_gm          ; second integrator

* common-mode loads
Xl1 n1p n1n vreg vss nicaf_cml_in    ; sized for the input cell's lower output conductance
Xl2 outp outn vreg vss nicaf_cml1

* first integrating capacitor, 2 C1 from each node to vss
* C1 is grounded rather than floating, at four times the MIM area, so that node 1 also has
* 12.7 pF per side for the common mode. The input cell's common-mode current rises with
* frequency past its copy pole, and without this capacitance the common-mode swing on node 1
* reached 0.37 of the input at 10 MHz, which the mismatch of Xq and X2 turned into signal.
XC1p1 n1p vss cap_cmim w=45.95u l=45.95u     ; 3.2 pF, with XCffp 15.7 pF per side: C1 = 7.84 pF at Gm 0.91 mS, Q 0.541
XC1p2 n1p vss cap_cmim w=45.95u l=45.95u
XC1p3 n1p vss cap_cmim w=45.95u l=45.95u
XC1p4 n1p vss cap_cmim w=45.95u l=45.95u
XC1n1 n1n vss cap_cmim w=45.95u l=45.95u
XC1n2 n1n vss cap_cmim w=45.95u l=45.95u
XC1n3 n1n vss cap_cmim w=45.95u l=45.95u
XC1n4 n1n vss cap_cmim w=45.95u l=45.95u

* copy pole feedforward
* The input cell's copy stage lags, so a common-mode input leaves a current of about
* s G/wp v in each output. A capacitor of about G/wp, the copy node's own capacitance, from
* each input to its node 1 returns that current, and its node end is part of C1.
XCffp inp n1p cap_cmim w=44.67u l=44.67u     ; 3.0 pF, about G/wp of the input cell
XCffn inn n1n cap_cmim w=44.67u l=44.67u     ; same as XCffp

* second integrating capacitor, split in two antiparallel halves for symmetry
XC2a outp outn cap_cmim w=94.4u l=94.4u      ; C2 = 26.8 pF
XC2b outn outp cap_cmim w=94.4u l=94.4u      ; second half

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
XB2p1 outp b2p cap_cmim w=94.4u l=94.4u      ; four halves make 2 C2 per side
XB2p2 outp b2p cap_cmim w=94.4u l=94.4u
XB2p3 outp b2p cap_cmim w=94.4u l=94.4u
XB2p4 outp b2p cap_cmim w=94.4u l=94.4u
XB2n1 outn b2n cap_cmim w=94.4u l=94.4u
XB2n2 outn b2n cap_cmim w=94.4u l=94.4u
XB2n3 outn b2n cap_cmim w=94.4u l=94.4u
XB2n4 outn b2n cap_cmim w=94.4u l=94.4u
XS2p b2p band_en vss vss sg13_lv_nmos w=60u l=0.13u ng=12   ; 11 ohm at ss_cold, Ron C 0.6 ns on 53.5 pF
XS2n b2n band_en vss vss sg13_lv_nmos w=60u l=0.13u ng=12   ; same
XR2p b2p vss vss rppd w=0.5u l=58u           ; 30 kOhm bleed, 1.6 us on 53.5 pF
XR2n b2n vss vss rppd w=0.5u l=58u           ; same

* wiring
XCw1p n1p vss cparasitic c=60f     ; estimated wire load, node 1
XCw1n n1n vss cparasitic c=60f
XCw2p outp vss cparasitic c=60f    ; estimated wire load, node 2
XCw2n outn vss cparasitic c=60f
.ends nicaf_bq1
