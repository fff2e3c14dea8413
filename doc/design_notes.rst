.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
coqui-sigma design notes
==========================

1. Failures and fixes
=====================

Each note below records a failure met while the first transistor cut was built. It gives the failure with its measured figure, the cause, the fix that the design or bench now carries and the run that showed them.

1.1 Whole-modulator run time
----------------------------

:Failure: A 24-cycle run of the whole modulator at tt took 373 s of CPU time with ngspice's default SPARSE solver and Gear integration, about 15 s a cycle. One 144-cycle run would have taken 36 min.
:Cause: The circuit holds about 1,000 MOSFETs and needs about 500 time points a cycle around the phase and logic edges.
:Fix: The modulator deck selects KLU and the trapezoidal rule.
:Run: A 4-cycle run at tt with the same time points went from 68 s to 30 s. The 144-cycle runs went through signoff sim, four at a time on the 8-core machine beside other work, with the first OTA2 (section 1.4).

The runs after the fix took the times below. The 16-cycle figure put a full run at ss_cold near 24 min, inside the 60 bench minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - 16 cycles at ss_cold (loaded machine)
     - 161 s
   * - 144 cycles at tt (0.17 V)
     - 23 min
   * - 144 cycles at ss_cold
     - 18 min
   * - 144 cycles at ff_hot (0.25 V)
     - 18 min

1.2 Comparator kickback on the thresholds
-----------------------------------------

:Failure: With the comparators' signal pairs fed straight from a 1 kOhm source, the quantizer thresholds came out about four times too wide.
:Cause: Each StrongARM draws gate charge from its inputs when its tail switches. The ladder taps, decoupled differently, did not draw it in the same way.
:Fix: Each signal input is fed through about 5 kOhm of res_high_po into 0.8 pF of MIM per side, which matches the charge per gate on the signal and reference nodes. A single 0.2 pF unit per side moved every threshold by more than 20 mV, so the larger network stays at the price of load on OTA2 (section 1.4).
:Run: A plain ngspice ramp of the quantizer schematic at tt (reltol = 1e-4, 2.5 mV steps, driven like OTA2 in its hold phase). With the fix, the +-0.125 V thresholds are within 1.25 mV and the +-0.875 V thresholds within 13.75 mV.

1.3 Frozen-phase operating points
---------------------------------

:Failure: In the noise and loop benches, a 1 GOhm resistor from the CMFB control node to a fixed level railed the OTA outputs. In int2_loop the settling transient also drifted after about 20 cycles.
:Cause: The common-mode gain from the control node is about 80 dB, and a 50 uV error in the level moves the outputs by volts. In int2_loop the frozen code leaves the noise-coupling paths as a double integrator.
:Fix: The benches add 1 GOhm paths from the feedback-side outputs to the control node, which close the common-mode loop at DC, and set the level from a short clocked transient of the same circuit. int2_loop averages cycles 10 and 11 and prints the drift (va_diff) beside the margins.
:Run: The noise and loop benches, and int2_loop for the drift.

1.4 Second-integrator settling
------------------------------

:Failure: In the first whole-modulator run at tt with 0.17 V in, A missed the loop equations by up to 51 mV in cycles where it stepped by about 1.2 V.
:Cause: OTA2 had 4 uA with a feedback factor near 0.16, and the quantizer's input network (section 1.2) put 0.8 pF per side on ap and an. The first cut then blamed the remaining miss at ss_cold on the headroom of OTA2's output branches, because it passed at ss, 1.9 V, 0 C. That cause was wrong. The eight x1 units of each side shared one minimum transmission gate to vcm and one to x1, about 400 kOhm at ss, 1.7 V, 0 C. That alone sets a 160 ns time constant on 400 fF, and the gate's resistance falls steeply with supply.
:Fix: OTA2 was doubled to 8 uA. Each unit plate now has a switch of its own, and the unit switch is the low-threshold one of section 2.1.
:Run: With 8 uA the loop-equation miss at tt fell to 1.8 mV. The final figures are from signoff sim int2_settle on the schematic with the split core.

The error of a 0.5 V step at 1.7 us is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Circuit
     - ss_cold
     - tt
     - ff_hot
   * - OTA2 at 8 uA, shared gates
     - 0.337%
     - 0.003%
     - 0.003%
   * - One switch per unit plate, low-threshold switch
     - 0.0128%
     - 0.0018%
     -

1.5 Decisions near a threshold in simulation
--------------------------------------------

:Failure: On the quantizer bench's slow ramp at ngspice's default tolerances, decisions came out wrong up to about 1 V past a threshold (decision band 974 mV, threshold error 566 mV at tt).
:Cause: Numerical tolerance is the one cause the runs show, because the same ramp was clean at reltol = 1e-4. Kickback (section 1.2) is not the cause. Nor are the outer reference pairs, which move the outer thresholds by only about 15 mV at reltol = 1e-4.
:Fix: The modulator deck keeps the default tolerance for run time, since its time step is bounded by the phase edges. The row quantizer_decisions judges the effect there, because it counts every decision that differs from the ideal level with A more than 50 mV from a threshold.
:Run: The quantizer schematic at tt, on a copy of benches/quantizer.spice with its reltol option removed.

1.6 Swing at the edge of the stable input range
-----------------------------------------------

:Failure: At +0.25 V, an exact DAC level, an ideal loop leaving reset stays at A = Y = X. The transistor loop does not, and peak abs(A) passed the 1.125 V of the no-overload range at every corner.
:Cause: Offsets and the reset release start the loop moving.
:Fix: None. The input range is not changed here. The mean code still met its row (at most 1.95 mV of error) and the loop equations held within 5.9 mV, so the loop recovered each time. The real-number model will measure the stable range beyond 0.25 V, and the modulator bench keeps printing peak abs(A) and the cycles at full scale.
:Run: The clean-clone sign-off run.

The swing of that run is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak abs(A)
     - Cycles at code +-4
   * - tt
     - 1.14 V
     - 1
   * - ss_cold
     - 1.15 V
     - 1
   * - ff_hot
     - 1.25 V
     - 10

1.7 Crossing corners
--------------------

:Failure: At the five crossings of the ranges (ss at 1.9 V and 0 C, ss at 1.7 V and 70 C, ff at 1.7 V and 70 C, ff at 1.8 V and 0 C with high resistors and capacitors, and ss at 1.8 V and 70 C with low ones), the final design misses four limits that its rows set at the sign-off corners. At ss, 1.7 V, 70 C int2_settle settles to 0.138%, and to 0.186% at the swing end, against 0.1%. OTA2's swing-end gain falls to 56.8 dB there and to 55.2 dB at ff, 1.7 V, 70 C, against 60 dB. The I2 loop bench leaves an OTA2 node 20.6 mV from its target at ss, 1.9 V, 0 C, against 20 mV. The unit switch lets a floating plate droop by 23.2 mV in a cycle at ff, 1.7 V, 70 C, against 0.5 mV. The quantizer's threshold error, 50.8 to 56.0 mV, is that of the sign-off corners (section 2.16).
:Cause: Not separated by a run. The settling and swing-end misses both fall at 1.7 V and 70 C, where the PMOS output devices have the least headroom, but their margins at those corners were not read.
:Run: make crossings on the design of commit 1cd4ef1, with the extracted core of the second drawing, every block bench in one signoff sim run (22.7 min of wall time, 124.5 CPU-minutes), outside CI. It was run again on the design of commit 00d347b, the drawing of section 2.23 (19.9 min, 115.0 CPU-minutes). Both runs miss the same four limits. The table below lists the main figures of the second run. The noise figures are at each corner's own temperature, not at the 70 C of the specification's row.
:Open: Each of the four misses is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 noise (uVrms)
     - I1 margin, DM / CM (deg)
     - I2 margin, DM / CM (deg)
     - I2 swing-end gain (dB)
     - I2 operating point (mV)
     - I2 settling, step / swing end (%)
     - Switch droop (mV)
     - Threshold error (mV)
   * - ss, 1.9 V, 0 C
     - 9.97
     - 76.8 / 87.0
     - 82.9 / 85.0
     - 70.9
     - 20.6
     - 0.068 / 0.066
     - 0.08
     - 50.9
   * - ss, 1.7 V, 70 C
     - 10.41
     - 76.8 / 87.7
     - 82.9 / 84.9
     - 56.8
     - 15.5
     - 0.138 / 0.186
     - 0.27
     - 50.8
   * - ff, 1.7 V, 70 C
     - 10.64
     - 75.3 / 87.5
     - 81.8 / 83.5
     - 55.2
     - 10.2
     - 0.028 / 0.045
     - 23.2
     - 50.9
   * - ff, 1.8 V, 0 C, passives high
     - 10.10
     - 76.3 / 85.2
     - 83.0 / 84.5
     - 69.9
     - 15.7
     - 0.079 / 0.076
     - 0.08
     - 50.9
   * - ss, 1.8 V, 70 C, passives low
     - 10.48
     - 75.6 / 87.8
     - 81.6 / 84.0
     - 66.3
     - 16.1
     - 0.022 / 0.022
     - 0.13
     - 56.0

The first cut was run at the same corners before the switch, CMFB and core repairs, on the schematic, with the block benches ota1_noise, int1_loop, int2_loop and int2_settle only, and no block stopped working there. Its figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 noise (uVrms)
     - I1 margin, DM / CM (deg)
     - I2 margin, DM / CM (deg)
     - I2 settling (%)
   * - ss, 1.9 V, 0 C
     - 10.15
     - 70.4 / 80.2
     - 87.6 / 88.4
     - 0.015
   * - ss, 1.7 V, 70 C
     - 10.53
     - 70.4 / 80.8
     - 88.4 / 88.4
     - 0.055
   * - ff, 1.7 V, 70 C
     - 10.77
     - 68.5 / 81.2
     - 84.5 / 88.0
     - 0.003
   * - ff, 1.8 V, 0 C, passives high
     - 10.29
     - 69.8 / 78.9
     - 86.6 / 88.3
     - 0.013
   * - ss, 1.8 V, 70 C, passives low
     - 10.60
     - 69.0 / 82.7
     - 85.4 / 88.1
     - 0.003

2. Corners and mismatch
=======================

Each note below records a failure met while the first cut was repaired and taken over the corners, with its cause, the fix or the attempts made, and the run that showed both. The figures are schematic unless a note says otherwise.

2.1 Switch on-resistance
------------------------

:Failure: A minimum nfet_01v8 and pfet_01v8 transmission gate passed 0.85 to 0.9 V at about 400 kOhm at ss, 1.7 V, 0 C, and its resistance changed fivefold over +-0.15 V.
:Cause: The two thresholds with body effect nearly add up to the supply there.
:Fix: The unit switch is an nfet_01v8_lvt of 0.8/0.25 and a pfet_01v8_lvt of 1.6/0.5. With a 0.35 um pfet, a floating 50 fF plate drooped about 0.8 mV in a cycle at ff_hot, and with 0.5 um it droops 0.21 mV.
:Run: signoff sim switch at each corner.
:Open: The bench holds the plate with one switch, while a -z^-2 plate has three, so the ff_hot droop on a real plate can reach about 0.6 mV against the 0.5 mV row. That case is not simulated yet.

The largest on-resistance of the switch from 0.3 to 1.5 V, against the 20 kOhm budget, is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - On-resistance
   * - ss_cold
     - 16.0 kOhm
   * - tt
     - 8.3 kOhm
   * - ff_hot
     - 5.9 kOhm

2.2 Common-mode feedback attenuation
------------------------------------

:Failure: OTA2's output common mode left reset at 0.71 V.
:Cause: The first cut put a quarter of each fold's sink on the CMFB node, about 0.35 pF of gate a side. Against that gate, 50 fF of sense capacitor moved only about 6% of the error in a refresh.
:Fix: OTA2 has a control device of its own (nfet_01v8 1.25/4) a side on cmc. It leaves about 160 fF on the node, and a refresh moves about 100/260 of the error. In OTA1 the same short control device doubled the input-referred noise to 21.05 uV, because its flicker noise adds at the folds. OTA1 therefore keeps long quarter units (1.25/16), two of them on cmc a side, with 130 fF sense and refresh capacitors, and its noise is 10.47 uV. Reset shorts each OTA's outputs together and leaves their common mode to the CMFB.
:Run: ota1_noise at ss_cold and 70 C for the 21.05 uV. The 10.47 uV is at the same corner.

2.3 OTA2 gain at the swing ends
-------------------------------

:Failure: With A shifted to +-1.125 V, OTA2's DC gain falls below 60 dB at every corner, while the mid-swing gain is 72.0 dB at tt.
:Cause: A DC sweep of OTA2 alone with an ideal common-mode loop gave the drop too, so it belongs to the OTA and not to the bench. That its output branches leave saturation near the ends of the swing is a guess, because their margins were not printed.
:Attempts: Wider wide-swing devices in the bias cell lifted the swing-end gain at tt, but lowered the mid-swing gain below its 70 dB row and left ff_hot at 57 dB. That change was not adopted. The next attempts are sinks deeper in weak inversion with the cascode bias retuned to them, then longer output cascodes. The row int2_swing_gain stays in signoff/pending.
:Run: int2_loop in a signoff run of the models configuration, and the DC sweep of OTA2 alone.
:Fix: Section 2.18.

The gains of these runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - +-1.125 V, int2_loop
     - 58.9 dB
     - 59.2 dB
     - 47.7 dB
   * - +-1.125 V, OTA2 alone
     - 55.7 dB
     - 58.9 dB
     - 46.4 dB
   * - +-1.125 V, wider bias devices
     - 61.7 dB
     -
     - 57 dB
   * - Mid-swing, int2_loop
     - 72.0 dB
     -
     -
   * - Mid-swing, wider bias devices
     - 68.4 dB
     -
     -

2.4 Nodes past the hundredth of a subcircuit call
-------------------------------------------------

