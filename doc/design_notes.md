# Design notes

Each entry is a failure we met while building NICAF, with its cause and the fix, followed by the runs that the design review asked for. "The plan" below is the document NICAF architecture, and its budgets are the ones in its section of the same block. Figures name the run that showed them. `signoff sim` runs are `signoff sim signoff/nicaf.toml BENCH --corner CORNER`, on the schematic for runs before commit 92b1c31 and with bq1 extracted from its layout for runs at that commit or later, and "hand sweep" means a throwaway ngspice deck outside the project's benches, whose figures we give only as the reason for a choice.

## Wide PMOS fingers fall out of the model

A first hand sweep with single-finger devices gave an inverter whose gm fell when its width was doubled. The PSP parameter set of sg13_lv_pmos jumps to a threshold of 0.5 to 0.6 V for a finger wider than about 20 um (0.37 V at 16 um and 0.51 V at 32 um, tt, 0.5 um length, `make gmid`, build/gmid/fingers.csv). The NMOS threshold also falls with finger width (0.29 V at 1 um to 0.24 V at 16 um, same table). Every device in the signal path now uses 5 um fingers, and devices that must track each other (cells, replica stack, vcm inverter, common-mode loads) keep the same finger width where the size allows it. The common-mode loads use 1 to 5 um fingers, which puts their trip point a few mV away from the cells'.

## Intrinsic gain of the NMOS

The plan asked for A0 = 2 Gm/g_out of at least 40 dB. sg13_lv_nmos gives gm/gds of only 23 to 35 at gm/ID near 15, whatever the length from 0.5 to 2 um (`make gmid`, build/gmid/gmid.csv), so the inverter cell reaches A0 = 30 dB (30.1, 31.3 and 28.7 dB at tt, ss_cold and ff_hot, `signoff sim` of the `gm` bench at commit 7cb4abf, real regulator at code 8). Here g_out is the conductance of one output side, and a differential load sees half of it. At A0 = 30 dB each side has g_out = 0.063 Gm, so left alone the three cell outputs on each biquad's first node add 0.095 Gm to the damping cell's Gm, the single output on node 2 adds 0.032 Gm, and the DC gain of each biquad falls by 0.3 dB. We null the output conductance in the common-mode loads instead. In each load the cross-driven inverters are stronger than the self-connected ones by the output conductance of the cells on that node, so the pair is a small negative conductance for the differential signal and still a positive one for the common mode. Because g_out tracks G over code and corner, the cancellation holds within about 15 % of g_out.

## Copy gain of the full-size copy stage

With a diode load equal to the copy inverter, the copy gain alpha came out 6 % low, since the diode and the copy inverter's own output conductance add to the diode's G. The diode inverters of the unit cell are 5 % narrower, which gives a copy error of -0.2 to 1.7 % over ss_cold, tt and ff_hot (the same `gm` runs). The plan's budget of 0 to 2 % is missed by 0.2 % at ss_cold, where alpha is slightly above 1. That sign gives each cell a little common-mode gain of the wrong sign, which the common-mode loads (0.26 to 0.4 G) swamp. The stacked input cell has less output conductance, and there the diode is 2 % narrower (copy error 0.7 % at tt).

## Input cell for matching

Fifteen times the unit's gate area by a longer channel does not track: a 1.5 um device sits about 60 mV below the 0.5 um cells in threshold sum (`make gmid`, build/gmid/vth.csv), so in a hand sweep the input cell's Gm drifted by 7 % against the other cells across corners. The input cell (`nicaf_gm_in`) builds each device from three 0.5 um segments in series at three times the width. The gate area is nine times the unit's, the threshold tracks, and the copy pole stays at 51 to 67 MHz over the five corners. Over 30 seeds the cell's common-mode-to-differential conversion at 1 MHz was 0.28 % (sigma) at tt and 0.31 % at ss_cold (`signoff sim` of `gm_in` at commit 54ebf8b, real regulator at code 8). The unit cell's `gm` bench over 30 seeds at tt gives 0.81 % (commit 7cb4abf). The cell was later rebuilt for rejection at the low codes (see "Rejection at speed behind the input cell").

## Replica stack current density

The plan's replica stack at 2 uA tracked the cells poorly. In a hand sweep the tap needed for the target Gm moved from 0.221 V at ss_cold to 0.267 V at ff_hot, and ss_cold's top tap then had no room under the 1.02 V limit on vreg. Running a half-size replica (5 um / 15 um, one and three fingers) at 8 uA brings its current density near the cells', and in the same sweep the tap needed for the target Gm moved by only 1 mV over tt, ss_cold and ff_hot. The sixteen taps then ran from 12.9 to 130.3 mV. The sweep left out the stack NMOS's body effect (its source sits on F), which adds about 12 % to the overdrive of each tap. The best codes that the `tune` bench found (6 at ss_cold, 8 at tt, 10 at ff_hot) showed that the tracking held. The taps now carry a PTAT current (see "Trim range that ended at the slowest corner").

## Slow common mode after power-up

With 100 kOhm bleed resistors on every bank plate, the `startup` bench (stand-in regulator, tt) settled only after 10.2 us. At power-up the open plates follow their nodes up and then drain through the bleed resistor, and bq1's second node pair (53.5 pF per plate) feeds that 5.4 us decay back into its common mode. Each bank now has a bleed sized for 1.6 us (30 to 100 kOhm), and the same bench settles in 5.7 us. The bleed costs a conductance of C/tau at signal frequencies in the 10 MHz range, 33 uS on bq1's second node, which moved the tt cutoff by 0.8 % and the passband error by less than 0.01 dB.

## Replica stack current sink in triode

F sits only 10 to 190 mV above vss, so no current sink below the replica stack is saturated at every code. A plain mirror let the stack current follow the code (7.95 to 8.71 uA), which put vreg about 9 mV off at code 15 (the regulator's code-by-code block bench of that time, tt). A small servo compares a one-finger copy of the stack PMOS with a third of the stack current and drives the sink's gate. With the reference from iref the stack current stayed within 7.96 to 8.10 uA over codes 0 to 15 at tt, ss_cold and ff_hot. The reference is now a Widlar leg, so the current rises with temperature on purpose (6.5 uA at ss_cold, 8 uA at tt, 9.3 to 9.9 uA at ff_hot) and by about 5 % from code 0 to 15. This loop has its own phase margin row.

## Error amplifier gain

The first build left F about 2 mV off the tap with a plain five-transistor amplifier, because an NMOS in this kit has a gain near 30 at any length. It then grew into a symmetrical amplifier with a cascoded NMOS mirror (15 devices), which is not the five-transistor OTA that the specification names. It is a five-transistor OTA again, behind the two PMOS level shifters. With the old sizes (2 um pair, 4 um mirror) it left F 3.2 mV below the tap at ss_cold, code 15 (hand sweep), because the pair's output conductance held the gain near 26 while pg moves about 300 mV over codes and corners. The pair is now 32 um long and the mirror 8 um, which gives a gain near 60, and the mirror diode is 25 um wide so that its voltage sits between the pass gate's extremes. F stays within 1.46 mV of the tap at every code, corner and crossing (`loop`, twelve corners, at commit 31e59f4), against the bench's 2 mV. The random offset is about 0.8 mV sigma, mostly from the followers (`loop` at tt with 6 samples, seed 11, at commit 856d0d4), and the code search absorbs it.

## Error amplifier tail at code 0

The long input pair needs about 0.1 V more gate voltage than the old one, and with 5 um by 2 um followers the amplifier's tail left saturation at code 0 in every hot corner (51 mV below its saturation voltage at ff_hot, 54 mV at ff, 1.14 V, 85 C). The loop still regulated, so no bench saw it until an operating point of the tail was printed. The followers are now 3.5 um by 4 um, which lifts both inputs by about 80 mV. That is the middle of a window of about 90 mV: the tail keeps at least 41 mV at code 0 (ff, 1.14 V, 85 C), and XMin at least 45 mV at code 15 (ss_hot), over the five corners and seven crossings (a throwaway operating-point deck, at commit 31e59f4). The `loop` bench now fails when the tail leaves saturation at any code.

## Regulator bias that did not start

In the first full sign-off run the `startup` and `switch` benches failed at ss_cold only (98.8 % switch error, settling at 24.4 us). The regulator's bias chain was a loop: the 2 uA branch that feeds the PMOS bias had a cascode gated by ncas, and ncas is made from that same PMOS bias. With the supply ramped from 0 V nothing conducted, the iref pin rose to 4.5 V, and the bias came up from leakage only after 18 us at -20 C (a debug copy of the startup deck with the regulator's inner nodes saved). The cascode on that branch was removed, so the PMOS bias now follows iref directly. The `startup` bench then settled in 8.4 us at ss_cold and 4.9 to 6.6 us at the other corners, and the switch error fell to 0.001 % (`signoff sim` of both benches at commit bbff6f6).

## Trim range that ended at the slowest corner

With vreg tracking the threshold sum, process hardly moves the cutoff at a given code, but temperature (mobility at a fixed overdrive) and the capacitor corner (plus or minus 10 %) do. In the first build the slowest corner (ss, 1.14 V, 85 C, wcs passives) needed code 15 and was still 2.6 % low, ff at 85 C with wcs passives also needed code 15, and ff_cold used code 2. The untrimmed spread at code 8 was -27 to +34 % (`signoff sim` of `tune` at ss_hot, ff_cold and two crossings, at commit 1db9d8f). The top tap could not simply rise. It was held by the pass device's headroom at the cold corners, where the stack voltage is highest, while only the hot corners needed it.

