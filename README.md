# ESTRA

ESTRA is the 1 MHz baseband channel filter of a 2.4 GHz low-power radio on SKY130. It is a fully differential, second-order Butterworth active-RC low-pass filter (a Tow-Thomas biquad) with a 1.00 MHz corner and 0 dB gain, and it drives a SAR ADC with a 1.2 Vpp differential full-scale signal. Each of its two integrators uses a two-stage Miller op-amp whose telescopic first stage is gain-boosted by nested regulated cascodes, and each integrator capacitor is a 4-bit MIM trim bank.

```
            +------------------ R21 (crossed) ---------------------+
            |    +----- RQ -----+                                  |
            |    +-- C1 bank ---+           +---- C2 bank ----+    |
in --Rin----+----+--(-)         |      +----+--(-)            |    |
                 |    OTA1 >----+--v1--R12  |    OTA2 >-------+----+-- out (4 pF)
                 +--(+)                     +--(+)
trim1[3:0] -> C1 bank    trim2[3:0] -> C2 bank    ibias -> estra_bias -> OTA1, OTA2
                                                   vcm (0.9 V) -> OTA1, OTA2
```

One half is drawn. The other half is its mirror, and R21 crosses from each output of OTA2 to the opposite summing node of OTA1, which gives the loop its sign inversion without a third amplifier.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.9 V, driven through 200 ohm per side |
| outp, outn | output | low-pass output, 1.2 Vpp differential full scale, 4 pF load each |
| trim1_0 to trim1_3 | input | first integrator code, static CMOS levels, LSB first |
| trim2_0 to trim2_3 | input | second integrator code, static CMOS levels, LSB first |
| ibias | input | fixed 10 uA sourced into the pin |
| vcm | input | 0.9 V common-mode reference, gate loads only |
| vdd, vss | supply | 1.62 to 1.98 V |

The default code is 6 (0110) on both integrators. Apply the code that the trim procedure gives to both integrators, because the -3 dB frequency follows the second integrator's capacitor almost alone.

## Blocks

| block | file | contents |
|---|---|---|
| estra_lpf | design/estra_lpf.spice | the biquad: two op-amps, four banks, eight res_high_po resistors, the bias block |
| estra_opamp | design/estra_opamp.spice | telescopic first stage, cascode references, second stage, Miller compensation, CMFB, start-up pull-down, local bias |
| estra_auxp, estra_auxn | design/estra_auxp.spice, design/estra_auxn.spice | the auxiliary amplifiers that regulate the NMOS and PMOS cascodes |
| estra_bias | design/estra_bias.spice | 10 uA mirrors to both op-amps |
| estra_capbank | design/estra_capbank.spice | 7.5 pF fixed MIM plus a 4-bit bank of 0.4 pF units, nfet_01v8_lvt switches at the summing node |

## Results

The whole sign-off run of commit 06ca949 on 2026-12-24 ended SIGNOFF PASS, with every locked row met at tt, slow_cold and fast_hot on the schematic. The op-amp is not drawn yet, so no figure comes from an extracted layout (see Open items). The worst corner of each row:

| row | limit | worst | at |
|---|---|---|---|
| op-amp DC gain in the network | 90 dB min | 155.5 dB | fast_hot |
| the same, 10 mismatch samples | 90 dB min | 115.5 dB | tt |
| differential phase margin | 55 deg min | 76.6 deg | fast_hot |
| CMFB phase margin | 45 deg min | 67.8 deg | fast_hot |
| auxiliary loop margins | 45 deg min | 63.9 deg | tt |
| -3 dB frequency after trim at 27 C | 3 % max | 1.22 % | tt |
| -3 dB frequency at -40 and 85 C, code held | 10 % max | 4.00 % | tt |
| -3 dB frequency at the default code | +-5 % at tt | +1.22 % | tt |
| HD3 at 100 kHz, 1.2 Vpp differential | -66 dBc max | -80.1 dBc | fast_hot |
| output noise, 1 kHz to 2 MHz | 150 uVrms max | 70.4 uVrms | fast_hot |
| supply power | 5.0 mW max | 3.67 mW | tt |
| start-up time | 20 us max | 0.05 us | slow_cold |
| model against transistors, -3 dB frequency | 2 % max | 0.079 % | tt |

The dynamic range stretch row is met (75.6 dB at fast_hot) and the untrimmed spread stretch row misses at fast_hot (+33.3 %, trimmed to 0.87 %). doc/datasheet.md has every figure at every corner, the trim codes, the model's IM3 and trim sweep and the error budget.

## Getting started

You need ngspice 45, OpenVAF, the SKY130 kit under $PDK_ROOT, Python 3.11 with numpy and pytest, and the sign-off command `signoff`, which the project needs as a tool and does not contain. Only a run whose last line is SIGNOFF PASS is signed off.

Run the filter's response, trim and HD3 at the typical corner:

    make demo

Run the tests and the whole sign-off, which is the project's test command:

    make check

`make test` runs the measurement code's tests alone. Longer runs are make targets whose results are recorded in doc/:

| target | what it runs |
|---|---|
| `make model` | compiles the op-amp's Verilog-A model with OpenVAF into build/model |
| `make im3` | two-tone IM3 of the model filter at tt |
| `make trim-sweep` | every trim code on the model filter at the three corners |
| `make budget` | the error budget beside the last whole sign-off run |
| `make crossings` | every bench at the crossings of the supply, temperature and process ranges (doc/crossings.md) |
| `make layout` | draws the op-amp in batch Magic and writes build/layout/estra_opamp.gds |
| `make layout-png` | renders doc/estra_opamp_layout.png from that GDS with KLayout |

CI runs `.ci/run`, which installs the Python packages, checks that every tool is on the PATH, prints the open items of signoff/pending and calls `make check`.

## Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not built yet, with its reason, and CI prints it. The op-amp's layout, its own analog configuration, the extracted netlist in both integrators and the layout fault are not built yet, so the rows that the specification judges on the extracted op-amp are met only on the schematic so far. The sign-off verdict above covers the configuration as it stands, and it does not cover those open parts.
