.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the coqui-sigma modulator IP
.. ----------------------------------------------------------------------------

======================
coqui-sigma datasheet
======================

1. Description
==============

coqui-sigma is a switched-capacitor delta-sigma modulator IP on SKY130 for the ECG and EEG channel of a wearable patch chip. It samples at fs = 256 kHz and converts a 2 kHz band at an oversampling ratio of 64. The target is 72 dB SQNDR at the worst corner on about 50 uW.

Two fully differential integrators drive a 9-level flash quantizer. The second integrator has one OTA, which integrates the first integrator output, adds the input feedforward and the quantizer feedback, and injects the delayed quantization error through a z^-1 and a -z^-2 capacitor branch. No summing amplifier is needed, and two integrators give NTF = (1 - z^-1)^3. Data-weighted averaging in the logic shapes the mismatch of the DAC units.

The diagram below shows the signal path.

.. code-block:: text

               +--------------------------- X, non-delaying -------------------------+
               |                                                                     |
    vinp/vinn -+-> [ I1: csd_int1 ] -- x1 --> [ I2: csd_int2, shared OTA ] -- A --> [ csd_quantizer ] -- t[7:0] --> [ dwa ] --> code[3:0]
                   X - D(Y[n])                  x1 + X - D + z^-1 (A - D)            8 x csd_comparator                |
                        ^                          - z^-2 (A - D)                    on csd_ladder                     |
                        |                               ^                                                              |
                        +---------------- sel0 (DAC1, DAC2, z^-1) , sel1 (-z^-2), par (-z^-2 a/b) <-------------------+

Every analog block is a SPICE subcircuit on the SKY130 1.8 V devices. The analog top level is csd_modulator. The pointer and output flops are the SystemVerilog module dwa. The second integrator is split into a drawn core (csd_int2_core), which holds its OTA, capacitor arrays and switches, and the decode gates of csd_int2 around it, which stay schematic.

2. Design
=========

2.1 Loop equations
------------------

A cycle n is phase 1 followed by phase 2. Y is the quantizer level on the DAC scale and E = Y - A is the quantization error. The branches of the two integrators give the equations below, where Q is the quantizer.

.. code-block:: text

    x1[n] = x1[n-1] + X[n] - Y[n]                              I1, end of phase 2
    A[n]  = A[n-1] + x1[n-1] + X[n] - Y[n-1]                   I2, end of phase 1
                   + (A[n-1] - Y[n-1]) - (A[n-2] - Y[n-2])
    Y[n]  = Q(A[n])                                            fall of phase 1

Together they give Y = X + (1 - z^-1)^3 E. Without the two coupling branches the loop is second order, Y = X + (1 - z^-1)^2 E. The first integrator carries only shaped error, x1 = -(1 - z^-1)^2 E, which keeps its swing small. The coupling branches sample the real quantizer input, so threshold errors of the comparators become part of E and are shaped with it.

Every loop coefficient is 1. The DAC step is 0.25 V differential (Vrefp - Vrefm = 1.0 V over eight units), and the quantizer thresholds lie at +-0.125, +-0.375, +-0.625 and +-0.875 V. With no overload the error stays within +-0.125 V, so A stays within +-1.125 V and x1 within +-0.5 V.

2.2 Branches and phases
-----------------------

Each branch is an array of equal cap_mim_m3_1 units, one instance per unit, listed per side in the table below. The right plates go to the OTA input common mode Vcmi while an array samples and to the virtual ground while it transfers. A straight branch therefore moves the sampled level minus the transferred level into the integrator output. A crossed branch swaps its p and n left plates in one of its two phases, which reverses that sign.

.. list-table::
   :header-rows: 1
   :widths: 22 20 24 18 16

   * - Array
     - Samples
     - Transfers
     - Sign into the output
     - Units per side
   * - I1 input and DAC1
     - X, phase 1
     - D(Y[n]), phase 2
     - +(X - D), straight
     - 8 x 200 fF
   * - I1 integrating
     -
     -
     -
     - 8 x 200 fF
   * - I2 x1
     - x1, phase 2
     - Vcm, phase 1
     - +x1, straight
     - 8 x 50 fF
   * - I2 input and DAC2
     - D(Y[n-1]), phase 2
     - X, phase 1
     - +(X - D), crossed
     - 8 x 50 fF
   * - I2 coupling z^-1
     - A, phase 2
     - D(Y[n-1]), next phase 1
     - +(A - D), straight
     - 8 x 50 fF
   * - I2 coupling -z^-2, a and b
     - A, phase 2
     - D(Y[n-2]), phase 1 two cycles later
     - -(A - D), crossed
     - 2 x 8 x 50 fF
   * - I2 integrating
     -
     -
     -
     - 8 x 50 fF