The first attempt took the stack servo's reference from a Widlar leg, so that the stack current, and with it vreg, rises with temperature. It moved ss_hot up by only about 3 %, and ss_hot and ff at 85 C with wcs passives still needed code 15 (commit 2477d2f). The Widlar current follows 1/R of rppd, and the slow corner pairs hot with wcs resistors, so the resistor corner took back most of the gain.

The taps themselves now carry a PTAT current. A second Widlar leg (XMw3, XRw3) feeds the ladder through a PMOS mirror, so every tap scales with temperature (about as T^0.8, because of the Widlar's log term) and with the ratio of the ladder to XRw3, which leaves the rppd corner only about 2 %. At ss, -20 C with bcs passives the top tap is 132 mV, against 159 mV at tt and 178 mV at ss_hot, so the cold corners keep their headroom at code 15 while the hot ones get the overdrive they need. vref no longer feeds anything, and the pin was removed, so iref is the only reference. The taps were first scaled by hand in a throwaway operating-point deck, and the `tune` bench then found best codes from 3 to 12 over the five corners and seven crossings (commit b436905). Every code step is 4.8 to 6.3 %.

## Rejection at speed behind the input cell

At the fast cold corners the best code is low and the overdrive smallest, so mismatch converts the most common mode into a differential signal. With the first build the worst of 30 seeds was 37.1 dB at 1 MHz and 34.3 to 34.7 dB at 10 MHz at ff_cold, before the bench repair below took about 2 dB more off the 10 MHz figure. Hand decks that kept mismatch in one block at a time (ff_cold, code 2, 13 seeds) pointed at two causes. At 1 MHz the input cell's own matching set the figure. At 10 MHz the input cell's common-mode current rises past its copy pole (51 to 67 MHz), node 1 carried 0.37 of the pins' common mode, and the mismatch of Xq and X2 turned that into signal. Note that switching a block's mismatch off in those decks also changes the random draws of the blocks after it, so their block-by-block split is an indication, not a measurement.

Four changes mend it. C1 of bq1 is built as capacitors from each node to vss instead of a floating pair, at four times the MIM area, which gives node 1 common-mode capacitance and cut its swing at 10 MHz from 0.37 to 0.16 of the input. The input cell moves its gate area to the NMOS, whose mismatch per area is about three times the PMOS's: each NMOS is five 0.5 um segments at five times the unit width and each PMOS two segments at twice the width, with the diode 1.5 % narrow. At the same copy pole this cut the conversion sigma from 0.28 % to 0.17 % at tt (`gm_in`, 30 seeds, at commit 622eac9). bq1's node-1 load is its own cell, nicaf_cml_in, whose cross pair is 0.15 G stronger than its self pair to null the output conductance of two unit cells and the stacked input cell (about 0.4 of a unit's), where the old load assumed three unit cells and raised Q by 2 to 3 %.

With those three, the fixed seeds gave 39.6 dB at 1 MHz and 39.7 dB at 10 MHz at worst (whole run at commit 08f8acd), but another draw of 150 samples (seed 7) found one at 35.0 dB at 10 MHz at ff_cold, below the project's own 36 dB row (`signoff sim` of `cmrr`, at commit 31e59f4). The rest of the lag current was still reaching node 1. The fourth change returns it. A 3 pF capacitor from each input to its node 1, about G/wp of the input cell (the copy node's own capacitance), injects s C v for a common-mode input, which cancels the -s G/wp v that the lagging copy leaves in each output. For the differential signal it is part of C1 (the grounded part shrank to 12.7 pF per side) and adds a zero near 100 MHz. At the same code the attenuation at twice the cutoff moved by less than 0.3 dB (`tune` at ff_cold and ss_hot, before and after). On that seed the 10 MHz figure rose from 35.0 to 43.8 dB (hand deck at the sample's code), and the same draw of 150 now gives 39.2 dB at 1 MHz and 38.5 dB at 10 MHz at worst (`cmrr`, seed 7, at commit 39c6330).

## Mismatch budget of the rejection

A draw of 60 samples that CI does not use put the worst CMRR at ff_cold only 0.8 dB over the 36 dB row, so we built a budget of the common-mode-to-differential gain instead of guessing. `make budget` (design/cm_budget.py) runs the filter at ff_cold without mismatch at its best code in the 10 MHz range, and then steps one kit mismatch parameter of one device at a time by its sigma (threshold, mobility factor, length and width of every MOS, area of every MIM unit), all inside one ngspice session. Each step's differential output is referred to the pins' common mode and to the differential gain, and the steps are summed in quadrature by device group. ngspice's `sens` analysis cannot run on the kit's OSDI devices, which is why we step instead. Note that each step starts from nodesets of the nominal operating point, since without them every step fell back to gmin stepping and the run took ten times as long.

The budget of the input cell as it was (cells of commit 6e0cc23, schematic, code 4), in percent of the differential gain:

| Group | 1 MHz | 10 MHz |
|---|---|---|
| input cell main, NMOS / PMOS | 0.192 / 0.130 | 0.196 / 0.133 |
| input cell copy, NMOS / PMOS | 0.191 / 0.129 | 0.191 / 0.130 |
| input cell diode, NMOS / PMOS | 0.194 / 0.127 | 0.192 / 0.126 |
| input cell cross, NMOS / PMOS | 0.194 / 0.127 | 0.195 / 0.129 |
| bq1 X2 | 0.001 | 0.067 |
| bq1 Xq | 0.001 | 0.060 |
| bq1 loads | 0.000 | 0.018 |
| bq2 | 0.001 | 0.007 |
| bq1 Xfb | 0.000 | 0.004 |
| bq1 capacitors | 0.000 | 0.002 |
| follower | 0.000 | 0.001 |
| regulator with its vcm driver, band switches, bq2 capacitors | below 0.001 | below 0.001 |
| quadrature sum | 0.463 | 0.475 |
| Monte Carlo, rms of CI's 30 samples | 0.477 | 0.476 |

The sum agrees with the Monte Carlo rms within 3 %, well inside the spread of 30 samples (`signoff sim signoff/nicaf.toml cmrr --corner ff_cold --schematic`, same cells, worst 39.9 dB at both frequencies). The input cell is 99 % of the variance, and its four functions weigh the same, because the common mode cancels only as well as the main inverter matches the cross inverter times the copy gain. Threshold steps make almost all of it. The mobility factor, length and width together are below a tenth. The Cff feedforward of the previous section already holds the 10 MHz figure to the 1 MHz one, and the node-1 cells (Xq, X2) add only 4 % at 10 MHz. The split of area between NMOS and PMOS is within a percent of the best one for a given area, so only more area helps, and the area that sits on the copy node is held by the copy-pole row (50 MHz, 54.7 MHz at ff_cold before the change).

The change spends area where the copy pole does not see it and current where it does. It came in two steps, commit d0ca26d (copy stage at 1.5 G) and commit 83ce8ae, whose cell is the one in the sign-off. Each entry is the number of 0.5 um segments in series times the width of each:

| Function | NMOS | PMOS | At commit 6e0cc23 (NMOS / PMOS) |
|---|---|---|---|
| main | 9 x 95.04 um | 3 x 91.5 um | 5 x 52.8 / 2 x 61 um |
| copy | 7 x 129.35 um, 1.75 G | 3 x 160 um, 1.75 G | 5 x 52.8 / 2 x 61 um |
| diode | 5 x 89.91 um, 1.75 G | 2 x 103.8 um, 1.75 G | 5 x 52 / 2 x 60.1 um |
| cross | 7 x 73.92 um | 2 x 61 um | 5 x 52.8 / 2 x 61 um |

The main inverter loads only the inputs and node 1, and the copy inverter's gate is on the input, so both can grow freely. The copy stage runs at 1.75 times the cell's G, which raises the diode's conductance on the copy node faster than its capacitance and cuts both copy devices' mismatch, referred to the output, by 1/1.75. The pole gained that way went into a seventh segment of the cross NMOS. The diode is 2.7 % narrow in W/L for the copy error of the longer stacks, which reached 1.93 % at ss_cold with the old ratio (attempts below). The copy error is now -0.07 to +1.27 % over the five corners and the copy pole 53.9 to 64.1 MHz, and the cell draws 342 uA at tt, against 254 uA before (`gm_in` in the clean-clone run at commit f9acb72).

The budget of the new cell (`design/cm_budget.py --corner ff_cold --within xdut.xbq1.xin`, schematic, code 4, cells of commit e8d1e7c), beside the old one, in percent of the differential gain:

| Group | 1 MHz | 10 MHz | 1 MHz, cells of 6e0cc23 |
|---|---|---|---|
| diode, NMOS / PMOS | 0.149 / 0.104 | 0.149 / 0.103 | 0.194 / 0.127 |
| cross, NMOS / PMOS | 0.141 / 0.128 | 0.144 / 0.130 | 0.194 / 0.127 |
| main, NMOS / PMOS | 0.109 / 0.092 | 0.113 / 0.095 | 0.192 / 0.130 |
| copy, NMOS / PMOS | 0.106 / 0.076 | 0.107 / 0.078 | 0.191 / 0.129 |
| input cell, quadrature sum | 0.326 | 0.332 | 0.463 |

That is 3.0 dB less at 1 MHz. The diode and the cross inverter now lead, and both sit on the copy node, whose pole (53.9 MHz at ff_cold against the 50 MHz row) holds their area. More copy current would free it, but the supply current at tt is at 2.584 mA of the 2.6 mA that this change was allowed.

Attempts on the way, each judged by the input cell's part of the budget at ff_cold (the same command) and the `gm_in` bench:

| Attempt | Input cell sum at 1 MHz | Why it was left |
|---|---|---|
| copy stage at 1.5 G, main at 7 and 3 segments (cells on the working tree at commit 6e0cc23) | 0.395 % | only 1.4 dB, and 67.8 MHz of copy pole unused |
| the same with the cross inverter as large as the main (same) | 0.360 % | copy pole 45.2 MHz at ff_cold, under the 50 MHz row |
| the cell of commit d0ca26d with the old diode ratio (same) | 0.357 % | copy error 1.93 % at ss_cold |
| commit d0ca26d: copy at 1.5 G, main 7 and 3 segments, cross NMOS 6 | 0.357 % | CI's 30 samples at ff_cold fell only 2.3 dB in rms (41.2 dB at 1 MHz, 40.3 dB at 10 MHz on the schematic), short of the 3 dB that two more draws of 60 need, and bq1's Q rose past its row (below) |

Two design failures came with the change.

- **bq1's Q.** The cell of commit d0ca26d raised bq1's Q to 0.5746 at ff_cold in the 10 MHz range, against 0.568 at most (`signoff run signoff/nicaf_bq1.toml` at commit d0ca26d). On the schematic the same row moved from 0.545 to 0.569 (`signoff sim signoff/nicaf_bq1.toml bq1 --corner ff_cold --at band_mhz=10 --schematic`, cells of 6e0cc23 and d0ca26d), so the cell, not its layout, moved it. We take the cause to be the longer main and copy stacks, whose inner nodes add phase to the input cell's transfer at the pole, which the bench's pole fit reads as Q. This was not isolated further. Fix: C1/C2 from 0.277 to 0.252 at the same product (commits 5208b31 and 83ce8ae), and 0.255 after the next fix, since the feedforward capacitors in C1 kept their size.
- **The cutoff and the supply current.** Keeping the product of C1 and C2 left out the larger cell's own capacitance on node 1 (the drains and overlaps of its main and cross stacks), so at commit 83ce8ae the cutoff at tt came out 2.98 % low at code 8 in the 10 MHz range, the best code there became 9, and the supply current at tt 2.810 mA (`tune` and `idd` at tt, commit 83ce8ae). Fix: both C1 and C2 units 6 % smaller in area (commit e8d1e7c), which puts the cutoff at code 8 at +0.28 % in the 10 MHz range and +2.12 % in the 5 MHz range at tt, and the supply current at 2.584 mA (the same two benches at commit e8d1e7c). bq1's Q is 0.535 to 0.556 over tt, ss_hot and ff_cold in both ranges, and bq1 passes DRC, LVS and its row (`signoff run signoff/nicaf_bq1.toml`, SIGNOFF PASS, on a second work tree with the files of commit e8d1e7c).

The drawn input cell follows the schematic through layout/gm.py. It is 350.3 by 60.6 um, the row is 495.9 um wide, and bq1 is 531.2 by 612.3 um (`make layout` at commit e8d1e7c). The smaller C1 and C2 units take about 2,000 um2 less MIM.

After the change, at commit e8d1e7c with bq1 merged (`signoff sim signoff/nicaf.toml BENCH --corner C`, with `--samples 60 --seed S` for the two draws):

| Run | 1 MHz | 10 MHz |
|---|---|---|
| `cmrr` at ff_cold, CI's 30 samples | 40.93 dB (sample 6) | 42.00 dB (sample 6) |
| `cmrr` at ss_cold, CI's 30 samples | 41.52 dB (sample 6) | 41.63 dB (sample 6) |
| `cmrr` at tt, CI's 30 samples | 42.09 dB (sample 6) | 42.51 dB (sample 6) |
| `cmrr` at ff_hot, CI's 30 samples | 42.59 dB (sample 6) | 43.29 dB (sample 6) |
| `cmrr` at ss_hot, CI's 30 samples | 43.06 dB (sample 6) | 43.10 dB (sample 6) |
| `cmrr` at ff_cold, 60 samples, seed 11 | 39.55 dB | 40.14 dB |
| `cmrr` at ss_cold, 60 samples, seed 11 | 40.05 dB | 40.35 dB |
| `cmrr` at ff_cold, 60 samples, seed 12 | 42.71 dB | 41.75 dB |
| `cmrr` at ss_cold, 60 samples, seed 12 | 44.21 dB | 43.61 dB |
| `cmrr` at four crossings that CI does not run, CI's 30 samples each (a local configuration that adds ss, 1.14 V, -20 C with bcs passives; ff, 1.14 V, -20 C; sf and fs at 1.20 V, -20 C) | 41.04 dB (ss, 1.14 V, -20 C, bcs, sample 6) | 41.68 dB (fs, -20 C, sample 6) |

The rms of CI's 30 samples at ff_cold is 0.386 % at 1 MHz and 0.374 % at 10 MHz on the merged netlist, where the same samples gave 39.0 and 38.4 dB at worst before the change ("Merged extraction" below). The budget of the schematic cell gives 0.326 %, and the ratio, 1.18, is about what the merged netlist's statistics add to the schematic's (1.17 in that section). Both draws of 60 stay at 39 dB or more, the worst 0.55 dB over it, and CI's own samples keep 0.93 dB over the 40 dB rows. That is less than the spread between draws (about 3 dB), so another draw can miss 40 dB. More rejection needs more current in the copy stage or less capacitance on the copy node, and the supply current leaves no room for the first.

The input cell itself, from `gm_in` at the three corners of its row: conversion sigma 0.166 % at tt, 0.185 % at ss_cold and 0.205 % at ff_cold over 30 samples (row at most 0.5 %), and copy pole 59.2, 61.7 and 53.9 MHz (row at least 50 MHz). At ff_cold the best code is 3 in the 5 MHz range and 4 in the 10 MHz range, with a code margin of 3 (`tune` at ff_cold).

## Widlar output on the servo node

With a 240 um Widlar output device directly on the servo node y, the stack servo's phase margin fell to 45.1 degrees at ss_cold and the regulator's to 51.8 degrees, because the device's drain capacitance put a pole at y. The Widlar cell was halved (120 um output), which restored 57 to 59 degrees on the servo, and XRw was lengthened to 224 um because the smaller cell's higher current had cut the headroom at ss, -20 C with bcs passives to 119.2 mV (`loop`, commit 2477d2f).

## Benches that could not fail

Three benches of the first build could pass on a wrong circuit. The `startup` and rail-recovery benches compared each node with its own last sample, so a node held at a rail by a latched loop, or a regulator whose bias never started, read as settled. They now settle each node against an operating point of the same code and corner, F against its tap as well, and a node that ends away from its operating point is given the whole run as its settling time. The planted fault that puts back the bias loop of "Regulator bias that did not start" shows the repaired bench at work: at ss_cold the bias never starts within 30 us, vreg ends at 0.246 V and the node error is 687 mV, so `startup` reads 30 us (limit 10), and at tt, ss_hot and ff_cold it settles only after 11.0 to 11.8 us (`signoff sim` of `startup` on a patched copy, at commit 4eb4812).

The `cmrr` bench drove the common mode through the vcm pin, whose only driver is a small diode inverter, into the input pins' gate capacitance, so the pins saw 2.3 dB less common mode than the source at 10 MHz (ff_cold, at commit 1db9d8f). Both gains are now referred to the pins, and the pins' common mode is printed. The ideal iref source rose to 4.5 V during the supply ramp, which no bias block can do, so every bench now feeds iref from a PMOS mirror on vdd, and a run in which ngspice fell back to a transient operating point fails.

## Layout of bq1

The first biquad is drawn by layout/nicaf_bq1.py (`make layout`), from the kit's PCells, which layout/pcells.py has KLayout generate one at a time. The block is a row of transconductors at the bottom (layout/gm.py), a channel of Metal4 buses above it, and the capacitor arrays with banks A and B, their switches and bleeds on top (layout/caps.py). The row's pins rise on Metal3 and the capacitors' pins drop on Metal5, so the two sets of stubs can cross every bus without touching. Each signal pair (inp/inn, n1p/n1n, outp/outn) runs between two vss buses, so its p and n lines see the same neighbours.

In the transconductors every device is two equal halves in parallel, all in one orientation, with a dummy at each end of every row. In the unit cell the NMOS halves of each function sit as p n n p in one row and the PMOS halves form a cross-quad over two rows. In the input cell every function and every series segment is a p n n p group of its own, so the two sides share a centroid segment by segment. The capacitors sit on a 62 um grid. C2's two antiparallel halves are a checkerboard, and the banks and their switches are mirrored about the block's axis. The block was 518.5 by 602.6 um at commit ff29f3c; since the 20 MHz range it holds banks A as well (section "The 20 MHz range") and is 535.2 by 584.8 um (`make layout` at commit 44cf99c).

Extracted parasitic capacitance of the filter nodes (capacitance only, `make wiring` on the layout of commit ff29f3c):

| Node pair | p side | n side | Imbalance |
|---|---|---|---|
| node 1 (n1p, n1n) | 371.1 fF | 377.0 fF | -1.59 % |
| node 2 (outp, outn) | 560.3 fF | 566.6 fF | -1.13 % |
| input (inp, inn) | 175.1 fF | 169.3 fF | +3.35 % |

Most of it is MIM plate edges and the bottom plates' capacitance to the substrate, which the kit's cap_cmim model leaves out. The imbalance comes from the channel: the n bus of each pair lies above the p bus, so the stubs of one side are one bus pitch longer. Six femtofarads against 14.9 pF per side of node 1 is a 0.04 % mismatch, well below the MIM's own matching. The copy nodes carry 34 fF in each unit cell and 190 fF in the input cell (gate tracks and the poly bars that reach every series segment), where the schematic had assumed 4 and 12 fF. bq2's wire loads and the cell benches now use the drawn figures (370 fF on node 1, 560 fF on node 2, 34 and 190 fF on the copy nodes) until bq2 is drawn.

The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR, a recommended rule that the sign-off deck does not run). The filter alone held about 245,000 um2 (bq1 131,000, bq2 100,000, the regulator 14,000) and now holds 240,095 um2 (the datasheet's MIM table), so the chip's MIM budget must be settled at integration. We drew no dummy MIM units for the same reason: every C2 unit already has units of the same pitch around it.

Problems met on the way:

- **Wire loads in the schematic.** LVS refuses the kit's cparasitic as an ideal element, and the cells carried their copy nodes' wire estimate inside. The copy nodes are now ports of nicaf_gm and nicaf_gm_in, and the level that wires a cell adds its estimate (bq2 and the cell benches). The drawn bq1 has none, since the extraction gives them.
- **Via arrays.** The bus vias first sat at 0.26 um spacing, and the kit asks 0.29 um inside an array larger than three by three (V3.b1, V4.b1). The cuts now sit on a 0.5 um pitch.
- **Wide Metal5.** A riser of n1p came within 0.5 um of the B1 bank's Metal5 sheet (M5.f asks 0.6 um beside wide metal), because the 51.1 um unit's bottom plate is 52.3 um wide: the PCell encloses the MIM by 0.6 um on every side. The riser was moved out to 0.85 um.
- **pSD notches.** Each PMOS PCell draws its pSD 0.3 um past the active, and the row's own pSD stopped at 0.18 um, leaving 17 notches (pSD.b). The row's pSD now matches the PCell's.
- **Floating gates.** LVS first found 40 nets in the unit cell instead of 8. The gate tracks on Metal2 had been recorded but not drawn, so every gate via landed on nothing.
- **Vias off the grid.** Via1 cuts centred on half of an odd cell width came out 0.185 or 0.195 um wide (V1.a), because each edge was snapped on its own. The centre is now snapped first.
- **Copy-node capacitance.** The first cut of the cells ran full-width tracks and gave 92 fF on the unit cell's copy node and 319 fF on the input cell's. Tracks are now cut to the span of their vias and the matched groups kept local, which gave the figures above.
- **A block row that used schematic cells.** bq1's own row first came from a bench of the whole filter, and the sign-off refused it in the drawn block's configuration, since the regulator and bq2 have no layout. The `bq1` bench now runs the drawn block alone, loaded by the drawn unit cell as bq2's input cell, and sets vreg by bisection so that the pole sits on the range's nominal.
- **Q after extraction.** The drawn block's node-1 parasitics (about 0.3 pF per side more than the estimate) raised bq1's Q to 0.5645 at ff_cold in the 10 MHz range, 0.6 % from the own row's 0.568 (`signoff run signoff/nicaf_bq1.toml` on the working tree just before commit 92b1c31, with the old units). C1's units went from 45.95 to 45.05 um and C2's from 47.2 to 47.75 um, which keeps the product C1 C2 and brought Q to 0.532 to 0.550 over tt, ss_hot and ff_cold in both ranges (same command, commit 541c38f). The bank units are unchanged.
- **Trim margin after extraction.** The extra capacitance also slowed the filter, so ss_hot needed code 13 in the 10 MHz range and the own row `code_margin` stood at its limit of 2 (whole run at commit 541c38f). C1's and C2's units were then made about 2 % smaller in area (44.5 and 47.3 um). Q stays at 0.532 to 0.550 (`signoff run signoff/nicaf_bq1.toml` at commit ff29f3c), and the best codes run from 3 (ff_cold, 5 MHz) to 12 (ss_hot) with the cutoff within -2.12 to +1.77 % (`signoff sim` of `tune` at the five corners, same commit).
- **Simulation time.** Magic extracts every finger as a device of its own, so bq1 had 934 devices, 872 of them MOS fingers (38 dummies), where the schematic had 124 MOS devices, and a path bench takes almost three times as long (`tune` at tt, 10 MHz range, on the working tree just after commit e6b4a0a: 35 s extracted, 12.7 s with `--schematic`). A whole sign-off run took 36 minutes on 8 cores at commit ff29f3c, against about 12 before, which puts CI past its 30-minute aim.

## Merged extraction

Magic extracts every finger as a device of its own, so the drawn bq1 came out as 872 MOS fingers (38 of them dummies) where the schematic has 124 MOS devices, and every path bench ran about three times slower than on the schematic. `make merged` now writes build/merged/nicaf_bq1.spice, which is Magic's netlist with the fingers of each schematic device merged into one device, and both sign-off configurations simulate it through the cell's `extracted` key. The sign-off still runs LVS on the GDS itself, and it checks the merged netlist against the schematic and against Magic's capacitance before any bench sees it.

Fingers of different schematic devices can sit on the same nets (Xq's diode NMOS and nicaf_cml_in's on n1p and n1n). In this kit finger width moves the threshold and every instance draws its own mismatch, so we never merge by terminals. The merge goes by position instead. The layout scripts record every MOS PCell they place, with its active box in the top cell and the schematic device it is part of (build/gds/nicaf_bq1.devices.json, where a dummy has no name). layout/merge.py gives each finger of Magic's .ext to the PCell that holds its gate corner, finds the finger's line in signoff's extracted netlist, which carries the schematic's net names, and writes one device per schematic device. The widths are summed and ng is the number of fingers. Each finger's junction area and perimeter go to the terminal they sit on, whichever way the finger faces. Wiring capacitors, MIM units and rppd resistors are copied unchanged. A dummy has all four terminals on one rail, so it is left out, as LVS leaves it out.

The script stops on a finger that lies in no recorded PCell or in two, on unequal finger widths within one device, on a finger whose nets are not its device's, on a schematic device without fingers, and on a merged width more than 1 % from the schematic's. `make merged` runs `signoff extract` with `-D merged=`, which empties the cell's `extracted` key so that Magic's own netlist is written. The same option runs any bench finger by finger, for example `signoff sim signoff/nicaf.toml tune --corner tt -D merged=`. The merged netlist holds the same 4127.6 fF of wiring, 1946.3 um2 of junction area and 4236.6 um of gate width as Magic's, and recording the placements left every cell of the GDS unchanged (shapes, references and labels compared before and after).

Merging still changes two things, both through the kit's models:

- **Gate fringe.** The kit's model card divides the outer fringe capacitance (cfrw) by ng, so single fingers carry about 5 % more gate capacitance than one device of the same width and several fingers. In a hand deck at tt, 10 um of NMOS had 38.8 fF as two one-finger devices and 36.8 fF as one device of two fingers, at 112.46 uA either way, and 30 um of PMOS had 105.1 fF as six one-finger devices and 100.1 fF as one device of six. The input cell's copy node sees it most. Its copy pole at tt is 62.1 MHz per finger and 67.0 MHz merged (60.2 MHz for the schematic cell with its 190 fF estimate), and with the higher pole bq1's Q comes out 0.6 to 1.2 % lower merged at tt, ss_hot and ff_cold. The drawn devices lie between the two netlists, because each is two PCell halves of one to six fingers.
- **Mismatch.** The kit draws dW and dL once for each instance with no area scaling, and only the threshold and mobility draws shrink with area. A merged device of ten fingers therefore gets one dL draw where the fingers had ten to average, as the schematic's device does. Over 200 samples at tt the input cell's conversion came out about 30 % larger merged than per finger, with the schematic cell in between. The merged netlist thus carries the schematic's statistics, which every matching row was designed on, and it is the more pessimistic of the two. On CI's 30 samples at ff_cold the worst CMRR came out at 39.0 dB at 1 MHz and 38.4 dB at 10 MHz merged, against 42.6 and 41.9 dB per finger, so the 36 dB rows keep 2.4 dB where they kept 5.9 dB, and the 45 dB stretch row moves further off.

The records below ran once, outside CI, on the netlists that commit 7216f6a builds, each as it stands and with `-D merged=`. The runs at tt had one core each with the two variants side by side, and the others two cores, one variant after the other. The attenuation moved by at most 0.11 dB (24.29 dB per finger and 24.18 dB merged in the 10 MHz range) and the passband error by less than 0.002 dB.

| Figure | Range | Per finger | Merged | Command |
|---|---|---|---|---|
| bq1's Q | 5 MHz | 0.5404 | 0.5369 | `signoff sim signoff/nicaf_bq1.toml bq1 --corner tt --at band_mhz=5,10` |
| bq1's Q | 10 MHz | 0.5443 | 0.5382 | the same run |
| cutoff error at the best code (8) | 5 MHz | +1.77 % | +1.80 % | `signoff sim signoff/nicaf.toml tune --corner tt --at band_mhz=5` |
| cutoff error at the best code (8) | 10 MHz | -0.17 % | -0.02 % | `signoff sim signoff/nicaf.toml tune --corner tt --at band_mhz=10` |
| wall time of one `tune` run | 5 MHz | 48.9 s | 17.6 s | the 5 MHz run above |
| wall time of one `tune` run | 10 MHz | 43.2 s | 15.4 s | the 10 MHz run above |
| bq1's Q at ss_hot and ff_cold | both | 0.532 to 0.550 | 0.529 to 0.544 | `signoff sim signoff/nicaf_bq1.toml bq1 --corner ss_hot,ff_cold --at band_mhz=5,10 -j 2` |
| worst CMRR of CI's 30 samples at ff_cold, 1 and 10 MHz | 10 MHz | 42.6 and 41.9 dB | 39.0 and 38.4 dB | `signoff sim signoff/nicaf.toml cmrr --corner ff_cold -j 2` |
| wall time of that `cmrr` run | 10 MHz | 799 s | 309 s | the run above |

For the conversion the input cell as drawn was cut out of each netlist into a nicaf_gm_in subcircuit, with every device on an xin_ net and every wiring capacitor that touches one (a far end outside the cell went to vss). A throwaway bench ran the `gm_in` bench's deck on it from a local configuration that includes signoff/nicaf.toml (`signoff sim LOCAL BENCH --corner tt --samples 200 -j 2`, the default seeds). It held the code at 8, the best code at tt, instead of searching a code for every sample, and it left out the 190 fF copy load because the cut-out cells carry their extracted wiring. The schematic cell ran the same deck with its 190 fF load. The conversion is a magnitude, so the table gives its RMS beside the sigma that the `input_cell_conversion` row computes.

| Input cell | Conversion at 1 MHz, sigma | Conversion, RMS | Copy pole, mean | Copy error, sigma | Wall time, 200 samples |
|---|---|---|---|---|---|
| as drawn, per finger | 0.195 % | 0.316 % | 62.3 MHz | 0.37 % | 659 s |
| as drawn, merged | 0.265 % | 0.413 % | 67.1 MHz | 0.45 % | 220 s |
| schematic | 0.216 % | 0.354 % | 60.3 MHz | 0.45 % | 267 s |

The three draws are independent (a sample's conversion correlates by less than 0.15 between them), so the RMS ratio of merged to per finger, 1.31, has a 95 % bootstrap range of 1.13 to 1.51, and that of merged to schematic, 1.17, a range of 1.01 to 1.35. The whole sign-off ran on the merged netlist in the clean-clone run at commit f9acb72 (section "Sign-off time" below).

## Sign-off time

The whole `.ci/run` took 47 minutes on 8 cores at commit 6e0cc23, three quarters of it in mismatch samples, and each sample searched its own code with one ngspice run for every code it tried. Every run read the kit's models again (about 2 s) and took two operating points, one before its AC sweep and one inside it. Two changes bring it back.

The first is the merged extraction above. The second is the code search inside one ngspice session. benches/session.py drives ngspice through its shared library (libngspice): the filter's deck is read once, and the search then sets the code pins with `alter` and runs each analysis in turn. The kit draws a sample's mismatch when the deck is read, so every analysis of a run sees the same sample, and the bench goes on in the same session at the code it found (the common-mode, differential and supply sweeps of `cmrr`, the noise analysis, every operating point that a settling figure is judged against). A bisection step needs only the gain at the nominal cutoff against the gain at 10 kHz, so it runs a three-point sweep, and only the two codes left at the end get the whole sweep that the cutoff is read from. Transients that need other sources (tones, ramps, held nodes) are still decks of their own, and they save only the nodes their figures use. The figures did not move: `tune` at tt gave the same best codes and cutoffs to the last printed digit, and `cmrr` at ff_cold gave 45.2952 and 46.0614 dB on two samples before and after (bq1 per finger, at commit 02d8e37 against 6e0cc23).

Two traps of the library are handled there. It reads no start-up file, so the session loads the OSDI models itself, and an element line that the parser drops is only a warning to ngspice, which then crashes on the empty circuit, so such a warning voids the run. From a cold start the plain Newton attempt of an operating point failed on this circuit every time before gmin stepping took over, so the sessions go straight to gmin stepping (`option noopiter`), which cut each operating point by about a third and moved the responses by under one part in 10^7 (a throwaway session at tt, four codes).

The clean-clone run of `.ci/run` at commit af1d177 took 17 minutes 30 seconds on 8 cores with an empty HOME, against 47 minutes at commit 6e0cc23. With the 20 MHz range, five clean-clone runs on nearly the same benches took 23 minutes 39 seconds (commit 5b787b7, 140 core-minutes), 25 minutes 59 seconds (8b47b5d, 153), 27 minutes 14 seconds (3250e76, 159), 25 minutes 40 seconds (84bf407, 154, with the `bq2` bench added) and 25 minutes 56 seconds (351c0c7, 153). Every bench moved by about the same factor between them, so we take the spread for the machine's (README gives the wall time of each configuration). The table below is made by doc/run_times.py from the run at commit 351c0c7, the last one (`python3 doc/run_times.py build/signoff/nicaf build/signoff/nicaf_bq1 build/signoff/nicaf/faults/*/run` in the clone). Every run is one ngspice thread (the decoder's flow runs with one core), so the time from a run's first written file to its last is the core time it held. A run folder that names no range runs the one range that its bench sets itself (the 10 MHz range for most of the filter's benches, all three in sequence for `switch`) or none (the cell, fit, regulator and decoder benches), and counts as one range.

| Configuration | Bench | Corners | Ranges | Samples | Runs | CPU-minutes | Longest run, minutes |
|---|---|---|---|---|---|---|---|
| nicaf | cmrr | 5 | 2 | 30 | 305 | 41.3 | 0.3 |
| nicaf | model | 5 | 3 | 0 | 15 | 27.6 | 2.2 |
| nicaf | cm_seeds | 5 | 1 | 30 | 150 | 17.4 | 0.2 |
| nicaf | gm_in | 5 | 1 | 30 | 95 | 14.6 | 0.2 |
| nicaf | model_fit | 5 | 1 | 0 | 5 | 9.3 | 2.0 |
| nicaf, fault copy_diode_full_width | model_fit | 5 | 1 | 0 | 5 | 9.2 | 2.0 |
| nicaf | hd3 | 5 | 2 | 0 | 10 | 6.1 | 0.7 |
| nicaf | model_im3 | 2 | 1 | 0 | 2 | 6.0 | 3.0 |
| nicaf | switch | 5 | 1 | 0 | 5 | 3.6 | 0.9 |
| nicaf | iip3 | 5 | 1 | 0 | 5 | 3.2 | 0.7 |
| nicaf | loop | 5 | 1 | 0 | 5 | 3.1 | 0.7 |
| nicaf | tune | 5 | 3 | 0 | 15 | 2.2 | 0.2 |
| nicaf | cm | 5 | 1 | 0 | 5 | 1.8 | 0.5 |
| nicaf, fault bias_cascode_loop | startup | 5 | 1 | 0 | 5 | 1.5 | 0.4 |
| nicaf | startup | 5 | 1 | 0 | 5 | 1.2 | 0.3 |
| nicaf | noise | 5 | 2 | 0 | 10 | 1.1 | 0.2 |
| nicaf | flow | 1 | 1 | 0 | 1 | 0.7 | 0.7 |
| nicaf | input_cm | 5 | 1 | 0 | 5 | 0.7 | 0.2 |
| nicaf | gm | 5 | 1 | 0 | 5 | 0.6 | 0.2 |
| nicaf | idd | 1 | 3 | 0 | 3 | 0.6 | 0.2 |
| nicaf_bq1 | bq1 | 3 | 3 | 0 | 9 | 0.5 | 0.1 |
| nicaf | bq2 | 5 | 3 | 0 | 15 | 0.3 | 0.0 |
| nicaf | buffer | 5 | 1 | 0 | 5 | 0.1 | 0.0 |
| nicaf, fault logic_tap_off_by_one | logic | 1 | 1 | 0 | 1 | 0.0 | 0.0 |
| nicaf | logic | 1 | 1 | 0 | 1 | 0.0 | 0.0 |
| all | | | | | 687 | 152.8 | |

That is 153 of the 240 core-minutes that 30 minutes on 8 cores allow, and the longest single run takes 3.0 minutes, against 15. The third range cost about 43 core-minutes in the first of these runs against the 50 we had estimated, most of it in the 150 more CMRR samples (about 21) and the model's fit in one more range (about 9). A calibration bench of one transistor calibration at each of five corners, which we estimate at 38 core-minutes (each about 30 start-up runs' worth, a 20 us transient of a 25 ns clock through the kit's cells), would bring the run to about 190 core-minutes and its wall time, at the spread seen here, to 30 minutes or past it, so the calibration bench must come with savings elsewhere. Most of the time is still mismatch samples (cmrr, cm_seeds and gm_in, about 73 core-minutes), and after them the model's fit at every code in every range (model and model_fit with its planted fault, about 46 core-minutes), which repeats the same cell fit once per range at each corner.

## Model, decoder and flow

The transconductor model (model/nicaf_gm.va) is fitted at every code from the unit, input and half cells on their schematics with the real regulator and decoder (benches/nicaf_model.py). Problems met on the way:

- **A model that ran away.** The first model gave each inverter a current gm x + k3 x^3. The model filter's operating point then came out with nodes at tens of volts, since the cubic has other roots far from the trip point, and the AC response was meaningless. Each inverter's current is now bounded by a tanh at gm times 0.8 V, with the tanh's own cubic term put back into k3, so the small-signal gm and the fitted third-order term are unchanged about the trip point.
- **A fit that saw one frequency.** The first fit deck used a two-point linear AC sweep to read the cell's gain at 100 kHz and its copy lag at 10 MHz, and got one point back. It now runs `ac dec 1` from 100 kHz to 10 MHz and reads each point by its index, because a failed `meas` would keep its old value without an error.
- **Copy error of the wrong sign.** "Copy gain of the full-size copy stage" above found alpha slightly above 1 at ss_cold at code 8. The fit over all sixteen codes and the three cells puts the copy error at -0.55 % (ss_cold, code 0) to +1.70 % (ff_hot), against the plan's budget of 0 to 2 % (`signoff sim` of `model_fit` at the five corners, at commit 257ba1b). Our own row `model_copy_error` holds it within -1 to +2 %. It is an own row, not the plan's budget, and the negative end stays outside the plan's budget by 0.55 %: a cell with alpha above 1 has a small common-mode gain of the wrong sign, which the common-mode loads swamp. The planted copy-diode fault (the unit's diodes at full width) gives 5.2 to 6.8 % at every corner and is caught by that row.
- **Decoder bench that read X.** The first cut of the bench's behavioural model of the taps and banks used `always @*` blocks, whose outputs Icarus left at X until an input changed, so the first check after reset saw X. The model now uses continuous assignments.
- **Decoder core set by the power grid.** The decoder's 43 cells take 401 um2, but the platform's power grid for ihp-sg13g2 refused a core smaller than about 54 um each way (PDN-0185), which its TopMetal straps need, so flow/config.mk sets a core of 56.16 by 60.48 um. The flow then meets its virtual 20 ns clock with 11.15 ns of setup slack and 0.18 ns of hold slack at the worse of the slow and fast corners, with no routing or antenna violation (`flow/run.sh` at commit 8190fe8).
- **A tap error read as a missing unit.** `signoff sim` of `startup` at tt alone left the `startup_tap` row unjudged, because F sat only 0.016 mV from its tap and the command took so small a figure in mV for one printed without its prefix. The bench prints the figure in mV, so it is now listed in the bench's `as_printed`, and the row's 2 mV limit is unchanged.
- **The kit's cell models in Icarus.** The kit's sg13g2_stdcell.v makes Icarus print "sorry: ifnone with an unconditional delay" and an implicit net in one cell. rtl/Makefile lets messages that point into the kit's cell models through and stops on any other compile message.

