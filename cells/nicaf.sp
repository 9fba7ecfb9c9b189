* nicaf: fourth-order Gm-C low-pass channel filter, 5, 10 or 20 MHz
.subckt nicaf inp inn outp outn vcm iref code0 code1 code2 code3 band0 band1 vdd vss

* code and range decoder, kit standard cells on vdd
Xctrl code0 code1 code2 code3 band0 band1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 band_en bank_a_en
+ vdd vss nicaf_ctrl

* tuning regulator, sets the cells' rail
Xreg vdd vss iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm nicaf_reg

* signal path
Xbq1 inp inn m1p m1n vreg vss bank_a_en band_en nicaf_bq1
Xbq2 m1p m1n m2p m2n vreg vss bank_a_en band_en nicaf_bq2
Xbuf m2p m2n outp outn vreg vss nicaf_buf

* block-to-block wiring
XCw1p m1p vss cparasitic c=40f     ; estimated wire load, bq1 to bq2
XCw1n m1n vss cparasitic c=40f
XCw2p m2p vss cparasitic c=40f     ; estimated wire load, bq2 to buffer
XCw2n m2n vss cparasitic c=40f
XCwr vreg vss cparasitic c=200f    ; estimated load of the vreg mesh
.ends nicaf
