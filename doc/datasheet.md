# ESTRA datasheet

ESTRA is a fully differential, second-order Butterworth active-RC low-pass filter (Tow-Thomas biquad) on SKY130 with a 1.00 MHz corner, 0 dB passband gain and a 4-bit MIM trim bank in each integrator. It drives a SAR ADC with 1.2 Vpp differential full scale. Each op-amp is a two-stage Miller amplifier whose telescopic first stage is gain-boosted by nested regulated cascodes (AuxP and AuxN, each a pair of folded cascodes on a cascoded flipped voltage follower).

Every figure below names its source: schematic (transistor-level SPICE of every block, with junction areas and estimated wire loads), model (the Verilog-A op-amp in the filter with kit passives), or Python (the error budget). No figure comes from an extracted layout yet, because the op-amp is not drawn yet (see signoff/pending).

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

Figures are from the whole sign-off run of commit 06ca949 on 2026-12-24 (`signoff run signoff/estra.toml`, SIGNOFF PASS, 5 minutes on 8 cores). Mismatch figures are the lowest of 10 fixed-seed samples at tt.

| figure | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| op-amp DC gain in the network, lower op-amp | 90 dB min | 166.2 dB | 166.4 dB | 155.5 dB | schematic |
| op-amp DC gain, mismatch, lowest of 10 | 90 dB min | 115.5 dB | | | schematic |
| differential phase margin, lower op-amp | 55 deg min | 92.1 deg | 107.7 deg | 76.6 deg | schematic |
| CMFB phase margin | 45 deg min | 73.7 deg | 80.3 deg | 67.8 deg | schematic |
| lowest auxiliary, nested and CASFVF margin | 45 deg min | 63.9 deg | 64.2 deg | 65.1 deg | schematic |
| -3 dB frequency at the default code, against 1.00 MHz | +-5 % at tt | +1.22 % | -20.09 % | +33.27 % | schematic |
| code picked by the trim procedure | | 6 | 1 | 14 | schematic |
| -3 dB error after trim at 27 C | 3 % max | 1.22 % | 0.28 % | 0.87 % | schematic |
| -3 dB error at -40 C and 85 C, code held | 10 % max | 4.00 % | 3.04 % | 3.60 % | schematic |
| HD3, 100 kHz, 1.2 Vpp differential out | -66 dBc max | -103.1 dBc | -97.3 dBc | -80.1 dBc | schematic |
| passband gain at 100 kHz | +-0.2 dB | +0.011 dB | +0.021 dB | -0.005 dB | schematic |
| output noise, 1 kHz to 2 MHz, trimmed | 150 uVrms max | 66.9 uVrms | 60.6 uVrms | 70.4 uVrms | schematic |
| dynamic range (stretch) | 75 dB min | 76.0 dB | 76.9 dB | 75.6 dB | schematic |
| supply power | 5.0 mW max at tt | 3.67 mW | | | schematic |
| start-up after a 10 us supply ramp | 20 us max | 0.03 us | 0.05 us | 0.03 us | schematic |
| recovery from outputs held at 0 V | 20 us max | 0.30 us | 0.27 us | 0.33 us | schematic |
| output common mode with a fixed 10 uA bias | 0.85 to 0.95 V | 0.900 V | 0.923 V | 0.881 V | schematic |
| model against transistors, -3 dB frequency | 2 % max | 0.079 % | 0.073 % | 0.005 % | model |

The untrimmed spread row (+-25 %) is a stretch row and misses at fast_hot (+33.3 %), where the bank still trims the filter to 0.87 %. The filter is always used trimmed.

## Trim

The bank is C = 7.5 pF + code x 0.40 pF on each of the four integrator capacitors, code 0 to 15, default 6 (0110). The trim procedure takes one AC sweep at 27 C with the default code, computes the capacitance that lands 1.00 MHz from the measured -3 dB frequency (which follows 1/C when both codes move together), rounds to the nearest code and applies it to both integrators. Apply the same code to trim1 and trim2.

The -3 dB frequency of each code on the model filter, from `make trim-sweep` on commit 06ca949 on 2026-12-24 (source: model, each corner at its own temperature):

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

The model replaces each op-amp by the Verilog-A view in model/estra_opamp.va (finite gain, dominant and second pole, a cubic input term and a sharp output limit, with the output common mode at vcm). Its parameters are taken at each corner from block simulations of the transistor op-amp loaded like OTA2, in the same run as the comparison (the model bench). The model's -3 dB frequency lies within 0.08 % of the transistor filter's at every corner in the run above.

Two-tone IM3 of the model filter at tt, from `make im3` on commit 06ca949 on 2026-12-24: tones at 90 and 110 kHz, 0.3 V differential peak each at the output, give -106.7 dBc at 70 kHz and -106.0 dBc at 130 kHz (source: model).

The error budget (`make budget`, estra/budget.py) predicts the untrimmed -3 dB error at 27 C from the kit's resistor and capacitor corners and the op-amp's A0, GBW and second pole taken from the model bench. Against the run above (source: Python, beside schematic):

| corner | predicted | transistors | code predicted | code picked |
|---|---|---|---|---|
| tt | +1.25 % | +1.22 % | 6 | 6 |
| slow_cold | -20.05 % | -20.09 % | 1 | 1 |
| fast_hot | +33.44 % | +33.27 % | 14 | 14 |

At each corner's own temperature the budget splits the error into causes. At fast_hot the resistors give +16.1 %, the capacitors +15.1 %, the temperature -4.2 %, and the op-amps' finite bandwidth +0.8 % with another +1.0 % from their second pole.