## The model's two-tone record

The first model took each cell's third-order term from a DC sweep of its input with the outputs held at the trip point. Run on the transistor filter at the same code, the model's own two-tone test (tones at 0.32 and 0.34 of the cutoff, 100 mVpp differential each, 10 MHz range) gave -52.3 dBc at tt where the model's record said -55.3 dBc (`signoff sim` of the `model_im3` bench at tt, at commit 02d8e37 with bq1 per finger). The model was 3 dB too kind.

Two things on the filter's nodes were missing from the fit:

- **The rail.** Every cell draws a supply current with an even-order part, and vreg has only the regulator's 20 pF and the cells' own load above the loop's 0.45 MHz crossover, so vreg ripples at twice the signal and at the tones' spacing. The ripple moves every cell's gm and trip point, which mixes back into the band. A 10 uF capacitor on vreg in a copy of the transistor deck took the IM3 from -52.3 to -57.5 dBc at tt, and from -46.9 to -52.0 dBc at ff_cold.
- **The output swing.** An inverter's current depends on its own output as well as its input (terms in x^2 v and x v^2), and in the filter each cell's output swings as much as its input.

The fit deck (benches/nicaf_model.py) now sweeps the cell's differential input and output together (input to 0.1 V in 10 mV steps, output to 0.1 V in 50 mV steps, both differential) and least-squares the odd surface of the differential current, the even surface of the common-mode current and that of the supply current. The model (model/nicaf_gm.va) carries those terms for each inverter, and its gm and trip point follow the rail with slopes taken from the fits at the neighbouring codes, since a code moves nothing but the rail. In a throwaway deck that swept the unit cell and its model the same way (tt, code 8, with the first cut of this fit, over 0.2 V of input), the model reproduced the cell's input cube within 2.1 %, the two mixed terms within 1.1 % and the small output cube within 6 %. With all of it the model's IM3 lies 0.60 dB below the transistors' at tt, 1.71 dB below at ff_cold and 1.36 dB above at ss_hot (`model_im3` at the three corners, working tree just before commit 2b16fd6, bq1 per finger). The output terms alone moved the model the wrong way, to 6.4 dB below the transistors at tt, which is how we found that the rail mattered more.

