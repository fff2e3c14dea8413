.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
coqui-sigma design notes
==========================

1. Failures and fixes
=====================

Each note below records a failure met while the first transistor cut was built, with its cause and the fix that the design or bench now carries.

1.1 Whole-modulator run time
----------------------------

A 24-cycle run of the whole modulator at tt took 373 s of CPU time with ngspice's default SPARSE solver and Gear integration, about 15 s a cycle, so one 144-cycle run would have taken 36 min. The cause is the size of the circuit (about 1,000 MOSFETs) and about 500 time points a cycle around the phase and logic edges. The modulator deck now selects KLU and the trapezoidal rule, which took a 4-cycle run from 68 s to 30 s at tt with the same time points. A 16-cycle run at ss_cold then took 161 s (on a loaded machine), so a full run at ss_cold was expected near 24 min, inside the 60 bench minutes. The full 144-cycle runs through signoff sim, four at a time on the 8-core machine beside other work, then took 23 min at tt (0.17 V), 18 min at ss_cold and 18 min at ff_hot (0.25 V), with the first OTA2 (section 1.4).

1.2 Comparator kickback on the thresholds
-----------------------------------------

With the comparators' signal pairs fed straight from a 1 kOhm source, the quantizer thresholds came out about four times too wide. The cause is the gate charge that each StrongARM draws from its inputs when its tail switches, which the ladder taps, decoupled differently, did not draw in the same way. The quantizer now feeds each signal input through about 5 kOhm of res_high_po into 0.8 pF of MIM per side, which matches the charge per gate on the signal and reference nodes. In a plain ngspice ramp of the quantizer schematic at tt (reltol = 1e-4, 2.5 mV steps, driven like OTA2 in its hold phase) the +-0.125 V thresholds are then within 1.25 mV and the +-0.875 V thresholds within 13.75 mV. A single 0.2 pF unit per side moved every threshold by more than 20 mV, so the larger network stays, at the price of load on OTA2 (section 1.4).

1.3 Frozen-phase operating points
---------------------------------

In the noise and loop benches a 1 GOhm resistor from the CMFB control node to a fixed level railed the OTA outputs, because the common-mode gain from that node is about 80 dB and a 50 uV error in the level moves the outputs by volts. The benches now add 1 GOhm paths from the feedback-side outputs to the control node, which close the common-mode loop at DC, and set the level from a short clocked transient of the same circuit. In int2_loop the frozen code leaves the noise-coupling paths as a double integrator, so the settling transient drifts after about 20 cycles. The bench therefore averages cycles 10 and 11 and prints the drift (va_diff) beside the margins.

1.4 Second-integrator settling
------------------------------

In the first whole-modulator run at tt with 0.17 V in, A missed the loop equations by up to 51 mV in cycles where it stepped by about 1.2 V. OTA2 had 4 uA with a feedback factor near 0.16, and the quantizer's input network (section 1.2) put 0.8 pF per side on ap and an. OTA2 was doubled to 8 uA, which took the 0.5 V step error at 1.7 us to 0.337% at ss_cold and 0.003% at tt and ff_hot, and the loop-equation miss at tt to 1.8 mV. The first cut then blamed the ss_cold miss on the headroom of OTA2's output branches, because it passed at ss, 1.9 V, 0 C. That cause was wrong. The eight x1 units of each side shared one minimum transmission gate to vcm and one to x1, about 400 kOhm at ss, 1.7 V, 0 C, which alone sets a 160 ns time constant on 400 fF, and the gate's resistance falls steeply with supply. With one switch per unit plate and the low-threshold unit switch of section 2.1, int2_settle gives 0.0128% at ss_cold and 0.0018% at tt (signoff sim int2_settle, schematic, split core).

1.5 Decisions near a threshold in simulation
--------------------------------------------

On the quantizer bench's slow ramp at ngspice's default tolerances, decisions came out wrong up to about 1 V past a threshold (decision band 974 mV, threshold error 566 mV at tt, schematic, a copy of benches/quantizer.spice with its reltol option removed), and the ramp was clean at reltol = 1e-4. Numerical tolerance is therefore the one cause the runs show, not kickback (section 1.2) and not the outer reference pairs, which only move the outer thresholds by about 15 mV at reltol = 1e-4. The modulator deck keeps the default tolerance for run time, where the time step is bounded by the phase edges. The row quantizer_decisions judges it, because it counts every decision that differs from the ideal level with A more than 50 mV from a threshold.

