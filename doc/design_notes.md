# Design notes

Each entry is a failure we met while building NICAF, with its cause and the fix, followed by the runs that the design review asked for. "The plan" below is the document NICAF architecture, and its budgets are the ones in its section of the same block. Figures name the run that showed them. `signoff sim` runs are `signoff sim signoff/nicaf.toml BENCH --corner CORNER` on the schematic, and "hand sweep" means a throwaway ngspice deck outside the project's benches, whose figures we give only as the reason for a choice.

## Wide PMOS fingers fall out of the model

A first hand sweep with single-finger devices gave an inverter whose gm fell when its width was doubled. The PSP parameter set of sg13_lv_pmos jumps to a threshold of 0.5 to 0.6 V for a finger wider than about 20 um (0.37 V at 16 um and 0.51 V at 32 um, tt, 0.5 um length, `make gmid`, build/gmid/fingers.csv). The NMOS threshold also falls with finger width (0.29 V at 1 um to 0.24 V at 16 um, same table). Every device in the signal path now uses 5 um fingers, and devices that must track each other (cells, replica stack, vcm inverter, common-mode loads) keep the same finger width where the size allows it. The common-mode loads use 1 to 5 um fingers, which puts their trip point a few mV away from the cells'.

## Intrinsic gain of the NMOS

The plan asked for A0 = 2 Gm/g_out of at least 40 dB. sg13_lv_nmos gives gm/gds of only 23 to 35 at gm/ID near 15, whatever the length from 0.5 to 2 um (`make gmid`, build/gmid/gmid.csv), so the inverter cell reaches A0 = 30 dB (30.1, 31.3 and 28.7 dB at tt, ss_cold and ff_hot, `signoff sim` of the `gm` bench at commit 7cb4abf, real regulator at code 8). Here g_out is the conductance of one output side, and a differential load sees half of it. At A0 = 30 dB each side has g_out = 0.063 Gm, so left alone the three cell outputs on each biquad's first node add 0.095 Gm to the damping cell's Gm, the single output on node 2 adds 0.032 Gm, and the DC gain of each biquad falls by 0.3 dB. We null the output conductance in the common-mode loads instead. In each load the cross-driven inverters are stronger than the self-connected ones by the output conductance of the cells on that node, so the pair is a small negative conductance for the differential signal and still a positive one for the common mode. Because g_out tracks G over code and corner, the cancellation holds within about 15 % of g_out.

## Copy gain of the full-size copy stage

With a diode load equal to the copy inverter, the copy gain alpha came out 6 % low, since the diode and the copy inverter's own output conductance add to the diode's G. The diode inverters of the unit cell are 5 % narrower, which gives a copy error of -0.2 to 1.7 % over ss_cold, tt and ff_hot (the same `gm` runs). The plan's budget of 0 to 2 % is missed by 0.2 % at ss_cold, where alpha is slightly above 1. That sign gives each cell a little common-mode gain of the wrong sign, which the common-mode loads (0.26 to 0.4 G) swamp. The stacked input cell has less output conductance, and there the diode is 2 % narrower (copy error 0.7 % at tt).

## Input cell for matching

Fifteen times the unit's gate area by a longer channel does not track: a 1.5 um device sits about 60 mV below the 0.5 um cells in threshold sum (`make gmid`, build/gmid/vth.csv), so in a hand sweep the input cell's Gm drifted by 7 % against the other cells across corners. The input cell (`nicaf_gm_in`) builds each device from three 0.5 um segments in series at three times the width. The gate area is nine times the unit's, the threshold tracks, and the copy pole stays at 51 to 67 MHz over the five corners. Over 30 seeds the cell's common-mode-to-differential conversion at 1 MHz is 0.28 % (sigma) at tt and 0.31 % at ss_cold (`signoff sim` of `gm_in` at commit 54ebf8b, real regulator at code 8). The unit cell's `gm` bench over 30 seeds at tt gives 0.81 % (commit 7cb4abf).

## Replica stack current density

The plan's replica stack at 2 uA tracked the cells poorly. In a hand sweep the tap needed for the target Gm moved from 0.221 V at ss_cold to 0.267 V at ff_hot, and ss_cold's top tap then had no room under the 1.02 V limit on vreg. Running a half-size replica (5 um / 15 um, one and three fingers) at 8 uA brings its current density near the cells', and in the same sweep the tap needed for the target Gm moved by only 1 mV over tt, ss_cold and ff_hot. The sixteen taps run from 12.9 to 130.3 mV. The sweep left out the stack NMOS's body effect (its source sits on F), which adds about 12 % to the overdrive of each tap. The best codes that the `tune` bench finds (6 at ss_cold, 8 at tt, 10 at ff_hot) show that the tracking still holds.