Sampling is bottom-plate. The right-plate switches are driven by phi1 and phi2 and the left-plate switches by the delayed phi1d and phi2d. Each DAC switch control is the AND of a delayed phase and a registered select bit, so no select bit changes while its phase is high. The -z^-2 arrays a and b alternate by cycle parity, and each holds its charge on floating plates for one cycle. Because par toggles on clk, between phase 1 and phase 2, an array sees opposite values of par in its two phases. The decode is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Array
     - Samples A on
     - Transfers D(sel1) on
   * - a
     - phi2d and par
     - phi1d and not par
   * - b
     - phi2d and not par
     - phi1d and par

Every switch is a transmission gate of low-threshold devices (csd_tgate), sized so that its on-resistance stays under 20 kOhm from 0.3 to 1.5 V at every corner. Each left plate has switches of its own. Both OTAs are PMOS-input folded cascodes with switched-capacitor common-mode feedback, which holds their outputs at Vcm. Their input common mode Vcmi is made by the bias cell between 0.3 and 0.5 V, apart from the 0.9 V output common mode, to keep the input pair and its tail in saturation at 1.7 V and 0 C.

2.3 Clock timing
----------------

The clock phases are non-overlapping and are supplied from outside the IP. The benches drive each phase through 200 Ohm with 2 ns edges at fs = 256 kHz (period 3.906 us). The table below gives the edges within one cycle, counted from the rise of phi1.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Edge
     - Time (us)
     - Requirement
   * - phi1 and phi1d rise
     - 0
     - Phase 1 is high for about 1.85 to 1.9 us.
   * - phi1 falls
     - 1.900
     - The comparators decide on this edge, when the I2 transfer ends.
   * - phi1d falls
     - 1.908
     - A delayed phase falls 8 ns after its phase, and never more than 10 ns after.
   * - clk rises
     - 1.925
     - clk rises 25 ns after phi1 falls. The thermometer code must reach the logic 15 ns before clk at ss_cold, which leaves the comparators 10 ns to decide.
   * - phi2 and phi2d rise
     - 1.953
     - The non-overlap gap is about 50 ns.
   * - phi2 falls
     - 3.853
     - Phase 2 is high for about 1.85 to 1.9 us.
   * - phi2d falls
     - 3.861
     - 8 ns after phi2.

The comparator clock is made inside the quantizer from phi1 and is never wired to clk.

2.4 Logic
---------

The logic registers every output on the rise of clk. It counts the ones of the thermometer code, selects that many units starting at the pointer, and advances the pointer by the count, modulo 8. Its registers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 52 24

   * - Register
     - Width
     - Next value on clk
     - Value in reset
   * - sel0
     - 8
     - count ones rotated up by the pointer
     - 8'b0000_1111
   * - sel1
     - 8
     - sel0
     - 8'b0000_1111
   * - pointer
     - 3
     - pointer + count, modulo 8
     - 0
   * - par
     - 1
     - not par
     - 0
   * - code
     - 4
     - count - 4, two's complement, from -4 to +4
     - 0

sel0 drives DAC1 and the I2 input array in phase 2 and the z^-1 array in the following phase 1. sel1 is sel0 one cycle later and drives the -z^-2 arrays. The outputs must settle within 20 ns of clk, because phase 2 starts 28 ns after clk and the switch decode gates need the remaining 8 ns. The old values must hold until phi1d falls, 17 ns before clk, which any change after clk meets. The logic is timed with a 5% derate at slow and fast corners.

2.5 Reset
---------

rst is asserted for 16 cycles and released in the gap before a phase 1. While it is asserted, every virtual ground is connected to Vcmi and each OTA's two outputs are shorted together, which leaves each integrating capacitor with no differential charge. The CMFB keeps running through reset and brings the output common mode to Vcm, so the integrating capacitors also start at their steady-state common-mode charge. Pinning the outputs to Vcm instead would hold the CMFB loop open, and the common mode would then jump at release.

