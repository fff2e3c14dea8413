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
| csd_int2 | design/csd_int2.spice | shared second integrator: x1, input and DAC2, z^-1, -z^-2 a and b arrays of 8 x 50 fF |
| csd_comparator | design/csd_comparator.spice | StrongARM with signal and reference pairs, SR latch |
| csd_ladder | design/csd_ladder.spice | 16 res_high_po segments from Vrefm to Vrefp |
| csd_quantizer | design/csd_quantizer.spice | eight comparators on the ladder, latch clock from phi1 |
| csd_modulator | design/csd_modulator.spice | the analog top level |
| dwa | rtl/dwa.sv | DWA pointer, sel0, sel1, par and the registered code |

## 2. Results

The table below lists the specification's rows and the project's own rows with the figure of the last run that made each. The block figures come from `signoff sim` runs on 2026-12-22 and the modulator figures from the `signoff run` of .ci/run in a clean clone on 2026-12-23, both on this revision's cells. "Transistors" is the whole modulator with every analog block as transistors and the logic in d_cosim. "Schematic" is a block bench on the schematic; nothing is extracted yet, because the core is not drawn. The model rows have no figure, because the model is not built. The open rows are listed with their reasons in signoff/pending.

| Row | Limit | Figure | Corner | Kind |
|---|---|---|---|---|
| SQNDR, 0.5 Vpp tone, OSR 64 | >= 72 dB | not built | every | model |
| Coupling gain, OSR 64 | >= 20 dB | not built | tt | model |
| First-OTA noise, 1 Hz to 2 kHz | <= 20 uVrms | 10.5 uVrms | ss_cold, 70 C | schematic .noise |
| Shared OTA phase margin, lower phase | >= 60 deg | 84.2 / 86.0 / 94.9 deg | ff_hot / tt / ss_cold | schematic (extracted when drawn) |
| Shared OTA common-mode margin | >= 60 deg | 88.0 / 88.2 / 88.6 deg | ff_hot / tt / ss_cold | schematic |
| First OTA phase margin, lower phase | >= 60 deg | 68.5 / 69.5 / 70.3 deg | ff_hot / tt / ss_cold | schematic |
| First OTA common-mode margin | >= 60 deg | 80.8 deg | every | schematic |
| Shared-integrator settling, 0.5 V step, 1.7 us | <= 0.1% | 0.337% (open) | ss_cold | schematic (extracted when drawn) |
| Mean-code error at +0.25 V | <= 10 mV | 1.95 / 0 / 1.95 mV | tt / ss_cold / ff_hot | transistors |
| Mean-code error at -0.25, 0, +0.25 V | <= 10 mV | 1.95 / 0 / 1.95 mV | tt | transistors |
| Mean-code error at +0.25 V, 3 mismatch samples | <= 10 mV | 3.91 / 1.95 / 0 mV | tt | transistors |
| Total power with references | <= 100 uW | 39.0 uW | tt | transistors |
| Mean-code error at +0.17 V | <= 10 mV | 0.08 mV | tt | transistors |
| Loop equations, largest miss in a cycle | <= 25 mV | 1.76 mV | tt | transistors |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 (4,132 cycles) | no corner | Icarus |
| Logic setup and hold slack, routing | >= 0 ns, 0 | not built | slow, fast | flow |

## 3. Use

The project needs the machine's ngspice 45, Icarus Verilog, Verilator and the SKY130 PDK under PDK_ROOT, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in signoff/pending.

Set-up and tests:

```sh
make setup      # pip packages in requirements.txt
make test       # pytest on the record reader, the power sum and the I2 branch signs, and the DWA bench
```

The entry points are listed in the table below. Each prints what it runs.

| Target | Runs |
|---|---|
| `make typ` | the whole modulator on transistors at tt with the logic in d_cosim, for -0.25, 0 and +0.25 V DC, printing the mean code over 128 cycles after a 16-cycle reset |
| `make corners` | ota1_noise, int1_loop, int2_loop and int2_settle at tt, ss_cold and ff_hot |
| `make crossings` | the same block benches at five crossing corners of process, supply, temperature and passives, outside CI (benches/crossings.toml) |
| `make mc` | the loop benches and the modulator with fixed-seed mismatch at tt |
| `make core` | not built yet (the drawn shared integrator) |
| `make model` | not built yet (the real-number model) |
| `make datasheet` | not built yet |
| `make signoff` | `signoff run` on every configuration in signoff/ |

## 4. Documents

The review of the plan, with the test or run that covers each finding, is kept in coqui-sigma review, and the design failures met while building, with cause and fix, in coqui-sigma design notes. Both are in doc/.
