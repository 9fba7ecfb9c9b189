* buffer: closed-loop response of the output follower into 1 pF, codes 0 and 15
.param allbits=0
Vdd vdd 0 {vdd}
* iref from a PMOS mirror on vdd, as a bias block feeds it
Birefset irefd 0 i = {iref}*tanh(v(irefd)/0.03)
XMirefd irefd irefd vdd vdd sg13_lv_pmos w=20u l=4u ng=4
XMirefo iref irefd vdd vdd sg13_lv_pmos w=20u l=4u ng=4

* code pins through their drivers, all bits equal: code 0 or code 15
Vc0 c0d 0 {vdd*allbits}
Rc0 c0d code0 1k
Vc1 c1d 0 {vdd*allbits}
Rc1 c1d code1 1k
Vc2 c2d 0 {vdd*allbits}
Rc2 c2d code2 1k
Vc3 c3d 0 {vdd*allbits}
Rc3 c3d code3 1k
Vb0 b0d 0 0
Rb0 b0d band0 1k
Vb1 b1d 0 0
Rb1 b1d band1 1k

Xctrl code0 code1 code2 code3 band0 band1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 band_en bank_a_en
+ vdd 0 nicaf_ctrl
Xreg vdd 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm nicaf_reg

* 100 ohm differential source around vcm
Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Xbuf inp inn outp outn vreg 0 nicaf_buf
Clp outp 0 1p
Cln outn 0 1p

.control
set num_threads=1

* code 0
ac dec 40 100k 1g
let h = db(abs(v(outp) - v(outn)))
meas ac low find h at=100k
meas ac high max h
let peaking_db = high - low
let edge = low - 3
meas ac bw when h=edge fall=1
let bandwidth_mhz = bw/1e6
print peaking_db bandwidth_mhz

* code 15
alterparam allbits=1
reset
ac dec 40 100k 1g
let h = db(abs(v(outp) - v(outn)))
meas ac low find h at=100k
meas ac high max h
let peaking_db = high - low
let edge = low - 3
meas ac bw when h=edge fall=1
let bandwidth_mhz = bw/1e6
print peaking_db bandwidth_mhz
.endc
.end