rst is synchronous in the logic. It sets sel0 and sel1 to four units high (code 0, D = 0), the pointer to 0 and par to 0. Cleared selects would put every DAC at -1 V and start the loop in overload.

2.6 Real-number model
---------------------

Long records (SQNDR, coupling gain, input range) come from a real-number model of the loop in SystemVerilog (model/), one module a block, run in Icarus with fixed seeds. It holds both integrators with their finite DC gain, closed-loop bandwidth, slew rate, offset and the gain of every branch, the quantizer with its eight thresholds, and the logic rtl/dwa.sv itself. Every parameter comes from short calibration fixtures simulated in the same run and at the same corner and mismatch sample, on the transistors and the extracted core (tools/calibrate.py). The table below lists the fixtures.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Fixture
     - Parameters
   * - I2, frozen in its summing phase
     - Low-frequency AC of each array driven through its own switches on the extracted core: the x1, input, DAC2, z^-1 and -z^-2 a and b gains, OTA2 DC gain and closed-loop bandwidth; offset from the operating point; slew rate from a 1 V step
   * - I2, clocked
     - Two ramps of A on the extracted core with the quantizer as load, one of each sign, every DAC level at zero and x1 held against OTA2's offset: the DC factor 1 - c1 + c2 of A[n] = c1 A[n-1] - c2 A[n-2], fitted to the half difference of the two ramps, 0.1 V a cycle over 9 cycles up to about 0.77 V
   * - I1, frozen in its transfer phase
     - The eight DAC1 unit gains from select patterns, the input gain, OTA1 DC gain, bandwidth, offset and slew rate, the sampling capacitance
   * - OTA1 noise
     - .noise of OTA1 in its integrator: input-referred noise from 1 Hz to 2 kHz and the white density at 500 kHz
   * - Quantizer
     - The eight thresholds, decided by the latch clock made from phi1 with A stepped in 2 mV steps near each threshold, and the reference span at the operating point

The frozen sweeps never sample A in phase 2 and transfer it a cycle or two later, so they give the coupling branches' gains on the references only. The model adds a gain on A[n-1] that sets its own DC factor 1 - c1 + c2 to the clocked fixture's, and section 5 holds that factor within 0.1% of the one that the frozen gains and OTA2's DC gain give. The whole-modulator runs, whose rows judge the mean code and one-cycle misses, leave the clocked fixture out and take the frozen gains' factor, so the gain on A[n-1] in their model differs by no more than that 0.1%. Each frozen fixture starts from a known operating point, held by bench-only DC paths that act below 1 Hz. Because ngspice devices are silent in transient, the model adds kT/C noise (8kT/C per sample at I1, referred to the input) and OTA1's noise as seeded sequences sized from .noise, so its noise is an estimate.

SQNDR is measured on 2^16 output codes after the 16 reset cycles, with a 0.25 V amplitude differential tone (0.5 Vpp) in bin 127 (496.1 Hz), under a Hann window. The signal takes the tone's bin and two on each side, and noise and distortion the other bins up to fs/(2 OSR) above the three DC bins. Bin 127 is used rather than bin 128 (500 Hz), because a bin that shares a factor with the record length repeats the quantization error with the tone. The coupling gain is SQNR with the coupling branches less SQNR without them, noise off, with one 0.1% draw on the gain of each of the input, z^-1 and -z^-2 arrays on top of the calibrated gains and the DAC units matched within each array. The same bench also prints the gain with per-unit draws. The model takes the -z^-2 a and b gains on A from the frozen sweeps, which put the z^-1, a and b gains within 0.033% of each other at tt (section 5, coupling_branch_match). The clocked int2_branch test puts the a and b gains on A 0.07% apart at tt (dA_z2_a_par1 = -0.24741 and dA_z2_a_par0 = -0.24724, signoff sim on the extracted core of design notes section 2.24), and the coupling gain leaves that difference out.

3. Pins
=======

