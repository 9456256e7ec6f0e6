# Crossing runs

The corners of the sign-off run put slow devices with low supply, cold and high passives, and fast devices with high supply, hot and low passives. The crossing runs take every bench once at three more combinations that the specification's ranges allow, plus HD3 at both ends of the trim bank, because those are where a block can stop working without any corner showing it. They are not part of CI. Run them with `make crossings`, which uses crossings/estra-crossings.toml (the sign-off configuration with the extra corners) and writes build/crossings/summary.txt.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_devices_low_passives | ss | 1.62 V | -40 C | low |
| fast_devices_high_passives | ff | 1.98 V | 85 C | high |

## Results

These figures come from `make crossings` on commit 06ca949 on 2026-12-24, on the schematic. Every binding row was met at every crossing (48 row results met).

| row | limit | fast_hot_low_supply | slow_devices_low_passives | fast_devices_high_passives |
|---|---|---|---|---|
| op-amp DC gain | 90 dB min | 152.6 dB | 161.3 dB | 161.2 dB |
| differential margin | 55 deg min | 75.9 deg | 90.0 deg | 94.9 deg |
| CMFB margin | 45 deg min | 68.3 deg | 75.2 deg | 73.5 deg |
| auxiliary margins | 45 deg min | 66.9 deg | 61.8 deg | 65.6 deg |
| error after trim at 27 C | 3 % max | 0.76 % | 0.17 % | 1.65 % |
| error at -40 and 85 C, code held | 10 % max | 3.49 % | 3.24 % | 4.72 % |
| HD3 at 1.2 Vpp | -66 dBc max | -80.1 dBc | -99.1 dBc | -75.5 dBc |
| passband gain | +-0.2 dB | -0.005 dB | -0.017 dB | +0.032 dB |
| output noise | 150 uVrms max | 70.6 uVrms | 54.0 uVrms | 77.6 uVrms |
| start-up time | 20 us max | 0.03 us | 0.03 us | 0.05 us |
| recovery from outputs at 0 V | 20 us max | 0.27 us | 0.19 us | 0.45 us |
| output common mode, fixed bias | 0.85 to 0.95 V | 0.890 V | 0.929 V | 0.876 V |
| supply power (limit at tt only) | 5.0 mW | 3.21 mW | 3.33 mW | 4.01 mW |

The untrimmed error at the default code is +33.2 %, +35.8 % and -21.6 % at the three crossings, which the bank trims to the figures above. The untrimmed-spread and dynamic-range stretch rows miss at some crossings (+35.8 % untrimmed at slow_devices_low_passives, 74.8 dB at fast_devices_high_passives). The default-code row is judged at tt alone, so its figures at the crossings are printed and not judged.

HD3 at the ends of the trim bank, with the same code on both integrators (hd3_code bench):

| corner | code 0 | code 15 |
|---|---|---|
| slow_cold | -96.8 dBc | -98.0 dBc |
| fast_hot | -75.6 dBc | -111.6 dBc |

HD3 is lowest in margin at fast devices and high temperature (about 10 dB inside the limit at fast_devices_high_passives and at fast_hot with code 0). It has not been traced to a block yet.
