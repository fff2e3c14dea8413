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

2. Findings on the first transistor cut
=======================================

The first cut was read again as netlists, benches and records, and the settling deck was rerun at ss_cold with one change at a time. A later reading of the changed plan, with three short switch runs at ss, 1.7 V, 0 C and ff, 1.9 V, 70 C, added findings 27 to 31. Each finding below names its failing case, the fix that the design now carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The eight x1 units of each I2 side share one minimum switch to Vcm and one to x1, about 400 kOhm at ss, 1.7 V, 0 C, which alone sets a 160 ns time constant and misses the settling row (0.337%). The design note blamed OTA2 headroom.
     - blocks int2_settling
     - Every left plate is one unit with its own switches. The note, the pending reason and the OTA2 comment are corrected.
     - int2_settling at ss_cold.
   * - 16
     - A minimum transmission gate passes 0.85 to 0.9 V at about 400 kOhm at ss, 1.7 V, 0 C, and its resistance changes fivefold over +-0.15 V. I1 sampling, x1 sampling, the CMFB and the reset switches all work there.
     - risk at ss_cold
     - Low-threshold devices sized to a 20 kOhm budget from 0.3 to 1.5 V, lengths above minimum for leakage on the floating -z^-2 plates.
     - The switch bench at every corner, rows switch_on_resistance and switch_hold_droop.
   * - 17
     - The DAC reference switches are single devices, while the specification asks for transmission gates.
     - departs from the specification
     - Every reference switch of DAC1, DAC2 and the coupling arrays is a transmission gate.
     - int2_branch through tests/test_int2_branch.py, and the modulator rows.
   * - 18
     - About 50 fF of CMFB sense capacitor drives about 0.7 pF of sink gate, so each refresh moves about 6% of the error. OTA2's output common mode leaves reset at 0.71 V and sags to 0.67 V at ss_cold.
     - risk at ss_cold and at start-up
     - Each CMFB drives a small control device of its own, with capacitors of at least a quarter of its node. Reset shorts each OTA's outputs together and leaves their common mode to the CMFB, which runs through reset.
     - Common-mode excursion after release, printed by int2_settle and the modulator bench, rows int2_cm_excursion and output_cm_after_reset at every corner.
   * - 19
     - OTA2 gain and margin are judged only at balance and the settling step ends at 0.5 V. At ss_cold ap tops out near 1.45 V while peak abs(A) reached 1.25 V.
     - hides a corner miss
     - OTA2's output branches are sized for the swing ends. The loop bench shifts its operating point to A = +-1.125 V, and the settling bench adds a step that ends at the swing end.
     - int2_loop (pm_deg is the lowest over A = 0 and +-1.125 V, row int2_swing_gain) and int2_settle (row int2_swing_settling) at every corner.
   * - 20
     - The loop benches tie the virtual grounds to Vcmi through 1 GOhm, so the differential loop is open at DC and a mismatch sample rails the outputs.
     - voids make mc
     - The DC path runs from each output plate to its own virtual ground, shifted by Vcm - Vcmi. The operating-point error is a figure.
     - Rows int1_operating_point and int2_operating_point at every corner and with 8 samples at tt.
   * - 21
     - The loop-equation check takes each residual's mean out, so at a DC input a dead or sign-swapped I2 feedforward branch passes (at 0.17 V the loop error was 0 and the code error 2 to 4 mV).
     - hides a dead branch
     - The two offsets are judged against the OTA offsets they stand for.
     - Rows loop_offset_x1 and loop_offset_a, and a record test with an X-gain error.
   * - 22
     - The synthetic records hold every value for the whole cycle, so sampling A, x1 or the code one edge early or late still passes.
     - hides a swapped edge
     - The records change at the phase and clock edges.
     - Record tests that move each sampling instant by one edge.
   * - 23
     - Peak abs(A) and abs(x1), the OTA1 tail voltage, Vcmi and the quantizer misses are printed and named as covers, but no row judges them.
     - covers that cannot fail
     - Each has a project row with a limit from the budget.
     - Rows peak_a, peak_x1, ota1_headroom, vcmi_level and quantizer_decisions.
   * - 24
     - The power sum counts a reference that sinks current as negative power.
     - low
     - Each reference counts abs(V i), since its buffer burns that power.
     - The power test in both current directions.
   * - 25
     - make test passes with 4,058 logic failures under the planted sel1 patch, because the DWA bench exits 0 whatever it counts.
     - low
     - The test target fails on any failure or unknown output.
     - make test, run once on a copy with the planted patch, failed with 4,058 failures, and passes on the clean tree.
   * - 26
     - The quantizer has no bench, and three different reasons are given for decisions near a threshold.
     - no cover for the comparators at corners
     - A threshold ramp bench at every corner and with mismatch, and one account in the design notes.
     - Rows quantizer_thresholds, quantizer_thresholds_mismatch and comparator_decision.
   * - 27
     - A CMFB preset while reset pins the outputs to Vcm adds nothing, since the loop is open then. At release the common mode moves by the control error times the CMFB attenuation, up to about 116 mV at ss_cold.
     - misses the common-mode row
     - Reset shorts the outputs together and the CMFB runs through reset, as in finding 18.
     - Rows int2_cm_excursion and output_cm_after_reset.
   * - 28
     - One switch per right plate puts 40 switches on each virtual ground. With wide switches that adds about 0.5 pF, the feedback factor falls from 0.19 to 0.15 and settling misses by scaling (0.117%).
     - misses int2_settling
     - Left plates one unit and one switch each, right plates one node per array, at most 50 fF of switch capacitance on each virtual ground.
     - int2_settling at ss_cold.
   * - 29
     - The swing-end row cannot be measured, because the DC path holds A at zero and the bench fails any output 20 mV from Vcm.
     - hides the ss_cold headroom
     - A further +-0.5625 V differential shift in the DC paths, the operating point checked against that target.
     - int2_loop at A = 0 and +-1.125 V in both phases.
   * - 30
     - One control pair per unit switch gives about 776 core pins, and pins on one net strapped in the layout are shorted ports in LVS.
     - blocks LVS
     - One port per distinct control net (about 150), the decode gates in csd_int2 above the core.
     - LVS of csd_int2_core in signoff/core.toml.
   * - 31
     - The device count and run-time rows of the plan were below the first cut's 1,235 MOSFETs and 18 to 23 min, and the changes add about 500 devices, so the whole-modulator runs could take 90 to 116 min of CI.
     - threatens the CI limit
     - Shared right plates, budgets restated from measured figures, a 16-cycle run timed before a longer deck is adopted.
     - The run times and the CI wall time recorded in the design notes.
   * - 32
     - On the first extracted core the channel ran sump and sumn 2 um beside -z^-2 plates that swing between the references every cycle, and each top plate beside other arrays' plates. A charge of about -6 mV of A entered every cycle, and int2_branch missed by up to 3.4%.
     - misses the branch gains and the loop equations
     - A grounded met3 shield on each empty channel track between the summing nodes, plates and outputs.
     - int2_branch at tt on the extracted core, run by tests/test_int2_branch.py; three gains (D, z^-1 D and -z^-2 A of parity 1) stay past 1% as listed misses.
   * - 33
     - int2_settle released a 3-cycle reset, which left the output common mode about 116 mV from Vcm; on the extracted core A drifted by -0.11 V before the step, so the step was 0.39 V and the bench voided its figures.
     - hides int2_settling on the extracted core
     - The bench holds the 16-cycle reset of csd_phases.inc, as the logic does, and takes A at 1.7 us and its final value from one copy whose phase 1 is held.
     - int2_settle at every corner in the sign-off run.
   * - 34
     - On the extracted core each output carries about 1 pF of wiring (ap and fbp together): one integrating-unit stub per unit down the whole channel beside grounded stubs, and ap on the highest channel tracks across the whole row. Schematic runs with each load added show it dominating the settling.
     - misses int2_settling on the extracted core
     - Not adopted yet: a second floorplan cut the load to about 375 fF, but with it the whole modulator missed its loop equations (design notes section 2.11).
     - Not built; row int2_settling in signoff/pending.
   * - 35
     - csd_ota2.spice writes OTA2's PMOS sources and tail as single wide devices while the core draws 9.6 um fingers, which carry about 9% more per um against the bias cell's single diode; LVS matches total widths and does not see it.
     - the schematic mispredicts the drawn currents and the CMFB control range
     - The bias cell's PMOS diode and mirrors are five 9.6 um fingers, OTA1's tail 15 such fingers and its sources eight 9 um fingers, and csd_ota2.spice is written as the drawn fingers, so that every PMOS mirror shares one finger width (design notes section 2.12).
     - int2_settle, int2_loop and the whole modulator on the extracted core in the sign-off run; the output common mode at the end of phase 1 still misses at tt and ff_hot, row output_cm_after_reset in signoff/pending.
   * - 36
     - The loop benches took each margin as 180 degrees plus the phase at the last unity crossing, from a phase unwrapped from 1 Hz that ended a full turn high in some phases (447 degrees in the hold phase of int2_loop at tt), so the lowest margin left those phases out.
     - hides a phase from int1_phase_margin and int2_phase_margin
     - Each margin is taken into -180 to 180 degrees before the lowest is chosen.
     - int1_loop and int2_loop at every corner in the sign-off run, each printing the margin of every phase.