:Failure: The first netlist of csd_int2_core put its supplies after the 150 switch controls, and OTA2 drew no current in simulation.
:Cause: ngspice 45 turns a node past the hundredth of a subcircuit call into a local node when the node shares its name with a .param. The decks set .param vdd, so vdd became xint2.{vdd}.
:Fix: The core's references, bias and supplies come before the switch controls.
:Run: A small deck reproduced it, correct with 100 nodes and broken with 101.

2.5 Operating point of the I2 loop bench
----------------------------------------

:Failure: The I2 loop bench leaves an OTA2 input or output 27.3 mV from its target at tt, 29.3 mV at ss_cold and 21.8 mV at ff_hot, against 20 mV.
:Cause: The output common mode settles about 14 mV above Vcm. The bench prints about 13 pA leaving each virtual ground through its 1 GOhm path in the summing phase, which moves the inputs by about 13 mV more. That this current is junction leakage of the switches on the virtual grounds is a guess that no run has shown.
:Attempts: DC paths from each output plate to its own virtual ground, which the figures above include. The row int2_operating_point stays in signoff/pending after this first attempt.
:Run: int2_loop.

2.6 Extracted core run time
---------------------------

:Failure: A first 16-cycle run of the whole modulator with Magic's extraction of the core at ss_cold took 403 s of CPU time beside eight other simulations, about 25 s a cycle. The core was kept out of the models configuration.
:Cause: Most of Magic's capacitors are couplings of under 1 fF between two signal or control nets (7,292 of 8,947). Each adds entries off the diagonal of the matrix, and the factor time more than doubles.
:Fix: tools/lump_couplings.py replaces each such coupling by a capacitor of the same value from each of its two nets to vss, which keeps every net's capacitance. The 5 fF threshold gained nothing over 1 fF, so 1 fF is used. make core-pex writes that netlist into build/pex, and signoff/coqui_sigma.toml names it as the core's extracted netlist. Every deck that holds csd_int2_core simulates it, and the estimated wire loads of csd_int2 are gone. The core configuration still judges Magic's full extraction.
:Run: Four 16-cycle runs at ss_cold and +0.25 V, side by side through signoff sim, one thread each, timed with ngspice's rusage. The lumped netlist takes 1.08 times the schematic's run time.

The four runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Core netlist
     - Capacitors
     - Run time
     - Load time
     - Factor time
   * - schematic
     - none
     - 172 s
     - 122 s
     - 20 s
   * - Magic's extraction
     - 8,947
     - 256 s
     - 165 s
     - 46 s
   * - couplings under 1 fF lumped to ground
     - 1,925
     - 187 s
     - 128 s
     - 23 s
   * - couplings under 5 fF lumped to ground
     - 757
     - 188 s
     - 127 s
     - 24 s

The extraction also puts about 255 fF on sump and 271 fF on sumn, of which about 90 fF and 106 fF go to the substrate, and about 107 fF more on the CMFB node cmc. The budgets are 50 fF of switches on a virtual ground and the 160 fF node of section 2.2. Both excesses come from the length of the drawn runs. Their effect on settling, margins and the common-mode rows is in sections 2.7, 2.8 and 2.11.

2.7 Virtual grounds beside the DAC plates
-----------------------------------------

:Failure: On the first extracted core, int2_branch at tt gave branch gains of +0.2440 (x1), +0.2444 (X), -0.2565 (D), -0.2565 (z^-1 D) and -0.2584 (-z^-2 A, parity 1) for a 0.25 V step, against 1% on the schematic's 0.2496 to 0.2500. Each pair of one array (X and D) is off by the same -6 mV, which is a charge added every cycle, not a ratio error.
:Cause: The channel put every summing node, top plate, output and -z^-2 plate on a track of its own, one empty track apart. sump ran 2 um beside the plates za_n1 and za_p2 (3.9 fF each), sumn beside za_p2 and za_n2, and each top plate beside other plates. At mid-scale four of those plates swing between the references every cycle. Three copies of the extraction with classes of coupling moved to ground separated the cause (table below).
:Fix: A grounded met3 shield is drawn on each empty track of the channel, tied by via3 to the grounded met4 stubs that cross it. The shields add about 30 fF to ground on each summing node and about 100 fF on each output.
:Run: int2_branch at tt on the extracted core and on each copy. With the shields it gives +0.2499, +0.2501, -0.2519, +0.2515, -0.2519, -0.2537, -0.2516, +0.2505 and +0.2532.
:Open: The -z^-2 pairs stay about 0.9% high with an offset under 2 mV, and the parity-1 A and parity-0 D gains stay past 1%. Their cause is not separated yet.

The three copies gave the results below.

.. list-table::
   :header-rows: 1

   * - Couplings moved to ground
     - Result
   * - Every coupling of a summing node or top plate to a signal net
     - Each gain within 1.1%, and the -6 mV gone.
   * - Only the couplings to left plates
     - Offset gone, but every gain about 5% lower, since a unit's own fringe to its top plate is part of its capacitance.
   * - Only the clock couplings
     - Offset stayed.

2.8 Second-integrator settling on the extracted core
----------------------------------------------------

:Failure: The first runs of int2_settle on the extracted core at tt and ss_cold stopped with "A stepped by 0.39 V, not 0.5 V". A had drifted to -0.112 V (tt) and -0.063 V (ss_cold) over the five cycles between the release of reset and the step. With the bench repaired, the extracted core settles to 1.37% (tt) and 1.42% (ss_cold) at 1.7 us (table below).
:Cause: The z^-1 branch doubles any error each cycle in those five cycles. The bench held reset for 3 cycles only, and the output common mode left reset about 116 mV from Vcm. The slow settling follows from the extracted capacitance to ground, not from the couplings, because a copy of the extraction with every coupling moved to ground still gave 1.69% at tt. The extraction puts about 550 fF on each output (about 300 fF to ground, 37 fF to phi2d_par and about 5 fF to each -z^-2 plate that the output samples) and about 290 fF on each summing node, against none in the schematic. That lowers the feedback factor and adds output load. Which of the two dominates was not separated by these runs (section 2.11 separates it).
:Fix: The bench holds the 16-cycle reset of csd_phases.inc, as the logic does. Its step copies were the same circuits as its hold copies until phase 1 would fall, 1.9 us into the step cycle. The bench therefore keeps only the copies whose phase 1 is held and takes the value at 1.7 us and the final value from each, which keeps its run time near that of the old four copies. On the schematic at ss_cold the new bench gives 0.01156% (the old one 0.0119%).
:Attempts: int2_settling stays open. Shorter output runs, from a floorplan that puts the -z^-2 and z^-1 sampling switches beside the outputs, or more OTA2 current, are the two fixes left to try. Section 2.11 tries both.
:Run: signoff sim int2_settle on the extracted core with shields.

The repaired bench gives the figures below on the extracted core. The two settling errors of each corner fit one exponential with a time constant of about 0.4 us, against about 0.19 us on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - A before the step
     - Step
     - Error at 1.7 us
     - Error at 1.89 us
   * - tt
     - -19 mV
     - 0.48 V
     - 1.37%
     - 0.83%
   * - ss_cold
     - -0.9 mV
     - 0.50 V
     - 1.42%
     - 0.87%

With the step two cycles after the release of reset instead of five, the bench at tt on the current extracted core leaves A at -5.9 mV before the step, where the five-cycle wait had reached -49.7 mV, and its figures stand. It gives a 0.496 V step, 1.87% at 1.7 us, 1.18% at 1.89 us and 1.82% at the swing end, whose step ends at A = 1.105 V. The output common mode lies 19.3 to 25.1 mV from Vcm at the end of each phase 1 and 5.7 to 8.7 mV at the end of each phase 2. The run took 750 s of CPU time beside one other simulation. ss_cold and ff_hot were not rerun.

2.9 Mismatch runs
-----------------

:Failure: Two of the three modulator samples at +0.25 V have A-equation offsets above the 12 mV of the nominal loop_offset_a row, and the I2 loop bench misses its 20 mV row on the extracted core.
:Status: The loop_offset_a row judges only the nominal run, so the offset budget of OTA2 under mismatch is not yet judged. The I2 loop bench misses as its nominal run does (section 2.5). The I1 loop bench shows that the DC paths hold a mismatch sample away from the rails.
:Run: The mismatch rows at tt with fixed seeds, in a whole signoff run of the models configuration on the working tree with the shielded extracted core (build/diag, before the last clean-clone run).

The samples gave the figures below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result
   * - Modulator at +0.25 V, 3 samples
     - Mean-code error 1.95, 0 and 3.91 mV. A-equation offsets 4.1, 28.6 and 14.8 mV.
   * - I1 loop, 8 samples
     - Every sample within 5.7 to 14.0 mV of its operating point.
   * - I2 loop, extracted core
     - 53.0 to 71.7 mV from the operating point.
   * - Quantizer (not in the core), 8 samples
     - Largest threshold error from 15.7 to 50.3 mV, as before.

2.10 Run times
--------------

:Failure: Every run stays inside its 60 bench minutes, but CI is well past its 30 minute aim. The first clean-clone run with the extracted core also stopped before the core configuration ran.
:Cause: The spec check of the run on commit 1cee734 was bound by CPU time. Its simulations add up to about 45,700 s, or about 95 min on eight cores. The nine whole-modulator runs take about 52% of that, the 22 loop-bench runs about 30% and int2_settle about 13%. In int2_loop at tt the frozen-phase AC sweeps take about 40% of the bench's time and the CMFB transient the rest. The make signoff loop stopped at the first failing configuration.
:Fix: The make signoff target runs every configuration and fails at the end.
:Open: The whole-modulator runs of the run on commit 1cee734 took 43 to 46 min of wall time each, against 31 to 36 min with the same decks in the signoff run of section 2.9, so each simulation ran slower. The cause of that was not separated.
:Run: The clean-clone runs of .ci/run and the whole signoff run of section 2.9, listed below.

The runs took the times below.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuits
     - Conditions
     - Wall time
     - Spec check
   * - Clean clone, 2026-12-23
     - First cut of the core, simulated from its schematic
     - 8-core machine, make test (which holds the 19 min int2_branch run) beside the sign-off
     - 4,143 s (69 min), exit 0
     -
   * - Next clean clone
     - First with the extracted core in the models configuration, before the channel shields
     -
     - 4,479 s (75 min)
     -
   * - Signoff run of section 2.9
     - Working tree
     - Two more simulations beside it
     -
     - 4,363 s (73 min)
   * - Clean clone, commit 26f6db0
     - Shields and the int2_settle of section 2.8
     - 8-core machine, empty HOME
     - 4,468 s (74 min), exit 0
     - 4,424 s
   * - Clean clone, commit 1cee734
     - The same circuits, notes changed
     - Empty HOME, no other simulations beside it
     - 5,883 s (98 min), exit 0
     - 5,818 s
   * - Clean clone, commit c5f2ccf
     - Section 2.12, with the 30 ns step of section 2.15
     - Empty HOME, one int2_settle run outside CI beside it for its last 10 minutes, while only the last whole-modulator run and the quantizer samples were left
     - 4,535 s (76 min), exit 0
     - 4,496 s

The verdicts of the clean-clone runs are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Models configuration
     - Core configuration
     - make test
   * - Clean clone, 2026-12-23
     - SIGNOFF OPEN
     - SIGNOFF PASS
     -
   * - Next clean clone
     - SIGNOFF FAIL, spec 25 of 46 met
     - Not run
     - 7 failed
   * - Clean clone, commit 26f6db0
     - SIGNOFF OPEN, spec 26 of 46 met, every failure in signoff/pending, both planted faults caught
     - SIGNOFF PASS, planted layout fault caught
     - 55 passed, the 2 listed misses
   * - Clean clone, commit 1cee734
     - SIGNOFF OPEN, spec 26 of 46 met
     - SIGNOFF PASS
     - 55 passed, the 2 listed misses
   * - Clean clone, commit c5f2ccf
     - SIGNOFF OPEN, spec 28 of 46 met, both planted faults caught
     - SIGNOFF PASS
     - 54 passed, the 3 listed misses

Single simulations took the wall times below. In the first run eight simulations ran at a time on eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Each whole-modulator run
     - int2_settle
   * - Clean clone, 2026-12-23
     - About 28 to 33 min
     - 25 to 27 min, four copies of the second integrator
   * - Signoff run of section 2.9
     - 31 to 36 min
     - 23 to 28 min, two copies over 22 cycles
   * - Clean clone, commit 1cee734
     - 43 to 46 min
     -

2.11 Causes of the slow settling, and a second floorplan not adopted
--------------------------------------------------------------------

:Failure: int2_settle at ss_cold gave 1.42% on the extracted core (section 2.8). A second floorplan that cut the output load was then tried, and with it the whole modulator at tt and +0.25 V missed the loop equations by 139 mV.
:Cause: Runs of int2_settle at ss_cold on the schematic, each with one change, separated the causes of section 2.8 (table below). The output load dominates, and the step settles at a rate set by the input pair's gm, not by slewing of the folds. The extraction showed where the output capacitance comes from. Each of the eight integrating units of a side has its own met4 stub from the grid down the whole channel, between grounded stubs 0.4 um away (fbp: about 390 fF to ground). ap runs 1,130 um on the highest channel tracks, from the left-half sampling switches to the output cascodes at the far end of the row, on m2 stubs that climb the packed control tracks.
:Attempts: A second floorplan was drawn and its output load measured on Magic's extraction before simulation (second table below). At 523 fF the extracted core gave 0.555% at ss_cold. The floorplan was then run with the schematic written as the drawn fingers and a 6.4 uA tail (30 fingers, four sink units a side), which gave the figures of the third table below. That attempt was not adopted, and the landed design stays as in section 2.8. Its sources were not kept.
:Open: int2_loop put cmc 2 to 13 mV above vbn at each corner (vbn from an ngspice operating point of the bias cell alone), so the common-mode offset of the attempt was not a current imbalance. The extraction showed the CMFB refresh nodes coupling about 3 fF each to a single gate stub of their switches, on 46 to 86 fF nodes. That these kicks set the offset is a guess that no run has separated (section 2.12 later shows it wrong). The next attempts are CMFB refresh nodes that see both gates of each switch, or larger CMFB capacitors, checked with int2_settle at ss_cold before the floorplan is taken up again, one change a run.
:Run: signoff sim int2_settle for the schematic runs (on copies of the tree outside the repository) and for the 523 fF figure (extracted). For the 6.4 uA attempt, a signoff run of the models configuration on that working tree (extracted core, stopped before int2_settle at tt and ff_hot and the mismatch samples ended) and signoff sim int2_branch at tt (extracted).

