.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, fixes and coverage
.. ----------------------------------------------------------------------------

=====================
coqui-sigma review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work began, and a second reading of the plan added three cases. Each finding below names the case that fails, its severity, the fix that the design carries and the test or run that covers it. A cover that is not built yet is marked so and has its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A straight I2 input and DAC2 branch moves D - X into A. The loop denominator becomes 1 - 2z^-1 + 2z^-2 and A diverges within ten cycles at +0.25 V.
     - blocks every row
     - The branch is crossed.
     - int2_branch at tt, run by tests/test_int2_branch.py, each signed dA within 1%.
   * - 2
     - The -z^-2 arrays gated by the same par in both phases act one cycle early, because par toggles between phase 1 and phase 2, which cancels the coupling.
     - blocks coupling_gain
     - Array a samples on phi2d and par and transfers on phi1d and not par. Array b is the complement.
     - dwa_bench checks par over four cycles. int2_branch shows the -z^-2 charge two cycles after sampling for both parities.
   * - 3
     - Reset that clears the selects puts every DAC at -1 V. A starts at X + 1 V, beyond the swing, and the loop can lock into a full-scale limit cycle with a correct mean.
     - likely misses sqndr
     - Reset sets sel0 and sel1 to four units high, the pointer and par to 0.
     - dwa_bench checks popcount 4 after reset. The modulator bench prints peak abs(A), peak abs(x1) and the cycles at code +-4.
   * - 4
     - Reset by shorting the integrating capacitors holds the PMOS inputs at 0.9 V, which starves the input pair at ss, 1.7 V and 0 C.
     - margin risk
     - Reset ties the virtual grounds to Vcmi and the OTA outputs to Vcm.
     - The modulator bench prints the OTA1 tail drain-source voltage and the Vcmi error over reset and the first eight cycles.
   * - 5
     - In a frozen phase the virtual grounds and the CMFB node touch only capacitors, so the AC and noise benches have no operating point.
     - blocks five rows
     - Noiseless 1 GOhm paths in the bench, to Vcmi and to the CMFB node's transient value.
     - Each loop and noise bench checks its operating point against Vcmi and Vcm within 20 mV and fails otherwise.
   * - 6
     - Phase margin taken in the transfer phase alone misses the hold phase, whose feedback factor is near 0.8.
     - likely misses the margin rows
     - Both phases are measured and the lower margin is reported.
     - int1_loop and int2_loop.
   * - 7
     - The whole modulator holds about 1,000 MOSFETs, so a run takes tens of minutes and CI runs near its limit.
     - time-out risk
     - One device per reference switch, 60 bench minutes on the modulator deck.
     - The CPU time of each modulator run is recorded in the design notes.
   * - 8
     - No OTA gain budget. At 54 dB the coupling gain falls to 15 dB with 0.1% mismatch.
     - likely misses coupling_gain
     - OTA1 at least 60 dB, OTA2 at least 70 dB at tt and 60 dB at the swing ends at ss_cold.
     - The loop benches print dc_gain_db. The coupling bench is not built yet.
   * - 9
     - No DC accuracy budget for the 10 mV mean-code rows. The 128-cycle window alone is off by up to 7.8 mV.
     - margin risk
     - Budget of 6 mV, 100 Ohm reference impedance.
     - mean_code, mean_code_typical, mean_code_mismatch. model_agreement is not built yet.
   * - 10
     - Vcmi at 0.5 V leaves about 0.1 V for the PMOS tail at ss, 1.7 V and 0 C.
     - likely misses ss_cold rows
     - Vcmi between 0.3 and 0.5 V with 100 mV of margin, low-threshold input pair.
     - ota1_noise and int1_loop print the OTA1 operating point.
   * - 11
     - The power sum sign, a comparator clock named like the logic clock, delayed phases that fall after clk, and no input delay on the thermometer code.
     - low
     - power = -sum(V i) with ngspice's sign, a comparator port named latch, delayed phases 8 ns after their phase, an input delay in the flow's constraints.
     - tests/test_power_sign.py with a delivering and an absorbing source. The flow is not built yet.
   * - 12
     - The whole-modulator rows pass with the x1 branch or the coupling dead, because a 128-cycle mean hides them and the DC test points are exact DAC levels.
     - hides dead branches
     - The modulator bench checks the sampled x1, A and code against the loop equations in every cycle, and a run at 0.17 V lies between DAC levels.
     - The project rows loop_equations and mean_code_between_levels. tests/test_modulator_record.py shows that a dead branch is caught.
   * - 13
     - A CMFB that senses the OTA outputs inside the cell stays closed when the loop bench opens the output, so its margin is not measured.
     - hides a CMFB margin
     - Both OTAs sense their common mode on separate pins, joined to the feedback side of the break.
     - int1_loop and int2_loop open both loops at one break.
   * - 14
     - Swapping the left plates in one phase only adds the two signals of a crossed branch, and one figure per branch misses it.
     - blocks every row
     - A crossed branch swaps its left plates in both phases. The branch bench steps the signal and the DAC level apart.
     - int2_branch prints a signed figure for each input of each branch.