1.6 Swing at the edge of the stable input range
-----------------------------------------------

At +0.25 V, an exact DAC level, an ideal loop leaving reset stays at A = Y = X. The transistor loop does not: offsets and the reset release start it moving, and in the clean-clone sign-off run peak abs(A) reached 1.14 V at tt, 1.15 V at ss_cold and 1.25 V at ff_hot, with 1, 1 and 10 cycles at code +-4, against the 1.125 V of the no-overload range. The mean code still met its row (at most 1.95 mV of error) and the loop equations held within 5.9 mV, so the loop recovered each time. The input range is not changed here. The real-number model will measure the stable range beyond 0.25 V, and the modulator bench keeps printing peak abs(A) and the cycles at full scale.

1.7 Crossing corners
--------------------

The block benches ota1_noise, int1_loop, int2_loop and int2_settle were run once through make crossings (benches/crossings.toml), outside CI, at five crossings of the ranges: ss at 1.9 V and 0 C, ss at 1.7 V and 70 C, ff at 1.7 V and 70 C, ff at 1.8 V and 0 C with high resistors and capacitors, and ss at 1.8 V and 70 C with low ones. No block stopped working. The table below lists the figures of that run (schematic).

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

The noise figures are at each corner's own temperature, not at the 70 C of the specification's row. The quantizer has no short bench of its own and was not run at these corners, which stays in signoff/pending.

2. Corners and mismatch
=======================

Each note below records a failure met while the first cut was repaired and taken over the corners, with its cause, the fix or the attempts made, and the run that showed both. The figures are schematic unless a note says otherwise.

2.1 Switch on-resistance
------------------------

A minimum nfet_01v8 and pfet_01v8 transmission gate passed 0.85 to 0.9 V at about 400 kOhm at ss, 1.7 V, 0 C, and its resistance changed fivefold over +-0.15 V, because the two thresholds with body effect nearly add up to the supply there. The unit switch is now an nfet_01v8_lvt of 0.8/0.25 and a pfet_01v8_lvt of 1.6/0.5. The switch bench gives at most 16.0 kOhm from 0.3 to 1.5 V at ss_cold, 8.3 kOhm at tt and 5.9 kOhm at ff_hot, against the 20 kOhm budget. With a 0.35 um pfet a floating 50 fF plate drooped about 0.8 mV in a cycle at ff_hot, and with 0.5 um it droops 0.21 mV (signoff sim switch at each corner). The bench holds the plate with one switch, while a -z^-2 plate has three, so the ff_hot droop on a real plate can reach about 0.6 mV against the 0.5 mV row. That case is not simulated yet.

2.2 Common-mode feedback attenuation
------------------------------------

The first cut put a quarter of each fold's sink on the CMFB node, about 0.35 pF of gate a side, so 50 fF of sense capacitor moved only about 6% of the error in a refresh and OTA2's output common mode left reset at 0.71 V. OTA2 now has a control device of its own (nfet_01v8 1.25/4) a side on cmc, which leaves about 160 fF on the node, so a refresh moves about 100/260 of the error. In OTA1 the same short control device doubled the input-referred noise to 21.05 uV (ota1_noise at ss_cold, 70 C), because its flicker noise adds at the folds. OTA1 therefore keeps long quarter units (1.25/16), two of them on cmc a side, with 130 fF sense and refresh capacitors, and its noise is 10.47 uV at ss_cold and 70 C. Reset now shorts each OTA's outputs together and leaves their common mode to the CMFB.

2.3 OTA2 gain at the swing ends
-------------------------------