About 1 dB of what remains at ff_cold is in the static curves and the rest in the rail path. With vreg held by 10 uF, the model reads -53.1 dBc against the transistors' -52.0 dBc at ff_cold, and putting the model in place of bq2's unit cells or of the follower's half cells alone accounts for 0.25 and 0.42 dB of that. The own row `model_intermod` holds the difference within 2 dB at tt and ff_cold, so the record's IM3 carries that accuracy. The model's cutoff still agrees with the transistors' within -1.40 to -0.40 % (`model` at tt, ff_cold and ss_hot, both ranges, same working tree).

## Runs at the crossings

Before the corners were called closed, every bench of the filter ran once on the schematic at the crossings of the specification's ranges that CI does not run (`signoff sim` with a local configuration that adds these corners, cells as at commit 39c6330). Passives are typical unless named. Rows with samples drew the 30 fixed seeds at each crossing, and the rest ran without mismatch. Every figure meets its row, and every best code is at least four codes inside the range.

| Corner | Bench | Figure | Best code (10 / 5 MHz) |
|---|---|---|---|
| ss, 1.26 V, 85 C | tune | cutoff 2.16 % and -2.46 %, step 5.7 %, code 8 -8.5 % | 10 / 9 |
|  | loop | margin 62.2 deg (servo 70.9 deg), headroom 289.4 mV, F within 0.92 mV of the tap |  |
|  | startup | settled after 6.25 us |  |
|  | cmrr | 43.6 dB at 1 MHz, 43.6 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -64.9 dBc |  |
|  | noise | 109.5 uVrms |  |
|  | switch | 0.016 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 66.3 MHz, conversion 0.15 % (sigma of 30) |  |
|  | cm | node common mode 21.0 mV from vcm (worst of 30), recovery 5.23 and 4.60 us |  |
| ff, 1.14 V, 85 C | tune | cutoff -1.10 % and -0.29 %, step 5.9 %, code 8 -6.6 % | 9 / 9 |
|  | loop | margin 63.4 deg (servo 74.9 deg), headroom 352.9 mV, F within 1.28 mV of the tap |  |
|  | startup | settled after 5.24 us |  |
|  | cmrr | 43.4 dB at 1 MHz, 43.4 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -58.2 dBc |  |
|  | noise | 107.5 uVrms |  |
|  | switch | 0.008 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 63.5 MHz, conversion 0.15 % (sigma of 30) |  |
|  | cm | node common mode 17.2 mV from vcm (worst of 30), recovery 4.59 and 3.69 us |  |
| ss, 1.14 V, -20 C, bcs | tune | cutoff -0.09 % and 1.47 %, step 4.9 %, code 8 21.8 % | 4 / 4 |
|  | loop | margin 61.1 deg (servo 67.6 deg), headroom 124.1 mV, F within 1.46 mV of the tap |  |
|  | startup | settled after 6.83 us |  |
|  | cmrr | 39.6 dB at 1 MHz, 39.7 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -46.1 dBc |  |
|  | noise | 98.2 uVrms |  |
|  | switch | 0.032 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 57.5 MHz, conversion 0.27 % (sigma of 30) |  |
|  | cm | node common mode 22.4 mV from vcm (worst of 30), recovery 4.86 and 6.10 us |  |
| ff, 1.26 V, 85 C, wcs | tune | cutoff 0.86 % and 1.14 %, step 6.3 %, code 8 -15.7 % | 11 / 11 |
|  | loop | margin 62.5 deg (servo 73.9 deg), headroom 470.5 mV, F within 1.46 mV of the tap |  |
|  | startup | settled after 5.71 us |  |
|  | cmrr | 43.9 dB at 1 MHz, 43.8 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -56.0 dBc |  |
|  | noise | 103.4 uVrms |  |
|  | switch | 0.012 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 69.4 MHz, conversion 0.14 % (sigma of 30) |  |
|  | cm | node common mode 17.4 mV from vcm (worst of 30), recovery 5.19 and 4.20 us |  |
| ff, 1.14 V, -20 C | tune | cutoff -1.17 % and 0.02 %, step 5.8 %, code 8 10.5 % | 6 / 6 |
|  | loop | margin 61.5 deg (servo 66.3 deg), headroom 303.4 mV, F within 0.56 mV of the tap |  |
|  | startup | settled after 5.89 us |  |
|  | cmrr | 40.2 dB at 1 MHz, 40.2 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -49.4 dBc |  |
|  | noise | 90.9 uVrms |  |
|  | switch | 0.031 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 60.9 MHz, conversion 0.24 % (sigma of 30) |  |
|  | cm | node common mode 18.6 mV from vcm (worst of 30), recovery 4.95 and 4.69 us |  |
| tt, 1.20 V, -20 C | tune | cutoff -1.77 % and -0.51 %, step 5.7 %, code 8 9.6 % | 6 / 6 |
|  | loop | margin 61.1 deg (servo 66.5 deg), headroom 271.8 mV, F within 0.71 mV of the tap |  |
|  | startup | settled after 6.40 us |  |
|  | cmrr | 40.2 dB at 1 MHz, 40.2 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -48.6 dBc |  |
|  | noise | 93.5 uVrms |  |
|  | switch | 0.033 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 61.2 MHz, conversion 0.25 % (sigma of 30) |  |
|  | cm | node common mode 20.5 mV from vcm (worst of 30), recovery 5.29 and 5.05 us |  |
| tt, 1.20 V, 85 C | tune | cutoff -2.27 % and -1.40 %, step 5.8 %, code 8 -7.6 % | 9 / 9 |
|  | loop | margin 62.7 deg (servo 71.8 deg), headroom 321.3 mV, F within 0.81 mV of the tap |  |
|  | startup | settled after 5.82 us |  |
|  | cmrr | 43.4 dB at 1 MHz, 43.4 dB at 10 MHz, worst of 30 seeds |  |
|  | hd3 | -66.6 dBc |  |
|  | noise | 110.4 uVrms |  |
|  | switch | 0.012 % |  |
|  | buffer | peaking 0 dB |  |
|  | gm_in | copy pole 63.4 MHz, conversion 0.15 % (sigma of 30) |  |
|  | cm | node common mode 19.1 mV from vcm (worst of 30), recovery 4.97 and 4.11 us |  |