The schematic runs gave the settling errors below.

.. list-table::
   :header-rows: 1

   * - Change to the schematic
     - Error at ss_cold
   * - None
     - 0.0116%
   * - The extraction's capacitance of each output net to ground (about 1 pF a side, ap and fbp together)
     - 0.583%
   * - The extraction's 290 fF on each summing node
     - 0.040%
   * - Output load, with a 4.0 uA tail and 2.0 uA folds (the same current)
     - 1.29%
   * - Output load, with 2.4 uA folds and the 4.8 uA tail
     - 0.571%

The output load of the second floorplan (ap plus fbp, p side) is listed below for each change.

.. list-table::
   :header-rows: 1

   * - Step
     - Load
   * - As landed
     - 1,009 fF
   * - ap, an and the CMFB nodes on the lowest channel tracks
     - 771 fF
   * - One stub per column side of the integrating array
     - 597 fF
   * - 2 um gaps to the shields of the output tracks
     - 523 fF
   * - Output cascodes beside the input pair
     - 466 fF
   * - Integrating array in the middle columns
     - 418 fF
   * - CMFB switches, control devices and capacitors beside it
     - 375 fF

The attempt with the 6.4 uA tail gave the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - int2_settle at ss_cold
     - 0.108% with a 0.565 V step, which the bench voids. Output common mode 100.5 mV from Vcm.
   * - int2_loop
     - Operating point 93 to 101 mV from its target. Swing-end gain 45.6 dB at ss_cold, 64.7 dB at tt and ff_hot.
   * - int2_branch at tt
     - Up to 2.4% off, four gains past 1%.
   * - Whole modulator at tt, +0.25 V
     - Loop equations missed by 139 mV, 26 wrong decisions, peak abs(A) 1.60 V, 48.3 uW.
   * - Whole modulator, other cases
     - Loop equations missed by 167 mV at ff_hot, 270 mV at ss_cold and 566 mV at tt with 0 V in.

The same work found that csd_ota2.spice wrote the PMOS sources and tail as single wide devices, while the core draws 9.6 um fingers. A plain ngspice deck at ss_cold, with the bias cell's single 48 um diode at 1 uA, gave 1.566 uA in one 76.8 um device against 1.703 uA in eight 9.6 um fingers, and 6.21 uA in one 307.2 um device against 6.81 uA in 32 fingers. The drawn OTA therefore ran about 9% above its schematic, and its CMFB control device took up the difference. LVS matches total widths, so it does not see this. Section 2.12 takes this up.

2.12 Finger width of the PMOS mirrors
-------------------------------------

:Failure: int2_settle at ss_cold on the extracted core put the output common mode 67.2 mV from Vcm, and the drawn OTA2 ran about 9% above its diode.
:Cause: The bias cell's PMOS diode was one 48 um device, OTA1's sources and tail single wide devices, and the drawn OTA2 9.6 um fingers. A finger carries about 8% more current per um than a wide device, and only mirrors of one finger width copy their ratio (first table below). Two runs of int2_settle at ss_cold on the extracted core, each with one change, separated the cause (second table below). They show the finger width as the cause and the clock kicks as not the cause, so the guess of section 2.11 is wrong. That the CMFB control devices took up the excess with cmc above vbn, and so set the output common mode about 60 mV above Vcm, is the expected path, but cmc was not printed.
:Fix: The bias cell's PMOS diode and mirrors are five 9.6 um fingers, OTA1's tail 15 such fingers and its sources eight 9 um fingers (72 um, which 9.6 um does not divide). csd_ota2.spice is written as the drawn fingers. The change is kept because the schematic now predicts the drawn currents, although some figures moved the wrong way. The rows it leaves open are in signoff/pending.
:Run: A plain ngspice deck at tt with a 0.6 V drain for the mirrors. After the fix, the whole signoff run of the models configuration on this tree (build/diag, extracted core).

The mirror deck gave the currents below.

.. list-table::
   :header-rows: 1

   * - Diode
     - Mirror
     - Current
   * - Five 9.6 um fingers
     - 15 fingers of 9.6 um
     - 3.02 uA
   * - Five 9.6 um fingers
     - Eight fingers of 9.6 um
     - 1.61 uA
   * - Five 9.6 um fingers
     - Eight fingers of 9 um
     - 1.52 uA
   * - Five 9.6 um fingers
     - One 72 um device
     - 1.39 uA
   * - One 48 um device
     - One 72 um device
     - 1.50 uA

The two int2_settle runs gave the common mode below, against 67.2 mV without a change.

.. list-table::
   :header-rows: 1

   * - Change
     - Output common mode from Vcm
   * - Couplings of the CMFB refresh nodes and cmc to the clock nets moved to ground (nine capacitors, 20 fF in all)
     - 89.6 mV
   * - Bias diode and mirrors written as five 9.6 um fingers
     - Within 19.4 mV

The signoff run after the fix improved the figures below, so peak_a, peak_x1 and loop_equations now meet their rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Peak abs(A), whole modulator at +0.25 V
     - 1.08 to 1.32 V
     - 0.84 V (tt), 0.83 V (ss_cold), 0.82 V (ff_hot)
   * - Peak abs(x1)
     -
     - At most 0.30 V
   * - Largest loop-equation miss
     - 40.8 mV
     - 13.1 mV, at +0.17 V
   * - OTA2 operating point in int2_loop
     - 59.2 mV (tt), 62.2 mV (ss_cold)
     - 8.7 mV (tt), 15.3 mV (ss_cold), but 21.7 mV (ff_hot)

The same run moved the figures below the wrong way.

.. list-table::
   :header-rows: 1

   * - Figure
     - After the fix
     - Cause
   * - Swing-end gain of OTA2
     - 54.1 dB (tt) and 40.7 dB (ff_hot), against 64.1 and 56.0 dB before
     - That an at 0.34 V lost the headroom that the extra 60 mV of common mode gave it is a guess, since the device margins were not printed.
   * - Common mode of A
     - 23.8 mV (tt) and 43.5 mV (ff_hot) below Vcm at the end of phase 1, within 10 mV at the end of phase 2
     - A step between the phases whose cause is not separated.
   * - Whole-modulator decisions that differ from the ideal level away from a threshold
     - 7 at ff_hot, and 1 at tt and +0.17 V
     -
   * - A before the int2_settle step
     - Drifts to -50 mV (tt), -28 mV (ss_cold) and -84 mV (ff_hot) over the five cycles between the release of reset and the step, so the bench voids its figures at every corner (the voided runs print 1.70 to 1.79% of settling error)
     - Fits a differential charge added every cycle after release. Its source is not separated.
   * - int2_branch at tt
     - Gains moved by -2.3 to +0.4 mV of A, most by about -1.6 mV, which puts dA_input_d and dA_z1_d past 1% and brings dA_z2_d_par0 inside it
     - The same differential charge. Its source is not separated.
   * - OTA1 operating-point error in the I1 loop bench
     - 16.4 mV at ss_cold, against 9.0 mV with the new tail cascode alone (section 2.13). One of 8 mismatch samples at tt reached 26.5 mV against 20 mV.
     -

Magic's extraction of the core shows the asymmetries below, which could add such a charge. None of them had been tested by a run when they were listed.

.. list-table::
   :header-rows: 1

   * - Coupling
     - Value
     - On the other side
   * - phi1b to OTA2's fold node foldp
     - 26.7 fF
     - 0.25 fF to foldn
   * - The z^-1 plate z1_p5 to foldn
     - 10.8 fF
     - 0.15 fF to foldp
   * - vbn to topp
     - 8.7 fF
     - 0.27 fF to topn
   * - ap to each of the eight -z^-2 plates za_n0 to za_n7
     - About 5.3 fF
     - 0.2 to 0.5 fF from an

Two runs after the clean-clone CI run of commit c5f2ccf (section 2.10) separated part of it. int2_settle at tt on the schematic of this tree gave A before the step of -0.18 mV, a settling error of 0.00018% and 0.0026% at the swing end, so the drift belongs to the extracted core and not to the circuit. The same run put the output common mode 26.2 to 26.7 mV from Vcm at the end of phase 1 and 12.3 to 12.8 mV at the end of phase 2, so the step of the common mode between the phases belongs to the circuit. A copy of the layout with foldp, foldn, topp and topn on shielded channel tracks removed the 26.7 fF from phi1b. int2_settle at tt on its extraction still drifted to -46.9 mV (against -50.3 mV), and int2_branch at tt moved no gain by more than 0.2 mV. Those couplings are therefore not the cause, and that copy was not adopted.

2.13 OTA1 tail headroom
-----------------------

:Failure: The OTA1 tail source had 80 mV above saturation at ss_cold, against the 100 mV row.
:Cause: The wide-swing cascode bias that suits the output cascodes also set the tail cascode, which ran at the output cascodes' current per square.
:Fix: The tail cascode is 288/2 instead of 96/2, a third of that density. Its lower abs(Vgs) leaves the tail source 124.7 mV (ss_cold), 135.2 mV (tt) and 149.5 mV (ff_hot) above saturation, with margins and DC gain as before.
:Run: int1_loop.

2.14 Quantizer input pairs
--------------------------

:Failure: The worst sample of quantizer_thresholds_mismatch at tt puts a threshold 50.3 mV from ideal, about 15 mV of it the nominal error of the outer thresholds.
:Cause: With the attempt below the outer error grew although the overdrive rose. That it follows the gate charge rather than the pair's linearity is a guess, because the attempt changed both.
:Attempts: One. Comparator input pairs of 4/1 instead of 4/0.5, twice the gate area for matching and twice the overdrive, moved the nominal outer thresholds to 25 mV from ideal, and the samples that ran gave up to 45.8 mV. The attempt was not adopted.
:Run: signoff sim quantizer at tt with 8 samples, stopped after six.

2.15 Margins and transient step of the loop benches
---------------------------------------------------

:Failure: int2_loop printed 447.4 degrees for the hold phase at tt and chose 88.9 degrees from another phase instead of its true 87.4 degrees.
:Cause: The loop benches took each margin as 180 degrees plus the phase at the last unity crossing. The phase is unwrapped from 1 Hz, and in some phases it ended a full turn high.
:Fix: Each margin is taken into -180 to 180 degrees before the lowest is chosen. No row changed its verdict. The CMFB transient of the loop benches also runs with a 30 ns maximum step instead of 10 ns.
:Run: int2_loop at tt. For the step, two runs side by side gave the same figures to the printed digits, with 236 s of transient against 372 s and 483 s against 590 s in all.

2.16 Quantizer thresholds at the loop's common mode
---------------------------------------------------

:Failure: The thresholds that the loop sees lie outside those of the quantizer bench. The whole-modulator records of the clean-clone CI run of commit 67a53c9 put the +0.375 V threshold between 422.1 and 427.7 mV at tt and between 453.7 and 465.5 mV at ff_hot, bracketed by the highest A decided below it and the lowest decided above it, where the quantizer bench at Vcm put every threshold within 20.9 mV of ideal. Every wrong decision in those records falls toward zero (19 of 128 at tt and at ff_hot, +0.25 V).
:Cause: The input common mode. The bench was changed to take the ramp of A 22 mV and 41 mV below Vcm, one quantizer at each, with a unit switch on phi1 loading each input so that it opens on the comparators' clock edge. In one run the two copies differ only in common mode. Against the bench at Vcm, 22 mV moves the +-0.125 V thresholds outward by 15 mV and the others by 35 to 40 mV, and 41 mV moves them by 25 to 30 mV and 75 to 80 mV, so about 2 mV of threshold per mV of common mode. At each corner the copy nearer the loop's common mode (about 24 mV below Vcm at tt and 43 mV at ff_hot at the end of phase 1) falls inside or at the edge of every bracket of the records (table below). A run of the adopted bench with the common mode at Vcm and the phase-1 switch kept put the thresholds at 374.7, 629.7 and 884.7 mV against 379.8, 634.8 and 889.8 mV on the bench without the switch, so the switch moves them by one ramp step of 5 mV at most. That the signal pair, sitting below the reference pair on the shared tail of each StrongARM, loses the balance is a guess.
:Fix: The quantizer bench decides with the phase-1 switch load and prints the common mode that it held. It keeps one quantizer, because the two copies took 510 to 573 s of CPU time. It was first taken 41 mV below Vcm, the low end of the loop's common mode with the first OTA2, where its ramp of 285 cycles took 240 s at tt and 207 s at ff_hot, against 173 s at tt for the 284 cycles of the bench at Vcm (section 3.8). It gave the thresholds of the 41 mV copy within 0.6 mV and 95.9 mV of threshold error at both corners, with decisions in 1.3 ns (tt) and 1.0 ns (ff_hot). With the two refresh sets of section 2.19 the common mode of A ends phase 1 about 10 mV from Vcm on the schematic at tt, so the bench now ramps 20 mV below Vcm, the edge of the output common-mode budget. There it gives 50.9 mV of threshold error at tt (thresholds from -925.3 to +924.7 mV) with decisions in 1.3 ns. The whole-modulator record prints each bracket (threshold_low_mv_k, threshold_high_mv_k), the least threshold error that the brackets prove (loop_threshold_error_mv) and the wrong decisions toward zero.
:Open: quantizer_thresholds misses by 0.9 mV at tt at the edge of the common-mode budget. A comparator whose threshold does not follow its input common mode has not been tried. That each threshold scales with the ratio of the two pairs' overdrives, as square-law pairs on one tail would, is a guess that fits the larger shift of the outer thresholds. The model's calibration still finds its thresholds on a staircase at Vcm, so it does not take them as the loop sees them.
:Run: signoff sim quantizer at tt and ff_hot with the two copies, the first with a wider ramp of 348 cycles; the bench 41 mV below Vcm at tt and ff_hot, and at tt with its common mode at Vcm; the bench 20 mV below Vcm at tt; tools/modulator_record.py on the CI records.