With A shifted to +-1.125 V, OTA2's DC gain falls to 58.9 dB at tt, 59.2 dB at ss_cold and 47.7 dB at ff_hot against 60 dB, while the mid-swing gain is 72.0 dB at tt (int2_loop, signoff run of the models configuration). A DC sweep of OTA2 alone with an ideal common-mode loop gave 55.7, 58.9 and 46.4 dB at the same corners, so the drop belongs to the OTA and not to the bench. That its output branches leave saturation near the ends of the swing is a guess, because their margins were not printed. One attempt was made: wider wide-swing devices in the bias cell lifted the swing-end gain to 61.7 dB at tt but lowered the mid-swing gain to 68.4 dB, below its 70 dB row, and left ff_hot at 57 dB, so it was not adopted. The next attempts are sinks deeper in weak inversion with the cascode bias retuned to them, then longer output cascodes. The row int2_swing_gain stays in signoff/pending.

2.4 Nodes past the hundredth of a subcircuit call
-------------------------------------------------

The first netlist of csd_int2_core put its supplies after the 150 switch controls, and OTA2 drew no current in simulation. ngspice 45 turns a node past the hundredth of a subcircuit call into a local node when the node shares its name with a .param, and the decks set .param vdd, so vdd became xint2.{vdd}. A small deck reproduced it (correct with 100 nodes, broken with 101). The core's references, bias and supplies now come before the switch controls.

2.5 Operating point of the I2 loop bench
----------------------------------------

With the DC paths from each output plate to its own virtual ground, the I2 loop bench leaves an OTA2 input or output 21.8 mV from its target at ff_hot, 29.3 mV at ss_cold and 27.3 mV at tt, against 20 mV (int2_loop). The output common mode settles about 14 mV above Vcm, and the bench prints about 13 pA leaving each virtual ground through its 1 GOhm path in the summing phase, which moves the inputs by about 13 mV more. That the current is junction leakage of the switches on the virtual grounds is a guess that no run has shown. The row int2_operating_point stays in signoff/pending after this first attempt.

2.6 Extracted core run time
---------------------------

A first 16-cycle run of the whole modulator with Magic's extraction of the core at ss_cold took 403 s of CPU time beside eight other simulations, about 25 s a cycle, and the core was kept out of the models configuration. Four 16-cycle runs at ss_cold and +0.25 V were then made side by side through signoff sim, one thread each, with ngspice's rusage. They are listed in the table below.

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

Most of Magic's capacitors are couplings of under 1 fF between two signal or control nets (7,292 of 8,947), and each adds entries off the diagonal of the matrix, so the factor time more than doubles. tools/lump_couplings.py replaces each such coupling by a capacitor of the same value from each of its two nets to vss, which keeps every net's capacitance and leaves 1.08 times the schematic's run time. The 5 fF threshold gained nothing over 1 fF, so 1 fF is used. make core-pex writes that netlist into build/pex, and signoff/coqui_sigma.toml names it as the core's extracted netlist, so every deck that holds csd_int2_core simulates it, and the estimated wire loads of csd_int2 are gone. The core configuration still judges Magic's full extraction.

The extraction puts about 255 fF on sump and 271 fF on sumn, of which about 90 fF and 106 fF go to the substrate, and about 107 fF more on the CMFB node cmc, against the 50 fF switch budget of a virtual ground and the 160 fF node of section 2.2. Both come from the length of the drawn runs. Their effect on settling, margins and the common-mode rows is in sections 2.7, 2.8 and 2.10.

2.7 Virtual grounds beside the DAC plates
-----------------------------------------

On the first extracted core, int2_branch at tt gave branch gains of +0.2440 (x1), +0.2444 (X), -0.2565 (D), -0.2565 (z^-1 D) and -0.2584 (-z^-2 A, parity 1) for a 0.25 V step, against 1% on the schematic's 0.2496 to 0.2500. Each pair of one array (X and D) is off by the same -6 mV, which is a charge added every cycle, not a ratio error. The channel put every summing node, top plate, output and -z^-2 plate on a track of its own, one empty track apart, so sump ran 2 um beside the plates za_n1 and za_p2 (3.9 fF each) and sumn beside za_p2 and za_n2, and each top plate beside other plates. At mid-scale four of those plates swing between the references every cycle. Three copies of the extraction with classes of coupling moved to ground, each run through int2_branch at tt, separated the cause: with every coupling of a summing node or top plate to a signal net moved, each gain came within 1.1% and the -6 mV went; with only the couplings to left plates moved, the offset went too, and every gain fell by about 5%, since a unit's own fringe to its top plate is part of its capacitance; with only the clock couplings moved, the offset stayed. The fix draws a grounded met3 shield on each empty track of the channel, tied by via3 to the grounded met4 stubs that cross it. int2_branch at tt then gives +0.2499, +0.2501, -0.2519, +0.2515, -0.2519, -0.2537, -0.2516, +0.2505 and +0.2532. The -z^-2 pairs stay about 0.9% high with an offset under 2 mV, and the parity-1 A and parity-0 D gains stay past 1%; their cause is not separated yet. The shields add about 30 fF to ground on each summing node and about 100 fF on each output.

