# Design notes

Each entry is a failure we met while building NICAF, with its cause and the fix. Figures name the run that showed them.

## Wide PMOS fingers fall out of the model

A first gm/ID sweep with single-finger devices gave an inverter whose gm fell when its width was doubled. The PSP parameter set of sg13_lv_pmos jumps to a threshold of 0.5 to 0.6 V for a finger wider than about 20 um (0.37 V at 16 um, 0.51 V at 32 um, tt, 0.5 um length). The NMOS threshold also falls with finger width (0.29 V at 1 um to 0.24 V at 16 um). Every device in the signal path now uses 5 um fingers, and devices that must track each other (cells, replica stack, vcm inverter, common-mode loads) keep the same finger width where the size allows it. The common-mode loads use 1 to 5 um fingers, which puts their trip point a few mV away from the cells'.

## Intrinsic gain of the NMOS

The plan asked for A0 = 2 Gm/g_out of at least 40 dB. sg13_lv_nmos gives gm/gds of only 25 to 35 at gm/ID near 15, whatever the length from 0.5 to 2 um, so the inverter cell reaches A0 = 30 dB (the `gm` bench at tt, ss_cold and ff_hot: 30.1, 31.3 and 28.7 dB). Left alone, the three cell outputs on each biquad's first node add 0.19 Gm of damping and the DC gain of each biquad falls by 0.6 dB. We null the output conductance in the common-mode loads instead. In each load the cross-driven inverters are stronger than the self-connected ones by the output conductance of the cells on that node, so the pair is a small negative conductance for the differential signal and still a positive one for the common mode. Because g_out tracks G over code and corner, the cancellation holds within about 15 % of g_out.

## Copy gain of the full-size copy stage

With a diode load equal to the copy inverter, the copy gain alpha came out 6 % low, since the diode and the copy inverter's own output conductance add to the diode's G. The diode inverters of the unit cell are 5 % narrower, which gives a copy error of -0.2 to 1.7 % over ss_cold, tt and ff_hot (`gm` bench). The stacked input cell has less output conductance, and there the diode is 2 % narrower (copy error 0.7 % at tt).

## Input cell for matching

Fifteen times the unit's gate area by a longer channel does not track: a 1.5 um device sits about 60 mV below the 0.5 um cells in threshold, so the input cell's Gm drifts by 7 % against the other cells across corners. The input cell (`nicaf_gm_in`) builds each device from three 0.5 um segments in series at three times the width. The gate area is nine times the unit's, the threshold tracks, and the copy pole stays at 58 MHz. Over 30 seeds at tt, the cell's common-mode-to-differential conversion is 0.37 % (sigma), against 0.81 % for the unit cell (`gm_in` and `gm` benches with `--samples 30`).

## Replica stack current density

The plan's replica stack at 2 uA tracked the cells poorly. The tap needed for the target Gm moved from 0.221 V at ss_cold to 0.267 V at ff_hot, and ss_cold's top tap then had no room under the 1.02 V limit on vreg. Running a half-size replica (5 um / 15 um, one and three fingers) at 8 uA brings its current density near the cells', and the tap needed for the target Gm then moves by only 1 mV over tt, ss_cold and ff_hot. The sixteen taps run from 12.9 to 130.3 mV, and the top code needs about 1.0 V at ss_cold.

## Slow common mode after power-up

With 100 kOhm bleed resistors on every bank plate, the `startup` bench (stand-in regulator, tt) settled only after 10.2 us. At power-up the open plates follow their nodes up and then drain through the bleed resistor, and bq1's second node pair (53.5 pF per plate) feeds that 5.4 us decay back into its common mode. Each bank now has a bleed sized for 1.6 us (30 to 100 kOhm), and the same bench settles in 5.7 us. The bleed costs a conductance of C/tau at signal frequencies in the 10 MHz range, 33 uS on bq1's second node, which moved the tt cutoff by 0.8 % and the passband error by less than 0.01 dB.
