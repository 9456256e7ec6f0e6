# Crossing runs

The corners of the sign-off run put slow devices with low supply, cold and high passives, and fast devices with high supply, hot and low passives. The crossing runs take every bench once at three more combinations that the specification's ranges allow, plus HD3 at both ends of the trim bank, because those are where a block can stop working without any corner showing it. They are not part of CI. Run them with `make crossings`, which uses crossings/estra-crossings.toml (the sign-off configuration with the extra corners) and writes build/crossings/summary.txt.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_devices_low_passives | ss | 1.62 V | -40 C | low |
| fast_devices_high_passives | ff | 1.98 V | 85 C | high |

## Results

These figures come from `make crossings` on commit 699b1ab on 2026-12-25, with the extracted op-amp in both integrators (25 minutes, the three crossings and the two code runs side by side). Every binding row was met at every crossing (51 row results met). That run still ended with exit status 1, because crossings/run.sh then failed a bench whenever `signoff sim` exited non-zero, and it does so whenever any printed row misses, stretch rows and rows of fewer corners too; the script now judges a run by its printed rows alone.

| row | limit | fast_hot_low_supply | slow_devices_low_passives | fast_devices_high_passives |
|---|---|---|---|---|
| op-amp DC gain | 90 dB min | 150.9 dB | 160.5 dB | 158.7 dB |
| differential margin | 55 deg min | 76.7 deg | 88.7 deg | 94.8 deg |
| CMFB margin | 45 deg min | 84.5 deg | 94.8 deg | 93.1 deg |
| auxiliary margins | 45 deg min | 63.4 deg | 58.4 deg | 63.3 deg |
| error after trim at 27 C | 3 % max | 1.52 % | 0.84 % | 0.79 % |
| error at -40 and 85 C, code held | 10 % max | 4.46 % | 3.82 % | 3.44 % |
| Q after trim, against 0.707 (own row) | 3 % max | 1.35 % | 1.27 % | 0.87 % |
| HD3 at 1.2 Vpp | -66 dBc max | -80.0 dBc | -99.0 dBc | -75.8 dBc |
| passband gain | +-0.2 dB | -0.021 dB | -0.030 dB | -0.004 dB |
| output noise | 150 uVrms max | 70.9 uVrms | 54.9 uVrms | 79.0 uVrms |
| start-up time | 20 us max | 0.03 us | 0.03 us | 0.05 us |
| recovery from outputs at 0 V | 20 us max | 0.31 us | 0.33 us | 0.55 us |
| output common mode, fixed bias | 0.85 to 0.95 V | 0.888 V | 0.909 V | 0.872 V |
| supply power (limit at tt only) | 5.0 mW | 3.12 mW | 3.01 mW | 3.90 mW |

The untrimmed error at the default code is +30.8 %, +31.5 % and -23.9 % at the three crossings, which the bank trims to the figures above. The untrimmed-spread stretch row misses at two crossings (+30.8 % and +31.5 %) and the dynamic-range stretch row at fast_devices_high_passives (74.6 dB against 75 dB). The default-code row is judged at tt alone, so its figures at the crossings are printed and not judged.

HD3 at the ends of the trim bank, with the same code on both integrators (hd3_code bench):

| corner | code 0 | code 15 |
|---|---|---|
| slow_cold | -96.8 dBc | -98.6 dBc |
| fast_hot | -75.6 dBc | -107.4 dBc |

HD3 is lowest in margin at fast devices and high temperature (about 10 dB inside the limit at fast_devices_high_passives and at fast_hot with code 0). It has not been traced to a block yet.
