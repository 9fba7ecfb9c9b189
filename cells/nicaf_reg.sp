* nicaf_reg tuning regulator for the Gm-C cells
.subckt nicaf_reg vdd vss iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vreg vcm

* bias from iref
XMb0c iref ncas bm vss sg13_lv_nmos w=30u l=2u ng=15  ; cascode, holds the master near the Vds of its copies
XMb0 bm iref vss vss sg13_lv_nmos w=30u l=4u ng=15    ; 10 uA master, 15 units of 0.67 uA, long for mirror accuracy
* XMb1 has no cascode: ncas comes from pbias, so a cascode here gated by ncas held
* the whole bias off at power-up (the ss_cold startup bench started only after 18 us).
XMb1 pbias iref vss vss sg13_lv_nmos w=6u l=4u ng=3    ; 2 uA into the PMOS bias diode
XMb2 pbias pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=2  ; PMOS bias diode, 1 uA per finger
XMb3 ncas pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=1    ; 1 uA for the cascode bias
XMb4 ncas ncas vss vss sg13_lv_nmos w=1u l=8u ng=1     ; high density puts the mirror Vds near 0.15 V

* tap ladder
* The ladder carries a PTAT current, so every tap rises with temperature. The cells
* need more overdrive when hot for the same gm (mobility), and the cold corners, where
* the stack voltage is highest, get lower taps and keep their headroom at code 15.
* Taps follow the ratio of the ladder to XRw3, so the rppd corner moves them by
* only about 2 %, through the Widlar's log term.
XR0 tap0 vss vss rppd w=2u l=13.89u        ; 12.1 mV at tt
XR1 tap1 tap0 vss rppd w=2u l=7.64u        ; 18.7 mV
XR2 tap2 tap1 vss rppd w=2u l=8.19u        ; 25.8 mV
XR3 tap3 tap2 vss rppd w=2u l=8.47u        ; 33.2 mV
XR4 tap4 tap3 vss rppd w=2u l=9.03u        ; 41.0 mV
XR5 tap5 tap4 vss rppd w=2u l=9.44u        ; 49.2 mV
XR6 tap6 tap5 vss rppd w=2u l=9.86u        ; 57.8 mV
XR7 tap7 tap6 vss rppd w=2u l=10.56u       ; 67.0 mV
XR8 tap8 tap7 vss rppd w=2u l=10.97u       ; 76.5 mV
XR9 tap9 tap8 vss rppd w=2u l=11.67u       ; 86.7 mV
XR10 tap10 tap9 vss rppd w=2u l=12.22u     ; 97.3 mV
XR11 tap11 tap10 vss rppd w=2u l=12.78u    ; 108.4 mV
XR12 tap12 tap11 vss rppd w=2u l=13.61u    ; 120.2 mV
XR13 tap13 tap12 vss rppd w=2u l=14.17u    ; 132.6 mV
XR14 tap14 tap13 vss rppd w=2u l=15.00u    ; 145.6 mV
XR15 tap15 tap14 vss rppd w=2u l=15.83u    ; 159.3 mV
XMw3 pd wd wr vss sg13_lv_nmos w=240u l=1u ng=48         ; Widlar leg on XMw1, 48 units, 2 uA
XRw3 wr vss vss rppd w=2u l=400u                         ; sets the PTAT current, same width as the taps
XMpd pd pd vdd vdd sg13_lv_pmos w=10u l=4u ng=2          ; mirror diode, 1 uA per finger
XMpo tap15 pd vdd vdd sg13_lv_pmos w=30u l=4u ng=6       ; 6.3 uA into the ladder at tt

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
* F sits only 10 to 190 mV above vss, so no sink is saturated at every code, and a plain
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
XMk f gs vss vss sg13_lv_nmos w=10u l=1u ng=2       ; sinks 12 uA, in triode at the low codes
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