## Slow common mode after power-up

With 100 kOhm bleed resistors on every bank plate, the `startup` bench (stand-in regulator, tt) settled only after 10.2 us. At power-up the open plates follow their nodes up and then drain through the bleed resistor, and bq1's second node pair (53.5 pF per plate) feeds that 5.4 us decay back into its common mode. Each bank now has a bleed sized for 1.6 us (30 to 100 kOhm), and the same bench settles in 5.7 us. The bleed costs a conductance of C/tau at signal frequencies in the 10 MHz range, 33 uS on bq1's second node, which moved the tt cutoff by 0.8 % and the passband error by less than 0.01 dB.

## Replica stack current sink in triode

F sits only 13 to 130 mV above vss, so no current sink below the replica stack can be saturated there. A plain mirror let the stack current follow the code (7.95 to 8.71 uA), which put vreg about 9 mV off at code 15 (benches/reg/run_reg.py codes, tt). A small servo now compares a one-finger copy of the stack PMOS with a third of 8 uA from iref and drives the sink's gate, and the stack current stays within 7.96 to 8.10 uA over codes 0 to 15 at tt, ss_cold and ff_hot. This loop has its own phase margin row (67.4 degrees at worst in the whole run at commit b9f5a0d).

## Error amplifier gain

A plain five-transistor amplifier after the PMOS level shifters left F about 2 mV off the tap, because the NMOS mirror has a gain near 30 at any length. The output branch of the NMOS mirror is cascoded, and F now sits within 1 mV of the tap at tt, ss_cold and ff_hot (benches/reg/run_reg.py codes).

## Regulator bias that did not start

In the first full sign-off run the `startup` and `switch` benches failed at ss_cold only (98.8 % switch error, settling at 24.4 us). The regulator's bias chain was a loop: the 2 uA branch that feeds the PMOS bias had a cascode gated by ncas, and ncas is made from that same PMOS bias. With the supply ramped from 0 V nothing conducted, the iref pin rose to 4.5 V, and the bias came up from leakage only after 18 us at -20 C (a debug copy of the startup deck with the regulator's inner nodes saved). The cascode on that branch was removed, so the PMOS bias now follows iref directly. The `startup` bench then settled in 8.4 us at ss_cold and 4.9 to 6.6 us at the other corners, and the switch error fell to 0.001 % (`signoff sim` of both benches at commit bbff6f6).

## Runs for the design review

These ran once on the schematic, outside CI, at commit 54ebf8b.

**R3, tuning law and span** (`signoff sim` of `tune` at ss_cold, tt and ff_hot):

| Corner | Range | Best code | fc error | Step at the best code | Span, code 15 over code 0 |
|---|---|---|---|---|---|
| ss_cold | 10 MHz | 6 | -1.71 % | 4.8 % | 2.01 |
| tt | 10 MHz | 8 | -0.60 % | 4.5 % | 1.96 |
| ff_hot | 10 MHz | 10 | -1.38 % | 4.2 % | 1.90 |
| ss_cold | 5 MHz | 6 | -1.43 % | 4.6 % | 1.97 |
| tt | 5 MHz | 8 | +0.28 % | 4.3 % | 1.91 |
| ff_hot | 5 MHz | 10 | +0.20 % | 4.1 % | 1.85 |

The steps meet the 7 % budget. The span is 1.85 to 2.01, short of the plan's 2.5, because the top tap is set by the 1.02 V limit on vreg at ss_cold. The replica tracks well enough that the best code moves only from 6 to 10 over the corners, so six codes are left at each end.

**R4, regulator phase margin** (`signoff sim` of `loop` at ss_cold): 63.3 degrees at code 0 and 67.1 degrees at code 15, with the whole filter as the load. The stack's current servo has 76.0 and 80.4 degrees. At code 15 vreg is 1.0165 V, 123.5 mV below vdd, and the pass device is 6.5 mV above its saturation voltage. The crossover is near 1.2 MHz, not at half the lowest output pole as the plan asked. An amplifier within the 60 uA budget cannot reach the 45 MHz that would take, and the margin holds without it.

**R5, banks at ss_cold** (`signoff sim` of `tune` at ss_cold, 5 MHz range): code 6, cutoff -1.43 %, passband error 0.30 dB. The largest switch on-resistance is 32.7 ohm (bq1's first bank, 20 um), and the largest Ron C is 0.62 ns against 0.8 ns. At ff_hot the switches are slightly weaker (33.3 ohm, 0.63 ns), because the mobility falls with temperature.
