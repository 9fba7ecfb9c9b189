* nicaf_reg tuning regulator for the Gm-C cells
.subckt nicaf_reg vdd vss vref iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm

* bias from iref
XMb0c iref ncas bm vss sg13_lv_nmos w=30u l=2u ng=15  ; cascode, holds the master at the same Vds as the stack reference
XMb0 bm iref vss vss sg13_lv_nmos w=30u l=4u ng=15    ; 10 uA master, 15 units of 0.67 uA, long for mirror accuracy
* XMb1 has no cascode: ncas comes from pbias, so a cascode here gated by ncas held
* the whole bias off at power-up (the ss_cold startup bench started only after 18 us).
XMb1 pbias iref vss vss sg13_lv_nmos w=6u l=4u ng=3    ; 2 uA into the PMOS bias diode
XMb2 pbias pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2  ; PMOS bias diode, 1 uA per finger
XMb3 ncas pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=1    ; 1 uA for the cascode bias
XMb4 ncas ncas vss vss sg13_lv_nmos w=1u l=8u ng=1     ; high density puts the mirror Vds near 0.15 V

* ladder, 15 uA from vref
XR0 tap0 vss vss rppd w=2u l=6.38u        ; 12.9 mV
XR1 tap1 tap0 vss rppd w=2u l=3.13u       ; 6.6 mV step
XR2 tap2 tap1 vss rppd w=2u l=3.19u       ; 6.7 mV step
XR3 tap3 tap2 vss rppd w=2u l=3.24u       ; 6.8 mV step
XR4 tap4 tap3 vss rppd w=2u l=3.34u       ; 7.0 mV step
XR5 tap5 tap4 vss rppd w=2u l=3.44u       ; 7.2 mV step
XR6 tap6 tap5 vss rppd w=2u l=3.55u       ; 7.4 mV step
XR7 tap7 tap6 vss rppd w=2u l=3.65u       ; 7.6 mV step
XR8 tap8 tap7 vss rppd w=2u l=3.70u       ; 7.7 mV step
XR9 tap9 tap8 vss rppd w=2u l=3.86u       ; 8.0 mV step
XR10 tap10 tap9 vss rppd w=2u l=3.91u     ; 8.1 mV step
XR11 tap11 tap10 vss rppd w=2u l=4.06u    ; 8.4 mV step
XR12 tap12 tap11 vss rppd w=2u l=4.17u    ; 8.6 mV step
XR13 tap13 tap12 vss rppd w=2u l=4.32u    ; 8.9 mV step
XR14 tap14 tap13 vss rppd w=2u l=4.42u    ; 9.1 mV step
XR15 tap15 tap14 vss rppd w=2u l=4.53u    ; 9.3 mV step
XR16a top1 tap15 vss rppd w=2u l=60.31u   ; quarter of the 469.7 mV top section
XR16b top2 top1 vss rppd w=2u l=60.31u    ; same as XR16a
XR16c top3 top2 vss rppd w=2u l=60.31u    ; same as XR16a
XR16d vref top3 vss rppd w=2u l=60.31u    ; same as XR16a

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
* F sits only 13 to 130 mV above vss, so no sink can saturate there and a plain
* mirror would change the stack current with the code. XMm copies one finger of
* XMkp and is compared with a third of the stack current at y. XMi, a copy of
* XMkn, turns the error into the sink gate and holds y near x, so XMm and XMkp
* see the same Vds.
XMm y x vreg vreg sg13_lv_pmos w=5u l=0.5u ng=1     ; one finger of XMkp
XMyc y ncas ym vss sg13_lv_nmos w=8u l=2u ng=4      ; cascode keeps the reference flat for y down to 0.25 V
XMyb ym iref vss vss sg13_lv_nmos w=8u l=4u ng=4    ; 2.67 uA, a third of the stack current
XMi gs y f vss sg13_lv_nmos w=5u l=0.5u ng=1        ; copy of XMkn so y sits near x
XMis gs pbias vdd vdd sg13_lv_pmos w=30u l=4u ng=6  ; 6 uA, below the stack density to save current
XMk f gs vss vss sg13_lv_nmos w=10u l=1u ng=2       ; sinks 14 uA at 13 mV with the gate near 0.55 V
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
