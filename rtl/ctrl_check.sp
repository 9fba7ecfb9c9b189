* nicaf_ctrl gate-level check at tt, 1.20 V, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include nicaf_ctrl.sp

.temp 27
.option method=gear reltol=1e-4

Vdd vdd 0 1.2

* 64 states of 5 ns with 100 ps edges, with code in the low four bits of a
* count, band0 in the fifth and band1 in the sixth
Vcode0 code0_src 0 pwl(0 0 0.1n 0 5n 0 5.1n 1.2 10n 1.2 10.1n 0) r=0.1n
Vcode1 code1_src 0 pwl(0 0 0.1n 0 10n 0 10.1n 1.2 20n 1.2 20.1n 0) r=0.1n
Vcode2 code2_src 0 pwl(0 0 0.1n 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0) r=0.1n
Vcode3 code3_src 0 pwl(0 0 0.1n 0 40n 0 40.1n 1.2 80n 1.2 80.1n 0) r=0.1n
Vband0 band0_src 0 pwl(0 0 0.1n 0 80n 0 80.1n 1.2 160n 1.2 160.1n 0) r=0.1n
Vband1 band1_src 0 pwl(0 0 160n 0 160.1n 1.2)

* driving logic output resistance
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k

Xctrl code0 code1 code2 code3 band0 band1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ band_en bank_a_en vdd 0 nicaf_ctrl

* one switch gate plus wire on every tap
Ctap0 tap0 0 10f
Ctap1 tap1 0 10f
Ctap2 tap2 0 10f
Ctap3 tap3 0 10f
Ctap4 tap4 0 10f
Ctap5 tap5 0 10f
Ctap6 tap6 0 10f
Ctap7 tap7 0 10f
Ctap8 tap8 0 10f
Ctap9 tap9 0 10f
Ctap10 tap10 0 10f
Ctap11 tap11 0 10f
Ctap12 tap12 0 10f
Ctap13 tap13 0 10f
Ctap14 tap14 0 10f
Ctap15 tap15 0 10f

* The capacitor bank switches of the filter load the range outputs, 290 um of
* NMOS gate on band_en and 408 um on bank_a_en, each with 0.1 pF of bus. Their
* channels are held at vss, where the gate charge is largest.
XSband_en 0 band_en 0 0 sg13_lv_nmos w=290u l=0.13u ng=58
XSbank_a_en 0 bank_a_en 0 0 sg13_lv_nmos w=408u l=0.13u ng=51
Cband_en band_en 0 0.1p
Cbank_a_en bank_a_en 0 0.1p

.control
set num_threads=1

op
let start_tap0 = v(tap0)
echo "operating point: tap0 $&start_tap0 V"

tran 10p 320n
linearize

let high = 0.9 * 1.2
let low = 0.1 * 1.2
let wrong = 0
let wrong_inputs = 0
let states = 0
let outputs = 0

* sample each state 4.5 ns after its input edge
let state = 0
while state < 64
  let index = floor((state * 5n + 4.5n) / 10p)
  let code = state % 16
  let band0_expected = floor(state / 16) % 2
  let band1_expected = floor(state / 32)
  let band_en_expected = band0_expected = 1 & band1_expected = 0
  let bank_a_en_expected = band0_expected = 1 | band1_expected = 0
  let wrong_here = 0

  let bit = 0
  while bit < 4
    let value = v(code$&bit)[index]
    let expected = floor(code / 2^bit) % 2
    if (expected = 1 & value < high) | (expected = 0 & value > low)
      let wrong_inputs = wrong_inputs + 1
    end
    let bit = bit + 1
  end
  let value = v(band0)[index]
  if (band0_expected = 1 & value < high) | (band0_expected = 0 & value > low)
    let wrong_inputs = wrong_inputs + 1
  end
  let value = v(band1)[index]
  if (band1_expected = 1 & value < high) | (band1_expected = 0 & value > low)
    let wrong_inputs = wrong_inputs + 1
  end

  set taps = ""
  let tap = 0
  while tap < 16
    let value = v(tap$&tap)[index]
    let millivolts = floor(value * 1000 + 0.5)
    set taps = "$taps $&millivolts"
    if (tap = code & value < high) | (tap <> code & value > low)
      let wrong_here = wrong_here + 1
    end
    let outputs = outputs + 1
    let tap = tap + 1
  end

  let value = v(band_en)[index]
  let band_en_millivolts = floor(value * 1000 + 0.5)
  if (band_en_expected = 1 & value < high) | (band_en_expected = 0 & value > low)
    let wrong_here = wrong_here + 1
  end
  let value = v(bank_a_en)[index]
  let bank_a_en_millivolts = floor(value * 1000 + 0.5)
  if (bank_a_en_expected = 1 & value < high) | (bank_a_en_expected = 0 & value > low)
    let wrong_here = wrong_here + 1
  end
  let outputs = outputs + 2

  echo "code $&code band $&band1_expected$&band0_expected  tap0-15 mV:$taps  band_en $&band_en_millivolts bank_a_en $&bank_a_en_millivolts mV  wrong $&wrong_here"
  let wrong = wrong + wrong_here
  let states = states + 1
  let state = state + 1
end

echo "states checked: $&states"
echo "outputs checked: $&outputs"
echo "wrong inputs: $&wrong_inputs"
echo "wrong outputs: $&wrong"
.endc

.end