With bq1 drawn, the path benches ran again at the same seven crossings with bq1 extracted (same local configuration, cells and layout of commit ff29f3c, without mismatch except for `cmrr`). Every row is met:

| Bench | Worst figure | At |
|---|---|---|
| tune | cutoff -2.31 to +2.57 %, attenuation 22.7 dB, passband 0.34 dB, best codes 4 to 11 | ff 1.14 V 85 C (cutoff, attenuation), ss 1.14 V -20 C bcs (code 4) |
| switch | 0.034 % | tt -20 C |
| startup | 6.87 us, F within 0.51 mV of its tap | ss 1.14 V -20 C bcs |
| loop | margin 61.1 deg (servo 66.3 deg), headroom 124.1 mV, smallest vreg step 6.5 mV | tt -20 C, ff 1.14 V -20 C, ss 1.14 V -20 C bcs |
| hd3 | -46.1 dBc | ss 1.14 V -20 C bcs |
| noise | 110.4 uVrms | ss 1.26 V 85 C |
| cm | loop gain 0.0015, recovery 5.27 and 6.10 us | ff 1.14 V 85 C, ss 1.26 V 85 C, ss 1.14 V -20 C bcs |
| cmrr, 30 seeds at ss 1.14 V -20 C bcs and ff 1.14 V -20 C | 42.6 dB at 1 MHz, 42.4 dB at 10 MHz | ss 1.14 V -20 C bcs |

