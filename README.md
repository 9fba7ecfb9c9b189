# NICAF

NICAF is a fourth-order Butterworth Gm-C low-pass channel filter for the receive baseband of an SG13G2 Wi-Fi transceiver. Its cutoff is 5, 10 or 20 MHz, selected by two pins, and it runs from a 1.2 V rail. Every transconductor is a pseudo-differential inverter cell with common-mode feedforward (no tail source, no CMFB). The cells run from a regulated rail that sits a code-set overdrive above a replica of the cells' own threshold sum. The overdrive comes from a tap ladder that carries a current proportional to absolute temperature, so a 4-bit code trims the cutoff at every corner and the hot corners get the extra overdrive that mobility asks for. The design is hand-written SPICE on the kit's sg13_lv devices, cap_cmim and rppd, with a decoder in SystemVerilog mapped onto the kit's standard cells.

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
 code[3:0], band0, band1 --> nicaf_ctrl ----+---- bank_a_en --> banks A (out for 20 MHz)
                                                    band_en ----> banks B (in for 5 MHz)
```

The response at tt in every range, from `make demo` at commit 079de28 with bq1 extracted and merged:

![Response at tt](doc/response.png)

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), is written for an engineer who integrates the filter. It has the ports, the table of every row with its limit, worst figure, corner and source, the curves, the model's records and the layout picture. Its table and plots come from the whole sign-off run that it names, and doc/datasheet.py makes them from that run's folder.

Every row of the specification is built, and the project's own rows carry its limits into the 20 MHz range. The whole sign-off run of `.ci/run` on a clean clone of commit 84bf407 ends SIGNOFF PASS for both configurations (signoff/nicaf.toml and signoff/nicaf_bq1.toml). In the 20 MHz range the cutoff at the best code lies within +0.4 and +2.1 %, the passband within 0.61 dB of a Butterworth, the worst CMRR of 150 samples is 42.4 dB at 1 MHz and 38.5 dB at 20 MHz (against 36), the noise 142.6 uVrms from 10 kHz to 20 MHz (against 212) and the supply current 2.58 mA at tt, the same as in the other ranges. The three ranges' best codes lie within one code of each other at every corner, so one calibration serves all three, and both biquads keep their Q within 5 % in every range (design notes, section "The 20 MHz range"). The project's own rejection rows ask 40 dB of CMRR at 1 and 10 MHz in the 10 MHz range on every corner's 30 mismatch samples, 4 dB over the specification, and the worst is 41.9 dB (ff_cold, at 10 MHz). Four stretch rows are missed: CMRR 45 dB (42.4 dB), PSRR 40 dB at 10 MHz (36.7 dB at ff_cold) and 20 dB from vdd to the output common mode at 1 and 10 MHz (8.2 and 11.1 dB). A stretch row gates nothing, and each stays in signoff/pending with its best figure until it is met. The four planted faults in tests/faults (the regulator's old bias loop, a missing via on bq1's node 1, the unit cell's copy diodes at full width, and a decoder tap off by one) are each caught by their row in CI's sign-off runs. Crossings of the supply, temperature and passive ranges that CI does not run are in the design notes, sections "Runs at the crossings", "Mismatch budget of the rejection" and "The 20 MHz range".

## Layout

nicaf_bq1 is drawn by a script, layout/nicaf_bq1.py, from the kit's PCells: a row of common-centroid transconductors, a channel of buses, and the capacitor arrays with banks A and B mirrored about the block's axis. It is 535.2 by 584.8 um, clean in the kit's DRC and matched in LVS (`signoff run signoff/nicaf_bq1.toml` in the CI run at commit 84bf407, which also catches the planted missing via). The picture is made by `make layout-picture`, from the layout of commit 5b787b7, which commit 84bf407 draws the same.

![Layout of nicaf_bq1](doc/layout.png)

The kit recommends at most 174,800 um2 of MIM on one chip, and the filter holds 240,097 um2 (the datasheet's MIM table, block by block), so the chip's MIM budget must be agreed at integration.

## Ports

The ports, their levels and the operating conditions are in the datasheet. The subcircuit is `nicaf` in cells/nicaf.sp, with the ports in the order `inp inn outp outn vcm iref code0 code1 code2 code3 band0 band1 vdd vss`. band1 band0 select 10 MHz (00), 5 MHz (01) or 20 MHz (10), and 11 gives 10 MHz as 00 does. The code is chosen outside the IP for now (an on-chip tuning loop is later work). The benches find it by a bisection on the measured cutoff.

## Running it

The main job builds the decoder, runs the whole filter at tt in every range, prints its figures and writes doc/response.png:

    make demo

The tests of the measurement code:

    make test

| Target | What it does |
|---|---|
| `make ctrl` | synthesises nicaf_ctrl onto the kit's cells and checks its transistor netlist |
| `make model` | compiles the transconductor model with OpenVAF into build/model |
| `make logic` | runs the decoder's Icarus bench and the power-up test of its gate netlist |
| `make flow` | places and routes the decoder with the kit's OpenROAD flow and prints its slack |
| `make layout` | draws bq1 into build/gds and runs our own rule check on it |
| `make merged` | bq1's extraction with the fingers of each schematic device merged, which every sign-off bench simulates |
| `make wiring` | prints bq1's extracted node capacitance |
| `make signoff` | the whole sign-off of the filter |
| `make model-records` | the model's records (cutoff at every code, two-tone IM3) at every corner, into doc/records |
| `make datasheet LABEL="..."` | the datasheet's plots and tables from the last sign-off run, named by LABEL |
| `make gmid` | the gm/ID tables that sized the cells, into build/gmid |
| `make budget` | the mismatch budget of the common-mode rejection at ff_cold, by device group |

`.ci/run` is what CI runs. It installs the Python packages, builds, tests, signs off every configuration in signoff/ and prints signoff/pending. On a clean clone of commit 351c0c7 with an empty HOME it took 25 minutes 56 seconds on 8 cores (23 min 39 s to 27 min 14 s over the five runs of this issue's commits on nearly the same benches), with the same figures as the run at commit 84bf407 that the datasheet gives:

| Part | Wall time |
|---|---|
| packages, build (decoder, model, bq1's layout and merged extraction) and tests | about 1 min 10 s |
| `signoff run signoff/nicaf.toml` (rows 18 min 38 s, planted faults 5 min 34 s) | about 24 min 15 s |
| `signoff run signoff/nicaf_bq1.toml` (DRC, LVS, extraction, bq1's row, planted fault) | about 30 s |

The CPU time of each bench is in the design notes, section "Sign-off time".

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the kit's OSDI models and our transconductor model; the benches run their code searches through its shared library, libngspice |
| OpenVAF | compiles the transconductor model |
| Icarus Verilog | the decoder's bench and power-up test |
| OpenROAD and the kit's flow scripts in $FLOW_HOME | placement and routing of the decoder |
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
| rtl/ | nicaf_ctrl, its synthesis into a transistor-level netlist, and its Icarus benches in rtl/tb |
| model/ | the transconductor's Verilog-A model and the configuration of its records |
| flow/ | the decoder's OpenROAD flow script, configuration and constraints |
| benches/ | the benches named by signoff/nicaf.toml |
| measure/ | the code that turns waveforms into figures |
| design/ | the gm/ID table generator |
| signoff/ | the configurations (the whole filter, and the drawn bq1), the locked limits and the pending list |
| doc/ | the datasheet with its plots, the model's records, design notes, the design review table, and the scripts that make them |
| tests/ | tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |
