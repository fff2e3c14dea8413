# coqui-sigma

coqui-sigma is a switched-capacitor delta-sigma modulator IP for the ECG and EEG channel of a wearable patch chip on SKY130. Two fully differential integrators, a 9-level flash quantizer and noise coupling summed at the second integrator give NTF = (1 - z^-1)^3, for 72 dB SQNDR over 2 kHz at 256 kHz sampling and about 50 uW. The second integrator's one OTA integrates the first integrator output, adds the input feedforward and the quantizer feedback, and injects the delayed quantization error through z^-1 and -z^-2 capacitor branches, so the loop needs no summing amplifier.

## 1. Block diagram

The diagram below shows the signal path. Every analog block is a hand-written SPICE subcircuit on the SKY130 1.8 V devices. The data-weighted-averaging pointer and the output flops are SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

```text
             +--------------------------- X, non-delaying -------------------------+
             |                                                                     |
  vinp/vinn -+-> [ I1: csd_int1 ] -- x1 --> [ I2: csd_int2, shared OTA ] -- A --> [ csd_quantizer ] -- t[7:0] --> [ dwa ] --> code[3:0]
                 X - D(Y[n])                  x1 + X - D + z^-1 (A - D)            8 x csd_comparator                |
                      ^                          - z^-2 (A - D)                    on csd_ladder                     |
                      |                               ^                                                              |
                      +---------------- sel0 (DAC1, DAC2, z^-1) , sel1 (-z^-2), par (-z^-2 a/b) <-------------------+
```

| Cell | File | Contents |
|---|---|---|
| csd_bias | design/csd_bias.spice | mirrors from the 1 uA input, cascode gates, Vcmi |
| csd_ota1, csd_ota2 | design/csd_ota1.spice, design/csd_ota2.spice | PMOS-input folded cascode, switched-capacitor CMFB on its own sense pins |
| csd_int1 | design/csd_int1.spice | first integrator: 8 x 200 fF input and DAC1 array, integrating array, switches, drivers, reset |
| csd_int2_core | design/csd_int2_core.spice, layout/csd_int2_core.py | drawn core of the second integrator: csd_ota2, the integrating, x1, input and DAC2, z^-1 and -z^-2 a and b arrays of 8 x 50 fF, their switches and the reset switches |
| csd_int2 | design/csd_int2.spice | csd_int2_core and the gates that decode the phases, sel0, sel1 and par into its switch controls |
| csd_tgate | design/csd_tgate.spice | low-threshold transmission gate, the one switch of every array |
| csd_comparator | design/csd_comparator.spice | StrongARM with signal and reference pairs, SR latch |
| csd_ladder | design/csd_ladder.spice | 16 res_high_po segments from Vrefm to Vrefp |
| csd_quantizer | design/csd_quantizer.spice | eight comparators on the ladder, latch clock from phi1 |
| csd_modulator | design/csd_modulator.spice | the analog top level |
| dwa | rtl/dwa.sv | DWA pointer, sel0, sel1, par and the registered code |

## 2. Results

The table below lists the specification's rows and the project's own rows with the figures of a whole `signoff run signoff/coqui_sigma.toml` made on 2026-12-24 on the working tree of commit c5f2ccf (spec 28 of 46 met, SIGNOFF OPEN); the clean-clone CI run of that commit ended with the same verdicts (SIGNOFF OPEN, spec 28 of 46 met, and SIGNOFF PASS for the core) in 76 min. "Extracted" is a bench or the whole modulator with the core of the second integrator simulated from its Magic extraction (couplings under 1 fF lumped to ground); every other block is its schematic. "Transistors, extracted core" is the whole modulator with every analog block as transistors and the logic in d_cosim. "Schematic" is a block bench with no drawn block in it. The model rows have no figure, because the model is not built. Every open row is listed with its reason in signoff/pending.