A second draw of 30 samples at ff_cold and ss_cold (`signoff sim signoff/nicaf.toml cmrr --corner ff_cold,ss_cold --samples 30 --seed 7` at commit ff29f3c) gives 39.4 dB at 1 MHz and 39.7 dB at 10 MHz, both at ff_cold, against 42.6 and 41.9 dB over the fixed seeds of the whole run. The worst of a few dozen samples moves by about 3 dB from draw to draw, so the rejection rows keep about 3 dB over their 36 dB.

The `model` bench ran at two of these crossings, ff, 1.14 V, 85 C and ss, 1.14 V, -20 C with bcs passives (`signoff sim` with the same kind of local configuration, both ranges, at commit 38e38de, bq1 extracted on the transistor side). The model's cutoff stays within -0.90 to +1.46 % of the transistors' at codes 0 and 15 and at the best code, against the row's 3 %. The largest difference is at code 0 of the fast hot crossing in the 5 MHz range (3.121 MHz against 3.076 MHz), at the smallest overdrive of that crossing.

## Runs for the design review

These ran once on the schematic, outside CI, at commit 54ebf8b, on the first build's regulator.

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

## Supply, offset, blockers and input common mode

The review asked for the figures that an integrator looks for and the specification leaves out. Four benches give them at the best code of the 10 MHz range: `cmrr`, whose session also sweeps vdd for the supply rejection on the same samples (it was a `psrr` bench of its own until commit ce2432d), `iip3`, `input_cm`, and `cm_seeds`, which also prints the differential output offset from the operating point it already takes. Their figures, from the clean-clone run at commit f9acb72, are in the datasheet, section "Integration figures". The paragraphs below give the figures as first measured, on the circuit of commit 23d1380 (cells and layout unchanged up to commit a8d4b68), before the input cell and bq1's capacitors changed for rejection.

