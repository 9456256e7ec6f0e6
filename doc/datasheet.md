# ESTRA datasheet

ESTRA is a fully differential, second-order Butterworth active-RC low-pass filter (Tow-Thomas biquad) on SKY130 with a 1.00 MHz corner, 0 dB passband gain and a 4-bit MIM trim bank in each integrator. It drives a SAR ADC with 1.2 Vpp differential full scale. Each op-amp is a two-stage Miller amplifier whose telescopic first stage is gain-boosted by nested regulated cascodes (AuxP and AuxN, each a pair of folded cascodes on a cascoded flipped voltage follower).

Every figure below names its source: extracted (the op-amp's netlist extracted by Magic from its drawn layout, in both integrators, with the bias block, the trim banks and the filter's resistors from their schematics), schematic (transistor-level SPICE of every block), model (the Verilog-A op-amp in the filter with kit passives), or Python (the error budget). Layout gradients are not in any figure: the mismatch samples are the kit's random device mismatch, and the extraction gives capacitance only.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.9 V, driven through 200 ohm per side |
| outp, outn | output | low-pass output, 1.2 Vpp differential full scale, 4 pF load each |
| trim1_0 to trim1_3, trim2_0 to trim2_3 | input | integrator codes, static CMOS levels, LSB first; apply the same code to both |
| ibias | input | fixed 10 uA sourced into the pin |
| vcm | input | 0.9 V common-mode reference, gate loads only |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input | differential, common mode 0.9 V, 200 ohm per side |
| load | 4 pF on each output |
| bias | fixed 10 uA into ibias, 0.9 V on vcm |
| corners | tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low) |

## Performance

Figures are from the whole sign-off run of commit 699b1ab on 2026-12-25 (`signoff run signoff/estra.toml`, SIGNOFF PASS, 14 minutes on 8 cores), with the extracted op-amp in both integrators at every corner and mismatch sample. Mismatch figures are the lowest of 10 fixed-seed samples at tt.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| op-amp DC gain in the network, lower op-amp | 90 dB min | 164.0 dB | 164.7 dB | 153.7 dB | extracted |
| op-amp DC gain, mismatch, lowest of 10 | 90 dB min | 123.5 dB | | | extracted |
| differential phase margin, lower op-amp | 55 deg min | 91.3 deg | 107.1 deg | 77.3 deg | extracted |
| CMFB phase margin | 45 deg min | 93.1 deg | 104.2 deg | 83.6 deg | extracted |
| lowest auxiliary, nested and CASFVF margin | 45 deg min | 61.1 deg | 61.2 deg | 62.0 deg | extracted |
| -3 dB frequency at the default code, against 1.00 MHz | +-5 % at tt | -1.93 % | -23.49 % | +30.80 % | extracted |
| code picked by the trim procedure | | 6 | 0 | 14 | extracted |
| -3 dB error after trim at 27 C | 3 % max | 1.93 % | 1.39 % | 1.43 % | extracted |
| -3 dB error at -40 C and 85 C, code held | 10 % max | 4.91 % | 4.08 % | 4.38 % | extracted |
| Q after trim at 27 C (against 0.707) | 3 % max | 0.7044 (0.38 %) | 0.7169 (1.39 %) | 0.6971 (1.41 %) | extracted |
| HD3, 100 kHz, 1.2 Vpp differential out | -66 dBc max | -102.0 dBc | -97.5 dBc | -80.1 dBc | extracted |
| passband gain at 100 kHz | +-0.2 dB | -0.010 dB | -0.008 dB | -0.021 dB | extracted |
| output noise, 1 kHz to 2 MHz, trimmed | 150 uVrms max | 67.0 uVrms | 61.8 uVrms | 70.7 uVrms | extracted |
| dynamic range (stretch) | 75 dB min | 76.0 dB | 76.7 dB | 75.6 dB | extracted |
| supply power | 5.0 mW max at tt | 3.46 mW | | | extracted |
| start-up after a 10 us supply ramp | 20 us max | 0.03 us | 0.03 us | 0.05 us | extracted |
| recovery from outputs held at 0 V | 20 us max | 0.40 us | 0.24 us | 0.57 us | extracted |
| output common mode with a fixed 10 uA bias | 0.85 to 0.95 V | 0.889 V | 0.904 V | 0.878 V | extracted |
| model against transistors, -3 dB frequency | 2 % max | 0.19 % | 0.17 % | 0.14 % | model against extracted |
| op-amp gain-bandwidth loaded as OTA2 | 25 to 40 MHz | 29.7 MHz | 29.6 MHz | 30.2 MHz | extracted |

