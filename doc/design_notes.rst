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

In the first whole-modulator run at tt with 0.17 V in, A missed the loop equations by up to 51 mV in cycles where it stepped by about 1.2 V, and by under 5 mV where it stepped little. The cause is incomplete settling of OTA2 in the summing phase. OTA2 had 4 uA with a feedback factor near 0.16, and the quantizer's input network (section 1.2) put 0.8 pF per side on ap and an, against the 0.5 pF of the plan. OTA2 was doubled to 8 uA, which took the 0.5 V step error at 1.7 us from 1.49% (plain ngspice run of the bench's circuit) to 0.337% at ss_cold and to 0.003% at tt and ff_hot (signoff sim of int2_settle, schematic). The loop-equation miss of the whole modulator at tt and 0.17 V fell from 51 mV to 1.8 mV (signoff sim, transistors). The ss_cold figure still misses the 0.1% row. Its residual decays with about 270 ns against the 120 ns that the AC loop predicts, and a transient at tt showed OTA2's output common mode falling to about 0.14 V after reset and taking several cycles to return, because the CMFB refreshes only about 7% of its error per cycle (50 fF against about 0.5 pF on the sink gates). The crossing runs of section 1.7 then gave 0.015% at ss, 1.9 V, 0 C and 0.055% at ss, 1.7 V, 70 C, so the miss comes from the combination of low supply and low temperature, which points at the headroom of OTA2's output branches rather than its bandwidth. The row stays in signoff/pending after this first attempt. The next attempts are the OTA2 output-branch headroom at 1.7 V and 0 C (cascode bias and device sizes), a faster CMFB (larger refresh capacitors with a smaller sink gate) and a lighter quantizer input that keeps the thresholds.

1.5 Decisions near a threshold in simulation
--------------------------------------------

At ngspice's default tolerances a comparator decision within about 20 mV of its threshold came out at random in a quantizer ramp, and was clean at reltol = 1e-4. The modulator deck keeps the default tolerance for run time. Such an error acts as a threshold error, which the noise coupling shapes, and the loop check counts a quantizer decision as a miss only when A is more than 50 mV from the threshold.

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