The table below lists the pins of the analog top level csd_modulator. Levels are those of the operating conditions in section 4.

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 46

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - input
     - 0.9 V common mode
     - Differential input X, sampled by I1 and fed forward to I2
   * - vrefp
     - input
     - 1.4 V
     - High reference of the DACs and the comparator ladder
   * - vrefm
     - input
     - 0.4 V
     - Low reference of the DACs and the comparator ladder
   * - vcm
     - input
     - 0.9 V
     - Output common mode of both OTAs and the transfer level of the x1 array
   * - iref
     - input
     - 1 uA sunk
     - Bias current into the diode of csd_bias
   * - phi1, phi1d, phi2, phi2d
     - input
     - CMOS, vdd
     - Clock phases and their delayed copies (section 2.3)
   * - rst
     - input
     - CMOS, active high
     - Reset of both integrators (section 2.5)
   * - sel0_0 to sel0_7
     - input
     - CMOS
     - Unit selects of DAC1, DAC2 and the z^-1 array, from dwa sel0[7:0]
   * - sel1_0 to sel1_7
     - input
     - CMOS
     - Unit selects of the -z^-2 arrays, from dwa sel1[7:0]
   * - par
     - input
     - CMOS
     - Cycle parity that chooses array a or b, from dwa par
   * - t0 to t7
     - output
     - CMOS
     - Thermometer code to dwa therm[7:0], t0 at the lowest threshold (-0.875 V)
   * - x1p, x1n
     - output
     - 0.9 V common mode
     - First integrator output x1
   * - ap, an
     - output
     - 0.9 V common mode
     - Second integrator output A, which the quantizer compares
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, 0 V
     - Supply and ground

The table below lists the pins of the logic dwa. Every input is sampled on the rise of clk.

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 46

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Logic clock, rising 25 ns after phi1 falls
   * - rst
     - input
     - 1
     - Synchronous reset, active high
   * - therm
     - input
     - 8
     - Thermometer code from t0 to t7
   * - sel0
     - output
     - 8
     - Unit selects of the current cycle
   * - sel1
     - output
     - 8
     - sel0 of the previous cycle
   * - par
     - output
     - 1
     - Cycle parity
   * - code
     - output
     - 4
     - Output code, count - 4 in two's complement

4. Operating conditions
=======================

The IP is specified under the conditions in the table below. Each reference and the common mode are driven through 100 Ohm, and each input pin through 1 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 10 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
     -
   * - Temperature
     - 0
     - 27
     - 70
     - C
     -
   * - Vrefp
     -
     - 1.4
     -
     - V
     - 100 Ohm source
   * - Vcm
     -
     - 0.9
     -
     - V
     - 100 Ohm source
   * - Vrefm
     -
     - 0.4
     -
     - V
     - 100 Ohm source
   * - Bias current into iref
     -
     - 1
     -
     - uA
     -
   * - Sampling frequency fs
     -
     - 256
     -
     - kHz
     -
   * - Signal band
     -
     - 2
     -
     - kHz
     - OSR 64
   * - Full scale, differential
     - -1
     -
     - +1
     - V
     - DAC scale
   * - Input without overload, differential
     - -0.25
     -
     - +0.25
     - V
     - Ideal loop, covers the 0.5 Vpp test tone

The figures of section 5 are taken at the three corners in the table below. The resistors and capacitors of the kit move with the process.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - 0
     - high
   * - ff_hot
     - ff
     - 1.9
     - 70
     - low

5. Electrical characteristics
=============================

Every figure is tagged with the kind of circuit that made it, as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Kind
     - Circuit
   * - model
     - The real-number model of the loop, with parameters from block simulations at the same corner
   * - schematic
     - A block bench with every block from its SPICE schematic, junction areas and estimated wire loads
   * - extracted
     - A block bench of the second integrator, whose core is simulated from its Magic extraction (couplings under 1 fF lumped to ground) and every other block from its schematic
   * - transistors, extracted core
     - The whole modulator on transistors, with the extracted core, every other analog block from its schematic and the logic co-simulated through d_cosim
   * - RTL, Icarus
     - The logic's self-checking testbench on the RTL
   * - routed netlist
     - The logic after placement and routing, timed and simulated at gate level

Noise figures are estimates from .noise analysis, because ngspice has no periodic noise analysis. A row is met when every value meets its limit, and open otherwise. Every open row is listed in section 7.

.. include:: datasheet_characteristics.rst

6. Main curves
==============

.. include:: datasheet_figures.rst

.. figure:: csd_int2_core.png
   :width: 90%

   Drawn core of the second integrator (csd_int2_core), made by make core-png from the GDS that layout/csd_int2_core.py draws in make core (layout of this revision, the drawing whose extraction the extracted benches simulate).

7. Open items
=============

The items below are not met or not built yet. The sign-off run reports them as open, and no release is made while one stands.

.. include:: datasheet_open_items.rst
