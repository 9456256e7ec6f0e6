# Crossing runs

The corners of the sign-off run put slow devices with low supply, cold and high passives, and fast devices with high supply, hot and low passives. The crossing runs take every bench once at three more combinations that the specification's ranges allow, plus HD3 at both ends of the trim bank, because those are where a block can stop working without any corner showing it. They are not part of CI. Run them with `make crossings`, which uses crossings/estra-crossings.toml (the sign-off configuration with the extra corners) and writes build/crossings/summary.txt.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_devices_low_passives | ss | 1.62 V | -40 C | low |
| fast_devices_high_passives | ff | 1.98 V | 85 C | high |

## Results

These figures come from `make crossings` on commit c64089f on 2026-12-25, with the extracted op-amp in both integrators, the bank's off units parked on vdd and the 5.73 um filter resistors (17.7 minutes, the three crossings and the two code runs side by side). Every binding row was met at every crossing (51 row results met), and no log of the run shows an operating point from ngspice's transient fallback. The stability bench broke the differential and common-mode loops at codes 0, 6 and 15 and the auxiliary loops at code 6, and each margin row gives the lowest of them. The CMFB row comes from the stability bench alone, rerun on commit e1db234 with the command that `make crossings` gives it at each crossing, whose differential and auxiliary margins equal the rows above to the printed digit.

| row | limit | fast_hot_low_supply | slow_devices_low_passives | fast_devices_high_passives |
|---|---|---|---|---|
| op-amp DC gain | 90 dB min | 151.5 dB | 161.1 dB | 159.3 dB |
| differential margin | 55 deg min | 68.5 deg | 80.0 deg | 80.7 deg |
| CMFB margin (rerun, commit e1db234) | 45 deg min | 63.5 deg | 69.8 deg | 69.0 deg |
| auxiliary margins | 45 deg min | 63.4 deg | 58.4 deg | 63.3 deg |
| error after trim at 27 C | 3 % max | 0.79 % | 2.05 % | 0.86 % |
| error at -40 and 85 C, code held | 10 % max | 3.47 % | 5.04 % | 3.49 % |
| Q after trim, against 0.707 (own row, magnitude fit) | 3 % max | 0.94 % | 1.04 % | 0.60 % |
| HD3 at 1.2 Vpp | -66 dBc max | -89.0 dBc | -100.6 dBc | -106.4 dBc |
| passband gain | +-0.2 dB | -0.012 dB | -0.023 dB | +0.013 dB |
| output noise | 150 uVrms max | 71.8 uVrms | 55.0 uVrms | 79.6 uVrms |
| start-up time | 20 us max | 0.03 us | 0.03 us | 0.05 us |
| recovery from outputs at 0 V | 20 us max | 0.34 us | 0.35 us | 0.55 us |
| output common mode, fixed bias | 0.85 to 0.95 V | 0.888 V | 0.909 V | 0.872 V |
| supply power (limit at tt only) | 5.0 mW | 3.12 mW | 3.01 mW | 3.90 mW |

The untrimmed error at the default code is +30.2 %, +30.6 % and -24.3 % at the three crossings, which the bank trims to the figures above. The untrimmed-spread stretch row misses at the first two crossings and the dynamic-range stretch row at fast_devices_high_passives (74.5 dB against 75 dB). The default-code row is judged at tt alone, so its figures at the crossings are printed and not judged.

HD3 at the ends of the trim bank, with the same code on both integrators (hd3_code bench):

| corner | code 0 | code 15 |
|---|---|---|
| slow_cold | -99.3 dBc | -98.7 dBc |
| fast_hot | -108.2 dBc | -107.9 dBc |

With the off units floating, the run of commit 699b1ab read -75.6 dBc at fast_hot with code 0 and -75.8 dBc at fast_devices_high_passives, because the off switches' drain junctions rectified the output swing at 85 C. With the units parked on vdd the lowest HD3 of the crossings is -89.0 dBc, at fast_hot_low_supply (fast devices at 1.62 V and 85 C).
