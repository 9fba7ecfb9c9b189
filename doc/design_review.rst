Design review
=============

Two reviews of the plan (the document NICAF architecture) worked failing cases through it by hand before any circuit existed. The first (R1 to R9) changed the plan itself. The second (S1 to S4) was taken along with the first transistor build, and each of its cases was simulated at the block and corner where it shows. Figures below come from the whole sign-off run at commit b9f5a0d on the schematic, unless a row says otherwise.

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
     - The input cell is sized for matching with nine times the unit's gate area, built from series segments so its threshold tracks the other cells. Its conversion is 0.31 % (sigma) at worst, and the worst CMRR of 150 samples is 38.3 dB.
     - ``gm_in`` over 30 seeds (own row), locked ``cmrr``
   * - R2
     - Node 2 of each biquad has only one cell's output conductance to its common mode, so mismatch parks it 150 mV from the trip point and the positive two-integrator common-mode loop can latch.
     - serious
     - A common-mode load on every node pair (self-connected and cross-driven inverters) and a full-size copy stage. The loads also null the cells' output conductance. The worst node sits 20.8 mV from vcm over 150 samples, and the loop gain is at most 0.0015.
     - ``cm`` (offset over 30 seeds, loop gain, start from both rails)
   * - R3
     - An absolute vreg from a fixed ladder lets the threshold sum move gm 3 to 8 times over the corners, beyond the code range.
     - serious
     - A replica stack in the regulator's feedback makes vreg track the threshold sum. The code then sets only the overdrive, and the best code moves only from 6 (ss_cold) to 10 (ff_hot).
     - ``tune`` at every corner prints the code step and span
   * - R4
     - At code 0 the light load pulls the regulator's output pole down and the phase margin drops to 31 to 55 degrees.
     - serious
     - The amplifier is compensated for the lightest load. The margin is 61.4 degrees at worst, with the crossover near 1.2 MHz.
     - locked ``loop`` at codes 0 and 15
   * - R5
     - A bank switch at the node has no gate drive at ss_cold.
     - serious
     - Grounded NMOS switches with the full supply on their gates. The largest Ron C is 0.62 ns at ss_cold (design notes, R5 run).
     - ``tune`` in the 5 MHz range at ss_cold
   * - R6
     - Finite A0 lowers Q and the DC gain.
     - minor
     - The loads null the output conductance (the cells reach A0 = 30 dB, not 40). The passband error is 0.30 dB at worst and the DC gain -0.20 dB.
     - ``tune`` (passband, DC gain)
   * - R7
     - The noise budget left out bq2's weighting.
     - minor
     - None needed at the first cut: the .noise estimate is 99 uVrms at tt and 111 uVrms at ff_hot.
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
     - PMOS source followers ahead of an NMOS-input five-transistor amplifier with a PMOS mirror. At ff_hot, code 0, the loop regulates with 61 degrees of margin.
     - ``loop`` at every corner fails when vreg is out of regulation
   * - S2
     - Bank plates keep their power-up charge when the bank is off, and switching band after power-up kicks every biquad node.
     - serious
     - A bleed resistor on each plate, sized for 1.6 us, so the plates sit at vss before the bank is switched in. The ``switch`` bench powers up in the 10 MHz range and then changes band and code together. Its worst error is 0.0012 %.
     - locked ``switch``, ``startup``
   * - S3
     - A large input cell with a 13 MHz copy pole passes common-mode current into bq1's first node at speed.
     - serious
     - The input cell's copy pole is held above 50 MHz (50.8 MHz at ff_hot, 58.6 MHz at tt) and bq1's first node pair has a 0.4 G common-mode load rather than the suggested 1 G. The worst CMRR at 10 MHz over 150 samples is 36.5 dB.
     - ``gm_in`` copy pole (own row), ``cmrr`` at 10 MHz (own row)
   * - S4
     - Taps set from the typical corner ask for more vreg than the supply gives at ss_cold, and a regulator in dropout can look stable.
     - serious
     - The top tap is set from ss_cold (vreg 1.0165 V at code 15, 123.5 mV below vdd), and the loop bench stops when vreg is out of regulation (run at ss_cold with vdd at 1.05 V, where it stopped at code 15).
     - ``loop`` (vreg headroom at code 15, own row)