2.8 Second-integrator settling on the extracted core
----------------------------------------------------

The first runs of int2_settle on the extracted core at tt and ss_cold stopped with "A stepped by 0.39 V, not 0.5 V": A had drifted to -0.112 V (tt) and -0.063 V (ss_cold) over the five cycles between the release of reset and the step, where the z^-1 branch doubles any error each cycle. The bench then held reset for 3 cycles only, and the output common mode left reset about 116 mV from Vcm. The bench now holds the 16-cycle reset of csd_phases.inc, as the logic does. Its step copies were the same circuits as its hold copies until phase 1 would fall, 1.9 us into the step cycle, so the bench keeps only the copies whose phase 1 is held and takes the value at 1.7 us and the final value from each, which keeps its run time near that of the old four copies. On the schematic at ss_cold the new bench gives 0.01156% (the old one 0.0119%). On the extracted core it gives A before the step of -19 mV (tt) and -0.9 mV (ss_cold), a 0.48 V and 0.50 V step, and a settling error of 1.37% (tt) and 1.42% (ss_cold) at 1.7 us, 0.83% and 0.87% at 1.89 us (signoff sim int2_settle, extracted core with shields). Those two figures fit one exponential with a time constant of about 0.4 us against about 0.19 us on the schematic. A copy of the extraction with every coupling moved to ground still gave 1.69% at tt, so the slower settling follows from the extracted capacitance to ground, not from the couplings. The extraction puts about 550 fF on each output (about 300 fF to ground, 37 fF to phi2d_par and about 5 fF to each -z^-2 plate that the output samples) and about 290 fF on each summing node, against none in the schematic, which lowers the feedback factor and adds output load; which of the two dominates was not separated by a run. int2_settling therefore stays open. Shorter output runs, from a floorplan that puts the -z^-2 and z^-1 sampling switches beside the outputs, or more OTA2 current, are the two fixes left to try; section 2.11 tries both.

2.9 Mismatch runs
-----------------

The mismatch rows ran at tt with fixed seeds in a whole signoff run of the models configuration on the working tree with the shielded extracted core (build/diag, before the last clean-clone run). The three modulator samples at +0.25 V gave 1.95, 0 and 3.91 mV of mean-code error. Their A-equation offsets were 4.1, 28.6 and 14.8 mV, two above the 12 mV of the nominal loop_offset_a row, which judges only the nominal run, so the offset budget of OTA2 under mismatch is not yet judged. The I1 loop bench kept every one of 8 samples within 5.7 to 14.0 mV of its operating point, so the DC paths hold a mismatch sample away from the rails. The I2 loop bench gave 53.0 to 71.7 mV on the extracted core, which misses the 20 mV row as its nominal run does (section 2.5). The quantizer, which is not in the core, gave its largest threshold error over 8 samples from 15.7 to 50.3 mV, as before.

2.10 Run times
--------------

The clean-clone run of .ci/run on 2026-12-23 with the first cut of the core still simulated from its schematic took 4,143 s (69 min), exit 0, with SIGNOFF OPEN for the models configuration and SIGNOFF PASS for the core configuration on the 8-core machine, with make test (which holds the 19 min int2_branch run) beside the sign-off. Each whole-modulator run took about 28 to 33 min of wall time, eight simulations at a time on eight cores, and int2_settle, with four copies of the second integrator, 25 to 27 min.

The next clean-clone run, the first with the extracted core in the models configuration and before the channel shields, took 4,479 s (75 min) and ended SIGNOFF FAIL for the models configuration (spec 25 of 46 met) and 7 failed tests. The make signoff loop stopped at that first failure, so the core configuration did not run; the target now runs every configuration and fails at the end.

