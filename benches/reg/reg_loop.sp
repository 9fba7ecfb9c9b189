* nicaf_reg loop gain at codes 0 and 15
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* nicaf_reg_loop is nicaf_reg with injection sources added by run_reg.py
.include nicaf_reg_loop.sp
.include nicaf_ea.sp
.temp 27
.param vsupply=1.2 code=0

* supplies and references
vdd vdd 0 {vsupply}
vref vref 0 0.6
iref 0 iref 10u

* one-hot tap lines in place of the decoder
vt0 t0 0 {vsupply*(code==0)}
vt1 t1 0 {vsupply*(code==1)}
vt2 t2 0 {vsupply*(code==2)}
vt3 t3 0 {vsupply*(code==3)}
vt4 t4 0 {vsupply*(code==4)}
vt5 t5 0 {vsupply*(code==5)}
vt6 t6 0 {vsupply*(code==6)}
vt7 t7 0 {vsupply*(code==7)}
vt8 t8 0 {vsupply*(code==8)}
vt9 t9 0 {vsupply*(code==9)}
vt10 t10 0 {vsupply*(code==10)}
vt11 t11 0 {vsupply*(code==11)}
vt12 t12 0 {vsupply*(code==12)}
vt13 t13 0 {vsupply*(code==13)}
vt14 t14 0 {vsupply*(code==14)}
vt15 t15 0 {vsupply*(code==15)}

xreg vdd 0 vref iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm nicaf_reg_loop

* 75 diode-connected unit inverters as one pair with scaled fingers
xln lo lo 0 0 sg13_lv_nmos w=750u l=0.5u ng=150
xlp lo lo vreg vreg sg13_lv_pmos w=2250u l=0.5u ng=450

.control
set num_threads=1
set wr_singlescale
foreach k 0 15
  alterparam code = $k
  reset
  destroy all
  op
  echo "code $k vreg $&v(vreg) vtap $&v(xreg.vtap) f $&v(xreg.f) pg $&v(xreg.pg) vdd $&v(vdd)"
  echo "sat $k pass $&@n.xreg.xmp.nsg13_lv_pmos[vds] $&@n.xreg.xmp.nsg13_lv_pmos[vdss] eap $&@n.xreg.xea.xmop.nsg13_lv_pmos[vds] $&@n.xreg.xea.xmop.nsg13_lv_pmos[vdss] ean $&@n.xreg.xea.xmoc.nsg13_lv_nmos[vds] $&@n.xreg.xea.xmoc.nsg13_lv_nmos[vdss]"

  * main loop, voltage injection between F and the amplifier input
  alter @v.xreg.vmain[acmag] = 1
  alter @v.xreg.vsink[acmag] = 0
  alter @i.xreg.isink[acmag] = 0
  ac dec 20 10 1g
  wrdata main_$k real(v(xreg.f)) imag(v(xreg.f)) real(v(xreg.fa)) imag(v(xreg.fa))

  * sink loop, voltage then current injection at the sink gate
  alter @v.xreg.vmain[acmag] = 0
  alter @v.xreg.vsink[acmag] = 1
  ac dec 20 10 1g
  wrdata sinkv_$k real(v(xreg.gs)) imag(v(xreg.gs)) real(v(xreg.gsa)) imag(v(xreg.gsa))
  alter @v.xreg.vsink[acmag] = 0
  alter @i.xreg.isink[acmag] = 1
  ac dec 20 10 1g
  wrdata sinki_$k real(i(v.xreg.vsink)) imag(i(v.xreg.vsink))
end
.endc
.end