The table below gives the +0.375 V and +0.625 V thresholds of the bench with the two copies beside the brackets of the records at +0.25 V. The bench at Vcm gave 379.8 and 634.8 mV at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Bench, 22 mV below Vcm
     - Bench, 41 mV below Vcm
     - Record bracket
   * - tt
     - +0.375 V
     - 419.7 mV
     - 459.7 mV
     - 422.1 to 427.7 mV
   * - tt
     - +0.625 V
     - 674.7 mV
     - 714.7 mV
     - 663.9 to 688.9 mV
   * - ff_hot
     - +0.375 V
     - 414.7 mV
     - 454.7 mV
     - 453.7 to 465.5 mV
   * - ff_hot
     - +0.625 V
     - 674.7 mV
     - 714.7 mV
     - 695.6 to 720.3 mV

2.17 Second drawing of the core
-------------------------------

The second drawing of csd_int2_core places the 96 units of the six I2 arrays and the six CMFB capacitors on one grid of 5 by 5 um units at an 8 um pitch, inside a ring of dummy units whose two plates are tied to vss. layout/csd_int2_core.py draws the p half on the left of a vertical axis and then copies every shape mirrored into the right half, so each p net and its n twin see the same neighbours and the same wiring by construction. The nets that both halves use (supplies, common-mode and bias lines, phases and selects) run across the axis and join their mirror image. ap and an, and vrefp and vrefm, are used in both halves, so their runs swap sides in a small crossing at the axis. The reset switch across the outputs is the one device that is not mirrored, and it is drawn on the axis.

In each half, rows 1 to 4 of the grid hold one array per column, so that the top plates of a column join on one met4 strap. The columns run z1, za, zb, zb, za, z1, x1, in, in, x1 from the axis outwards, which puts the z^-1, -z^-2 a and -z^-2 b units of a half on one common centroid and the x1 and input units on another. The integrating units and the CMFB capacitors take row 0, next to OTA2. The top plates come down on met5 over that row to the right-plate switches, which share the row between the grid and OTA2 with the reset and CMFB switches, the sinks and the CMFB devices. The rest of OTA2 takes two rows below, mirrored like the arrays, and its two bias legs take two more rows under those. Each branch unit's bottom plate leaves on a met2 line under the units above it, and the left-plate switches sit in four bands above the grid, the coupling arrays in the two nearest to it. Every control line runs in those bands, above the switches, so none passes between a top plate or a summing node and the grid.

OTA2 was drawn again for its redesign with a sink bias leg on vbs, a cascode bias leg on vbc and a second CMFB refresh set. The PMOS halves of both legs are mirrored in one row, with half the fingers of each device a side, which LVS merges as parallel fingers. The NMOS of the legs (three 8/8 diodes and a 2/2 diode on vbs, the 6.4/4 diode and the 2.4/16 device on vbc) come in odd counts, so they are drawn once in the bottom row of the p half and left out of the mirror. vbc and vbs rise on their own met4 lines 6 and 7 um from the axis, away from the ap and sump lines. In the switch channel vbs takes the top track with an empty track below it. Packed among the switch runs it lay beside phi2b from the refresh switches to the axis, which gave 14.3 fF from phi2b against 1.6 fF from phi1b, and the top track brings both phases under 2 fF. The second refresh capacitor of each half takes the outer column of row 0 in place of a dummy, and the dummy ring's met3 strap stops short of it. vbn and vbnc are no longer used inside OTA2, and each keeps a bare met3 run for its pin, which LVS accepts. The redrawn core grows by 51.7 um in height, and the output figure rises by 8.0 fF, which leaves 0.5 fF of the budget. Moving cmc to the top track of the switch channel (section 2.22) later raised it to 199.7 fF. Which of the OTA2 changes adds that capacitance was not isolated by a run. make core on this drawing ends in SIGNOFF PASS, with zero DRC errors in both decks, an LVS match and the fault core_bottom_via caught.

The budget figures below are extracted figures from Magic. tools/core_parasitics.py reads the netlist that ``signoff extract signoff/core.toml csd_int2_core`` writes, and make core prints them before the sign-off run. The area is the sign-off tool's csd_int2_core.area_um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawing
     - Second drawing
     - Redesigned OTA2
     - Budget
   * - Output, ap with fbp (larger side)
     - 1,009 fF
     - 191.5 fF
     - 199.7 fF (an with fbn)
     - 200 fF
   * - Summing node (larger side)
     - 300.3 fF
     - 74.9 fF
     - 79.7 fF
     - 100 fF
   * - p and n symmetry
     - 2.94 fF (rst into ap)
     - 0.163 fF (rstb into ap)
     - 0.161 fF (rstb into ap)
     - 0.2 fF
   * - Area
     - 0.395 mm2
     - 0.0816 mm2 (81,623 um2)
     - 0.0945 mm2 (94,489 um2)
     - 0.1 mm2

:Failure: The first layout did not match its schematic, because port phi1d lacked 24 gates. Each band of left-plate switches ran its own phase lines, and nothing joined the bands.
:Fix: Every net that more than one band uses is joined by a met4 line at the outer edge.
:Failure: The first match carried 261.8 fF on ap with fbp, 46.4 fF of it to an and 21.2 fF to vrefm.
:Cause: At the 238.5 fF step of the table below, Magic's extraction of copies of the layout with the switch bands cut away gave 37.3 fF on ap with no band and 113.6 fF with the first band alone, against 181.3 fF with all four, so the bands carried most of the load. There ap ran on the track next to an in one half and next to vrefm in the other, beside the whole row of coupling switches, and the other channels put it beside cmc and the bias lines.
:Fix: One change a run, in the order of the table below. The left-plate switches of the coupling arrays take the two bands nearest the grid, so that the output lanes end there, with the z^-1 units nearest the axis. Empty tracks lie beside ap, sump, fbp and each crossing pair, and the fbp and sump straps of the integrating row no longer overlap. Each sampling switch takes its sampled net on the end that leaves from above the nfet. That this end gains because the other end's stub starts beside the substrate tap is a guess, since the run showed only the total.
:Failure: The symmetry figure stayed at 1.344 fF, from rst into ap (1.538 fF) against an (0.194 fF).
:Cause: The reset switch across the outputs is one transmission gate on the axis. Its rst gate stub ran 0.67 um beside the ap stub over the whole row, and its rstb stub beside the an stub.
:Fix: The ends of that switch leave downwards to the OTA channel, and rst rises on the axis between them.
:Open: The left-plate switches sit in bands above the grid, at its outer edge away from OTA2, and not beside each unit's row at the side edges, because a row of twelve switches does not fit the 8 um pitch. Control stubs on met2 cross the output, -z^-2 plate and summing-node tracks on met3 with no grounded shield between them. Both halves cross alike, so the symmetry figure holds.
:Run: ``signoff extract signoff/core.toml csd_int2_core`` and tools/core_parasitics.py after each change, ``signoff run signoff/core.toml --only drc,lvs`` after the first match and for the final drawing, and ``signoff run signoff/core.toml`` (make core) with the fault.

The changes gave the extracted figures below.

.. list-table::
   :header-rows: 1

   * - Change
     - ap with fbp
     - sump
     - Symmetry
   * - First match
     - 261.8 fF
     - 91.6 fF
     - 1.344 fF
   * - An empty track after each net of a crossing pair
     - 242.4 fF
     - 91.6 fF
     - 1.344 fF
   * - Coupling-array switches in the two bands nearest the grid
     - 238.5 fF
     - 91.6 fF
     - 1.344 fF
   * - z^-1 switches nearest the axis
     - 211.6 fF
     - 91.6 fF
     - 1.344 fF
   * - A second empty track after each crossing pair
     - 209.1 fF
     - 91.6 fF
     - 1.344 fF
   * - No cmc run in the OTA channel
     - 207.8 fF
     - 91.5 fF
     - 1.344 fF
   * - An empty track beside ap, sump and fbp
     - 199.4 fF
     - 78.4 fF
     - 0.916 fF
   * - fbp and sump straps apart
     - 196.3 fF
     - 76.0 fF
     - 0.916 fF
   * - Reset-switch ends downwards
     - 196.6 fF
     - 74.9 fF
     - 0.364 fF
   * - rst on the axis
     - 197.1 fF
     - 74.9 fF
     - 0.163 fF
   * - Sampled net on the switch end above the nfet
     - 191.5 fF
     - 74.9 fF
     - 0.163 fF
   * - An empty track below the first quiet net (not kept)
     - 194.0 fF
     - 75.5 fF
     - 0.166 fF

The lumped netlist of make core-pex first kept every coupling of a summing node, top plate, -z^-2 plate or output whole, so that the simulated netlist still held the couplings the symmetry figure judges. It held 4,987 capacitors of Magic's 11,280, where lumping every coupling under 1 fF leaves about 1,900. That cost about a fifth more run time in the whole modulator, so the netlist now lumps them all, and the symmetry row on every coupling is judged on Magic's full netlist (section 2.21). The int2_settle runs below were made on the netlist that kept them whole. The planted fault core_bottom_via now leaves out the via2 that joins each branch unit's bottom plate to its met2 line, and LVS fails on it.

``signoff sim signoff/coqui_sigma.toml int2_settle --corner tt --samples 0 -j 1`` on the lumped netlist gave the figures below, in about 22 minutes of wall time a run, first at the 197.1 fF step of the table and then on the final drawing. The first drawing settled to 1.37% at tt (section 2.8). The common-mode excursion is the open row of findings 37 and 38 and was not worked on here. The same run on the lumped netlist of the drawing with the redesigned OTA2 took about 16 minutes and gave the last column. It took the step two cycles after the release of reset, where the earlier columns took it five cycles after. No other corner was run.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - 197.1 fF drawing
     - Final drawing
     - Redesigned OTA2
     - Limit
   * - A before the step
     - 1.25 mV
     - 2.37 mV
     - -0.06 mV
     -
   * - Step
     - 0.494 V
     - 0.496 V
     - 0.493 V
     -
   * - Error at 1.7 us (error_pct)
     - 0.0266%
     - 0.0258%
     - 0.0403%
     - 0.1%
   * - Error at the end (end_pct)
     - 0.00846%
     - 0.0081%
     - 0.0141%
     -
   * - Swing-end step, final A
     - 1.108 V
     - 1.110 V
     - 1.111 V
     -
   * - Swing-end error (swing_error_pct)
     - 0.0352%
     - 0.0344%
     - 0.039%
     - 0.1%
   * - Common-mode excursion (cm_excursion_mv)
     - 40.1 mV
     - 37.6 mV
     - 11.9 mV
     - 20 mV

2.18 OTA2 output branches at the swing ends
-------------------------------------------

:Failure: int2_loop on the schematic gave a swing-end gain of 58.3 dB at ss_cold and 49.6 dB at ff_hot, against 60 dB, and 60.3 dB at tt.
:Cause: The bench now prints the saturation margin of every output-branch device at A = +1.125 V and -1.125 V in the summing phase. At ff_hot the NMOS cascode on the low output (an at 0.34 V) kept 9.5 mV above saturation over a fold node at 0.28 V, while the sinks, at 4 uA a square, needed a vdsat of about 0.19 V. At ss_cold the PMOS cascode on the high output kept 6.2 mV. The swing ends are mirror images, so each figure holds for the other side at the other end.
:Fix: The sinks are 8/8 units at 1 uA a square, biased by a leg inside csd_ota2 (net vbs), so their vdsat falls to about 0.1 V. That leg's diode is a copy of one fold side (three sink units and one control device) fed with that side's 4 uA, so the CMFB balances the folds at cmc = vbs. A second leg inside csd_ota2 (net vbc, 0.8 uA) is a wide-swing cascode bias that puts the fold node near 0.17 V at tt and 0.19 V at ff_hot. The NMOS cascodes are 6.4/4 with four fingers. vbnc stays as it is, since OTA1 shares it. The ports of csd_ota2 and csd_int2_core are unchanged, and vbn and vbnc are no longer used inside them. OTA2 draws 4.8 uA more (12.8 uA against 8 uA), about 8.6 uW at 1.8 V. The power row was not rerun.
:Attempts: NMOS cascodes at four times the bias cell's density lowered the fold node by about 46 mV, but their vdsat rose by about 28 mV, so that route gave only about 18 mV of margin. A copy with the PMOS cascodes doubled to 16 fingers lowered topp by 15 mV at ss_cold, but that run also carried a common-mode error of 46 mV, so it does not judge the change. Neither was adopted.
:Run: signoff sim int2_loop at one corner at a time, schematic (table below). No run was made on the extracted core. Its drawing has the old OTA2, so signoff now refuses it as an extraction of csd_int2_core, and the bench's probes of vbs and vbc fail on it until the core is redrawn.

