* filter path with a stand-in regulator, while the regulator is built
.param tap=0.0699 band=0
Vreg vreg vreg_servo 0
Bservo vreg_servo 0 v = 0.3 + 1e3*(tap - v(f))
XMps vreg f1 f1 vreg sg13_lv_pmos w=15u l=0.5u ng=3
XMns f1 f1 f 0 sg13_lv_nmos w=5u l=0.5u ng=1
Istack f 0 8u
XMnv vcm vcm 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
XMpv vcm vcm vreg vreg sg13_lv_pmos w=15u l=0.5u ng=3
Vband band_en 0 {band*vdd}

* 100 ohm differential source around vcm
Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50

Xbq1 inp inn m1p m1n vreg 0 band_en nicaf_bq1
Xbq2 m1p m1n m2p m2n vreg 0 band_en nicaf_bq2
Xbuf m2p m2n outp outn vreg 0 nicaf_buf
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1
op
let idd_ma = -i(vreg)*1e3
print idd_ma v(vcm) v(m1p) v(m1n) v(m2p) v(m2n) v(outp) v(outn) v(xbq1.n1p) v(xbq2.n1p)
ac dec 40 10k 100meg
let h = db(abs(v(outp) - v(outn)))
meas ac dc_db find h at=10k
let hn = h - dc_db
meas ac fc when hn=-3 fall=1
meas ac a20 find hn at=20meg
meas ac a10 find hn at=10meg
meas ac pk max hn
set wr_singlescale
set wr_vecnames
wrdata path_ac.txt h
.endc
.end
