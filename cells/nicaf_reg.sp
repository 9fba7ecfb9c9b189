* nicaf_reg tuning regulator for the Gm-C cells
.subckt nicaf_reg vdd vss vref iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm

* bias from iref
XMb0c iref ncas bm vss sg13_lv_nmos w=30u l=2u ng=15  ; cascode, holds the master near the Vds of its copies
XMb0 bm iref vss vss sg13_lv_nmos w=30u l=4u ng=15    ; 10 uA master, 15 units of 0.67 uA, long for mirror accuracy
* XMb1 has no cascode: ncas comes from pbias, so a cascode here gated by ncas held
* the whole bias off at power-up (the ss_cold startup bench started only after 18 us).
XMb1 pbias iref vss vss sg13_lv_nmos w=6u l=4u ng=3    ; 2 uA into the PMOS bias diode
XMb2 pbias pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2  ; PMOS bias diode, 1 uA per finger
XMb3 ncas pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=1    ; 1 uA for the cascode bias
XMb4 ncas ncas vss vss sg13_lv_nmos w=1u l=8u ng=1     ; high density puts the mirror Vds near 0.15 V

* ladder, 15 uA from vref
XR0 tap0 vss vss rppd w=2u l=4.89u        ; 10.0 mV
XR1 tap1 tap0 vss rppd w=2u l=2.56u       ; 5.5 mV step
XR2 tap2 tap1 vss rppd w=2u l=2.77u       ; 5.9 mV step
XR3 tap3 tap2 vss rppd w=2u l=2.87u       ; 6.1 mV step
XR4 tap4 tap3 vss rppd w=2u l=3.08u       ; 6.5 mV step
XR5 tap5 tap4 vss rppd w=2u l=3.23u       ; 6.8 mV step
XR6 tap6 tap5 vss rppd w=2u l=3.39u       ; 7.1 mV step
XR7 tap7 tap6 vss rppd w=2u l=3.65u       ; 7.6 mV step
XR8 tap8 tap7 vss rppd w=2u l=3.80u       ; 7.9 mV step
XR9 tap9 tap8 vss rppd w=2u l=4.06u       ; 8.4 mV step
XR10 tap10 tap9 vss rppd w=2u l=4.27u     ; 8.8 mV step
XR11 tap11 tap10 vss rppd w=2u l=4.48u    ; 9.2 mV step
XR12 tap12 tap11 vss rppd w=2u l=4.79u    ; 9.8 mV step
XR13 tap13 tap12 vss rppd w=2u l=5.00u    ; 10.2 mV step
XR14 tap14 tap13 vss rppd w=2u l=5.31u    ; 10.8 mV step
XR15 tap15 tap14 vss rppd w=2u l=5.62u    ; 11.4 mV step
XR16a top1 tap15 vss rppd w=2u l=60.36u   ; quarter of the 468.0 mV top section
XR16b top2 top1 vss rppd w=2u l=60.36u    ; same as XR16a
XR16c top3 top2 vss rppd w=2u l=60.36u    ; same as XR16a
XR16d vref top3 vss rppd w=2u l=60.36u    ; same as XR16a

* tap select
* The switches carry no DC current, so their on resistance does not shift the tap.
XS0 vtap t0 tap0 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; minimum size for low leakage into vtap
XS1 vtap t1 tap1 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS2 vtap t2 tap2 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS3 vtap t3 tap3 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS4 vtap t4 tap4 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS5 vtap t5 tap5 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS6 vtap t6 tap6 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS7 vtap t7 tap7 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS8 vtap t8 tap8 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS9 vtap t9 tap9 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; same as XS0
XS10 vtap t10 tap10 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as XS0
XS11 vtap t11 tap11 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as XS0
XS12 vtap t12 tap12 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as XS0
XS13 vtap t13 tap13 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as XS0
XS14 vtap t14 tap14 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as XS0
XS15 vtap t15 tap15 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as XS0

* replica stack
XMkp x x vreg vreg sg13_lv_pmos w=15u l=0.5u ng=3   ; cell PMOS type, length and finger width
XMkn x x f vss sg13_lv_nmos w=5u l=0.5u ng=1        ; cell NMOS type, length and finger width

* stack current servo
* F sits only 10 to 132 mV above vss, so no sink can saturate there and a plain
* mirror would change the stack current with the code. XMm copies one finger of
* XMkp and is compared with a third of the stack current at y. XMi, a copy of
* XMkn, turns the error into the sink gate and holds y near x, so XMm and XMkp
* see the same Vds.
* The reference at y is a Widlar cell, so the stack current rises with
* temperature (6.5 uA at ss_cold, 9.3 to 9.9 uA at ff_hot). That lifts vreg
* when hot and lowers it when cold, which both speeds up the hot corners and
* gives the cold top code more headroom. Note that it follows 1/R of rppd, so
* wcs passives lower the current and slow the filter like wcs capacitors do.
* XMw2 feeds y directly, because a cascode under the 0.1 V across XRw would
* leave it out of saturation.
XMm y x vreg vreg sg13_lv_pmos w=5u l=0.5u ng=1     ; one finger of XMkp
XMwp wd pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=1    ; 1 uA into the Widlar diode
XMw1 wd wd vss vss sg13_lv_nmos w=5u l=1u ng=1        ; weak inversion diode
XMw2 y wd ws vss sg13_lv_nmos w=120u l=1u ng=24       ; 24 units of XMw1, small to keep y fast
XRw ws vss vss rppd w=2u l=224u                       ; 2.67 uA at 27 C, rising with temperature
XMi gs y f vss sg13_lv_nmos w=5u l=0.5u ng=1        ; copy of XMkn so y sits near x
XMis gs pbias vdd vdd sg13_lv_pmos w=20u l=4u ng=4  ; 4 uA, below the stack density to save current
XMk f gs vss vss sg13_lv_nmos w=10u l=1u ng=2       ; in triode, sinks 12 uA at 10 mV
XCg gs vss cap_cmim w=25.8u l=25.8u                 ; 1 pF, slows the sink loop to about 30 MHz at code 15

* error amplifier and pass device
XEA f vtap pg vdd vss pbias iref nicaf_ea
XMp vreg pg vdd vdd sg13_lv_pmos w=4000u l=0.13u ng=800   ; stays saturated at 4.1 mA with 0.12 V across it at ss_cold

* decoupling
XC0 vreg vss cap_cmim w=57.7u l=57.7u   ; 5 pF, four make the 20 pF
XC1 vreg vss cap_cmim w=57.7u l=57.7u   ; same as XC0
XC2 vreg vss cap_cmim w=57.7u l=57.7u   ; same as XC0
XC3 vreg vss cap_cmim w=57.7u l=57.7u   ; same as XC0

* wiring
XCwg pg vss cparasitic c=50f       ; estimated wire load, amplifier to the wide pass gate
XCwt vtap vss cparasitic c=30f     ; estimated wire load, tap bus across the ladder
XCwf f vss cparasitic c=20f        ; estimated wire load, stack to amplifier

* common-mode reference
XMcn vcm vcm vss vss sg13_lv_nmos w=5u l=0.5u ng=1     ; cell n/p ratio and finger width
XMcp vcm vcm vreg vreg sg13_lv_pmos w=15u l=0.5u ng=3  ; cell n/p ratio and finger width
.ends nicaf_reg