The runs gave the figures below. Each row adds one change to the circuit of the row above it, whatever the corner.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Swing-end gain
     - Mid-swing gain
     - Smallest margin at the swing end
     - Operating-point error
   * - None
     - ss_cold
     - 58.3 dB
     - 72.4 dB
     - 6.2 mV, PMOS cascode
     - 34.2 mV
   * - None
     - ff_hot
     - 49.6 dB
     - 70.7 dB
     - 9.5 mV, NMOS cascode
     - 27.7 mV
   * - Sinks 8/8 on a 1 uA leg, control device 2/2
     - ff_hot
     - 55.1 dB
     - 71.7 dB
     - 24.0 mV, NMOS cascode
     - 42.7 mV
   * - NMOS cascodes at four times the density (6.4/4, two fingers)
     - ff_hot
     - 61.9 dB
     - 76.5 dB
     - 46.1 mV, NMOS cascode
     - 44.1 mV
   * - Sink leg diode as a copy of one fold side, 4 uA
     - ss_cold
     - 62.4 dB
     - 77.5 dB
     - 21.8 mV, PMOS cascode
     - 17.8 mV
   * - Two-set CMFB refresh (section 2.19)
     - tt
     - 62.4 dB
     - 77.2 dB
     - 43.1 mV, NMOS cascode
     - 14.7 mV
   * - The same
     - ff_hot
     - 53.6 dB
     - 76.4 dB
     - 12.4 mV, NMOS cascode
     - 10.6 mV
   * - Cascode bias leg of its own, cascodes 6.4/2 with four fingers
     - ff_hot
     - 63.7 dB
     - 70.5 dB
     - 75.7 mV, NMOS cascode
     - 12.5 mV
   * - The same
     - tt
     - 66.7 dB
     - 71.0 dB
     - 82.1 mV, sink
     - 16.9 mV
   * - The same
     - ss_cold
     - 62.7 dB
     - 71.2 dB
     - 21.0 mV, PMOS cascode
     - 18.8 mV
   * - Cascodes and the leg's cascode copy at L = 4
     - tt
     - 69.1 dB
     - 74.4 dB
     - 70.8 mV, sink
     - 17.9 mV
   * - The same
     - ff_hot
     - 66.0 dB
     - 74.1 dB
     - 72.9 mV, sink
     - 13.7 mV
   * - The same
     - ss_cold
     - 63.8 dB
     - 74.6 dB
     - 20.0 mV, PMOS cascode
     - 19.7 mV

With the 1 uA leg, the 2/2 control device ran cmc 34.5 mV (ff_hot) and 46 mV (ss_cold) above vbs, and the output common mode followed it. The fourth row owes part of its gain to that error, which raised an by about 36 mV, and the two-set row at ff_hot lost it again once the common mode was right.

2.19 Common-mode step between the phases
----------------------------------------

:Failure: The output common mode of I2 ended phase 1 27.1 mV above Vcm and phase 2 13.1 mV above it, in every cycle of int2_settle and of a shorter deck at tt on the schematic. The int2_cm_excursion row allows 20 mV.
:Cause: The deck tests/cases/int2_cm_step.spice prints, at the end of each phase and in the gaps, the output and input common mode, cmc, the fold, sink, control and pair currents, and the common-mode charge on each array's top plates. cmc moved 0.3 mV between the phases and the fold current 2 nA, so the control loop saw no change. The charge on the sense capacitors did change, by -1.4 fC (13.7 mV on 2 x 50 fF) at the end of phase 2, when the refresh switches on cmc opened. Those switches opened only at that edge, so the output common mode moved by that charge over the sense capacitors in phase 1 and back through the refresh in phase 2. The arrays do carry common-mode charge (the z^-1 array about 4 fC, the phase-2 common mode of A that it samples), but that charge moves the input common mode, and the output common mode only through cmc.
:Fix: The CMFB has two refresh sets of 50 fF a side. One refreshes on p1 and shares on p2, the other refreshes on p2 and shares on p1, so cmc sees the same switch edges at the end of both phases. The step fell to 0.15 mV in the same deck. The load on each output in phase 1 rises by one 50 fF refresh capacitor.
:Run: signoff sim int2_cm_step at tt, schematic (table below). With both legs of section 2.18, int2_settle at tt on the schematic put the output common mode 9.9 to 10.1 mV from Vcm at the end of phase 1 and 9.9 to 10.0 mV at the end of phase 2 (cm_excursion_mv 10.1), with a settling error of 0.00208% and 0.001% at the swing end. The sense on fbp and fbn against ap and an was not tested, because they are one node in the schematic deck, and no run was made on the extracted core.

The deck gave the common mode below. The two-set refresh was first run with the 1 uA sink leg, whose control device set the 41 mV offset, and then with the sink leg that copies one fold side (section 2.18), before the cascode bias leg was added.

.. list-table::
   :header-rows: 1

   * - Circuit
     - End of phase 1
     - End of phase 2
   * - Before
     - 27.1 mV
     - 13.2 mV
   * - Two-set refresh, 1 uA leg, 2/2 control device
     - 41.0 mV
     - 41.2 mV
   * - Two-set refresh, sink leg as a copy of one fold side
     - 7.0 mV
     - 7.1 mV

2.20 Common mode of OTA1 under mismatch
---------------------------------------

:Failure: One of eight mismatch samples of int1_loop at tt left the OTA1 inputs 26.5 mV from vcmi and the outputs 20.2 mV from vcm, against the 20 mV row (clean-clone CI run of 67a53c9).
:Cause: The record of that sample moves both inputs and both outputs by the same amount in both phases (26.5 and 26.1 mV, 20.2 and 19.8 mV), so the error is the balance point of the common-mode loop, not a differential offset. The SC CMFB puts the output common mode off vcm by the shift of cmc that the mirror error of the whole OTA needs, and that shift is the error current over the gm of the devices on cmc, two 1.25/16 quarter units a side.
:Fix: Each side now has its four quarter units on cmc and none on vbn, which doubles the gm on cmc at the same gate area and the same flicker noise. The gate on cmc doubles to about 720 fF (estimated from the earlier 360 fF), so the CMFB sense and refresh capacitors grow from 8 x 8 to 10 x 10 um to keep each refresh moving about a quarter of the error.
:Run: signoff sim int1_loop at tt with 8 samples, with the units moved and the old capacitors: 5.8 to 16.6 mV (was 5.9 to 26.5 mV). With the larger capacitors the nominal run at tt gives 8.1 mV, 79.1 degrees and 88.3 degrees of common-mode margin. With the larger capacitors the CI run of commit 1cd4ef1 gave 6.1 to 19.7 mV over the eight samples, inside the row by 0.3 mV, and 7.6 to 13.8 mV over the three corners.

2.21 Run time of the second drawing
-----------------------------------

:Failure: With every coupling of the summing nodes, outputs, top plates and -z^-2 plates kept whole (3,133 more capacitors, 4,987 in all), a 28-cycle copy of the whole-modulator deck at tt took 544 s of analysis time, against 452 s with every coupling under 1 fF lumped and 466 s for the first drawing, three runs side by side.
:Cause: The kept couplings add off-diagonal entries between the switch controls and the sensitive nets. The timepoints hardly change (13,891 accepted against 13,929).
:Fix: The simulated netlist lumps every coupling under 1 fF again, as for the first drawing, and every net keeps its capacitance. The budget rows are judged twice. signoff/core.toml reads Magic's full netlist, where the symmetry figure sees every coupling (199.5 fF, 79.61 fF and 0.1623 fF). The models configuration reads the simulated netlist, which gives the same capacitance and a symmetry figure over the couplings of 1 fF and more (0.1146 fF). A first try kept each lumped coupling as a comment record in the simulated netlist, but the sign-off tool drops comments when it writes a bench's netlist, so that record never reached the bench.
:Run: plain ngspice 28-cycle copies of the modulator deck (KLU, one thread). The final design, with the redrawn OTA2 and the OTA1 change of section 2.20, took 414 s against 366 s for the first drawing, two runs side by side, about 13% more, of which the 70 or so MOSFETs of OTA2's two bias legs and second refresh set are the likely share. That share was not separated by a run.

2.22 Common mode of A alternating with par
------------------------------------------

:Failure: In the clean-clone CI run of commit 1cd4ef1 the whole modulator on the second drawing missed output_cm_after_reset by 40.2 to 42.7 mV over the three corners at +0.25 V, peak_x1 at 0.501 to 0.529 V (0.26 to 0.30 V on the first drawing) and peak_a at 1.126 V at ss_cold, and made 2 to 3 wrong decisions away from a threshold.
:Cause: The tt record puts the common mode of A at the end of phase 1 at about +39 mV in one cycle and -7 mV in the next, in step with par, while x1 stays within 12.4 mV of Vcm. In the extraction phi1_par_b couples 5.0 fF into cmc, against under 0.1 fF for each of the other par-gated phases and about 81 fF of wiring on cmc, because cmc ran beside it in the switch channel. Each of its edges therefore kicks the CMFB control node in every other cycle only. The runs below took the alternation away with that coupling, and with it the misses at tt. The thresholds follow the common mode by about 2 mV per mV (section 2.16), so they moved from cycle to cycle, and an error that alternates every cycle enters x1 = -(1 - z^-1)^2 E four times over. int2_settle holds par low, which is why it gave 10.8 to 18.2 mV there.
:Fix: cmc takes the top track of the switch channel, above vbs, each with an empty track below it. The extraction then couples no par-gated phase into cmc, and each phase that toggles in every cycle couples under 2 fF. A first try with cmc on the top track below vbs left 1.4 fF from phi2_par_b, and the common mode at the end of phase 2 then alternated between about 9 and 23 mV. The budget figures are 199.7 fF, 79.67 fF and 0.1614 fF, and make core ends in SIGNOFF PASS.
:Run: The alternation was read from the record of the CI run at tt and +0.25 V, and the couplings from Magic's full netlist. The three drawings were compared in plain ngspice 28-cycle copies of the whole-modulator deck at tt and +0.25 V (table below). signoff sim of the whole modulator at tt and +0.25 V on the final drawing (39 min) then gave 12.5 mV of common-mode excursion against 42.4 mV in the CI run, peak A 0.863 V, peak x1 0.277 V against 0.501 V, no wrong decision away from a threshold against 3, the thresholds bracketed within 1.7 mV against 61.1 mV, 54.1 uW and a loop-equation miss of 22.0 mV. ss_cold, ff_hot and +0.17 V were not rerun, and CI was not run on the fix.

The copies gave the common mode of A below, in mV from Vcm over the twelve cycles after the release of reset.

.. list-table::
   :header-rows: 1

   * - Drawing
     - End of phase 1
     - End of phase 2
   * - cmc packed in the switch channel (CI run of 1cd4ef1)
     - -7.4 to +42.7, alternating
     - -6.7 to +13.0, alternating
   * - cmc on the top track, below vbs
     - -0.8 to +5.4, alternating
     - 8.4 to 23.3, alternating
   * - cmc on the top track, above vbs
     - 5.4 to 6.1
     - 11.3 to 12.5

2.23 Refresh plate beside the right-plate tops
---------------------------------------------

:Failure: In the CI run on record for commit bdcdae3, make test failed on the int2_branch bench at tt: dA_z1_a = +0.25339, 1.36% above 0.25 against the test's 1%, while the three other gains that its failure message prints lay 0.82 to 0.86% below 0.25. Before cmc was moved (section 2.22) the same bench gave +0.25091. The clean-clone CI run of bdcdae3 also gave loop_equations 25.86 mV at tt and +0.17 V against 25 mV, and loop_offset_a 4.4 to 6.6 mV.
:Cause: Moving cmc out of the packed switch channel repacked the channel, and in_topp landed on the track beside rtp, the top of OTA2's refresh capacitor, over about 38 um. The extraction couples them by 4.27 fF, against 0.03 fF before. rtp follows the output while in_topp samples vcmi, and it returns to vcm while in_topp meets the summing node. So each cycle a charge in proportion to A reaches the summing node, a term in A that the bench's z^-1 step reads as a larger gain. x1_topp already lay beside rtp (6.45 fF).
:Fix: The channel takes rtp out of the packing and puts it on the highest track that is free over its run, with free tracks on both sides. vbs, vbn and vbnc share one group of top tracks, with an empty track below the group, and cmc keeps the top track. vbn and vbnc are OTA1's bias and unused in the core. Packed, they lay beside phi1_par and phi1_par_b (5.0 to 5.5 fF), and with rtp raised they would have lain beside phi1_npar (4.1 fF). The extraction now couples in_topp to rtp by 0.58 fF and x1_topp to rtp by 1.86 fF. The budget figures are 199.6 fF, 79.67 fF, 0.1606 fF and parity 0.1572 fF, the area is 94,663 um2, and make core ends in SIGNOFF PASS.
:Attempts: Each was compared by extraction and, for the last two, by a plain ngspice 28-cycle copy of the whole-modulator deck at tt and +0.25 V.

  1. Each right-plate top as a quiet net with an empty track beside it: the channel grew by 7 um, and the output reached 200.8 fF against 200.
  2. rtp, rtp2, vbs and cmc on the top tracks: 200.1 fF.
  3. rtp and rtp2 both raised: 199.7 fF. But rbp and rbp2 came onto neighbouring tracks (3.68 fF, 0.20 fF before), and rtp2's couplings to both refresh bottoms changed. The copy then held the output common mode 17.5 mV higher already during reset (923.6 mV against 906.1 mV), and A grew to 0.884 V in its last cycles. The copy was run with and without vbn and vbnc moved, with the same result. The cause was not separated beyond this comparison.
  4. rtp alone raised, the bias lines grouped on top (adopted): the copy puts the common mode at 4.7 to 6.4 mV (end of phase 1) and 10.7 to 12.3 mV (end of phase 2), as before.