The untrimmed spread row (+-25 %) is a stretch row and misses at fast_hot (+30.8 %), where the bank still trims the filter to 1.43 %. The filter is always used trimmed. slow_cold takes code 0, the end of the bank, and lands 1.39 % high.

The drawn op-amp alone (signoff/estra_opamp.toml, run of commit 699b1ab on 2026-12-25, SIGNOFF PASS): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, 87,514 um2 (265 by 330 um), DC gain in its integrator network 168.4 dB (tt), 168.1 dB (slow_cold) and 158.7 dB (fast_hot) on the extracted netlist, and the ibias pin at 0.59, 0.31 and 0.86 V with 10 uA drawn out of it (source: extracted).

![estra_opamp layout](estra_opamp_layout.png)

## Trim

The bank is C = 7.5 pF + code x 0.40 pF on each of the four integrator capacitors, code 0 to 15, default 6 (0110). The trim procedure takes one AC sweep at 27 C with the default code, computes the capacitance that lands 1.00 MHz from the measured -3 dB frequency (which follows 1/C when both codes move together), rounds to the nearest code and applies it to both integrators. Apply the same code to trim1 and trim2.

The -3 dB frequency of each code on the model filter, from `make trim-sweep` on commit 06ca949 on 2026-12-24, before the filter resistors were rescaled and with the model's parameters from the schematic op-amp; it has not been rerun on the extracted op-amp yet (source: model, each corner at its own temperature):

| code | tt (MHz) | slow_cold (MHz) | fast_hot (MHz) |
|---|---|---|---|
| 0 | 1.3354 | 1.0851 | 1.7056 |
| 1 | 1.2677 | 1.0297 | 1.6193 |
| 2 | 1.2066 | 0.9798 | 1.5411 |
| 3 | 1.1511 | 0.9345 | 1.4701 |
| 4 | 1.1005 | 0.8932 | 1.4055 |
| 5 | 1.0541 | 0.8553 | 1.3463 |
| 6 | 1.0114 | 0.8205 | 1.2919 |
| 7 | 0.9722 | 0.7885 | 1.2417 |
| 8 | 0.9359 | 0.7590 | 1.1953 |
| 9 | 0.9021 | 0.7315 | 1.1522 |
| 10 | 0.8708 | 0.7060 | 1.1121 |
| 11 | 0.8414 | 0.6821 | 1.0748 |
| 12 | 0.8142 | 0.6599 | 1.0398 |
| 13 | 0.7885 | 0.6390 | 1.0071 |
| 14 | 0.7644 | 0.6195 | 0.9765 |
| 15 | 0.7418 | 0.6011 | 0.9475 |

## Model and error budget

The model replaces each op-amp by the Verilog-A view in model/estra_opamp.va (finite gain, dominant and second pole, a cubic input term and a sharp output limit, with the output common mode at vcm). Its parameters are taken at each corner from block simulations of the extracted op-amp loaded like OTA2, in the same run as the comparison (the model bench); the output limit comes from a slow ramp of the block's input. In the run of commit 699b1ab the model's -3 dB frequency lies within 0.19 % of the transistor filter's (extracted op-amps) at every corner, with A0 168.4, 168.2 and 158.9 dB, gain-bandwidth 29.7, 29.6 and 30.2 MHz and an output limit of 1.73, 1.33 and 1.91 V differential at tt, slow_cold and fast_hot (source: model parameters from extracted).

Two-tone IM3 of the model filter at tt, from `make im3` on commit 06ca949 on 2026-12-24, with the model's parameters from the schematic op-amp (not rerun since): tones at 90 and 110 kHz, 0.3 V differential peak each at the output, give -106.7 dBc at 70 kHz and -106.0 dBc at 130 kHz (source: model).

The error budget (`make budget`, estra/budget.py) predicts the untrimmed -3 dB error at 27 C from the kit's resistor and capacitor corners and the op-amp's A0, GBW and second pole taken from the model bench. Against the run of commit 699b1ab (source: Python, beside extracted):

| corner | predicted | transistors | code predicted | code picked |
|---|---|---|---|---|
| tt | -2.11 % | -1.93 % | 5 | 6 |
| slow_cold | -23.67 % | -23.49 % | 0 | 0 |
| fast_hot | +30.86 % | +30.80 % | 14 | 14 |

At tt the prediction sits 0.18 % below the transistors and rounds to the code below (5.48 against 5.52 codes). At each corner's own temperature the budget splits the error into causes. At fast_hot the resistors give +16.2 %, the capacitors +14.9 %, the temperature -4.1 %, and the op-amps' finite bandwidth +2.4 % with another +1.3 % from their second pole; the ideal filter of the drawn values (the design column) sits 4.15 % low at every corner, because RQ is set 12 % below its ideal value for the Q lift that the op-amps' finite bandwidth adds.