**Supply.** The regulator's loop crosses over near 0.45 MHz, and above that the pass device hands a vdd ripple on to vreg. Every cell's trip point follows vreg, so the output common mode follows vdd at -8.1 to -8.8 dB at 1 MHz and -11.1 to -12.2 dB at 10 MHz over the five corners. The differential output sees the supply only through mismatch. Without mismatch the PSRR is near 107 dB, and the worst of 30 samples is 43.0 dB at 1 MHz and 37.5 dB at 10 MHz (ff_cold, `signoff sim` of `psrr` with 30 samples at tt and ff_cold, at commit a8d4b68). We chose the stretch limits as an integrator would: 40 dB of PSRR puts a 10 mV ripple at 100 uV at the input, about the filter's own noise, and 20 dB on the common mode keeps the ripple 16 dB under that after a next stage with 36 dB of CMRR. The common-mode rows are missed at every corner, and at 10 MHz four of the 60 samples miss 40 dB. Both need a regulator that rejects above its crossover.

**Blockers.** The fixture's source takes one waveform, so the bench puts each blocker in as a current source across Rsp and Rsn, the Norton form of an EMF in series with them. At the output the 1 MHz product is small beside the 20 MHz blocker (0.39 mV against 6.2 mV at tt), and the time step decides how well it is read. In copies of the bench's transient deck at tt, a 1 ns step limit read the product 0.66 dB high against a 0.25 ns run and 0.5 ns came within 0.04 dB, and a window from 1 to 2 us gave the same product within 0.01 dB as one from 2 to 3 us. The bench therefore runs 2 us at 0.5 ns. It also fails when a blocker reaches the output more than 2 dB away from what the small-signal response predicts (both were within 0.4 dB at ff_cold), which catches a blocker of the wrong size or one put in as common mode.

**Input common mode.** bq1's DC gain is set by its input cell's Gm against the cells that close its loop, and only the input cell is biased by the input common mode. In a sweep of the source's common mode from vcm - 100 mV to vcm + 100 mV the DC gain has a shallow minimum near vcm - 40 mV (-0.35 dB at tt, -0.51 dB at ff_cold) and rises on both sides, steeply above vcm (+2.0 and +3.15 dB at vcm + 100 mV), while the cutoff moves by under 0.1 %. The gain stays within 1 dB from vcm - 100 mV to vcm + 61 mV at tt and vcm + 46 mV at ff_cold (`input_cm.py sweep` in a local configuration, at commit 4436d59). The own rows at vcm plus and minus 25 mV keep half of that upper margin in hand at the worst corner.

**Reference.** With iref 20 % low or high the best code moves by one at ss_hot and ff_cold in both ranges, the code margin stays at 2 or more, and the cutoff stays within -2.26 to +2.62 % (`signoff sim` of `tune --at iref=8e-6,1e-5,1.2e-5` at ss_hot and ff_cold, at commit 4436d59). The same run at commit f9acb72 moves the best code by one at most, keeps the code margin at 2 or more, and gives a cutoff within -2.67 to +1.96 %. No CI row holds this.

## The 20 MHz range

The 20 MHz range serves 40 MHz Wi-Fi channels. It is reached by taking half of the integrating capacitance out, at the same Gm and on the same code, so one calibration serves all three ranges.

### Choice of route

We weighed three ways to double the cutoff against the MIM that the filter may hold (at most the 245,000 um2 it had) and the figures that the 5 and 10 MHz ranges had just reached. The first two rows' figures are the estimates of the design review of the plan (V4), and the last row's come from the clean-clone run at commit 84bf407.

| Route | MIM | Noise, 10 / 20 MHz range | Current, 20 MHz range | CMRR | What else it needs |
|---|---|---|---|---|---|
| Second set of cells switched in by their supply | unchanged | about 110 / 110 uVrms | about twice, 5 mA | unchanged in 5 and 10 MHz | separate well and substrate pins on every cell, header and footer switches, a larger pass device, and a regulator that takes a 2.5 mA load step on a range switch |
| Bank A behind grounded switches, everything scaled by 0.8 | about 245,000 um2 | about 124 / 173 uVrms | 20 % less | about 1 dB less | every cell and capacitor redrawn |
| Bank A behind floating switches on the floating capacitors (built) | 240,095 um2 | 108.5 / 142.6 uVrms at the worst corner | unchanged, 2.58 mA | unchanged in 5 and 10 MHz | one switch per half of each floating capacitor |

