# NICAF

NICAF is a fourth-order Butterworth Gm-C low-pass channel filter for the receive baseband of an SG13G2 Wi-Fi transceiver. Its cutoff is 10 MHz or 5 MHz, selected by one pin, and it runs from a 1.2 V rail. Every transconductor is a pseudo-differential inverter cell with common-mode feedforward (no tail source, no CMFB). The cells run from a regulated rail whose level a 4-bit code sets through a replica of the cells' own threshold sum, so the code trims the cutoff at every corner. The design is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd, with a decoder in SystemVerilog mapped onto the kit's standard cells.

```
                      +-------------+     +-------------+     +-------------+
 inp,inn  --100 ohm-->| bq1  Q 0.54 |---->| bq2  Q 1.31 |---->| buf  x1     |--> outp,outn (1 pF each)
                      +------+------+     +------+------+     +------+------+
                             |  vreg             |                   |
 vref, iref ---->+-----------+-------------------+-------------------+--+
                 | nicaf_reg: error amplifier, pass device, replica stack, |--> vcm
                 | rppd ladder, tap switches                               |
                 +---------------------------+-----------------------------+
                                             | t0..t15
 code[3:0], band --> nicaf_ctrl (decoder) ---+---- band_en --> 5 MHz capacitor banks
```

The response at tt in both ranges, from `make demo`:

![Response at tt](doc/response.png)

## Results

All figures come from one whole sign-off run, `signoff run signoff/nicaf.toml` at commit b9f5a0d, on the schematic (no layout is extracted yet). Each is the worst over the corners tt, ss_cold (1.14 V, -20 C), ff_hot (1.26 V, 85 C), sf and fs, and over 30 mismatch seeds at each corner where the row asks for samples. Every filter figure is taken at the code that the bench finds for its range.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Cutoff error, best code | within +-8 % | -1.71 % | ss_cold, 10 MHz |
| Cutoff error at code 8 (reported only) | none | -9.38 to +7.89 % | ff_hot, ss_cold |
| Attenuation at twice the cutoff | at least 20 dB | 23.8 dB | ff_hot, 5 MHz |
| DC gain, 100 ohm source into 1 pF | within +-1 dB | -0.20 dB | ss_cold, 10 MHz |
| Passband error against Butterworth, tt | at most 1 dB | 0.21 dB | tt, 10 MHz |
| Passband error against Butterworth | at most 1 dB | 0.30 dB | ss_cold, 5 MHz |
| CMRR at 1 MHz, worst of 150 samples | at least 36 dB (stretch 45 dB) | 38.3 dB | ss_cold sample 19 |
| HD3, 200 mVpp at a third of the cutoff | at most -36 dBc (stretch -42 dBc) | -50.8 dBc | ss_cold |
| Input-referred noise, 10 kHz to 10 MHz (.noise estimate) | at most 150 uVrms | 110.5 uVrms | ff_hot |
| Supply current at tt, 10 MHz range (transient) | at most 3.3 mA | 2.34 mA | tt |
| Range switch error 1 us after the switch | at most 1 % | 0.0012 % | ss_cold |
| Regulator phase margin, codes 0 and 15 | at least 45 deg | 61.4 deg | ff_hot |
| Output follower peaking into 1 pF | at most 1 dB | 0 dB | every corner |
| Start-up settling | at most 10 us | 8.4 us | ss_cold |

Our own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| CMRR at 10 MHz, worst of 150 samples | at least 36 dB | 36.5 dB | ss_cold sample 30 |
| Input cell common-mode-to-differential conversion, sigma of 30 | at most 0.5 % | 0.31 % | ss_cold |
| Input cell copy pole | at least 50 MHz | 50.8 MHz | ff_hot |
| Node common mode from vcm, worst of 150 samples | at most 50 mV | 20.8 mV | ss_cold sample 26 |
| Common-mode loop gain, bq1 and bq2 | at most 0.5 | 0.0015 | ff_hot |
| Recovery from a start with the nodes held at vss or vdd | at most 10 us | 6.2 us | ss_cold |
| Stack current servo phase margin | at least 45 deg | 67.4 deg | ff_hot |
| vdd minus vreg at code 15 | at least 120 mV | 123.5 mV | ss_cold |

Not built yet, and listed in signoff/pending: the Verilog-A model and its agreement row, the decoder's logic bench and OpenROAD flow, the layout of nicaf_bq1, and the four planted faults. The CMRR stretch row is missed. The run therefore ends SIGNOFF OPEN. Only SIGNOFF PASS is signed off.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | chip rail |
| inp, inn | input | vcm +- 50 mV each (200 mVpp differential, the HD3 test level) | signal from a 100 ohm differential source |
| outp, outn | output | vcm +- 50 mV each at that input level | to the ADC, 1 pF to ground each |
| vcm | output | about 0.44 vreg | common-mode reference for the driving stage |
| vref | input | 0.60 V, 15 uA drawn | bandgap voltage for the tuning ladder |
| iref | input | 10 uA into the pin | bias of the regulator |
| code0 to code3 | input | CMOS on vdd | tuning code, 0 is the lowest cutoff |
| band | input | CMOS on vdd | 0 for 10 MHz, 1 for 5 MHz |

The subcircuit is `nicaf` in cells/nicaf.sp, with the ports in the order `inp inn outp outn vcm vref iref code0 code1 code2 code3 band vdd vss`. The code is chosen outside the IP for now (an on-chip tuning loop is later work). The benches find it by a bisection on the measured cutoff, and the best code moves from about 6 at ss_cold to 10 at ff_hot.

## Running it

The main job builds the decoder, runs the whole filter at tt in both ranges, prints its figures and writes doc/response.png:

    make demo

The tests of the measurement code:

    make test

`make signoff` runs the whole sign-off (about 12 minutes on 8 cores), and `.ci/run` is what CI runs: it installs the Python packages, builds, tests, signs off every configuration in signoff/ and prints signoff/pending. `make gmid` writes the gm/ID tables that sized the cells to build/gmid/.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's OSDI models |
| Yosys with read_slang | synthesis of nicaf_ctrl onto sg13g2_stdcell |
| ihp-sg13g2 kit under $PDK_ROOT | models, standard cells |
| Python 3.11 with numpy, pytest, matplotlib | measurement code, benches, tests, plots |

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, sizes explained beside each device |
| rtl/ | nicaf_ctrl and its synthesis into a transistor-level netlist |
| benches/ | the benches named by signoff/nicaf.toml, and the regulator's own block benches in benches/reg |
| measure/ | the code that turns waveforms into figures |
| design/ | the gm/ID table generator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and the response plot |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
