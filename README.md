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
| estra_lpf | design/estra_lpf.spice | the biquad: two op-amps, four banks, eight res_high_po resistors 5.73 um wide, the bias block; the RQ and Rin lengths are parameters |
| estra_opamp | design/estra_opamp.spice | telescopic first stage, cascode references, second stage, Miller compensation, CMFB, start-up pull-down, local bias |
| estra_auxp, estra_auxn | design/estra_auxp.spice, design/estra_auxn.spice | the auxiliary amplifiers that regulate the NMOS and PMOS cascodes |
| estra_bias | design/estra_bias.spice | 10 uA mirrors to both op-amps |
| estra_capbank | design/estra_capbank.spice | 7.5 pF fixed MIM plus a 4-bit bank of 0.4 pF units, nfet_01v8_lvt switches at the summing node, and a pfet_01v8 on each bit that holds an off unit's plate at vdd |
| estra_lpf4 | design/estra_lpf4.spice | fourth-order cascade: section A (Q 0.541) then section B (Q 1.307), one code for all eight banks |
| estra_iq | design/estra_iq.spice | matched I/Q pair: two estra_lpf channels with one code for all eight banks |

The op-amp is drawn in Magic by three Tcl scripts, layout/estra_auxp.tcl, layout/estra_auxn.tcl and layout/estra_opamp.tcl, which call the kit's device generators and draw every wire and via at explicit coordinates. The top cell places both auxiliary amplifiers, a common-centroid input quad with dummies, the Miller units each on its own wire, guard rings and metal3 supply rails, and labels every port and every stability break net on metal. `make layout` writes build/layout/estra_opamp.gds; signoff/estra_opamp.toml signs the drawn op-amp off (DRC in the kit's KLayout deck and in Magic's full rules, LVS, and its block bench on the extracted netlist), and signoff/estra.toml simulates that extracted netlist in both integrators for every row.

![estra_opamp layout](doc/estra_opamp_layout.png)

doc/estra_opamp_layout.png is rendered from the GDS by `make layout-png` (layout/render.py).

## Results

The whole .ci/run on a clean clone of commit 1225d5c on 2026-12-25, with an empty HOME, ended SIGNOFF PASS for both configurations: signoff/estra_opamp.toml (the drawn op-amp: DRC, LVS, its block bench on the extracted netlist and the layout fault) and signoff/estra.toml (the filter, the cascade and the I/Q pair), with every locked row met at tt, slow_cold and fast_hot and the extracted op-amp in every integrator. The worst corner of each row, each figure marked by the netlist it came from:

| row | limit | worst | at | source |
|---|---|---|---|---|
| op-amp DC gain in the network | 90 dB min | 154.3 dB | fast_hot | extracted |
| the same, 10 mismatch samples | 90 dB min | 122.4 dB | tt | extracted |
| op-amp DC gain at typical (stretch) | 110 dB min | 164.6 dB | tt | extracted |
| differential phase margin, codes 0, 6 and 15 | 55 deg min | 68.1 deg | fast_hot, code 0 | extracted |
| CMFB phase margin, codes 0, 6 and 15 | 45 deg min | 63.0 deg | fast_hot, code 0 (CI run of commit e1db234) | extracted |
| auxiliary loop margins | 45 deg min | 61.1 deg | tt | extracted |
| -3 dB frequency after trim at 27 C | 3 % max | 1.75 % | tt | extracted |
| -3 dB frequency at -40 and 85 C, code held | 10 % max | 4.44 % | tt | extracted |
| -3 dB frequency at the default code | +-5 % at tt | -2.47 % | tt | extracted |
| HD3 at 100 kHz, 1.2 Vpp differential | -66 dBc max | -99.0 dBc | slow_cold | extracted |
| output noise, 1 kHz to 2 MHz | 150 uVrms max | 71.6 uVrms | fast_hot | extracted |
| supply power | 5.0 mW max | 3.46 mW | tt | extracted |
| start-up time | 20 us max | 0.04 us | slow_cold | extracted |
| model against transistors, -3 dB frequency | 2 % max | 0.31 % | fast_hot | model against extracted |
| drawn op-amp alone in its block bench, DC gain | 90 dB min | 158.7 dB | fast_hot | extracted |

The bias block, the trim banks and the filter's resistors are simulated from their schematics in every run. The dynamic range stretch row is met (75.5 dB at fast_hot) and the untrimmed spread stretch row misses at fast_hot (+30.2 %, trimmed to 0.88 %). The blocker stretch row (two blockers at 1.5 and 2.5 MHz at full-scale input level, product at 0.5 MHz) misses at every corner, -55.7 dBFS at fast_hot against -66 dBFS, and the first op-amp's first stage sets it (doc/design-notes.md, Out-of-band blocker). The project's own rows (Q after trim within 3 % of 0.707 by a fit of the magnitude, 1.01 % at worst, the model's gain-bandwidth within 25 to 40 MHz, start-up from the dead state, the output common mode with a fixed bias, the two readings of OTA2's gain, the drawn op-amp's bias pin) are met at every corner. The four planted faults were caught in that run: one Miller unit a side (model_gbw), the start-up pull-downs on vss (startup_from_dead_state), one Miller unit left off its wire in the layout (lvs), and the cascade's two sections in the other order (cascade_node_gain, 1.38 to 1.41 of full scale). No log of the run shows an operating point from ngspice's transient fallback. doc/datasheet.md has every figure at every corner, the trim codes, the model, the error budget and the curves.