The supply-switched cells looked cheapest on paper but are not: the cells tie their PMOS wells and NMOS bulks to their supply pins, and a cell whose rails are switched must keep its wells on vreg and its bulks on vss, or a node at the common mode forward-biases the drains into a well pulled low. Every cell would have needed new pins and a new drawn tap strap. The grounded bank costs four times the MIM of a floating capacitor, because a grounded capacitor from each side gives only a quarter of its MIM as differential capacitance, which is where the 0.8 scaling came from. Its loss of about 1 dB of CMRR would have broken the 40 dB rows that the last issue had just closed with 0.9 dB to spare.

A floating bank keeps the MIM. Each floating capacitor (C2 of bq1, C1 and C2 of bq2) is split into a fixed part and a bank A of two antiparallel halves, each half a capacitor from one node to its own plate and an NMOS switch from that plate to the other node. With the switch on, the half is a plain floating capacitor. With it off, the plate is held by an rppd bleed to vss. bq1's C1 is grounded already, so its bank A is grounded as bank B is. The switch of a floating half sits at the node's common mode (about 0.44 vreg), so its gate has only vdd less the common mode, which is the case that review R5 warned about for bank B. We sized the switches for it instead of avoiding it: Ron C is at most 0.25 ns at every corner (own row `bank_a_switch`, 10 MHz range), where a switch at the node's common mode needs about three and a half times the width of a grounded one for the same capacitance. On the schematic the largest Ron C came to 0.212 ns at ss_cold (`signoff sim` of `tune`, 10 MHz range, at commit 4f28519).

### Sizes and the fixed part

| Node | 20 MHz part | Bank A | Bank B (5 MHz, unchanged) |
|---|---|---|---|
| bq1 node 1, per side to vss | one 39.36 um unit (2.33 pF) and the 3.0 pF feedforward capacitor | two 51.1 um units (7.85 pF), grounded switch 36/0.13 um | four 51.1 um units |
| bq1 node 2, floating | four 44.3 um units, two per half (11.8 pF) | two 48.09 um units per half (13.9 pF in all), floating switch 120/0.13 um | sixteen 47.2 um units per side |
| bq2 node 1, floating | one 53.55 um unit per half (8.6 pF) | one 57.03 um unit per half (9.8 pF in all), floating switch 90/0.13 um | four 79.4 um units per side |
| bq2 node 2, floating | one 41.53 um unit per half (5.2 pF) | one 42.99 um unit per half (5.55 pF in all), floating switch 60/0.13 um | four 60.7 um units per side |

The 20 MHz part is 40 to 48 % of each node's 10 MHz capacitance, not half, because the cells' own capacitance and the wiring stay on the node in every range (review, the minor point on the 20 MHz code margin). bq1's node 1 carries the most of its own, the input cell's drains and overlaps, so its part is the smallest.

### Problems met on the way

- **The 10 MHz range slowed by 2 %.** The first split (fixed part 47 % of today's units, bank A 53 %) put the 10 MHz cutoff at code 8 and tt 2.0 % below the one-bank design, and ss_hot's best code at 13 with only two codes of margin (`signoff sim` of `tune` on the schematic, five corners, before commit 297f4ac). Replacing the switches with 1 mOhm resistors in a copy took 1.2 of the 2 % back, so the switches' junction and channel capacitance on the nodes was most of it. Every bank A unit was made 4.1 % smaller in area and every fixed unit 1.8 % smaller, which puts ss_hot back on code 12 and ff_cold on code 3 in all three ranges.
- **Bank A's switches too weak.** The first floating switches (80, 60 and 40 um) gave a Ron C of 0.318 ns at ss_cold. They are now 1.5 times wider, at 0.212 ns on the schematic. After the last trim below, bank A of bq1's node 1 (7.85 pF) would have reached about 0.255 ns at ss_hot behind its first 24 um switch, which is now 36 um. The largest Ron C is then 0.210 ns, at ss_cold (`tune`, 10 MHz range, five corners, bq1 extracted and merged, at commit 44cf99c).
- **bq1's Q in the 20 MHz range.** With the 10 MHz range's C1/C2 in the fixed part, bq1's Q came to 0.574 at 20 MHz against 0.547 at 10 MHz, because the input cell's copy lag doubles against the cutoff (`signoff sim` of `bq1` at tt, schematic). The 20 MHz part now has its own ratio (C1 5.7 % smaller, C2 6 % larger, bank A the other way so the 10 MHz totals stand), and bq1's Q is 0.545, 0.547 and 0.550 in the 5, 10 and 20 MHz ranges (same bench, after the change, at commit 4f28519).
- **bq1 slower than bq2 at 20 MHz.** Extracted, the 20 MHz range came out 3.4 % slower than the 10 MHz range at tt, ff_hot's three best codes spread over 6, 7 and 8, and the 20 MHz passband error reached 0.85 dB at ff_hot (`tune`, five corners, three ranges, bq1 extracted and merged, at commit 0e5ea62). Each biquad's pole alone, set to the nominal by its rail, showed why: bq2 needed the same vreg in both ranges (0.8116 and 0.8127 V at tt), and bq1 needed 20 mV more in the 20 MHz range, about 10 % of its gm (the `bq1` bench, and a throwaway copy of it that loads bq2 instead). bq1's node 1 carries the input cell's own capacitance, which the 47 % split had not left room for. bq1's 20 MHz parts were made 9 % smaller at the same C1/C2 and its banks A larger by the same capacitance, so the 10 MHz totals stand. bq1 then needs 0.8105 V in both ranges on the schematic, the three ranges share their best code or lie one apart at every corner, the 20 MHz passband error is at most 0.58 dB, and every range keeps three codes of margin (same runs at commit 44cf99c, with the bank A switch of the item above still 24 um).
- **bq2's Q in the 20 MHz range.** With the 10 MHz range's C1/C2 in its 20 MHz part, bq2's Q came to 1.348 at tt and 1.376 at ss_cold in the 20 MHz range, over the 1.372 that 5 % allows, against 1.26 to 1.30 in the other ranges (`signoff sim` of the `bq2` bench, bq2 alone with its pole on the nominal and the follower's half cell as its load, at commit 3250e76). Centring it on 1.307 (C1/C2 4.5 % under the 10 MHz ratio) made the 20 MHz passband worse, 0.375 dB at tt and 0.633 dB at ff_hot against 0.33 and 0.57 dB, because the higher Q had been making up for the follower's pole. C1/C2 is now 3 % under the 10 MHz ratio, which puts bq2's Q at 1.286 to 1.357 in the 20 MHz range and the passband at 0.358 and 0.613 dB (`bq2` and `tune`, five corners, commit 13cdf49). bq2's Q now has its own row in every range, `bq2_q`, whose lowest figure is 1.254 at ff_hot in the 5 MHz range, which this change does not touch.
- **A row that only one range could feed.** bank A's Ron C was first printed by `tune` in the 10 MHz range alone, for a row limited to that range. `make demo`, which runs `tune` in every range, then failed: `signoff sim` with the ranges given on its command line asks every row of the bench for a figure in every run, and the 5 and 20 MHz runs had none. The figure now comes from `switch`, which searches the 10 MHz code in every run anyway, so `tune` runs alone in any range (commit 8b47b5d).

### Runs of the 20 MHz range outside CI

On the circuit of commit 5b787b7, before bq2's own 20 MHz ratio, bq1 extracted and merged (`signoff sim signoff/nicaf.toml BENCH --corner C`, with `--samples 30 --seed S` for the draws, and the local configuration of "Runs at the crossings" for the four crossings):

| Run | Worst |
|---|---|
| CI's own samples, `cmrr` in the 20 MHz range, five corners | 42.3 dB at 1 MHz, 38.5 dB at 20 MHz (ff_cold) |
| `cmrr` in the 20 MHz range, seeds 11 and 12, ff_cold and ss_cold, 30 samples each | 41.7 dB at 1 MHz (seed 11), 38.5 dB at 20 MHz (seed 11, ff_cold) |
| `switch` at the four crossings | codes one apart at most, settled within 0.18 %, bank A's Ron C 0.18 ns |
| `tune` in the 10 and 20 MHz ranges at the four crossings | best codes 4 to 7, margin 4 or more, cutoff within -2.5 and +2.7 % |
| `tune` in the 20 MHz range at ss_hot and ff_cold with iref 8 and 12 uA | margin 2 or more (code 13 at ss_hot, 8 uA) |

The CMRR at the cutoff is about 3 dB under the CMRR at 1 MHz in every draw, because the common-mode-to-differential conversion is flat to the cutoff while the signal gain there is 3 dB down. In the 20 MHz range the worst of each draw of 30 sits 2.5 dB over the 36 dB that the specification asks, and the same rows of the 10 MHz range hold 40 dB. Two of the model's own rows are close to their limits after this change: `model_intermod` reads -1.99 dB at ff_cold against -2 dB (it was -1.76 dB at commit af1d177), and `model_agreement_20mhz` reads -2.51 % at ff_cold against -3 %. The model's cutoff falls under the transistors' as the cutoff rises, which points at the copy-stage lag or the cells' capacitance in the model rather than at the capacitors.