In the whole signoff run of section 2.9 (working tree, two more simulations beside it), the spec check took 4,363 s (73 min). Each whole-modulator run took 31 to 36 min of wall time, and int2_settle, now two copies over 22 cycles, 23 to 28 min. The clean-clone run of .ci/run on commit 26f6db0, with the shields and this int2_settle, took 4,468 s (74 min), exit 0, on the 8-core machine with an empty HOME: SIGNOFF OPEN for the models configuration (spec 26 of 46 met, every failure in signoff/pending, both planted faults caught), SIGNOFF PASS for the core configuration (its planted layout fault caught), and make test with 55 passed and the 2 listed misses. Its spec check took 4,424 s. Every run stays inside its 60 bench minutes, but CI is well past its 30 minute aim. The clean-clone run of .ci/run on commit 1cee734 (the same circuits, notes changed) took 5,883 s (98 min), exit 0, with an empty HOME: SIGNOFF OPEN for the models configuration (spec 26 of 46 met, spec check 5,818 s), SIGNOFF PASS for the core configuration, and make test with 55 passed and the 2 listed misses. No other simulations ran beside it. Its whole-modulator runs took 43 to 46 min of wall time each, against 31 to 36 min in the run of section 2.9 with the same decks, so each simulation ran slower; the cause of that was not separated. The spec check of that run was bound by CPU time: its simulations add up to about 45,700 s, or about 95 min on eight cores, of which the nine whole-modulator runs take about 52%, the 22 loop-bench runs about 30% and int2_settle about 13%. In int2_loop at tt the frozen-phase AC sweeps take about 40% of the bench's time and the CMFB transient the rest. The clean-clone run of .ci/run on commit c5f2ccf (section 2.12, with the 30 ns step of section 2.15) took 4,535 s (76 min), exit 0, with an empty HOME: SIGNOFF OPEN for the models configuration (spec 28 of 46 met, spec check 4,496 s, both planted faults caught), SIGNOFF PASS for the core configuration, and make test with 54 passed and the 3 listed misses. One int2_settle run outside CI ran beside it for its last 10 minutes, while only the last whole-modulator run and the quantizer samples were left.

2.11 Causes of the slow settling, and a second floorplan not adopted
--------------------------------------------------------------------

Runs of int2_settle at ss_cold on the schematic, each with one change, separated the causes of section 2.8 (signoff sim on copies of the tree outside the repository). Adding the extraction's capacitance of each output net to ground (about 1 pF a side, ap and fbp together) gave 0.583%; adding its 290 fF on each summing node gave 0.040%; against 0.0116% without either. The output load dominates. With that output load, a 4.0 uA tail with 2.0 uA folds (the same current) gave 1.29%, and 2.4 uA folds with the 4.8 uA tail 0.571%, so the step settles at a rate set by the input pair's gm, not by slewing of the folds.

The extraction showed where the output capacitance comes from. Each of the eight integrating units of a side has its own met4 stub from the grid down the whole channel, between grounded stubs 0.4 um away (fbp: about 390 fF to ground), and ap runs 1,130 um on the highest channel tracks, from the left-half sampling switches to the output cascodes at the far end of the row, on m2 stubs that climb the packed control tracks. A second floorplan was drawn and measured on Magic's extraction before simulation (ap plus fbp, p side): 1,009 fF as landed, 771 fF with ap, an and the CMFB nodes on the lowest channel tracks, 597 fF with one stub per column side of the integrating array, 523 fF with 2 um gaps to the shields of the output tracks, 466 fF with the output cascodes beside the input pair, 418 fF with the integrating array in the middle columns and 375 fF with the CMFB switches, control devices and capacitors beside it. At 523 fF the extracted core gave 0.555% at ss_cold (signoff sim int2_settle, extracted).

The same work found that csd_ota2.spice writes the PMOS sources and tail as single wide devices, while the core draws 9.6 um fingers. A plain ngspice deck at ss_cold with the bias cell's single 48 um diode at 1 uA gave 1.566 uA in one 76.8 um device against 1.703 uA in eight 9.6 um fingers, and 6.21 uA in one 307.2 um device against 6.81 uA in 32 fingers. The drawn OTA therefore runs about 9% above its schematic, and its CMFB control device takes up the difference. LVS matches total widths, so it does not see this.