| Row | Limit | Figure (tt / ss_cold / ff_hot unless stated) | Kind |
|---|---|---|---|
| SQNDR, 0.5 Vpp tone, OSR 64 | >= 72 dB | not built | model |
| Coupling gain, OSR 64, tt | >= 20 dB | not built | model |
| First-OTA noise, 1 Hz to 2 kHz, ss_cold at 70 C | <= 20 uVrms | 10.4 uVrms | schematic .noise |
| Shared OTA phase margin, lowest over both phases and A = 0, +-1.125 V | >= 60 deg | lowest 87.2 deg (3 values 87.2 to 87.6) | extracted |
| Shared OTA common-mode margin | >= 60 deg | lowest 88.5 deg (3 values 88.5 to 88.8) | extracted |
| First OTA phase margin, lower phase | >= 60 deg | lowest 77.5 deg (3 values 77.5 to 78.2) | schematic |
| First OTA common-mode margin | >= 60 deg | lowest 89.1 deg (3 values 89.1 to 89.3) | schematic |
| Shared-integrator settling, 0.5 V step, 1.7 us, ss_cold | <= 0.1% | voided by the bench at every corner, A drifts before the step (1.42% before the mirror fingers; 0.0116% on the schematic) (open) | extracted |
| Mean-code error at +0.25 V | <= 10 mV | 1.95 / 1.95 / 0 mV | transistors, extracted core |
| Mean-code error at -0.25, 0, +0.25 V, tt | <= 10 mV | 0 / 1.95 / 1.95 mV | transistors, extracted core |
| Mean-code error at +0.25 V, 3 mismatch samples, tt | <= 10 mV | 1.95 / 1.95 / 1.95 mV | transistors, extracted core |
| Total power with references, tt | <= 100 uW | 44.9 uW | transistors, extracted core |
| Mean-code error at +0.17 V, tt | <= 10 mV | 1.88 mV | transistors, extracted core |
| Loop equations, largest miss in a cycle, tt, +0.17 V | <= 25 mV | 13.1 mV | transistors, extracted core |
| Loop offsets of x1 and A at +0.25 V | <= 3 mV, <= 12 mV | 0.13 to 0.64, 1.61 to 4.86 mV over the three corners | transistors, extracted core |
| Peak abs(A) and abs(x1) after release at +0.25 V | <= 1.125 V, <= 0.5 V | 0.843, 0.270 / 0.828, 0.261 / 0.823, 0.296 V | transistors, extracted core |
| Output common mode after release, A and x1 | <= 20 mV | 23.8 / 19.4 / 43.5 mV (open) | transistors, extracted core |
| Quantizer decisions wrong away from a threshold, +0.25 V and at tt +0.17 V | 0 | 0 / 0 / 7; 1 (open) | transistors, extracted core |
| Switch on-resistance, 0.3 to 1.5 V | <= 20 kOhm | highest 16.0 kOhm (3 values 5.9 to 16.0) | schematic |
| Floating-plate droop in one cycle | <= 0.5 mV | highest 0.207 mV (3 values 0.083 to 0.207) | schematic |
| OTA2 DC gain at mid-swing, tt, and at A = +-1.125 V | >= 70 dB, >= 60 dB | 71.8; 54.1 / 59.2 / 40.7 dB (open) | extracted |
| OTA1 DC gain | >= 60 dB | lowest 74.7 dB (3 values 74.7 to 75.7) | schematic |
| OTA1 margin above saturation | >= 100 mV | 135 / 125 / 150 mV | schematic |
| I1 and I2 loop-bench operating point | <= 20 mV | 8.8, 8.7 / 16.4, 15.3 / 8.0, 21.7 mV (I2 open) | schematic (I1), extracted (I2) |
| I1 and I2 loop-bench operating point, 8 mismatch samples at tt | <= 20 mV | 5.9 to 26.5, 7.8 to 34.1 mV (open) | schematic (I1), extracted (I2) |
| I2 output common mode after release, int2_settle | <= 20 mV | voided by the bench at every corner (open) | extracted |
| Shared-integrator settling of a step to A = +1.125 V | <= 0.1% | voided by the bench at every corner (open) | extracted |
| Quantizer threshold error, and with 8 mismatch samples at tt | <= 50 mV | highest 20.9 mV (3 values 15.2 to 20.9); 15.7 to 50.3 mV over 8 samples (open) | schematic |
| Comparator decision time | <= 10 ns | highest 2 ns (3 values 1 to 2) | schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 (4,132 cycles) | Icarus |
| Logic setup and hold slack, routing | >= 0 ns, 0 | not built | flow |
| Drawn core: DRC (KLayout, Magic), LVS, reset switch on the extracted core | 0, match, <= 20 kOhm | 0, match, highest 15.8 kOhm (3 values 5.9 to 15.8); area 0.395 mm2 | extracted (signoff run signoff/core.toml, working tree) |

## 3. Use

The project needs the machine's ngspice 45, Icarus Verilog, Verilator, KLayout with its Python module (PYTHON_EXE), Magic, Netgen and the SKY130 PDK under PDK_ROOT, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending.

Set-up and tests:

```sh
make setup      # pip packages in requirements.txt
make test       # the DWA bench (fails on any failure or unknown output), then pytest on the record reader, the power sum and the I2 branch signs
```

The entry points are listed in the table below. Each prints what it runs.

| Target | Runs |
|---|---|
| `make typ` | the whole modulator on transistors at tt with the logic in d_cosim, for -0.25, 0 and +0.25 V DC, printing the mean code over 128 cycles after a 16-cycle reset |
| `make corners` | switch, quantizer, ota1_noise, int1_loop, int2_loop and int2_settle at tt, ss_cold and ff_hot |
| `make crossings` | the same block benches at five crossing corners of process, supply, temperature and passives, outside CI (benches/crossings.toml) |
| `make mc` | the loop benches and the quantizer with 8 fixed-seed mismatch samples at tt, and the modulator with 3 |
| `make core` | draws csd_int2_core with layout/csd_int2_core.py into build/gds, then `signoff run signoff/core.toml`: KLayout and Magic DRC, Magic and netgen LVS, extraction and the reset-switch bench on the extracted netlist |
| `make model` | not built yet (the real-number model) |
| `make datasheet` | not built yet |
| `make signoff` | `signoff run` on every configuration in signoff/ |

## 4. Documents

The review of the plan, with the test or run that covers each finding, is kept in coqui-sigma review, and the design failures met while building, with cause and fix, in coqui-sigma design notes. Both are in doc/. doc/csd_int2_core.png is the drawn core, made from the built GDS by `make core-png` (layout of this revision).
