* nicaf_buf: unity-gain output follower into the ADC's 1 pF
.subckt nicaf_buf inp inn outp outn vreg vss

Xdrive inp inn outp outn vreg vss nicaf_gmh     ; driver, Gm_a = Gm_b / 2 of a unit
Xfeed outp outn outn outp vreg vss nicaf_gmh    ; feedback, wired as a 1/Gm_b load
Xload outp outn vreg vss nicaf_cml1             ; nulls both half cells' output conductance

* wiring to the pads
XCwp outp vss cparasitic c=80f     ; estimated wire load
XCwn outn vss cparasitic c=80f
.ends nicaf_buf
