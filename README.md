# NICAF

NICAF is a fourth-order Butterworth Gm-C low-pass channel filter for the receive baseband of an SG13G2 Wi-Fi transceiver. Its cutoff is 10 MHz or 5 MHz, selected by one pin, and it runs from a 1.2 V rail. Every transconductor is a pseudo-differential inverter cell with common-mode feedforward (no tail source, no CMFB). The cells run from a regulated rail that sits a code-set overdrive above a replica of the cells' own threshold sum. The overdrive comes from a tap ladder that carries a current proportional to absolute temperature, so a 4-bit code trims the cutoff at every corner and the hot corners get the extra overdrive that mobility asks for. The design is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd, with a decoder in SystemVerilog mapped onto the kit's standard cells.

```
                      +-------------+     +-------------+     +-------------+
 inp,inn  --100 ohm-->| bq1  Q 0.54 |---->| bq2  Q 1.31 |---->| buf  x1     |--> outp,outn (1 pF each)
                      +------+------+     +------+------+     +------+------+
                             |  vreg             |                   |
 iref ---------->+-----------+-------------------+-------------------+--+
                 | nicaf_reg: error amplifier, pass device, replica stack, |--> vcm
                 | PTAT rppd ladder, tap switches                          |
                 +---------------------------+-----------------------------+
                                             | t0..t15
 code[3:0], band --> nicaf_ctrl (decoder) ---+---- band_en --> 5 MHz capacitor banks
```

The response at tt in both ranges, from `make demo` at commit ac193da with bq1 extracted:

![Response at tt](doc/response.png)

## Results

All figures come from one whole sign-off run, `signoff run signoff/nicaf.toml` at commit ff29f3c, with nicaf_bq1 extracted from its layout (capacitance only) and the rest of the path (bq2, the follower, the regulator and the decoder) as schematic with estimated wire loads. The sign-off table words every row of this mixed path "on the schematic", and its notes list the cells that ran from their SPICE. Each figure is the worst over the five corners tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -20 C, wcs passives), ff_hot (ff, 1.26 V, 85 C, bcs), ss_hot (ss, 1.14 V, 85 C, wcs) and ff_cold (ff, 1.26 V, -20 C, bcs), and over 30 mismatch seeds at each corner where the row asks for samples. Every filter figure is taken at the code that the bench finds for its range.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Cutoff error, best code, bq1 extracted | within +-8 % | -2.12 % | ss_hot, 10 MHz |
| Cutoff error at code 8 (reported only) | none | -22.0 to +28.8 % | ss_hot, ff_cold |
| Attenuation at twice the cutoff | at least 20 dB | 23.4 dB | tt, 5 MHz |
| DC gain, 100 ohm source into 1 pF | within +-1 dB | -0.25 dB | ff_cold, 5 MHz |
| Passband error against Butterworth, tt | at most 1 dB | 0.21 dB | tt, 10 MHz |
| Passband error against Butterworth | at most 1 dB | 0.40 dB | ff_hot, 10 MHz |
| CMRR at 1 MHz, worst of 150 samples | at least 36 dB (stretch 45 dB) | 42.6 dB | ff_cold sample 17 |
| HD3, 200 mVpp at a third of the cutoff | at most -36 dBc (stretch -42 dBc) | -47.9 dBc | ff_cold |
| Input-referred noise, 10 kHz to 10 MHz (.noise estimate) | at most 150 uVrms | 109.3 uVrms | ff_hot |
| Supply current at tt, 10 MHz range (transient) | at most 3.3 mA | 2.50 mA | tt |
| Range switch error 1 us after the switch | at most 1 % | 0.038 % | ss_cold |
| Regulator phase margin, codes 0 and 15 | at least 45 deg | 60.7 deg | ff_cold |
| Output follower peaking into 1 pF | at most 1 dB | 0 dB | every corner |
| Start-up settling | at most 10 us | 7.80 us | ss_cold |

Our own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Codes left between the best code and either end | at least 2 | 3 | ss_hot (code 12), ff_cold (code 3), 5 MHz |
| CMRR at 10 MHz, worst of 150 samples | at least 36 dB | 41.9 dB | ff_cold sample 17 |
| Input cell common-mode-to-differential conversion, sigma of 30 | at most 0.5 % | 0.23 % | ss_cold |
| Input cell copy pole, with the drawn copy-node load | at least 50 MHz | 54.7 MHz | ff_cold |
| Node common mode from vcm, worst of 150 samples | at most 50 mV | 22.7 mV | ss_cold sample 4 |
| Common-mode loop gain, bq1 and bq2 | at most 0.5 | 0.0015 | ff_hot |
| Recovery from a start with the nodes held at vss or vdd | at most 10 us | 6.39 us | ss_cold |
| Final state after the supply ramp against the operating point | at most 2 mV | 0.00006 mV | ff_hot |
| F against its tap after the supply ramp | at most 2 mV | 0.76 mV | ss_cold |
| Stack current servo phase margin | at least 45 deg | 66.2 deg | ff_cold |
| Smallest vreg step between codes, every code regulating | at least 1 mV | 6.7 mV | ss_cold |
| vdd minus vreg at code 15 | at least 120 mV | 132.0 mV | ss_cold |