:Run: signoff sim on the extracted core of the adopted drawing, other blocks schematic, gave the following.

  - int2_branch at tt: all nine gains 0.64 to 1.05% below 0.25. dA_z1_a is +0.24841, and dA_z2_d_par0 is +0.24738, 1.05% off, which is now the test's listed miss.
  - int2_settle at ss_cold: settling 0.0746%, swing-end settling 0.0842% (0.1018% in the CI run of bdcdae3), and common-mode excursion 17.5 mV.
  - The whole modulator at +0.25 V, tt and ss_cold: loop_equations 8.5 to 11.0 mV, loop_offset_a 0.03 to 0.20 mV, peak A 0.854 V, peak x1 0.276 V, output common mode 17.5 mV at ss_cold, no wrong decision away from a threshold, and 54.1 uW.
  - The whole modulator at tt and +0.17 V: loop_equations 13.6 mV (25.86 mV in the CI run of bdcdae3), loop_offset_a 0.15 mV, peak x1 0.385 V, and no wrong decision away from a threshold.
  - The model bench at ff_hot: coupling_branch_match 0.037%.
  - ff_hot and the mismatch samples of the whole modulator were not rerun before CI.

2.24 Coupling branches on A in the clocked loop
-----------------------------------------------

:Failure: In the CI run of 00d347b the coupling_gain row read 31.4 dB at tt, with every branch gain from the frozen-phase AC, whose z^-1, -z^-2 a and -z^-2 b gains matched within 0.03%. A clocked run of I2 on the extracted core at tt (the fixture of the note below) put the DC factor 1 - c1 + c2 of A[n] = c1 A[n-1] - c2 A[n-2] at -0.204%, where the frozen gains and OTA2's DC gain give +0.094%. At the band edge the third zero's own shaping is about 0.24%, so the loop lost most of it. With the model calibrated from the clocked run, the coupling bench at tt gave 21.2 dB, and the new row coupling_switched_balance -0.297% against 0.1%.
:Cause: The frozen sweeps never sample A in phase 2 and transfer it a cycle or two later, so a coupling that acts only on that path is invisible to them. The runs below moved single groups of the extraction's couplings to ground on both of their nets and reran the clocked fixture, and two groups moved the factor. rtp, the top of OTA2's first refresh capacitor, sits at the output in phase 2 and at vcm in phase 1, so a right-plate top coupled to it carries a charge in proportion to A into the summing node. x1_topp coupled to rtp by 1.86 fF, about 1.1 fF of it where the x1 strap of column 9 crossed the refresh capacitor on met5, and moving that coupling to ground raised the factor by 0.47%. phi2 ran beside z1_topp in the switch channel for about 48 um (5.8 fF). On a drawing without the rtp coupling, moving the couplings of phi2 and phi2b to z1_topp to ground lowered the factor by 0.22% (fits over 11 cycles). phi2 falls as the z1 top plate is isolated. That the part of its kick left on the plate follows A through the resistance of the sampling switch is an explanation, which no run separated. The same couplings of x1_topp and in_topp, whose left plates sample x1 and the references, moved the factor by under 0.01%.
:Fix: The second column of each array joins its first column on met5 over the grid, in a row of its own, and only the column nearest the axis goes down to the switch channel. No top plate then crosses the refresh capacitor, and the channel run of z1_topp shrinks from about 48 um to 8 um. The extraction couples rtp to x1_topp, in_topp and z1_topp by 0.38, 0.26 and under 0.01 fF (1.86, 0.58 and 0.53 fF before), and phi2 to z1_topp by 0.73 fF. The budget figures are 197.7 fF, 75.73 fF, symmetry 0.167 fF and parity 0.157 fF, and the outline is unchanged.
:Note: The calibration runs the fixture benches/calibrate/int2_switched.spice after the frozen ones at every corner and sample. After a reset of 4 cycles it ramps A by 0.1 V a cycle over 9 cycles, to about 0.77 V, once of each sign in two runs side by side, with code 0 on both select words, par toggling, the quantizer as load and x1 held against the charge that OTA2's offset from the frozen fixture puts into each transfer. c1 and c2 are fitted to the half difference of the two ramps, which cancels the offsets and the common-mode steps. The model takes the factor as i2_ntf_dc and adds a gain on A[n-1] that sets its own factor to it. A single ramp fitted with a constant term, as first tried, gave -0.23 to -0.25% on the old drawing depending on the first cycle fitted, and +0.68% where the two-ramp fit gives +0.27% on a drawing whose ramp curved strongly, because the constant and the A terms are nearly collinear on a ramp. The drawings below were compared with the fixture's first form, 0.05 V a cycle over 17 cycles after a reset of 16 cycles.
:Failure: The first CI run of this change, on commit 7a0fd40, was stopped after 42 minutes. Its fixture ran both ramps of 0.05 V a cycle in one simulation of 46 cycles, about 6 CPU-minutes at tt, and with twelve simulations on eight cores the three nominal model runs and the three whole-modulator runs that calibrate passed the calibration's 900 s limit for one fixture. In mismatch sample 2 of the model at tt, OTA2's offset was -1.33 mV. Both ramps then bent by about 5.8 mV a cycle, the falling one ran to -1.57 V, past the swing, and the fit missed by 12.4 mV, which gave +1.45% against the frozen gains. The second CI run, on commit 0a5118e, ran the two ramps side by side with x1 held against the offset and passed every calibration, but the two ramps of 25 cycles each made every calibration about 8 CPU-minutes, the load reached 23 on eight cores in the first half hour, and the whole-modulator runs passed their 75 minutes. It was stopped after 78 minutes.
:Fix: Side by side, with x1 held against the offset's charge, sample 2 gave +0.086% with a fit miss of 0.28 mV. The ramps then took 0.1 V a cycle over 9 cycles after 4 reset cycles, 13 cycles a run instead of 25, which gave +0.0885% at tt on the adopted drawing against +0.1017% with 0.05 V over 17 cycles (+0.0895% after 8 reset cycles), and +0.059% against +0.086% for sample 2. A fit that misses by more than 5 mV stops the calibration, and one fixture may take the model bench's 30 minutes.
:Failure: The CI run on record for commit f701f44 took 6,713 s (112 min) and failed in the models configuration, and only the end of its output is kept. Two clean-clone runs here showed the cause. On f701f44 each calibration took about 9 CPU-minutes, 6 of them the two ramps, and seven runs among the first twelve calibrated, which held the load at about 33 on eight cores for a quarter of an hour. The four whole-modulator runs started first passed their 75 minutes and left no record, and the run at +0.17 V started 40 minutes in. That CI run was stopped after 80 minutes. On commit 9a1a7f9, with the first two changes below, the load stayed near 16 and the run at +0.17 V started 34 minutes in, but the four runs started first were again stopped at 75 minutes, after about 42 CPU-minutes each. That CI run was stopped after 76 minutes.
:Fix: The whole-modulator runs calibrate without the ramps and take the factor that the frozen gains give. Their rows judge the mean code and one-cycle misses, and coupling_switched_balance holds the difference within 0.1%. The ramp deck steps at tclk/64, which took 95 CPU-s a ramp at tt against 115 s and moved the factor from +0.0885% to +0.0896% (from +0.0568% to +0.0577% at ss_cold). Two 28-cycle copies of the whole-modulator deck side by side took 510 CPU-s on the adopted drawing and 525 CPU-s on the old one, so the drawing did not slow the runs. Their 75-minute limit, a guard against a hung run, is now 100 minutes. That this limit was the last change needed was a guess, tried in one CI run.
:Failure: That guess failed. In a clean-clone run of .ci/run on commit 4502eff, with nothing else running, the load stayed near 12 to 16. The four whole-modulator runs started first had used about 52 CPU-minutes each at 88 minutes and finished at 99 minutes, one minute inside the 100-minute guard, with 50.3 to 63.5 uW and a model error of 0 to 1.95 mV; the next four were at 92 to 94 minutes and about 55 CPU-minutes. The run at +0.17 V started 42 minutes into the spec check and had used 30 CPU-minutes at 47 minutes, so at that rate CI would have ended past its 120 minutes. The run was stopped after 101 minutes, at the end of the session. make test passed 227 tests with the two listed misses (2,803 s). The model, coupling and int2_loop runs had finished: coupling_gain 31.08 dB at tt, balance -0.005%, -0.033% and -0.073% at the three corners, and SQNDR 79.3, 80.1 and 78.2 dB. Two 28-cycle copies of the whole-modulator deck side by side took 8.5 CPU-minutes each, which, scaled by the cycles, puts a 144-cycle run near 44 CPU-minutes, against about 23 in section 3.6. The whole-modulator runs of 00d347b took 53 to 67 minutes. The cut still needed is open (row ci_run of signoff/pending).
:Failure: The CI run on record for commit a6281bf took 6,069 s (101 min) and failed in the models configuration on two rows that the drawing before this one met: peak_a, 1.167 V against 1.125 V, and peak_x1, 0.503 V against 0.5 V, both at ss_cold and +0.25 V alone. The clean-clone CI runs of 4502eff and 7ef99b0 gave the same figures. The other failing rows were the four pending ones.
:Cause: The record at ss_cold shows a burst. With the input on a level, A drifted from +0.22 V to +0.360 V over cycles 26 to 37. The loop decided +0.360 V as code 2 and the next A, -0.360 V, as code -2, so the +-0.375 V thresholds that it saw lay at least 15 mV inward (brackets 354.8 to 359.9 mV and -359.9 to -311.4 mV). The quantization error reached 0.14 V, past the 0.125 V on which the 1.125 V bound of A rests, and two cycles later A reached 1.167 V and x1 0.503 V. At tt and ff_hot the +0.375 V threshold was bracketed at 368.5 to 373.6 mV and 377.0 to 391.1 mV. The model with the calibration of the ss_cold run passes 1.125 V for none of 41 I1 offsets from -0.5 to +0.5 mV with the thresholds of the quantizer bench at Vcm, and for 1, 7, 11, 16 and 25 of them with the two thresholds 10, 15, 17.5, 20 and 25 mV inward. Whether a run meets the row thus depends on where its drift meets a threshold, and the threshold error takes the row's margin. The thresholds follow the common mode of A (section 2.16), which the copies of the attempts below put about 13 mV above Vcm at the end of phase 1 at ss_cold, against 12 mV on the old drawing. In the I2 loop bench at ss_cold the CMFB control node settles 13.5 mV above vbs (12.0 mV at tt and 10.4 mV at ff_hot). The quantizer bench at ss_cold, run with its common mode 13 mV above Vcm instead of 20 mV below, put the +-0.375 V thresholds at +-0.350 V, against +-0.375 V at Vcm, in its steps of 5 mV. At tt with 7 mV it put them at +-0.360 V and at ff_hot with 4 mV at +-0.370 V, where the loop's brackets lie 1.4 to 6.5 mV inward and 2 to 16 mV outward, so at those corners a further outward shift that the bench lacks is at work, and a common-mode shift alone cannot centre all three corners. How the new drawing moved the drift at ss_cold was not separated.
:Fix: None yet; no circuit change was tried for it. The open fix is the quantizer's (row quantizer_thresholds), and peak_a and peak_x1 stand in signoff/pending.
:Run: Other cuts were measured at tt with both ramps side by side, and not taken. A reset of 2 cycles gave +0.0911% (+0.0616% at ss_cold) in 86 CPU-s a ramp. After a reset of 2 cycles, 0.1 V a cycle over 7 cycles gave +0.158%, and 0.15 V a cycle over 6 cycles +0.035%, so the factor depends on both the swing and the step. The rising ramp alone gives +0.103% and the falling one +0.075%, against +0.0885% from the pair.
:Attempts: Each drawing was extracted and run in the clocked fixture at tt on the benches' netlist. The later ones were also run as plain ngspice 28-cycle copies of the whole-modulator deck at +0.25 V, which read the common mode of A at the ends of the phases (6 and 12 mV at tt, 12 and 17.5 mV at ss_cold on the old drawing).

  1. The refresh capacitor's plates swapped, so that the x1 strap crossed rbp, rtp and rtp2 on the lowest channel tracks, and a grounded line between rtp and the x1 top: factor +0.28%, with phi2 still beside z1_topp.
  2. As attempt 1, with the five top plates on the top channel tracks above vcmi: +0.12%. rbp then lay beside phi1 (4.1 fF against 1.8 fF), and the copy at tt held the common mode at 25 and 50 mV.
  3. The plates as drawn, the top plates on the top tracks, the four refresh plates on free tracks and the columns joined: +0.095%, but the copy at ss_cold put the common mode at the end of phase 2 at 20.0 to 20.2 mV, past the 20 mV row. Copies at tt of each change alone gave -3 and 17 mV with the refresh plates on free tracks and 7.5 and 11.7 mV with the columns joined.
  4. The columns joined alone (adopted): +0.095% at tt.

:Run: The figures below come from these runs.

  - The clocked fixture at tt in plain ngspice through the calibration's own runner: -0.204% on the benches' netlist of the old drawing and -0.472% on its full Magic netlist, -0.012% with the schematic core, and +0.095% on the adopted drawing (+0.079% on its full netlist).
  - The copies of the adopted drawing put the common mode of A at 6.8 to 7.5 and 11.0 to 11.7 mV at tt, and at 12.8 to 13.1 and 17.0 to 17.2 mV at ss_cold.
  - signoff sim coupling at tt: 31.1 dB, balance +0.007% and branch match 0.033% (21.2 dB and -0.297% on the old drawing with the same calibration).
  - signoff sim model at ss_cold and ff_hot: balance +0.015% and -0.057%, branch match 0.029% and 0.038%, SQNDR 80.1 and 78.2 dB.
  - The clean-clone CI run of commit 4502eff, stopped before its end: coupling_gain 31.08 dB at tt, coupling_switched_balance -0.005%, -0.033% and -0.073% at tt, ss_cold and ff_hot, -0.065% to +0.010% over the eight mismatch samples at tt, and SQNDR 79.3, 80.1 and 78.2 dB.
  - The quantizer bench runs of the peak rows: the decks of the CI run of 7ef99b0 in plain ngspice with cm_drop set to -13 and 0 mV at ss_cold, -7 mV at tt and -4 mV at ff_hot.
  - The model runs of the peak rows: the dc run of tools/csd_model.py at +0.25 V over 128 cycles, with the parameters that the whole-modulator run at ss_cold calibrated, i1_offset_v at 41 values from -0.5 to +0.5 mV, and q_th_2 and q_th_5 moved inward as stated.
  - signoff sim int2_branch at tt: the -z^-2 gains on A lie 1.04% and 1.10% below 0.25, which are now the test's listed misses, the other seven 0.48 to 0.93% below, and the -z^-2 charge arrives two cycles after sampling for both parities.