3. Findings on the drawn core and the model's plan
==================================================

The drawn core, its extraction figures, the int2_settle bench and the open list were read, one int2_settle run at tt on the extracted core was repeated with its waveforms saved, and the plan for a second drawing, the model's calibration inside the whole-modulator runs and the CI budget was read again with three short checks. Each finding below names its failing case, the fix and the test or run that covers it. Findings 37 to 48 are rows 28 to 39 of the shared review of the drawn core and the model's plan, in the same order. The second drawing of the core, the OTA2 redesign and the benches named below cover findings 37 to 39 and 43 to 48, and their rows were judged in the clean-clone sign-off run listed in the design notes (section 3.8).

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The core is drawn as one row of unit columns, 1,400 by 280 um (0.395 mm2), with about 150 control tracks the length of the row. Each output carries about 1 pF of wiring and each summing node about 290 fF, and at tt the extracted core settles as one exponential of about 410 ns, 1.7% at 1.7 us.
     - blocks int2_settling
     - A compact block mirrored about one axis, with budgets read from the extraction (200 fF an output, 100 fF a summing node, 0.1 mm2).
     - Rows core_output_capacitance and core_summing_capacitance, on Magic's full netlist in signoff/core.toml and on the simulated netlist in the models configuration (199.5 and 79.6 fF). int2_settling on the extracted core at every corner (0.040% at tt in signoff sim, design notes section 2.17).
   * - 38
     - The extraction is not symmetric (42 fF from ap into the n-side -z^-2 plates against under 4 fF from an), and the branch gains of int2_branch move by about -1.6 mV of A.
     - moves the branch gains and the offsets
     - Mirrored p and n halves, couplings of a switching net to a summing node, top plate or -z^-2 plate within 0.2 fF of its twin's.
     - Row core_symmetry (0.162 fF on Magic's full netlist), row coupling_branch_match (0.024% at tt in signoff sim) and tests/test_int2_branch.py.
   * - 39
     - int2_settle holds the selects and par, so its loop has a pole at z = 2, and the -2.8 mV left by the release of reset doubles every cycle to -50 mV before the step, which voids every figure.
     - hides int2_settling
     - The step two cycles after release, with the absolute checks on the step and the swing end kept.
     - int2_settle takes its step two cycles after release. Rows int2_settling, int2_swing_settling and int2_cm_excursion at every corner on the extracted core.
   * - 40
     - A deck's post step cannot simulate, because the header file is written for command benches only, so a calibration in the whole-modulator post step cannot start.
     - blocks model_agreement
     - The whole-modulator bench is a command (tools/modulator_bench.py) that runs the same deck and record and then calibrates and runs the model.
     - model_agreement at +0.25 V at the three corners in the sign-off run.
   * - 41
     - A separate agreement bench and calibration in every modulator run would add about 2.2 CPU-hours and 175 CPU-minutes to a CI run of 76 to 98 minutes.
     - threatens every landing
     - Agreement from the whole-modulator runs themselves, calibration only in the four runs whose model figures are judged and run beside the transistors, short fixtures with a known operating point.
     - The calibration's CPU time and the CI wall time in the design notes, section 3.
   * - 42
     - At +0.25 V, an exact DAC level, any working loop codes within about 2 mV, so model_agreement passes an ideal model as well as a calibrated one.
     - agreement that cannot fail
     - At +0.17 V at tt the calibrated model's one-cycle prediction of x1 and A from the transistor record must miss less than the ideal equations, and the ideal model's figures are printed beside.
     - Row model_prediction (modulator.prediction_ratio at most 1).
   * - 43
     - The coupling gain rests on the match of z^-1 against -z^-2 a and b to about 0.3%, and a model calibrated from unit capacitors would not show the extracted core's mismatch.
     - hides a coupling_gain miss
     - Branch gains from a low-frequency AC of I2 frozen in its summing phase on the extracted core, each array driven through its own switches; z^-1, a and b on one common centroid in the second drawing.
     - Row coupling_branch_match (model.branch_match_pct at every corner) and coupling_gain from the calibrated gains (33.3 dB at tt in signoff sim); z^-1, a and b on one common centroid in each half of the second drawing.
   * - 44
     - A twin-difference int2_settle would hide the swing end and double the bench's run time, and a symmetry budget of 1 fF allows more charge a cycle than the first drawing had.
     - hides int2_swing_settling
     - The step two cycles after release (finding 39), the symmetry budget stated as charge (finding 38).
     - As findings 38 and 39.
   * - 45
     - OTA2's gain at the swing ends is 54.1, 59.2 and 40.7 dB against 60, with the NMOS cascode near the edge of saturation at an = 0.34 V.
     - misses int2_swing_gain
     - The saturation margin of every output-branch device printed at the swing ends first, then wider sinks from a bias leg of their own.
     - int2_loop prints the saturation margin of every output-branch device at both swing ends. OTA2's sinks are 8/8 units on a bias leg of their own (vbs) and its NMOS cascodes take a wide-swing leg of their own (vbc). Row int2_swing_gain at every corner (69.0 dB at tt extracted in signoff sim, design notes section 2.18).
   * - 46
     - The output common mode steps between the phases (26.7 mV at the end of phase 1 on the schematic at tt, 43.5 mV at ff_hot extracted), and the ff_hot run makes 7 decisions wrong away from a threshold. Neither cause is separated.
     - misses output_cm_after_reset and quantizer_decisions
     - A run that prints the control node, the fold currents and each phase's common-mode charge, then the fix.
     - The deck tests/cases/int2_cm_step.spice prints the control node, the fold currents and each phase's common-mode charge. It showed the CMFB's refresh switches leaving their charge on cmc at the end of phase 2 only, and two refresh sets on opposite phases remove the step (27.1 to 7.0 mV at the end of phase 1, schematic at tt, design notes section 2.19). Rows output_cm_after_reset, int2_cm_excursion and quantizer_decisions at every corner.
   * - 47
     - On the extracted core at tt the output common mode steps by about 30 mV between the phases while the CMFB control node moves only 1.1 mV.
     - misses output_cm_after_reset
     - Separate the cause (finding 46) before OTA2 is drawn again.
     - As finding 46.
   * - 48
     - The thresholds that the loop sees, bracketed from the CI records, lie up to about 50 mV outside ideal at tt and 90 mV at ff_hot, against at most 20.9 mV on the quantizer bench, which ramps A at Vcm with no phase edges.
     - the model's thresholds would come from the wrong conditions
     - The quantizer bench decides below Vcm with the phase-1 edge beside the latch edge, and the whole-modulator run prints the thresholds bracketed from its record. The two CMFB refresh sets of finding 46 bring the common mode of A toward Vcm at the decision.
     - The quantizer bench decides 20 mV below Vcm, the edge of the output common-mode budget, with a phase-1 switch opening on the latch edge (row quantizer_thresholds, 50.9 mV at tt in signoff sim, in signoff/pending). The whole-modulator record prints each bracketed threshold and the wrong decisions toward zero (rows quantizer_decisions). The model's calibration still takes its thresholds at Vcm (design notes section 2.16).
   * - 49
     - The second drawing couples phi1_par_b 5.0 fF into cmc, against under 0.1 fF for the other par-gated phases, so the common mode of A at the end of phase 1 alternates with par between about -7 and +39 mV, a fault that the p and n symmetry budget cannot see (found in the CI run of 1cd4ef1).
     - misses output_cm_after_reset, and likely peak_x1 and the decision rows
     - cmc on the top track of the switch channel, and a budget on the coupling of each par-gated phase against its npar twin.
     - Row core_parity in signoff/core.toml (0.160 fF against 4.93 fF before) a 28-cycle whole-modulator copy and signoff sim of the whole modulator at tt and +0.25 V (12.5 mV, no wrong decisions, design notes section 2.22). In the clean-clone CI run of bdcdae3 rows output_cm_after_reset (6.1 to 17.9 mV), peak_a (0.814 to 0.863 V), peak_x1 (0.270 to 0.279 V) and both decision rows (no wrong decision) were met at every corner.
   * - 50
     - Moving cmc repacked the switch channel and put in_topp beside rtp, the top of OTA2's refresh capacitor, by 4.27 fF. rtp swings between the output and vcm, so a charge in proportion to A reaches the summing node each cycle: int2_branch read dA_z1_a 1.36% high, and loop_equations missed at +0.17 V (found in the CI runs of bdcdae3).
     - misses loop_equations, fails the int2_branch test
     - The refresh top on its own track, clear of every right-plate top.
     - rtp on the highest free track with free tracks beside it: in_topp-rtp 0.58 fF. signoff sim at tt gives dA_z1_a +0.24841, and loop_equations 13.6 mV at tt and +0.17 V (design notes section 2.23). Row loop_equations at tt and +0.17 V, and the int2_branch test.
   * - 51
     - Frozen sweeps miss couplings on A: the clocked loop's factor 1 - c1 + c2 is -0.20% at tt against +0.09%.
     - hides a coupling_gain miss
     - Clocked calibration fixture; array columns joined over the grid.
     - Row coupling_switched_balance (design notes section 2.24).
   * - 52
     - The model takes the -z^-2 a and b gains on A from frozen sweeps; int2_branch at tt puts them 0.07% apart, which coupling_gain leaves out.
     - overstates the coupling_gain margin
     - Stated in datasheet section 2.6 and the README.
     - int2_branch test
