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

The table below lists the specification's rows and the project's own rows with the figures of the `signoff run` that .ci/run made in a clean clone on 2026-12-23 (commit f525eef). "Transistors" is the whole modulator with every analog block as transistors and the logic in d_cosim. "Schematic" is a block bench on the schematic. The core of the second integrator is drawn and extracted, but the models configuration still simulates its schematic, so no row of this table is extracted yet (signoff/pending, row core). The model rows have no figure, because the model is not built. Every open row is listed with its reason in signoff/pending.

| Row | Limit | Figure (tt / ss_cold / ff_hot unless stated) | Kind |
|---|---|---|---|
| SQNDR, 0.5 Vpp tone, OSR 64 | >= 72 dB | not built | model |
| Coupling gain, OSR 64, tt | >= 20 dB | not built | model |
| First-OTA noise, 1 Hz to 2 kHz, ss_cold at 70 C | <= 20 uVrms | 10.5 uVrms | schematic .noise |
| Shared OTA phase margin, lowest over both phases and A = 0, +-1.125 V | >= 60 deg | 85.8 / 87.0 / 84.9 deg | schematic (extracted once adopted) |
| Shared OTA common-mode margin | >= 60 deg | 87.8 / 88.2 / 87.4 deg | schematic |
| First OTA phase margin, lower phase | >= 60 deg | 71.6 / 72.3 / 70.7 deg | schematic |
| First OTA common-mode margin | >= 60 deg | 81.9 / 82.0 / 81.9 deg | schematic |
| Shared-integrator settling, 0.5 V step, 1.7 us, ss_cold | <= 0.1% | 0.0119% | schematic (extracted once adopted) |
| Mean-code error at +0.25 V | <= 10 mV | 1.95 / 1.95 / 1.95 mV | transistors |
| Mean-code error at -0.25, 0, +0.25 V, tt | <= 10 mV | 0 / 0 / 1.95 mV | transistors |
| Mean-code error at +0.25 V, 3 mismatch samples, tt | <= 10 mV | 1.95 / 1.95 / 3.91 mV | transistors |
| Total power with references, tt | <= 100 uW | 42.2 uW | transistors |
| Mean-code error at +0.17 V, tt | <= 10 mV | 2.03 mV | transistors |
| Loop equations, largest miss in a cycle, tt, +0.17 V | <= 25 mV | 3.08 mV | transistors |
| Loop offsets of x1 and A at +0.25 V | <= 3 mV, <= 12 mV | 0.007, 0.77 / 0.001, 0.63 / 0.028, 0.90 mV | transistors |
| Peak abs(A) and abs(x1) after release at +0.25 V | <= 1.125 V, <= 0.5 V | 1.21, 0.514 / 1.24, 0.515 / 0.83, 0.275 V (open) | transistors |
| Output common mode after release, A and x1 | <= 20 mV | 20.3 / 23.7 / 12.5 mV (open) | transistors |
| Quantizer decisions wrong away from a threshold | 0 | 0 / 0 / 0 | transistors |
| Switch on-resistance, 0.3 to 1.5 V | <= 20 kOhm | 8.3 / 16.0 / 5.9 kOhm | schematic |
| Floating-plate droop in one cycle | <= 0.5 mV | 0.092 / 0.083 / 0.207 mV | schematic |
| OTA2 DC gain at mid-swing, tt, and at A = +-1.125 V | >= 70 dB, >= 60 dB | 72.0; 58.9 / 59.2 / 47.7 dB (open) | schematic |
| OTA1 DC gain | >= 60 dB | 75.5 / 75.8 / 74.8 dB | schematic |
| OTA1 margin above saturation | >= 100 mV | 87 / 80 / 96 mV (open) | schematic |
| I1 and I2 loop-bench operating point | <= 20 mV | 6.3, 27.3 / 12.9, 29.3 / 9.1, 21.8 mV (I2 open) | schematic |
| I2 output common mode after release, int2_settle | <= 20 mV | 123 / 98 / 143 mV (open) | schematic |
| Shared-integrator settling of a step to A = +1.125 V | <= 0.1% | 0.0012 / 0.014 / 0.0056% | schematic |
| Quantizer threshold error, and with 8 mismatch samples at tt | <= 50 mV | 15.8 / 15.2 / 20.9 mV; 15.7 to 50.3 mV over 8 samples (open) | schematic |
| Comparator decision time | <= 10 ns | 1.3 / 2 / 1 ns | schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 (4,132 cycles) | Icarus |
| Logic setup and hold slack, routing | >= 0 ns, 0 | not built | flow |
| Drawn core: DRC (KLayout, Magic), LVS, reset switch on the extracted core | 0, match, <= 20 kOhm | 0, 628 devices and 171 ports match, 8.2 / 15.8 / 5.9 kOhm | extracted |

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

The review of the plan, with the test or run that covers each finding, is kept in coqui-sigma review, and the design failures met while building, with cause and fix, in coqui-sigma design notes. Both are in doc/.