3. Model, logic flow and run time
=================================

Each note below records a failure met while the real-number model, its calibration and the logic's flow were built.

3.1 Operating points of the calibration fixtures
------------------------------------------------

:Failure: With the loop benches' 1 GOhm DC paths from each output plate to its own virtual ground, the corner of the path near 400 Hz left about 0.05% on the branch gains, and the leakage of the virtual grounds dropped about 11 mV across 1 GOhm at ss_cold. A first DAC2 sweep of I2 with the x1 plates floating came out 1% low, because a floating plate passes its neighbours' signal to its own top plate.
:Fix: Each DC path of the fixtures is 1 MOhm in series with a 1 TH inductor, which holds the operating point and leaves the AC, .noise and slew runs untouched. The common-mode control node is set by a bench source from the output common mode with a gain of about 1000 through the same kind of path. Every left plate is driven in every sweep, and each reference sweep is run all-selected and none-selected, half the difference being the gain.
:Run: signoff sim of the calibration bench at tt, ss_cold and ff_hot: every operating point within 0.03 mV of its target, and the branch signs as the branch table gives them.
:Open: The X and D gains of I2 come from the same input array but differ by about 0.09% at every corner, a difference whose cause is not separated. At ff_hot the I2 fixture falls back to gmin stepping for its operating points, which costs about 52 s of CPU time.

3.2 Tone bin
------------

:Failure: With the tone in bin 128 (500 Hz), the loop without coupling showed a spur of about -100 dBFS at 2 kHz and an irregular slope of SQNR against OSR.
:Cause: Bin 128 shares a factor with the record length of 2^16, so the quantization error repeats with the tone.
:Fix: The tone lies in bin 127 (496.1 Hz), which is odd and stays inside the band up to OSR 256. The slopes of the ideal model are then 21.2 dB (coupling) and 15.5 dB (no coupling) an octave.
:Run: tools/csd_model.py tone runs with the ideal parameters.

3.3 Coupling gain with the calibrated branch gains
--------------------------------------------------

:Failure: The coupling bench at tt gives 13.6 dB against the 20 dB row. Without any drawn mismatch the calibrated model gives an SQNR of 99.1 dB with coupling against 85.1 dB without (model bench at tt), where the ideal model gives 111.9 dB against 85.7 dB.
:Cause: The calibration on the extracted core puts the -z^-2 b array 0.17% above the z^-1 and -z^-2 a arrays (1.0056 against 1.0038 and 1.0039 at tt, the same at ss_cold and ff_hot). That this follows the asymmetry of the drawn core is the expected path but was not separated by a run.
:Fix: None yet. The second drawing of the core, with the z^-1 and -z^-2 arrays on one common centroid in each half, is the fix to try.
:Note: With the ideal parameters and 0.1% drawn on every unit of the input, z^-1 and -z^-2 arrays, the gain is only 14.4 to 18.5 dB over four seeds, because the a and b arrays take turns by cycle, so their unit errors are not shaped by the data-weighted averaging. With one draw on each whole array and the units of each array matched, as the row asks, it is 19.8 to 29.8 dB over the same seeds. The bench prints both, and the row takes the second.
:Run: signoff sim coupling at tt; tools/csd_model.py gain with the ideal parameters, seeds 1 to 4.

3.4 Calibration refused a circuit fault
---------------------------------------

:Failure: The fixtures first refused any branch gain more than 10% from ideal. A DAC1 unit on the wrong reference measures about half a unit, so the calibration stopped, and the model bench would have crashed instead of showing the fault.
:Fix: The fixtures refuse only gains more than 60% from ideal, which a dead drive or a wrong sign gives. A fault inside that band is a measurement and goes to the model. With the planted fault int1_dac_unit_reference, the model bench at tt gives 65.6 dB SQNDR against 79.2 dB without it.
:Run: signoff sim model at tt on the tree and on a copy with the planted patch.

3.5 Gate-level run of the logic testbench
-----------------------------------------