The fourth-order cascade and the matched I/Q pair reuse the blocks above, with extracted op-amps, and their rows are the project's own. Their worst figures in the same run:

| row | limit | worst | at | source |
|---|---|---|---|---|
| cascade -3 dB frequency after trim at 27 C | 3 % max | 1.60 % | tt | extracted |
| the same at -40 and 85 C, code held | 10 % max | 4.12 % | tt | extracted |
| cascade passband above DC | 0.3 dB max | 0.06 dB | slow_cold | extracted |
| cascade attenuation at 2 MHz, trimmed | 22 dB min | 23.5 dB | tt | extracted |
| cascade attenuation at 4 MHz, trimmed | 45 dB min | 47.4 dB | fast_hot | extracted |
| section A Q against 0.541 (magnitude fit) | 3 % max | 1.01 % | slow_cold | extracted |
| section B Q against 1.307 (magnitude fit) | 3 % max | 1.68 % | fast_hot | extracted |
| largest inner op-amp output | 1.0 of full scale max | 0.99993 | every corner | extracted |
| cascade HD3 at 100 kHz, 1.2 Vpp | -66 dBc max | -93.0 dBc | slow_cold | extracted |
| cascade output noise, trimmed | 150 uVrms max | 112.0 uVrms | fast_hot | extracted |
| cascade supply power | 10 mW max | 6.93 mW | tt | extracted |
| cascade start-up | 20 us max | 0.03 us | tt (CI) | extracted |
| cascade differential phase margin, four op-amps | 55 deg min | 82.8 deg | tt (CI) | extracted |
| I/Q gain difference at 0.1, 0.5 and 1 MHz, 10 samples | 0.05 dB max | 0.0166 dB | tt | extracted |
| I/Q phase difference, 10 samples | 0.5 deg max | 0.27 deg | tt | extracted |
| I/Q image rejection from the two (stretch) | 45 dB min | 52.3 dB | tt | extracted |
| I/Q crosstalk, 2 samples | -60 dB max | -175.5 dB | tt | extracted |
| I/Q supply power, 2 samples | 10 mW max | 7.08 mW | tt | extracted |

The cascade's start-up and phase margin rows and every I/Q row run at tt in CI, so that CI stays under 30 minutes. `make cascade-corners` and `make iq-corners` run them at slow_cold and fast_hot, and their figures are in doc/datasheet.md. Every one of them is met there, except the cascade's phase margin at slow_cold, where the cascade's stability deck finds no converged operating point with the 5.73 um resistors: every sweep falls back to ngspice's transient operating point, Newton from that state fails, and the bench fails without a figure. It stands open in signoff/pending.

## Getting started

You need ngspice 45, OpenVAF, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), the SKY130 kit under $PDK_ROOT, Python 3.11 with numpy, pytest and matplotlib (from PyPI: `python3 -m pip install numpy pytest matplotlib`, which .ci/run does too; matplotlib is needed by `make plots` and its tests), and the sign-off command `signoff`, which the project needs as a tool and does not contain. Only a run whose last line is SIGNOFF PASS is signed off.

Run the filter's response, trim and HD3 at the typical corner:

    make demo

Run the tests and the whole sign-off, which is the project's test command:

    make check

`make test` runs the measurement code's tests alone. Longer runs are make targets whose results are recorded in doc/:

| target | what it runs |
|---|---|
| `make model` | compiles the op-amp's Verilog-A model with OpenVAF into build/model |
| `make extracted` | extracts the drawn op-amp into build/extracted/estra_opamp.spice, which the model targets simulate |
| `make im3` | two-tone IM3 of the model filter and of the transistor filter at tt |
| `make trim-sweep` | every trim code on the model filter at the three corners |
| `make plots` | the datasheet's curves as PNGs in doc/, from runs under build/plots |
| `make datasheet-table` | rewrites the datasheet's performance table from the last whole sign-off run |
| `make budget` | the error budget beside the last whole sign-off run |
| `make cascade-corners` | the cascade's start-up and stability benches at slow_cold and fast_hot, which CI runs at tt |
| `make iq-corners` | the I/Q benches at slow_cold and fast_hot, which CI runs at tt |
| `make iq-sources` | the I/Q differences with mismatch on in one device group at a time |
| `make crossings` | every bench at the crossings of the supply, temperature and process ranges (doc/crossings.md) |
| `make layout` | draws the op-amp in batch Magic and writes build/layout/estra_opamp.gds |
| `make layout-png` | renders doc/estra_opamp_layout.png from that GDS with KLayout |

CI runs `.ci/run`, which installs the Python packages, checks that every tool is on the PATH (it fails when magic, netgen or klayout is missing), prints the open items of signoff/pending and calls `make check`. That builds the model and the layout from source and runs `signoff run` on every configuration in signoff/, the drawn op-amp's first. On a clean clone of commit 1225d5c with an empty HOME the whole of .ci/run took 17.7 minutes (1063 s) on 8 cores, with the cascade, the I/Q pair, the blocker bench and the stability bench at three codes in signoff/estra.toml, and both configurations ended SIGNOFF PASS.

## Open items

signoff/pending lists every row that is not met yet and every part of the specification that is not built yet, with its reason, and CI prints it. Every part of the specification is built. Two rows stand there. One is for the sign-off tool: its values.csv marks every filter row "schematic", because the bias block and the trim banks stay schematics beside the extracted op-amp. The other is outside CI: the cascade's stability bench at slow_cold finds no converged operating point with the 5.73 um resistors, so that corner of the cascade's phase margin row has no valid figure (three attempts in doc/design-notes.md, under Fourth-order cascade).
