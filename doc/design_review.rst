Design review
=============

Six rounds of review worked failing cases through NICAF. The first (R1 to R9) read the plan (the document NICAF architecture) by hand before any circuit existed and changed the plan itself. The second (S1 to S4) was taken along with the first transistor build, and each case was simulated at the block and corner where it shows. The third (T1 to T7) read the first build's netlists, benches and documents and ran them at crossings of the specification's ranges. The fourth (U1 to U6) read the repaired regulator, the grounded C1 of bq1 and the rebuilt input cell by hand, before their sign-off run, and its cases were then settled by simulation. The fifth read part two of the plan by hand (the document Design review of the plan, section "Review of the plan beyond the specification"); this table holds its cases that the build has settled so far, V2, V4, V5 and its second and third minor points, named V-m2 and V-m3 here, and the issue that builds the tuning loop adds the rest. The sixth (W1 to W6) reviewed the signed-off build of commit 6e0cc23 with runs outside its CI. Figures below come from the whole sign-off run at commit 39c6330 on the schematic (five corners, 30 seeds where a row asks for them), unless a row says otherwise; those of V5, V-m2 and W1 to W6 come from the clean-clone runs of ``.ci/run`` at commits f9acb72 and af1d177 (the same figures), and those of V2, V4 and V-m3 from the clean-clone run at commit 84bf407, all with bq1 extracted and merged, and from the runs that the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A common-mode input reaches bq1's input cell in full, and its side-to-side mismatch gives a worst-of-30 CMRR of 24 to 29 dB at 1 MHz.
     - serious
     - The input cell is sized for matching from series segments so its threshold tracks the other cells (since T2 with its area moved to the NMOS). Its conversion is 0.24 % (sigma) at worst, and the worst CMRR of 150 samples is 39.6 dB.
     - ``gm_in`` over 30 seeds (own row), locked ``cmrr``
   * - R2
     - Node 2 of each biquad has only one cell's output conductance to its common mode, so mismatch parks it 150 mV from the trip point and the positive two-integrator common-mode loop can latch.
     - serious
     - A common-mode load on every node pair (self-connected and cross-driven inverters) and a full-size copy stage. The loads also null the cells' output conductance. The worst node sits 22.6 mV from vcm over 150 samples, and the loop gain is at most 0.0015.
     - ``cm`` (offset over 30 seeds, loop gain, start from both rails)
   * - R3
     - An absolute vreg from a fixed ladder lets the threshold sum move gm 3 to 8 times over the corners, beyond the code range.
     - serious
     - A replica stack in the regulator's feedback makes vreg track the threshold sum, so the code sets only the overdrive. T1 added the temperature.
     - ``tune`` at every corner prints the code step, span and code margin
   * - R4
     - At code 0 the light load pulls the regulator's output pole down and the phase margin drops to 31 to 55 degrees.
     - serious
     - The pass gate is the dominant pole, and the crossover sits far below the output pole (about 0.45 MHz with the five-transistor amplifier of T5, not at half the output pole as the plan asked). The margin is 60.7 degrees at worst.
     - locked ``loop`` at codes 0 and 15
   * - R5
     - A bank switch at the node has no gate drive at ss_cold.
     - serious
     - Grounded NMOS switches with the full supply on their gates. The largest Ron C is 0.62 ns at ss_cold (design notes, R5 run).
     - ``tune`` in the 5 MHz range prints the switches' Ron C
   * - R6
     - Finite A0 lowers Q and the DC gain.
     - minor
     - The loads null the output conductance (the cells reach A0 = 30 dB, not 40). The passband error is 0.31 dB at worst and the DC gain -0.25 dB.
     - ``tune`` (passband, DC gain)
   * - R7
     - The noise budget left out bq2's weighting.
     - minor
     - None needed: the .noise estimate is 108.3 uVrms at worst (ff_hot).
     - ``noise`` at every corner
   * - R8
     - Two figures of the plan were misstated.
     - minor
     - Restated in the plan.
     - none needed
   * - R9
     - One code cannot serve both ranges.
     - minor
     - Each bench searches its own code for its range.
     - every filter bench
   * - S1
     - At ff_hot, 1.26 V and code 0 a PMOS-input error amplifier cannot lift the pass gate high enough, so vreg rises toward vdd.
     - serious
     - PMOS source followers ahead of an NMOS-input amplifier with a PMOS mirror. The first build put a symmetrical amplifier with a cascoded NMOS mirror there, not a five-transistor OTA (T5). With the five-transistor OTA the loop regulates at ff_hot, code 0, with 63.1 degrees of margin.
     - ``loop`` at every corner fails when vreg is out of regulation
   * - S2
     - Bank plates keep their power-up charge when the bank is off, and switching band after power-up kicks every biquad node.
     - serious
     - A bleed resistor on each plate, sized for 1.6 us, so the plates sit at vss before the bank is switched in. The ``switch`` bench powers up in the 10 MHz range and then changes band and code together. Its worst error is 0.040 %.
     - locked ``switch``, ``startup``
   * - S3
     - A large input cell with a 13 MHz copy pole passes common-mode current into bq1's first node at speed.
     - serious
     - The input cell's copy pole is held above 50 MHz (55.2 MHz at ff_cold), and since T2 node 1 has grounded capacitance and a feedforward capacitor that returns the copy stage's lag current. The worst CMRR at 10 MHz over 150 samples is 39.6 dB.
     - ``gm_in`` copy pole (own row), ``cmrr`` at 10 MHz (own row)
   * - S4
     - Taps set from the typical corner ask for more vreg than the supply gives at ss_cold, and a regulator in dropout can look stable.
     - serious
     - The top tap is set from the cold corners, and the loop bench stops when vreg is out of regulation at any code. vdd minus vreg at code 15 is at least 124.1 mV over the five corners and seven crossings.
     - ``loop`` (regulation at every code, headroom at code 15, own rows)
   * - T1
     - The trim range ended where the filter is slowest: at ss, 1.14 V, 85 C with wcs passives the best code was 15 and the cutoff still 2.6 % low, and ff at 85 C with wcs passives also needed code 15, while ff_cold used code 2.
     - serious
     - The tap ladder carries a PTAT current from a Widlar leg, so the taps rise with temperature and the cold corners keep their headroom, and the stack current also rises with temperature. The vref pin is gone. Best codes run from 3 (ff_cold) to 12 (ss_hot) over the five corners and from 4 to 11 over the crossings, and the untrimmed spread is -20.4 to +30.0 %.
     - own row ``code_margin`` (at least 2, met with 3), crossing runs in the design notes
   * - T2
     - At ff_cold and at ss, -20 C with bcs passives the worst of 30 seeds was 37.1 dB at 1 MHz and 34.3 to 34.7 dB at 10 MHz, and another draw of 60 seeds gave 36.0 dB at 1 MHz.
     - serious
     - bq1's C1 is grounded, the input cell puts its area in the NMOS, and a 3 pF capacitor from each input to node 1 returns the copy stage's lag current. Worst of 150 fixed samples: 39.6 dB at 1 MHz and 39.6 dB at 10 MHz (ff_cold sample 15, 3.6 dB margin). Another draw of 150 (seed 7, at commit 39c6330): 39.2 and 38.5 dB (ff_cold). The seven crossings give 39.6 dB at 1 MHz and 39.7 dB at 10 MHz at worst (ss, -20 C, bcs passives, sample 15, cells of commit 39c6330).
     - locked ``cmrr`` and own ``cmrr_at_cutoff`` at five corners
   * - T3
     - The CMRR bench drove the common mode through the vcm pin's own driver into the pins' gate capacitance, so the pins saw 1.7 to 2.3 dB less common mode than the source at 10 MHz.
     - serious
     - Both gains are referred to the input pins, and the pins' common mode is printed.
     - ``cmrr`` (pin_cm figures)
   * - T4
     - Start-up and recovery compared each node with its own last sample, so a node held at a rail or a bias that never started read as settled.
     - serious
     - Each node settles against an operating point at the same code and corner, and F against its tap. A node that ends away from it gets the whole run.
     - ``startup`` (own rows on the final state), ``cm`` recovery, planted fault ``bias_cascode_loop``
   * - T5
     - The error amplifier was a 15-device symmetrical OTA where the specification names a five-transistor OTA.
     - serious
     - A five-transistor OTA (NMOS pair 5 um by 32 um, PMOS mirror, 2 uA tail) behind the PMOS followers. F stays within 1.46 mV of the tap at every code, corner and crossing.
     - locked ``loop`` at codes 0 and 15, regulation at every code
   * - T6
     - iref was an ideal source that rose to 4.5 V during the ramp, and a fall-back to a transient operating point passed.
     - minor
     - iref comes from a PMOS mirror on vdd in every bench, and a run that falls back to a transient operating point fails.
     - every bench
   * - T7
     - bq1's node-1 load assumed three unit-cell outputs, the input cell's rows were taken at code 8, the A0 note mixed per-side and differential conductance, and the switch bench changed no code.
     - minor
     - bq1 has its own node-1 load (nicaf_cml_in), ``gm_in`` searches the corner's best code, the note is restated, and the switch bench takes the next code when both ranges share one.
     - ``tune`` (passband), ``gm_in``, ``switch`` (prints both codes)
   * - U1
     - By hand (EKV with a mobility term fitted to the plan's span), the PTAT ladder spans only 1.62 times in Gm, so ss_hot would still need code 15 and ff_cold code 0.
     - serious, not borne out
     - None. The ``tune`` bench finds codes 3 to 12 over the five corners and 4 to 11 over the crossings. The hand model's span does not match the simulated one (2.1 to 2.4 over codes 0 to 15).
     - ``tune``, own row ``code_margin``
   * - U2
     - By hand, the stack servo has 20 to 33 degrees of margin at code 15, because XMk is saturated there and the F and x nodes add poles near 100 and 180 MHz.
     - serious, not borne out
     - None. The double injection at the sink gate gives 66.2 degrees or more at codes 0 and 15 over the five corners and seven crossings.
     - own row ``sink_loop_stability``
   * - U3
     - By hand, at ss, 1.14 V, -20 C with bcs resistors the Widlar raises the stack current by 15 %, and vdd minus vreg at code 15 falls to 112 mV.
     - serious, not borne out
     - None. The crossing gives 124.1 mV, because the PTAT taps fall by more than the stack rises.
     - own row ``regulator_headroom``, crossing runs
   * - U4
     - Netlist comments gave the taps as exactly PTAT and free of the rppd corner, F as 10 to 132 mV, and XMk as in triode at every code.
     - minor
     - Restated: the taps go about as T^0.8 with 2 % of the rppd corner, F reaches 190 mV, and XMk is in triode at the low codes only.
     - none needed
   * - U5
     - The design notes put the main loop's crossover at 1.2 MHz and at half the output pole.
     - minor
     - Restated: about 0.45 MHz, with the pass gate dominant.
     - none needed
   * - U6
     - Left open by the hand review and found by an operating point: with the long input pair the amplifier's tail left saturation at code 0 in every hot corner (51 mV below its saturation voltage at ff_hot).
     - serious
     - Followers of 3.5 um by 4 um lift both inputs by about 80 mV, which leaves the tail at least 41 mV at code 0 and XMin at least 45 mV at code 15 over five corners and seven crossings.
     - ``loop`` fails when the tail leaves saturation at any code
   * - V5
     - The sign-off run took 47 minutes on 8 cores (333 CPU-minutes) at commit 6e0cc23, past the specification's 30-minute aim, and part two adds a third range to the filter's benches and a transistor calibration.
     - serious
     - bq1 is simulated from its extraction with the fingers of each schematic device merged, every code search runs inside one ngspice session through its shared library with three-point bisection steps, and transients save only the nodes their figures use. The clean-clone run at commit af1d177 took 17 minutes 30 seconds on 8 cores, 97 CPU-minutes. With the third range the run at commit 84bf407 took 25 minutes 40 seconds, 154 CPU-minutes (five runs of this issue's commits took 23 min 39 s to 27 min 14 s on nearly the same benches, the last, at commit 351c0c7, 25 min 56 s), which leaves about 86 core-minutes of the 240 for the calibration bench (about 38 by our estimate) but little of the 30 minutes, so that bench must come with savings elsewhere.
     - README (wall time of each configuration); design notes, section "Sign-off time" (CPU table)
   * - V-m2
     - Merging fingers by their terminals would join different schematic devices on the same nets (Xq's diode NMOS and nicaf_cml_in's on node 1), whose finger widths differ, and would hide that the kit draws dW and dL once for each instance.
     - minor
     - layout/merge.py merges by position, only the fingers of one schematic device and only of equal width, and refuses anything else. Over 200 samples at tt the input cell's conversion sigma is 0.195 % per finger, 0.265 % merged and 0.216 % on the schematic, so the merged netlist keeps the schematic's statistics and is the more pessimistic. bq1's Q and the cutoff at tt move by under 1.2 % and 0.15 %.
     - tests/test_merge.py; design notes, section "Merged extraction"
   * - V2
     - Halving every capacitor keeps the 10 MHz range's C1/C2, which is pre-distorted for the 10 MHz copy lag, so bq2's Q rises about 35 % and bq1's to 0.61 at 20 MHz; and half of each node's capacitance behind a switch of 0.8 ns Ron C lowers bq2's Q 6 % at 10 MHz.
     - serious
     - Each node's 20 MHz part has its own ratio and bank A the rest, so each range has its own C1/C2. On the schematic bq1's Q came to 0.574 at 20 MHz with the 10 MHz ratio and is 0.545, 0.547 and 0.550 in the 5, 10 and 20 MHz ranges with its own. bq2's 20 MHz part has C1/C2 3 % under its 10 MHz ratio, which keeps its Q within 5 % at every corner (1.376 at ss_cold without it) and leaves some of the higher Q that makes up for the follower's pole. Bank A's switches are sized for a Ron C of at most 0.25 ns at every corner. In the clean-clone run at commit 84bf407, bq1 extracted and merged, bq1's Q is 0.533 to 0.552 over tt, ss_hot and ff_cold and bq2's 1.254 to 1.357 over the five corners, both in all three ranges, the 20 MHz passband is within 0.61 dB of a Butterworth at every corner (0.36 dB at tt), and the largest Ron C of bank A is 0.210 ns (ss_cold). The unit cell's copy pole is 472 MHz at least, 24 times the 20 MHz cutoff.
     - own rows ``bq1_q`` in all three ranges (configuration nicaf_bq1), ``bq2_q`` in all three ranges, ``passband_20mhz`` and ``passband_typical_20mhz``, ``bank_a_switch``, ``unit_cell_copy_pole``
   * - V4
     - A bank A behind grounded switches costs four times the MIM of a floating capacitor on bq1's C2 and bq2's C1 and C2, about 308,000 um2 against 245,000.
     - serious
     - Neither of the review's two routes: the floating capacitors' banks A are floating too, each half a capacitor to its own plate and an NMOS switch from the plate to the other node, and only bq1's C1, which is grounded already, has a grounded bank A. The filter keeps its cells, current and noise in the 5 and 10 MHz ranges and holds 240,095 um2 of MIM, less than before because every unit was made 2 to 4 % smaller to centre the codes. The route and the two it was weighed against are in the design notes, section "The 20 MHz range".
     - the MIM table of the datasheet (section MIM area), made by doc/datasheet.py from the schematics
   * - V-m3
     - Exact halves double the fixed parasitics' share at 20 MHz and expose the input cell's copy lag, so the 20 MHz range runs 3 to 5 % slow and ss_hot's code moves toward 13.
     - minor
     - The 20 MHz part of each node is 46 to 49 % of its 10 MHz capacitance. bq1's node 1, which carries the input cell's own capacitance, keeps 40 %. At every corner the three ranges' best codes are equal or one apart, and every range keeps three codes of margin (best codes 3 to 12); two codes remain with iref 20 % off at ss_hot and ff_cold, and at four crossings outside CI the codes keep four or more (design notes, section "The 20 MHz range").
     - own rows ``range_codes`` (the three ranges' best codes within one code, every corner), ``code_margin`` in all three ranges, ``cutoff_20mhz``
   * - W1
     - On a draw of 60 samples that CI does not use, the worst CMRR at ff_cold was 36.8 dB at 1 MHz and 38.0 dB at 10 MHz, under 1 dB over the 36 dB limit, where CI's own samples gave 42.6 and 41.9 dB.
     - serious
     - A mismatch budget at ff_cold (design/cm_budget.py) put 99 % of the conversion in the input cell, with its four functions alike. The input cell was rebuilt (copy stage at 1.75 G, main and cross stacks longer, the diode 2.7 % narrow) and bq1's C1 and C2 retrimmed, which cut the input cell's budget from 0.463 % to 0.326 %. CI's samples give 40.9 dB at 1 MHz and 41.6 dB at 10 MHz at worst, and two draws of 60 at ff_cold and ss_cold (seeds 11 and 12) give 39.55 dB at worst. The supply current at tt is 2.584 mA.
     - own rows ``cmrr_margin`` and ``cmrr_at_cutoff`` (40 dB, every corner), ``input_cell_conversion`` at tt, ss_cold and ff_cold; the draws in the design notes, section "Mismatch budget of the rejection"
   * - W2
     - The same case as V5, measured: three quarters of the 333 CPU-minutes were mismatch samples, each searching its own code on a bq1 extracted finger by finger.
     - serious
     - As V5.
     - As V5
   * - W3
     - Not in the specification: above the regulator's crossover vdd reaches the output common mode attenuated by only 8 to 12 dB, and the differential output through mismatch.
     - minor
     - Measured in the ``cmrr`` bench on its own samples and published as own stretch rows: 40 dB of PSRR and 20 dB to the output common mode. PSRR at 1 MHz is met (43.8 dB at worst). PSRR at 10 MHz at ff_cold and the common-mode rows are missed and stand in signoff/pending until the regulator rejects above its crossover.
     - own stretch rows ``supply_rejection``, ``supply_rejection_at_cutoff``, ``supply_common_mode``, ``supply_common_mode_at_cutoff``
   * - W4
     - The datasheet lacked the output offset, the reference tolerance and the out-of-band IIP3, and the ``gm`` bench was configured but no row used it.
     - minor
     - ``cm_seeds`` prints the differential output offset from the operating point that it already takes, the ``iip3`` bench puts blockers at 20 and 39 MHz, iref 20 % low and high was run on ``tune`` at ss_hot and ff_cold, and the ``gm`` bench holds the unit cell's copy pole at ten times a 20 MHz cutoff.
     - own rows ``output_offset`` and ``out_of_band_iip3`` (reported), ``unit_cell_copy_pole``; the iref runs in the design notes, section "Supply, offset, blockers and input common mode"
   * - W5
     - The input cell is biased by the input common mode, and 50 mV above vcm the DC gain rose past its 1 dB row at ff_cold.
     - minor
     - The datasheet gives the input common-mode range that keeps the DC gain within 1 dB, and own rows hold the DC gain and the cutoff with the source's common mode 25 mV above and below vcm at every corner.
     - own rows ``input_cm_low_dc_gain``, ``input_cm_high_dc_gain``, ``input_cm_low_cutoff``, ``input_cm_high_cutoff``
   * - W6
     - The model's two-tone IM3 was 2.7 to 4.7 dB better than the transistor filter's at the same code, since its third-order terms were fitted from the cells alone.
     - minor
     - The fit sweeps each cell's input and output together and carries the even-order supply current, and the model's gm and trip point follow the rail. The model's IM3 now lies within 1.76 dB of the transistors'.
     - own row ``model_intermod`` at tt and ff_cold