The input cell's two rows simulate the cell's schematic alone, with the copy-node load taken from its extracted layout. The planted circuit fault in tests/faults (the regulator's old bias loop put back) is caught by the `startup` row in the same run. A second mismatch draw (`signoff sim signoff/nicaf.toml cmrr --corner ff_cold,ss_cold --samples 30 --seed 7`, same commit) gives 39.4 dB at 1 MHz and 39.7 dB at 10 MHz, both at ff_cold. Seven crossings of the supply, temperature and passive ranges that CI does not run, with bq1 extracted, are in doc/design_notes.md, section "Runs at the crossings".

Not built yet, and listed in signoff/pending: the Verilog-A model and its agreement row, the decoder's logic bench and OpenROAD flow, and the two planted faults that come with those parts. The CMRR stretch row is missed. The run therefore ends SIGNOFF OPEN. Only SIGNOFF PASS is signed off.

## Layout

nicaf_bq1 is drawn by a script, layout/nicaf_bq1.py, from the kit's PCells: a row of common-centroid transconductors, a channel of buses, and the capacitor arrays with the 5 MHz banks mirrored about the block's axis. The picture is made by `make layout-picture` from the layout of commit ff29f3c.

![Layout of nicaf_bq1](doc/layout.png)

| Figure | Value |
|---|---|
| Size (stretch row core_area, reported only) | 518.5 x 602.6 um, 312,469 um2 |
| DRC (the kit's KLayout deck), LVS (Magic and Netgen) | clean, matched |
| Our own LU.b and wide-space check (layout/rules.py) | no breach |
| Q of bq1 alone, pole set on the nominal (own row, 0.541 within 5 %) | 0.532 to 0.550 |
| Extracted node capacitance, p and n | node 1 371 / 377 fF, node 2 560 / 567 fF |

These come from `signoff run signoff/nicaf_bq1.toml` at commit ff29f3c, which also catches the planted layout fault (a missing via on node 1, found by LVS), and from `make wiring`. The kit recommends at most 174,800 um2 of MIM on one chip, and the filter holds about 245,000 um2, so the chip's MIM budget must be agreed at integration.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | chip rail |
| inp, inn | input | vcm +- 50 mV each (200 mVpp differential, the HD3 test level) | signal from a 100 ohm differential source |
| outp, outn | output | vcm +- 50 mV each at that input level | to the ADC, 1 pF to ground each |
| vcm | output | about 0.44 vreg | common-mode reference for the driving stage |
| iref | input | 10 uA into the pin | the only reference: bias of the regulator and of the PTAT ladder current |
| code0 to code3 | input | CMOS on vdd | tuning code, 0 is the lowest cutoff |
| band | input | CMOS on vdd | 0 for 10 MHz, 1 for 5 MHz |

The subcircuit is `nicaf` in cells/nicaf.sp, with the ports in the order `inp inn outp outn vcm iref code0 code1 code2 code3 band vdd vss`. The code is chosen outside the IP for now (an on-chip tuning loop is later work). The benches find it by a bisection on the measured cutoff, and the best code moves from 3 at ff_cold to 12 at ss_hot.

## Running it

The main job builds the decoder, runs the whole filter at tt in both ranges, prints its figures and writes doc/response.png:

    make demo

The tests of the measurement code:

    make test

`make layout` draws bq1 into build/gds and runs our own rule check on it, and `make wiring` prints its extracted node capacitance. `make signoff` runs the whole sign-off (36 minutes on 8 cores for the run at commit ff29f3c, since the extracted bq1 has every finger as a device of its own), and `.ci/run` is what CI runs: it installs the Python packages, builds, tests, signs off every configuration in signoff/ and prints signoff/pending. `make gmid` writes the gm/ID tables that sized the cells to build/gmid/.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's OSDI models |
| Yosys with read_slang | synthesis of nicaf_ctrl onto sg13g2_stdcell |
| ihp-sg13g2 kit under $PDK_ROOT | models, standard cells, PCells and the DRC deck |
| KLayout | runs the kit's PCells for the layout script, and (inside signoff) the DRC |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3.11 with numpy, pytest, matplotlib, gdstk, klayout | measurement code, benches, layout script, rule check, tests, plots |

## Where things are

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, sizes explained beside each device |
| layout/ | the script that draws nicaf_bq1 (transconductor cells, capacitor arrays, assembly), the kit's layer numbers, and our own LU.b and wide-space check |
| rtl/ | nicaf_ctrl and its synthesis into a transistor-level netlist |
| benches/ | the benches named by signoff/nicaf.toml |
| measure/ | the code that turns waveforms into figures |
| design/ | the gm/ID table generator |
| signoff/ | the configurations (the whole filter, and the drawn bq1), the locked limits and the pending list |
| doc/ | design notes, the design review table, the response plot and the layout picture with their scripts |
| tests/ | tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