With the second floorplan, the schematic written as the drawn fingers and a 6.4 uA tail (30 fingers, four sink units a side), a signoff run of the models configuration on that working tree (extracted core, stopped before int2_settle at tt and ff_hot and the mismatch samples ended) and signoff sim int2_branch at tt (extracted) gave these figures: int2_settle at ss_cold gave 0.108% with a 0.565 V step, which the bench voids, and an output common mode 100.5 mV from Vcm; int2_loop left the operating point 93 to 101 mV from its target and the swing-end gain at 45.6 dB at ss_cold (64.7 dB at tt and ff_hot); int2_branch at tt missed by up to 2.4% (four gains past 1%); and the whole modulator at tt with +0.25 V missed the loop equations by 139 mV, with 26 wrong decisions, peak abs(A) 1.60 V and 48.3 uW (ff_hot 167 mV, ss_cold 270 mV, tt at 0 V 566 mV). int2_loop put cmc 2 to 13 mV above vbn at each corner (vbn from an ngspice operating point of the bias cell alone), so that offset was not a current imbalance; the extraction showed the CMFB refresh nodes coupling about 3 fF each to a single gate stub of their switches on 46 to 86 fF nodes, and that these kicks set the offset is a guess that no run has separated. The attempt was not adopted, and the landed design stays as in section 2.8. Its sources are kept on the branch wip/floorplan2. The next attempts are CMFB refresh nodes that see both gates of each switch, or larger CMFB capacitors, checked with int2_settle at ss_cold before the floorplan is taken up again, one change a run.

2.12 Finger width of the PMOS mirrors
-------------------------------------

The bias cell's PMOS diode was one 48 um device, OTA1's sources and tail single wide devices, and the drawn OTA2 9.6 um fingers. In a plain ngspice deck with a 0.6 V drain, a mirror off a diode of five 9.6 um fingers gave 3.02 uA from 15 such fingers, 1.61 uA from eight, 1.52 uA from eight 9 um fingers and 1.39 uA from one 72 um device at tt, while off the single 48 um diode one 72 um device gave 1.50 uA. A finger therefore carries about 8% more per um than a wide device, and only mirrors of one finger width copy their ratio. The drawn OTA2 therefore ran about 9% above its diode. That its CMFB control devices took up the excess with cmc above vbn, and so set the output common mode about 60 mV above Vcm, is the expected path; the runs below show the finger width as the cause, but cmc was not printed.

Two runs of int2_settle at ss_cold on the extracted core, each with one change, separated the cause. With the couplings of the CMFB refresh nodes and cmc to the clock nets moved to ground (nine capacitors, 20 fF in all) the common mode reached 89.6 mV from Vcm against 67.2 mV, so those clock kicks are not the cause, and the guess of section 2.11 is wrong. With the bias diode and mirrors written as five 9.6 um fingers it stayed within 19.4 mV.