:Failure: The DWA testbench on the routed netlist counted 15,696 failures.
:Cause: The checks sampled 1 ns after each clock edge, and the cell models' flops switch one unit delay (1 ns) after the edge.
:Fix: A gate-level run samples 2 ns after the edge (define DWA_SAMPLE_DELAY); the RTL run keeps 1 ns. The gate-level run then gives 0 failures and 0 unknown outputs over 4,132 checks, and 4,058 failures with the planted sel1 fault.
:Run: python3 flow/dwa_flow.py (make dwa-bench-gl on the flow's final netlist).

3.6 Whole-modulator run time
----------------------------

:Failure: A whole-modulator run takes about 23 CPU-minutes alone and 31 to 46 minutes of wall time in CI, and two of them back to back set the CI's critical path.
:Cause: A 20-cycle run at ss_cold (signoff sim, 193 s of analysis) accepted 9,748 and rejected 2,268 timepoints with 41,834 Newton iterations, and spent 131 s loading the devices and 28 s factoring. Its timepoints, written out for 18 cycles, number about 491 a cycle. About 125 fall in the quiet parts of the phases, held to the 30 ns maximum step, and the rest within 40 ns after the edges (per cycle: about 79 after phi2d falls, 72 after phi1 rises, 66 after phi2 rises, 61 after phi1d falls, 44 after phi1 falls, 29 after phi2 falls and 16 after clk), the smallest step 1.1 ps. A 28-cycle copy at tt and +0.17 V shows what sets the steps: across each 2 ns phase ramp the steps are 20 to 90 ps, each corner of a ramp restarts them at 1 to 20 ps, and the deck holds 1,538 MOSFETs in 8,347 equations. The rejected timepoints are truncation-error rejections, not Newton failures: with itl4 = 40 instead of 10 the copy took the same 60,566 iterations.
:Attempt: A maximum step of tclk/32 (122 ns) instead of tclk/128 (30.5 ns), with the record's grid kept at tclk/128. Two full runs at tt and +0.17 V side by side: 61,079 against 73,385 accepted timepoints and 2,037 s against 2,229 s of analysis, but the loop-equation miss moved from 13.1 to 20.6 mV, the decisions wrong away from a threshold from 1 to 2 and the mean code from 0.6875 to 0.6797. Not adopted.
:Attempt: Four 28-cycle copies at tt and +0.17 V side by side, each against a reference copy at reltol = 1e-4 and a maximum step of tclk/512 (869 s of analysis). A and x1 drift apart between copies over the cycles, because A integrates any small difference twice, so each copy is judged on the one-cycle residuals of the loop equations, which the record's figures are made of. The deck as it is (429 s) misses the reference's residuals by at most 0.04 mV. A maximum step of tclk/64 (423 s) misses them by 0.07 mV. Gear integration (539 s) misses them by 0.10 mV. Device bypass (bypass = 1, 376 s, with 13% less load time) misses them by 0.81 mV, twenty times the deck's own error. None was adopted: the first two gain nothing, the third is slower and bypass loses accuracy.
:Result: The modulator deck is unchanged. Its time is the truncation error of 1,538 devices at the phase edges, which no option tried cuts without losing accuracy. The CI's time was cut in the other benches instead (section 3.8).
:Run: signoff sim of copies of the modulator deck with rusage, at ss_cold (20 cycles) and at tt (144 cycles), beside other simulations; plain ngspice runs of the 28-cycle copies, six at a time.

3.7 Logic library path in the whole-modulator command
-----------------------------------------------------

:Failure: The first run of the whole-modulator bench as a command, at tt and +0.17 V, simulated for about 25 minutes with no logic. d_cosim reported that it failed to load the library $ROOT/build/dwa/dwa_cosim.so, ngspice went on with the selects undriven, and the sign-off tool voided the run on that message.
:Cause: The command replaced $ROOT in the deck itself but not in the files that the deck includes, and ngspice does not read $ROOT.
:Fix: tools/modulator_bench.py writes every project file that the deck includes in place with $ROOT resolved, and fails the run on any instance message in the ngspice log. A 2-cycle run of the written deck then loaded the library, and the rerun at tt and +0.17 V gave the same transistor figures as the deck bench (loop-equation miss 13.1 mV, mean-code error 1.875 mV), with the model's one-cycle prediction missing by 9.9 mV against 14.3 mV for the ideal equations.
:Run: signoff sim modulator at tt and +0.17 V, and at ff_hot and +0.25 V (model agreement 0 mV, calibration 162 s of CPU beside the transistors).

3.8 CI wall time
----------------

:Failure: The clean-clone run of .ci/run on commit e82786b with an empty HOME took 5,924 s (99 min), exit 0, against the aim of 90 minutes and the limit of 120. Its models configuration ended SIGNOFF OPEN with 37 of 49 spec items met (spec check 5,577 s) and all four planted faults caught (300 s), the core configuration SIGNOFF PASS, and make test beside them 176 passed and the 3 listed misses (1,806 s).
:Cause: The sign-off tool starts eight runs at a time, in the order of the rows, the limits' rows first. The run folders' times show all eight slots busy from the second to the 87th minute of the 93-minute spec check, 704 slot-minutes in all: the whole-modulator runs 375, int2_loop 119, int2_settle 93, int1_loop 53, the quantizer 33 and the model benches 27. The run at +0.17 V, which project rows alone need, was started 53 minutes in, after every run of the limits' rows, and ended last, 40 minutes later. int1_loop, int2_loop, int2_settle and int2_branch used ngspice's default Sparse solver on decks of up to two extracted cores.
:Fix: Those four benches select KLU. At tt, int2_loop took 269 s against 552 s with Sparse, the two side by side, int1_loop 175 s against 273 s with two or three other runs beside each, and int2_settle 888 s beside two other runs against 1,586 s alone, each with the same figures to the printed digits; int2_branch took 788 s with KLU and gave the same nine gains as in the CI run. The quantizer bench gained nothing (176 s against 173 s) and keeps Sparse.
:Attempt: The six rows judged at +0.17 V were moved to a file that signoff/coqui_sigma.toml included ahead of the limits, so that their run would start first. In a toy configuration with no lock the tool started the included file's rows first, but in a clean-clone CI run of this tree it still started every run of the limits' rows before the run at +0.17 V, which had not started 10 minutes in. That run was stopped, and the rows went back where they were.
:Run: plain ngspice and signoff sim runs of each bench at tt, two to four at a time; the first 10 minutes of .ci/run on a clean clone of commit d6bd287.
:Result: .ci/run on a clean clone of commit 67a53c9 with an empty HOME, with no other simulation beside it, took 5,379 s (89.7 min), exit 0. The models configuration ended SIGNOFF OPEN with the same 37 of 49 spec items met (spec check 5,049 s) and all four planted faults caught (289 s), the core configuration SIGNOFF PASS, and make test beside them 176 passed and the 3 listed misses (1,077 s against 1,806 s). The runs took 577 slot-minutes against 704: int2_loop 61 against 119, int2_settle 49 against 93 and int1_loop 31 against 53, with the whole-modulator runs at 366 and the quantizer at 37. All eight slots were busy until the 69th minute of the 84-minute spec check. The run at +0.17 V again started last, 50 minutes in, and took 34 minutes, the last 11 of them alone, so it still sets the end of the run and leaves under a minute of the aim.

3.9 CI wall time with the second drawing
----------------------------------------

:Failure: The second drawing and the OTA2 redesign made a 28-cycle copy of the whole-modulator deck at tt about 13% slower (section 2.21), which would have put the run at +0.17 V, started last at 50 minutes in, past the 90-minute aim.
:Fix: make signoff runs twelve simulations at a time instead of eight, so that the run at +0.17 V starts while the eight of the limits' rows are still running. That this would shorten the run was a guess, tried in one CI run.
:Result: .ci/run on a clean clone of commit 1cd4ef1 with an empty HOME took 4,842 s (80.7 min) and failed. The run at +0.17 V started 25 minutes into the spec check instead of 50. The models configuration ended SIGNOFF FAIL, with 44 of 60 spec items met (spec check 4,676 s) and all four planted faults caught (136 s): seven pending rows had nothing left failing under them (coupling_gain, coupling_branch_match, int2_swing_gain, int1_operating_point_mismatch, int2_cm_excursion, int2_settling and int2_swing_settling), and peak_a and peak_x1 failed without a pending row (section 2.22). The core configuration ended SIGNOFF PASS. make test beside them passed 195 tests, but the int2_branch bench, 15.4 minutes alone at tt, had not finished after its 30 bench minutes with twelve sign-off runs on the same eight cores, so its 11 tests failed.
:Repair: signoff/pending now lists exactly the failing rows, and int2_branch has 60 bench minutes. CI was not run again on these changes.
:Result: The CI run on record for commit bdcdae3 took 5,248 s (87.5 min) and failed. Only part of its output is kept: the models configuration failed, the core configuration passed, and make test failed on dA_z1_a (section 2.23). A clean-clone run of the same commit here took 5,758 s (96.0 min), with one to three other simulations of the changed drawing on the same eight cores for most of its length. Two whole-modulator runs (tt at -0.25 V and mismatch sample 3) passed their 75 bench minutes, and the other seven took 62 to 74 minutes. The models configuration ended SIGNOFF FAIL, with 45 of 53 spec items met (spec check 5,542 s) and all four planted faults caught. peak_a, peak_x1, output_cm_after_reset and both decision rows were met at every corner (section 2.22). loop_equations and int2_swing_settling failed without a pending row (section 2.23). The core configuration ended SIGNOFF PASS, and make test passed 205 tests and failed 1 (2,238 s). The modulator runs leave little room under their 75 minutes when the machine is shared, so nothing else was run beside the next CI run.
:Result: .ci/run on a clean clone of commit 00d347b (the drawing of section 2.23) with an empty HOME, with nothing else running, took 4,953 s (82.6 min), exit 0. The models configuration ended SIGNOFF OPEN, with 49 of 53 spec items met (spec check 4,790 s) and all four planted faults caught (130 s). The four open items are the pending rows int2_operating_point (21.7 mV at ss_cold), int2_operating_point_mismatch (27.1 mV), quantizer_thresholds (55.9 mV) and quantizer_thresholds_mismatch (100.3 mV). The core configuration ended SIGNOFF PASS. make test passed 205 tests with the one listed miss (1,963 s). The whole-modulator runs took 53 to 67 minutes each.
:Result: The CI run on record for commit f701f44 took 6,713 s (112 min) and failed. Clean-clone runs here of f701f44, 9a1a7f9 and 4502eff were stopped after 80, 76 and 101 minutes, none finished, and the last would have passed 120 minutes at its rate (section 2.24).
:Result: The CI run on record for commit a6281bf took 6,069 s (101 min) and failed: the models configuration ended SIGNOFF FAIL with 48 of 54 spec items met (spec check 5,830 s), the four pending rows and peak_a and peak_x1 at ss_cold (section 2.24) failing, and the core configuration ended SIGNOFF PASS. make test beside them passed 227 tests with the two listed misses (2,248 s).
:Result: .ci/run on a clean clone of commit 7ef99b0, with peak_a and peak_x1 in signoff/pending, with an empty HOME and nothing else running, took 6,451 s (107.5 min), exit 0, past the 90-minute aim (row ci_run of signoff/pending). The models configuration ended SIGNOFF OPEN, with 48 of 54 spec items met (spec check 6,185 s) and all four planted faults caught (238 s); the six open items are the pending rows int2_operating_point (21.9 mV at ss_cold), int2_operating_point_mismatch (27.4 mV), peak_a (1.167 V), peak_x1 (0.503 V), quantizer_thresholds (55.9 mV) and quantizer_thresholds_mismatch (100.3 mV). coupling_gain read 31.08 dB, coupling_switched_balance -0.005%, -0.033% and -0.073% at tt, ss_cold and ff_hot, and SQNDR 79.3, 80.1 and 78.2 dB. The core configuration ended SIGNOFF PASS. make test beside them passed 227 tests with the two listed misses (2,462 s). The whole-modulator runs took 76 to 80 minutes each, and the run at +0.17 V, started 36 minutes in, ended last 66 minutes later.
:Result: The CI run on record for commit 300781d took 6,682 s (111.4 min) and passed.
:Failure: .ci/run on a clean clone of commit dcf91b1, which differs from 7ef99b0 in documents and pending text only, with an empty HOME and nothing else running, took 9,202 s (153.4 min) and failed with exit 2. Eight of the nine whole-modulator runs had not finished after their 100-minute guard (tt at +0.25, -0.25 and 0 V, ss_cold and ff_hot at +0.25 V and the three mismatch samples), each at about 60% of a core beside eleven other simulations, so every row that they judge gave no value; the run at +0.17 V, started 52 minutes in, finished after 94.6 minutes. The models configuration ended SIGNOFF FAIL with 38 of 54 spec items met (spec check 8,777 s) and all four planted faults caught (366 s), and the core configuration ended SIGNOFF PASS. make test beside them passed 227 tests with the two listed misses in 3,372 s, against 2,462 s in the run of 7ef99b0. The machine's counters give about 1,047 CPU-minutes of user time over the run, 131 minutes of eight cores with none idle, so no order of the runs brings this machine under 120 minutes. That this machine is slower than the one of the 7ef99b0 run is a guess from the make test times; it was not measured on one deck on both.
:Result: The CI run on record for commit a84e8b7, whose circuits are those of 7ef99b0, was stopped at the CI limit of 7,200 s while the models configuration was still in its spec check.
:Fix: Section 3.10.

3.10 Schedule of the sign-off
-----------------------------

:Failure: The run at +0.17 V, which project rows alone need, started 36 minutes into the spec check of the 7ef99b0 run and 52 minutes into that of dcf91b1, after every run of the locked rows, and ended last (section 3.9). In the dcf91b1 run the 100-minute guard of the whole-modulator bench also stopped eight runs that were still progressing.
:Cause: The sign-off tool starts the runs of the locked rows first, whatever the order of the including file (section 3.8). The machine's time is its CPU time. On this machine on 2026-12-27 a 24-cycle copy of the whole-modulator deck at tt and +0.17 V took 644 s of CPU alone (11,902 accepted and 2,616 rejected timepoints, 50,962 iterations, 469 s loading the devices and 76 s factoring) and 665 to 698 s each with eight copies side by side, so eight simulations lose about 5%. By its cycle count a whole run would take about 64 CPU-minutes, against about 26 in the runs of section 3.6, and in the CI run below three runs had not finished after about 70.
:Fix: The six rows at +0.17 V have a configuration of their own, signoff/coqui_sigma_levels.toml, which shares the cells and the whole-modulator bench with signoff/coqui_sigma.toml through signoff/coqui_sigma.shared.toml. make signoff starts every configuration at once, each into its own log in build/signoff_logs, with eleven runs of the main configuration at a time beside the one run of the new one. The mismatch rows of int1_loop and int2_loop judge the operating point alone, so their runs set ac_sweeps = 0 and leave out the frozen-phase AC sweeps. The whole-modulator guard is 120 minutes, CI's own limit, written once in the bench's entry, so that it stops only a hung run.
:Run: signoff sim of every other bench at tt, ten side by side, gave the CPU times of the table below. Without the AC sweeps int1_loop took 251 s and int2_loop 316 s, with the same operating-point errors (11.2387 mV and 17.578 mV), so the 16 mismatch runs save about 47 CPU-minutes. int2_branch, which make test runs, had taken 27 CPU-minutes when it was stopped unfinished. The first 23 minutes of a clean-clone CI run of commit bc62046 showed every whole-modulator run started within 19 minutes, at 45% to 55% of a core each, which would have taken the last of them past the 100-minute guard; that run was stopped for the guard's change. The mismatch runs of int2_loop in the next CI run gave 14.441 to 27.376 mV, the same range as before the change.
:Result: .ci/run on a clean clone of commit 4d9300c with an empty HOME and nothing else running took 8,913 s (148.5 min) and failed with exit 2. Every whole-modulator run started within 19 minutes. Six of the nine ended after 114 to 118 minutes each, and three of the four started first (tt and ss_cold at +0.25 V and tt at +0.17 V) were stopped at the 120-minute guard after about 70 CPU-minutes each, so every row that they judge gave no value. The models configuration ended SIGNOFF FAIL with 33 of 48 spec items met (spec check 8,301 s) and all four planted faults caught (589 s), the configuration at +0.17 V SIGNOFF FAIL with none of its six rows measured, and the core configuration SIGNOFF PASS. make test beside them passed 229 tests with the two listed misses in 3,667 s. The machine's counters give about 1,114 CPU-minutes of user time over the run, with the eight cores about 94% busy.
:Open: On this machine a whole-modulator run takes more than 70 CPU-minutes, against about 26 in section 3.6, and the sign-off needs more than 120 minutes of its eight cores. How fast the CI machine is was not measured here (row ci_run of signoff/pending).

The benches took the CPU times below at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - Runs in the sign-off
   * - model (calibration 470 s, of which the two clocked I2 ramps 307 s)
     - 679 s
     - 11
   * - coupling
     - 518 s
     - 1
   * - int1_loop
     - 366 s
     - 11
   * - int2_loop
     - 556 s
     - 11
   * - quantizer
     - 274 s
     - 11
   * - int2_settle
     - 1,328 s
     - 3
   * - dwa_flow
     - 167 s
     - 1
   * - ota1_noise, switch
     - 6 s, 2 s
     - 1, 3

3.11 Time step of the whole-modulator deck
------------------------------------------

:Failure: The whole-modulator runs set CI's time: more than 70 CPU-minutes each on this machine, nine of them (section 3.10), while no option tried in section 3.6 cut their time without losing accuracy.
:Cause: ngspice lowers trtol from its default 7 to 1 in any deck that holds XSPICE devices, and prints "Reducing trtol to 1 for xspice 'A' devices". The modulator deck holds the logic's co-simulation and its bridges, so its truncation-error control runs seven times tighter than in every other deck of the project. The control variable xtrtol sets the value used instead.
:Attempt: xtrtol = 7 with the step allowed to grow to tclk/16 (commit 90c440c). 32-cycle copies at tt and +0.25 V were judged as in section 3.6 on the one-cycle residuals of the two loop equations, cycles 18 to 30, against a copy at reltol = 1e-4. The deck as it is missed them by at most 0.008 mV (I1) and 0.038 mV (I2) in 68,840 Newton iterations; trtol 7 by 0.027 and 0.152 mV in 40,674; trtol 7 with steps up to tclk/16 by 0.060 and 0.160 mV in 31,806; trtol 1 with steps up to tclk/16 by 0.009 and 0.033 mV in 62,077. Every copy made the same decisions. The clean-clone CI run of that commit was stopped 70 minutes in: the run at ff_hot and +0.25 V had decided code +2 in cycle 21 with A at 239 mV, 136 mV below the +375 mV threshold, and the loop had overloaded from there (|A| up to 1.82 V, 38 decisions wrong away from a threshold, loop-equation miss 586 mV); the run at ss_cold had 13 such decisions. A 24-cycle copy at ff_hot made the same decision. In it the latch clock of the +375 mV comparator rises over 2 ns after phi1 falls; the copy placed timepoints 1.10, 1.56 and 1.93 ns into that edge, and both StrongARM outputs went from precharge to the wrong decision within the last step. In cycle 20 the same edge had nine timepoints and the comparator decided right. The quantizer bench runs at reltol = 1e-4 for the same kind of wrong decision (its comment).
:Attempt: xtrtol = 7 with the step held to tclk/128 (commit f541952). A 24-cycle copy at ff_hot decided right to cycle 22, as did copies with steps up to tclk/16 at trtol 3, 2 and 1 and with Gear integration, in 30,237, 32,343, 37,605, 46,960 and 34,083 iterations against 51,952 for the deck as it is. 144-cycle copies at ff_hot and ss_cold at +0.25 V still decided wrong from cycle 29 and cycle 50 (46 and 28 wrong decisions, |A| up to 1.80 V and 1.54 V). The clean-clone CI run of that commit was stopped 27 minutes in.
:Attempt: xtrtol = 7 with a breakpoint every 0.25 ns over the first 6 ns after phi1 falls, from a repeating PWL source tied to nothing else, so that the comparators' decisions are resolved in fine steps. A 24-cycle copy at ff_hot took 35,399 iterations against 51,952, and a 32-cycle copy at tt 48,255 against 68,840, missing the reference residuals by 0.029 and 0.157 mV. 144-cycle copies at +0.25 V at tt, ss_cold and ff_hot (224,288, 231,114 and 219,436 iterations) made no decision wrong away from a threshold. At ff_hot they gave |A| 0.867 V against 0.859 V in the CI run of 4d9300c, loop-equation miss 8.58 against 8.40 mV, common-mode excursion 5.30 against 4.40 mV and mean code 1.0078 against 1. At ss_cold |A| peaked at 0.847 V against the 1.167 V of the runs on record (row peak_a), with the loop's thresholds seen up to 25.8 mV inward. Not adopted: it saves about 28% of the deck's iterations, which by the CPU times of section 3.10 still leaves CI above 120 minutes on this machine (an estimate, not a run); its residual error is four times the deck's; and it moves the nominal ss_cold run off the trajectory on which peak_a fails, so that row would pass with its cause in the quantizer not fixed.
:Attempt: The same breakpoints with steps up to tclk/16. A 32-cycle copy at tt took 39,235 iterations against 68,840 and missed the reference residuals by 0.057 and 0.194 mV. 144-cycle copies at +0.25 V at tt, ss_cold and ff_hot (185,614, 192,099 and 179,801 iterations, about 56% of the deck's by the 24-cycle ratio at ff_hot) made no decision wrong away from a threshold; |A| peaked at 0.804, 0.816 and 0.863 V, the loop-equation miss was 5.84, 4.82 and 6.90 mV and the loop's thresholds lay up to 21.8 mV inward at ss_cold. By the CPU times of section 3.10 that would bring CI to about 110 minutes here, an estimate with no CI run behind it, and it has the same effect on peak_a as the attempt before. Not adopted in this session, which had no time left for a clean-clone CI run of it.
:Fix: The modulator deck keeps ngspice's trtol of 1 and its step of tclk/128. int2_settle, which held its step to 5 ns over all 18 cycles, lets it grow to tclk/128 (30.5 ns): at ss_cold it took 515 s of CPU against 1,338 s, with the settling error 0.07282% against 0.07264%, the error at the end of the phase 0.02948% against 0.0295%, the swing-end error 0.0832% against 0.0824% and the common-mode excursion 17.29 mV against 17.32 mV. signoff sim at tt and ff_hot gave a swing-end error of 0.0376% and 0.022% and a common-mode excursion of 11.10 mV and 5.15 mV, against 0.0378%, 0.0228%, 11.1 mV and 5.16 mV in the datasheet's run.
:Run: plain ngspice copies of the modulator deck written by the CI runs of 4d9300c and 90c440c, with rusage, up to seven side by side; plain ngspice and signoff sim runs of int2_settle; clean-clone .ci/run of 90c440c and f541952, both stopped. Every figure here is extracted: the drawn core from its extraction, the other blocks from their schematics.
:Result: No cut of the modulator deck was adopted. The only ones that kept every decision right, the breakpoints, bring CI under 120 minutes here by estimate only with steps up to tclk/16, and no CI run backs that. The clean-clone CI run of this tree was not made: by the CPU times of section 3.10 it would take about 1,070 CPU-minutes, more than two hours of the eight cores.
:Open: CI time (row ci_run of signoff/pending).
