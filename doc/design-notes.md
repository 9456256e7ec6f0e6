# ESTRA design notes

Each design failure met on the way is kept here with its cause and fix. Lines that count as attempts at a limit carry their date, what was tried, the figure, the cause and the next step.

## Filter and bank

- 2026-12-24, startup bench at tt: the transient stopped with "timestep too small" on the supply branch at 0.86 us of the 10 us ramp (supply near 0.16 V). Cause: the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) on each bank's summing node. Fix: the bank carries that junction as an estimated 100 fF capacitor to vdd, its value at 0.9 V reverse bias for a 300 um2 well, taken from an AC run of the kit's diode.
- 2026-12-24, opamp_gain bench with the stand-in op-amp: OTA1's gain read with a 1 Mohm excitation into its own summing nodes gave vid1 of 2e-12 V. Cause: at DC the second integrator forces OTA1's output to zero, so any excitation of OTA1 alone leaves its input at round-off. Fix: the excitation goes into OTA2's summing nodes, which puts about 16 mV on OTA1's output, and OTA2's gain is also read with the input driving the filter.