The bias cell's PMOS diode and mirrors are now five 9.6 um fingers, OTA1's tail 15 such fingers and its sources eight 9 um fingers (72 um, which 9.6 um does not divide), and csd_ota2.spice is written as the drawn fingers. In the whole signoff run of the models configuration on this tree (build/diag, extracted core) the whole modulator at +0.25 V gave peak abs(A) of 0.84 V (tt), 0.83 V (ss_cold) and 0.82 V (ff_hot) against 1.08 to 1.32 V before, peak abs(x1) at most 0.30 V, and a largest loop-equation miss of 13.1 mV at +0.17 V against 40.8 mV, so peak_a, peak_x1 and loop_equations now meet their rows. int2_loop left OTA2 8.7 mV (tt) and 15.3 mV (ss_cold) from its operating point, against 59.2 and 62.2 mV, but 21.7 mV at ff_hot. Four figures moved the wrong way. The swing-end gain of OTA2 fell to 54.1 dB at tt and 40.7 dB at ff_hot (64.1 and 56.0 dB before); that an at 0.34 V lost the headroom that the extra 60 mV of common mode gave it is a guess, since the device margins were not printed. The common mode of A now sits 23.8 mV (tt) and 43.5 mV (ff_hot) below Vcm at the end of phase 1 while it stays within 10 mV at the end of phase 2, a step between the phases whose cause is not separated. The whole modulator at ff_hot made 7 decisions that differ from the ideal level away from a threshold, and 1 at tt and +0.17 V. int2_settle now sees A drift to -50 mV (tt), -28 mV (ss_cold) and -84 mV (ff_hot) over the five cycles between the release of reset and the step, so it voids its figures at every corner (the voided runs print 1.70 to 1.79% of settling error), and int2_branch at tt moved the gains by -2.3 to +0.4 mV of A, most by about -1.6 mV, which puts dA_input_d and dA_z1_d past 1% and brings dA_z2_d_par0 inside it. Both fit a differential charge added every cycle after release; its source is not separated. Magic's extraction of the core shows asymmetries that could add such a charge, none of them tested by a run: 26.7 fF from phi1b to OTA2's fold node foldp against 0.25 fF to foldn, 10.8 fF from the z^-1 plate z1_p5 to foldn against 0.15 fF to foldp, 8.7 fF from vbn to topp against 0.27 fF to topn, and about 5.3 fF from ap to each of the eight -z^-2 plates za_n0 to za_n7 against 0.2 to 0.5 fF from an. Two runs after the clean-clone CI run separated part of it. int2_settle at tt on the schematic of this tree gave A before the step of -0.18 mV, a settling error of 0.00018% and 0.0026% at the swing end, so the drift belongs to the extracted core, not to the circuit. A copy of the layout with foldp, foldn, topp and topn on shielded channel tracks removed the 26.7 fF from phi1b, but int2_settle at tt on its extraction still drifted to -46.9 mV (against -50.3 mV) and int2_branch at tt moved no gain by more than 0.2 mV, so those couplings are not the cause, and that copy was not adopted. The same schematic run put the output common mode 26.2 to 26.7 mV from Vcm at the end of phase 1 and 12.3 to 12.8 mV at the end of phase 2, so the step of the common mode between the phases belongs to the circuit. In the I1 loop bench OTA1's operating-point error at ss_cold rose from 9.0 mV with the new tail cascode alone (section 2.13) to 16.4 mV, and one of 8 mismatch samples at tt reached 26.5 mV against 20 mV. The change is kept, because the schematic now predicts the drawn currents, and the rows it leaves open are in signoff/pending.

2.13 OTA1 tail headroom
-----------------------

The OTA1 tail source had 80 mV above saturation at ss_cold against the 100 mV row, because the wide-swing cascode bias that suits the output cascodes also set the tail cascode, which ran at the output cascodes' current per square. The tail cascode is now 288/2 instead of 96/2, a third of that density, and its lower |Vgs| leaves the tail source 124.7 mV (ss_cold), 135.2 mV (tt) and 149.5 mV (ff_hot) above saturation in int1_loop, with margins and DC gain as before.

2.14 Quantizer input pairs
--------------------------

One attempt was made on quantizer_thresholds_mismatch, whose worst sample at tt puts a threshold 50.3 mV from ideal, about 15 mV of it the nominal error of the outer thresholds. Comparator input pairs of 4/1 instead of 4/0.5, twice the gate area for matching and twice the overdrive, moved the nominal outer thresholds to 25 mV from ideal, and the samples that ran gave up to 45.8 mV (signoff sim quantizer at tt with 8 samples, stopped after six). The outer error grew although the overdrive rose, so that it follows the gate charge rather than the pair's linearity is a guess; the attempt changed both and was not adopted.

2.15 Margins and transient step of the loop benches
---------------------------------------------------

The loop benches took each margin as 180 degrees plus the phase at the last unity crossing. The phase is unwrapped from 1 Hz, and in some phases it ended a full turn high, so int2_loop printed 447.4 degrees for the hold phase at tt and chose 88.9 degrees from another phase instead of its true 87.4 degrees. Each margin is now taken into -180 to 180 degrees before the lowest is chosen. No row changed its verdict. The CMFB transient of the loop benches now runs with a 30 ns maximum step instead of 10 ns. In int2_loop at tt, two runs side by side gave the same figures to the printed digits, with 236 s of transient against 372 s and 483 s against 590 s in all.
