# ESTRA design notes

Each design failure met on the way is kept here with its cause and fix. Lines that count as attempts at a limit carry their date, what was tried, the figure, the cause and the next step. Figures in these notes come from the bench that the line names, run with `signoff sim` at the corner it names, or otherwise from a scratch deck of the block alone (one op-amp in an integrator network, or one auxiliary amplifier on a stand-in cascode) at that corner, on the design as it stood on that date.

## Filter and bank

- 2026-12-24, startup bench at tt: the transient stopped with "timestep too small" on the supply branch at 0.86 us of the 10 us ramp (supply near 0.16 V). Cause: the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) on each bank's summing node. Fix: the bank carries that junction as an estimated 100 fF capacitor to vdd, its value at 0.9 V reverse bias for a 300 um2 well, taken from an AC run of the kit's diode.
- 2026-12-24, opamp_gain bench with the stand-in op-amp: OTA1's gain read with a 1 Mohm excitation into its own summing nodes gave vid1 of 2e-12 V. Cause: at DC the second integrator forces OTA1's output to zero, so any excitation of OTA1 alone leaves its input at round-off. Fix: the excitation goes into OTA2's summing nodes, which puts about 16 mV on OTA1's output, and OTA2's gain is also read with the input driving the filter.

- 2026-12-24, hd3 bench: with reltol = 1e-5 the operating point failed gmin and source stepping at tt and came only from ngspice's transient fallback. Fix: reltol = 1e-4, where true gmin stepping converges. HD3 at tt moved from -101.0 to -102.5 dBc, far below the -66 dBc limit, so the looser tolerance does not decide the row.
- 2026-12-24, startup_dead bench: with only an initial condition of 0 V on the outputs, the filter recovered during the supply ramp and the bench never reached the dead state (outputs at 0.87 to 0.89 V before the input ramp). Fix: bench switches hold every op-amp output at 0 V until 31 us, after the input common mode has risen. With the op-amp's start-up pull-down removed in a scratch copy, the outputs then stay at 6 mV at slow_cold and the settle measurement fails, so the bench shows the case.

### Stability at the bank's end codes

Since commit cbe0e73 the bottom plate of every off bank unit is parked on vdd, so an off unit loads its op-amp's output with its capacitance, about 6 pF at code 0 and nothing extra at code 15, where every unit is in the feedback path. The stability bench therefore breaks every loop of both op-amps at the default code 6, and the differential and common-mode loops again at codes 0 and 15. All codes run in one ngspice process, with alterparam of trim1 and trim2 and a reset between codes, and the fixture's trim pins are printed back and checked at each code. pm_differential, pm_cmfb and pm_auxiliary judge the lowest margin over every code that was run, and the log names the loop and code that set it. Each group's figure is also printed per code (pm_diff_code0_deg, pm_cm_code15_deg and so on).

The loops to repeat were chosen from a run at fast_hot with every loop broken at all three codes (the same bench with `--moved diff,cm,aux` in a scratch copy of the configuration, 1544 s). No auxiliary loop moved by more than 0.45 deg from code 6 (AuxP's differential loop in OTA2, 70.82 deg at code 6 and 70.37 deg at code 15), and the lowest auxiliary margin read 62.00 deg at all three codes. The differential loops moved by -1.9 to -3.2 deg at code 0 and +5.3 to +8.8 deg at code 15, and the common-mode loops by -1.7 and +2.7 deg. A fresh parse at code 0 (`--codes 0` in a scratch copy, tt) gives every differential and common-mode margin to the printed digit that the reset path gives.

Margins in deg from `signoff sim signoff/estra.toml stability --corner CORNER -j 1 --out build/stab/RUN` (runs tt, sc and fh), on commit f32b53c at slow_cold and fast_hot and 5e17735 at tt, which differ by a comment. The differential and common-mode figures are set by OTA2 at every code and corner, and OTA1 reads 3.2 to 21.3 deg higher.

| group | code | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| differential | 0 | 80.26 | 95.55 | 68.72 |
| differential | 6 | 83.34 | 99.51 | 70.62 |
| differential | 15 | 90.39 | 106.51 | 75.93 |
| common mode | 0 | 88.44 | 99.32 | 79.25 |
| common mode | 6 | 90.25 | 101.18 | 80.98 |
| common mode | 15 | 93.08 | 104.15 | 83.65 |
| auxiliary (AuxP common mode) | 6 | 61.08 | 61.21 | 62.00 |
| bench time | | 521 s | 608 s | 753 s |

Every row is met at every corner, and code 0 sets pm_differential and pm_cmfb at all three. The runs were made two at a time beside other work on the shared 8 cores, and none of their logs holds the transient fallback. The bench's minutes stays at 20, about twice the slow_cold time. At fast_hot the differential margin at code 6 (70.62 deg) lies 6.7 deg below the 77.3 deg of the sign-off run of commit a02b237, which came before the units were parked. The off units' 3.6 pF on each output at code 6 is the likely cause, and the earlier design was not rerun to confirm it.

- 2026-12-25, stability bench with the end codes, first cut with one session step a code (`signoff sim signoff/estra.toml stability --corner fast_hot -j 1`): the 72 AC runs of code 6 took longer than the session's 900 s guard (10 to 15 s a run, each operating point by dynamic gmin stepping, on 8 loaded cores), and the bench stopped with "no answer after 900 s". Fix: each loop is a session step of its own, so the guard times one loop's two sweeps. fast_hot then took 753 s in all.
- 2026-12-25, bank off units floating: an off unit's bottom plate had no DC path but its off switch, so the solver's transient fallback once left one bank's plates 0.58 V under their summing node at slow_cold, and at 85 C the off switch's drain junction rectified the output swing (HD3 -75.6 dBc at fast_hot with code 0 in the crossing runs of commit 699b1ab). Fix (commit cbe0e73): a pfet_01v8 on each bit (W = 2, 4, 8 and 16 um, L = 0.5 um, source on vdd, gate on the bit) holds an off unit's plate at vdd, so every junction of the bank stays reverse-biased. W = 2 um reads 6.2 kohm at ss, 1.62 V and -40 C in a scratch deck, about 2.5 ns with its 0.4 pF unit. The crossing runs of commit c64089f then read -108.2 dBc at fast_hot with code 0, and the differential margin at fast_hot reads 70.0 deg at code 6 and 68.1 deg at code 0 in the CI run of commit 69a5bc3, against 77.3 deg at code 6 with the units floating (run of commit a02b237), because the off units now load the output (Stability at the bank's end codes).

## Op-amp core

- 2026-12-24, first sizing at tt: output common mode 55 mV above vcm. The fixed loads carried 41.5 uA against a 124 uA tail because the mirrors' output resistances differ, and the CMFB's transconductance is only about 0.19 mS per side. Fix: the split ratio between the fixed loads and the CMFB-steered devices was re-centred. Steering twice the current with L = 0.5 um split devices made the offset worse (0.920 V at tt, 0.949 V at slow_cold) and raised the slow_cold 1/f corner to 63 kHz, so it was reverted. The remaining +25 mV at slow_cold and -20 mV at fast_hot is open (the startup bench's vocm_v shows it).
- 2026-12-24, CMFB pair at slow_cold: 17 mV below saturation. A standard PMOS diode needed 1.29 V of Vsg and pulled cmfb to 0.33 V. Fix: lvt diodes and lvt split devices put cmfb near 0.86 V.
- 2026-12-24, noise at tt: 8.27 nV/rtHz input-referred with a 120 uA tail and W = 40 um inputs, over the 8 nV/rtHz budget. The kit's input devices behave like a noise factor of about 1.6. Fix: 150 uA tail and W = 100 um inputs, 6.9 nV/rtHz.
- 2026-12-24, split devices at fast_hot: 0.075 to 0.093 V above saturation. Fix: widened to W = 80 um.
- 2026-12-24, compensation: crossover and margin swing with the nulling resistor, because the zero depends on the small difference between Rz and 1/gm2. l = 7.7 um crossed at 48 MHz at slow_cold and l = 5.5 um left 50 deg at fast_hot. Fix: l = 7.2 um (1.37 kohm), 39.1 MHz and 63.7 deg at the two extremes in the integrator test.
- 2026-12-24, open-loop output-stage HD3 at slow_cold: -41.4 dBc with a W = 60, L = 1 output PMOS against the plan's -46 dBc. The cause is top headroom (-51.9 dBc with the supply forced to 1.8 V at slow_cold). A lower-Vsg device raises l1 at fast_hot (W = 20, L = 0.35 put l1 at 1.534 V and left MCP 0.067 V of margin). W = 30, L = 0.5 gives -43.1 dBc. The closed-loop hd3 row is what the specification judges, and it is read by the hd3 bench at every corner.
- 2026-12-24, vrefy replica at the edge of saturation: one mismatch sample moved vrefy by +36 mV. Fix: the replica runs in triode, +7 mV.
- 2026-12-24, false operating point: the first start-up aid, an absolute-threshold detector tripping at 0.37 to 0.61 V, left the whole filter's DC operating point at tt with the outputs at 0.42 V and the pull-down half on, because OTA2's inputs sit at OTA1's output level and the input pairs take their tail current only above about 0.7 V. Fix: a comparator referenced to vcm, tripping at an output common mode of 0.67 to 0.71 V. Without the pull-down the outputs stay dead near 0.05 V at slow_cold.

- 2026-12-24, pm_differential at fast_hot: 55.5 deg against the 55 deg limit (OTA2, which drives the 4 pF load). At fast_hot gm2 was 0.87 mS, so 1/gm2 (1.15 kohm) had nearly caught up with Rz (1.18 kohm) and the zero had moved out. An output stage at 1.5 times the current with Rz at 1.37 kohm reached 79 deg at fast_hot, but left OTA1's loop flat near 0 dB from 30 to 150 MHz at slow_cold, where Rz - 1/gm2 put the zero at 23 MHz. With a lower Rz (l = 5.6 and 4.6 um) the 1.5 times stage gave 68.9 and 61.9 deg at fast_hot. Fix: the output stage at twice the current (xmo W = 60 um, 300 uA, sinks W = 150 um) and Rz of 0.95 kohm at tt, 76.4 deg at fast_hot. Supply power rose from 2.45 to 3.61 mW at tt.
- 2026-12-24, op-amp bias pin at slow_cold: the standard pfet_01v8 diode on the ibias pin dropped 1.45 V, so the pin sat at 0.17 V and the bias block's NMOS mirror left saturation (8.9 uA instead of 10 uA). Fix: the local bias mirror is pfet_01v8_lvt, and the pin now sits at 0.59 V (slow_cold), 0.90 V (tt) and 1.20 V (fast_hot).

## Auxiliary amplifiers

- 2026-12-24, AuxP sensed node 31 mV below vref. The CASFVF replica's drain sat at 0.27 V while the input devices' drains sat at 0.83 V, and the mirror ratios drifted with Vds. Fix: the replica's drain is held at the folding-node level by a regulated copy of the cascode branch, which brings the offset under 1 mV.
- 2026-12-24, AuxP load stack: 0.077 to 0.095 V above saturation, with about 0.32 V between vdd and the MCN gate at slow_cold. Fix: xmp1 widened from 40 to 120 um and xmpc1 from 20 to 90 um, load reference drop 0.17 V. The margins stay near 0.10 V because the resistor drop moves the wrong way over the resistor corners.
- 2026-12-24, nested-pair types: a PMOS pair cannot sense a node 0.17 to 0.33 V below vdd and an NMOS pair cannot sense 0.24 V. The pair type follows the sensed node's level, so both PMOS cascodes are regulated by NMOS pairs and AuxN's NMOS cascode by a PMOS pair.
- 2026-12-24, nested pairs under-margined (0.069 V on AuxP's pcas pair, 0.012 V on AuxN's ncas tail, 0.057 V on AuxN's pcas pair). Fix: a long standard NMOS pair lifted by body effect, a W = 4, L = 1 standard PMOS pair and short L = 0.35 lvt PMOS cascodes.
- 2026-12-24, aux loop crossover 28.6 MHz with 100 fF on the output and 3 uA per input device. Fix: more input current.
- 2026-12-24, nested loops at 60 to 100 MHz made a doublet beside the aux crossover and cut its margin to 36 deg. Fix: tails of 0.5 to 2 uA and 50 fF MIM on each pair output put them at 5 to 14 MHz.
- 2026-12-24, CASFVF loop: 1 deg at 98 MHz. Shunt capacitors of 0.4 and 1 pF gave 37 and 48 to 54 deg. Fix: 1.8 pF, 56 to 71 deg. Narrowing AuxP's shunt device put xmfc in triode at slow_cold, so AuxP relies on the capacitor alone.
- 2026-12-24, a single-side break hid the differential mode of the pair of aux loops, which couple through node p. With p held the first cut had 22 to 25 deg (AuxN) and 36 deg (AuxP). Fix: shorter inputs (L = 0.5 um), a narrower AuxP xmnc1, 8 uA in AuxN's cascodes, 56 to 61 deg. The stability bench breaks each aux pair in differential and in common mode.

- 2026-12-24, pm_auxiliary: 46.3 deg at slow_cold, on AuxP's differential-mode loop. A 100 fF MIM from each aux output to the rail lifted that loop to 71 to 73 deg but dropped AuxP's common-mode loop to 47.4 deg, AuxN's to 51.4 deg and the CASFVF loop to 50.6 deg at fast_hot, because the common-mode crossover fell onto the CASFVF crossover (22 to 26 MHz), where node p goes soft. Fix: a 50 fF MIM between g1 and g2, which loads the differential mode alone, and the CASFVF shunt capacitor raised from 1.8 to 5.0 pF (crossover 7 to 11 MHz). A 3.2 pF shunt capacitor left 59.5 deg with 20 % extra node capacitance against 65.2 deg for 5.0 pF. pm_auxiliary is now 63.8 deg or more.
- 2026-12-24, AuxP input devices at fast_hot: xmi1, xmi2 and xmr sit 0.052 V above saturation, against the plan's 0.1 V. Lowering the fold reference would help, but the xmnt and xmft tails have only 0.101 V at slow_cold. Open.

## Drawable schematic and layout

- 2026-12-25, drawable schematic at tt (`signoff sim signoff/estra.toml opamp_gain trim hd3 noise model stability startup startup_dead --corner tt --schematic`, before the filter resistors were rescaled), against the figures of the schematic before it was made drawable: op-amp gain 166.4 dB (166.2), pm_differential 91.3 deg (92.1), pm_cmfb 75.5 deg (73.7), pm_auxiliary 58.7 deg on AuxP's common-mode loop (63.9), HD3 -102.7 dBc (-103.1), noise 67.4 uVrms (66.9), power 3.46 mW (3.67), start-up from the dead state 0.19 us (0.30), output common mode 0.889 V (0.900). Power fell because the NMOS sinks now share xmn0's 2.5 um finger, so the mirror ratios are the drawn ones.
- 2026-12-25, Q of the trimmed filter on the schematic (trim bench): 0.7937 at slow_cold, 0.7864 at tt, 0.7771 at fast_hot, 9.9 to 12.2 % over 0.707. Cause: the op-amps' finite bandwidth lifts Q and lowers w0. Scaling RQ alone by 0.89 centred Q but moved the -3 dB frequency down by 10 %, and slow_cold then ran out of code (code 0, 5.99 % after trim). Fix: every filter resistor scaled by 0.909 (R = 14.55 kohm), then RQ set for the centre: after the rescale the trimmed Q read 0.7216 (slow_cold), 0.7147 (tt) and 0.7078 (fast_hot) with RQ at l = 79.89 um, and RQ moved to 79.02 um for the centre. RQ is set again on the extracted op-amps.
- 2026-12-25, whole `signoff run signoff/estra.toml` on the schematic with RQ at 79.02 um: the model bench stopped at fast_hot with "DC sweep must start at zero and rise", because one point of the block's DC sweep (input 0.11 V) came back as zeros after ngspice's gmin and source stepping. The measurement refused the garbled sweep, as it must. On the extracted op-amp the sweep is too slow as well: with the transfer-curve iteration limit raised (itl2 = 500) the model bench ran past its 10 minutes at slow_cold (`signoff sim signoff/estra.toml model --corner slow_cold`), and in a scratch run with the default limit a 45-point sweep took 149 s, with gmin stepping at the points. Fix: the output limit comes from a 50 us ramp of the input in a transient, resampled onto a 10 mV grid of inputs (8 s in a scratch run against 149 s for a 50 mV DC sweep, closed-loop limit 1.33 V both ways). The model bench then took 111 s at slow_cold.
- 2026-12-25, bench times at slow_cold on the extracted op-amp (`signoff sim signoff/estra.toml BENCH --corner slow_cold -j 1`, eight benches at once on 8 cores): opamp_gain 808 s for 11 runs (34 s to 2.3 min a run), stability 592 s (against its 10 minutes), hd3 280 s, noise 112 s, model 111 s (after the ramp), startup_dead 65 s, startup 47 s, trim 44 s. Each bench's minutes is now about twice its time.
- 2026-12-25, opamp_dc_gain_mismatch on the extracted op-amp at slow_cold, sample 9: -14.4 dB. The operating point held OTA1 with one output low, l2 at 1.61 V, AuxN's output gcp2 at 0 V and the pair's tail at 25 mV, and a 40 us transient from it stayed there, so it is a second stable state, not a solver artefact; a supply ramp reached the right state. The start-up comparator did not lift start (0.30 V): with cmsense low, qtail sat at 0.16 V and xmqt near triode, and the 3.2 uA of xmqs against the 4 uA tail left too little margin for the mismatch of the W = 1 um devices. Fix: xmqs at 2 uA (W = 1 um). With it, the same sample's operating point came out right (OTA1 gain 152.6 dB), also from a nodeset on the latched state. The trip moved from 0.65 to 0.70 V to 0.75 to 0.78 V of output common mode (comparator alone, ss, tt, ff), still 0.1 V or more below the normal common mode and above the 0.42 V false point that set the trip first.
- 2026-12-25, Q of the trimmed filter on the extracted op-amps (trim bench at each corner, RQ at 79.02 um): 0.7231 at slow_cold, 0.7105 at tt, 0.7032 at fast_hot (+2.27 % to -0.56 %). Fix: RQ at 78.33 um for the centre, which read 0.7169 (+1.39 %), 0.7044 (-0.38 %) and 0.6971 (-1.41 %), with the trimmed -3 dB frequency 1.39 %, 1.93 % and 1.43 % from 1 MHz. slow_cold sits at code 0 (untrimmed -23.5 %), so the filter resistors stay at 14.55 kohm: 1 % less would leave slow_cold 3.4 % high at code 0.
- 2026-12-25, layout, Magic's MIM rules: capm.11 wants 1.34 um from a MIM capacitor to any other metal3, and a metal3 strap that joins two MIM plates is flagged, so each unit has its own strap and units sit 8.1 um or more apart. Magic extracts a poly resistor's length as drawn, so the schematic's lengths are the drawn body lengths.
- 2026-12-25, layout, Magic drops the rpm implant of a poly resistor cell that was already written in the same session, which the aux scripts do before the top cell. Fix: the top script extracts the hierarchy once before it writes the GDS, which clears that state.

## Q in magnitude and the 5.73 um resistors

q_trimmed, cascade_q_a and cascade_q_b used to take the gain at the -90 deg point over the passband gain, which is Q only for a pure second-order response. The two op-amps add about 3 deg of excess phase near 1 MHz, which puts that point about 4 % below w0, where the gain stands about 4 % above Q. Q is now read by a least-squares fit of the magnitude in dB from 10 kHz to 3 MHz to H0 / (1 - x^2 + j x / Q) with x = f / f0 and H0, f0 and Q free (estra/trim.py, second_order_fit). A fit that leaves more than 0.05 dB rms is refused, because the response is then not second order, and the trimmed filter leaves 0.004 dB at tt. The -3 dB frequency of a true Butterworth is f0 itself, 6 % above that of the Q = 0.668 response that the filter had, so every resistor was lengthened with RQ.

Every filter resistor is 5.73 um wide, the kit's widest drawn width, for the I/Q pair's gain matching. Each length is solved from the kit's res_high_po model at that width (estra/kit_values.py), head included, and lies between 140 and 321 um.

Figures from `signoff sim signoff/estra.toml trim --corner CORNER -j 1` and `... cascade_ac ...`, at 27 C after the trim procedure, with the extracted op-amps and the bank's off units parked on vdd:

| design | corner | code | -3 dB after trim | Q (fit) |
|---|---|---|---|---|
| 2.85 um resistors, R 14.55 kohm, RQ 9.08 kohm (commit cbe0e73) | tt | 6 | not kept | 0.6672 |
| | slow_cold | 0 | not kept | 0.6767 |
| | fast_hot | 14 | not kept | 0.6615 |
| 5.73 um, R 15.68 kohm, RQ 10.34 kohm (commit 0636a4e) | tt | 5 | +1.75 % | 0.7067 |
| | slow_cold | 0 | +1.31 % | 0.7143 |
| | fast_hot | 13 | +0.88 % | 0.7000 |

| cascade (commit 0636a4e) | corner | code | -3 dB after trim | Q of section A (fit) | Q of section B (fit) |
|---|---|---|---|---|---|
| RQ_A 8.02 kohm, RQ_B 18.25 kohm | slow_cold | 0 | +1.38 % | 0.5467 | 1.3268 |
| | fast_hot | 13 | +0.51 % | 0.5372 | 1.2847 |

- 2026-12-25, q_trimmed by the magnitude fit, attempt 1 (trim bench at the three corners on commit cbe0e73 with the fit in place): Q 0.6672 (tt), 0.6767 (slow_cold) and 0.6615 (fast_hot), 5.6 %, 4.3 % and 6.5 % under 0.707, where the -90 deg reading had given 0.17 % at tt. Cause: RQ had been centred on the -90 deg reading. Next: RQ up by 0.707 over the geometric mean of the slow_cold and fast_hot Q (1.057), and every resistor up 6.0 %, the rise of f3dB / f0 from Q = 0.669 to 0.707.
- 2026-12-25, q_trimmed and f3db_trimmed, attempt 2 (trim bench at the three corners, 5.73 um resistors, R 15.44 kohm, RQ 10.17 kohm, working tree on commit cbe0e73): Q 0.7043 (tt), 0.7142 (slow_cold) and 0.6983 (fast_hot), met, but slow_cold landed +2.72 % at code 0, 0.28 % inside the row, because code 1 is a 5.3 % step down there. Fix: every resistor 1.5 % longer, so code 0 lands near +1.3 % at slow_cold and fast_hot needs code 13 of 15, and RQ 0.13 % longer for the centre. The default code then reads -2.47 % at tt.
- 2026-12-25, cascade_q_b, attempt 1 (cascade_ac at slow_cold and fast_hot, RQ_A and RQ_B scaled by the biquad's factors, working tree on commit cbe0e73): section B read 1.3678 (+4.69 %) at slow_cold and 1.3186 at fast_hot, section A 0.5350 and 0.5251. Cause: the fitted lift of each section differs from the biquad's. Fix: each section's RQ by its own centring factor (A 1.021, B 0.973), as in the table above.

## Fourth-order cascade

design/estra_lpf4.spice places two biquad sections in series, section A (Q 0.541) on the input and section B (Q 1.307) behind it, so that B's peaking never lands on a node that A has already brought to full scale. One code drives all eight banks. Each section takes its own RQ length through the biquad's parameter lq, and section B takes Rin at the full R (lin = 126.46 um), because A's op-amp drives it without a source resistance. The cascade's benches use benches/cascade_fixture.spice, which repeats the biquad fixture's source, load, bias and reference with one code (trim) and two 10 uA bias sources.

Each section's RQ was centred on the geometric mean of its trimmed Q at slow_cold and fast_hot. The Q lift of the extracted op-amps is about 14 % of Q in section A and 15 % in section B at tt, so RQ sits at 0.87 to 0.88 times Q x R in both sections (l = 59.31 um for A, 143.31 um for B).

### Results

The figures below come from `signoff sim signoff/estra.toml BENCH --corner CORNER -j 1` on the design of commit 95a9fc6, with cascade_hd3 as changed in commit 72397e8, one bench and one corner a run, with the extracted op-amp in all four op-amp places and the bias blocks and banks as schematics. The -3 dB frequency, passband, stopband, Q and node figures are read at 27 C after the trim procedure, the drift with the 27 C code held at -40 C and 85 C, and the noise at the corner's own temperature after trim. HD3, start-up and stability run at the default code.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| trim code (cascade_ac) | | 6 | 0 | 14 |
| untrimmed -3 dB frequency, printed | | -1.97 % | -23.85 % | +31.43 % |
| cascade_f3db_trimmed | 3 % max | 1.97 % | 1.81 % | 1.76 % |
| cascade_f3db_temperature | 10 % max | 4.71 % | 4.20 % | 4.46 % |
| cascade_passband | 0.3 dB max | 0 dB | 0 dB | 0 dB |
| cascade_stopband_2mhz | 22 dB min | 23.21 dB | 22.48 dB | 22.78 dB |
| cascade_stopband_4mhz | 45 dB min | 46.95 dB | 46.52 dB | 46.27 dB |
| cascade_q_a (Q of section A) | 3 % max | 0.39 % (0.5391) | 1.38 % (0.5487) | 1.42 % (0.5335) |
| cascade_q_b (Q of section B) | 3 % max | 0.45 % (1.3006) | 1.71 % (1.3289) | 1.67 % (1.2847) |
| cascade_node_gain | 1.0 max | 0.99994 | 0.99994 | 0.99994 |
| cascade_hd3 | -66 dBc max | -95.70 dBc | -91.55 dBc | -74.77 dBc |
| cascade_output_noise | 150 uVrms max | 104.74 uVrms | 97.16 uVrms | 110.20 uVrms |
| dynamic range, printed | | 72.15 dB | 72.80 dB | 71.71 dB |
| cascade_supply_power (tt only) | 10 mW max | 6.93 mW | 6.02 mW | 7.80 mW |
| cascade_startup_time (tt in CI) | 20 us max | 0.03 us | 0.05 us | 0.05 us |
| cascade_pm_differential (tt in CI) | 55 deg min | 91.33 deg | 107.17 deg | 77.37 deg |

Every row is met at the three corners. The lowest phase margin is that of section B's second op-amp, which drives the 4 pF loads, at every corner. At 2 MHz the stopband has 0.48 dB to spare at slow_cold, where the trimmed corner lands 1.8 % high. The 2 MHz and 4 MHz figures lie about 1.3 and 1.5 dB under the ideal response of two second-order sections with the fitted Q and natural frequencies (0.978 and 1.028 MHz at slow_cold), so a code that lands near +2.7 % would leave about 0.2 dB at 2 MHz.

The node row reads the largest amplitude from 10 kHz to 2 MHz on the six op-amp outputs inside the cascade, against the amplitude that the cascade's outputs carry at 10 kHz, which is the full scale of the ADC behind it. Section A's second op-amp sets it at 10 kHz, where it carries the output's own level. The cascade's own outputs are left to the passband row, because any passband peaking puts them above their level at 10 kHz, and, read against the input instead, they stand at the DC gain, which the fixed 200 ohm source moves by about 0.1 % over the resistor corners (1.0016 at slow_cold). The bench prints that figure for all eight outputs as node_gain, and it is not judged. The band-pass nodes stay well below it: section B's first op-amp peaks at 0.68 of full scale near 0.91 MHz at slow_cold (0.66 at fast_hot) and section A's at 0.50 near 1.07 MHz, below the plan's 0.76 and 0.54, because the band-pass gain at w0 is RQ / Rin and the lift lets RQ sit 12 % under Q x R.

### Bench times and CI

Each bench was timed once at slow_cold with `signoff sim ... --corner slow_cold -j 1`, two or three of them at once on the shared machine. Each bench's minutes is about twice that time.

| bench | slow_cold | tt | fast_hot | minutes | corners in CI |
|---|---|---|---|---|---|
| cascade_ac | 68 s | 89 s | 87 s | 3 | all three |
| cascade_noise | 68 s | 92 s | 76 s | 3 | all three |
| cascade_hd3 | 140 s | 132 s | 161 s | 5 | all three |
| cascade_startup | 140 s | 127 s | 149 s | 5 | tt |
| cascade_stability | 804 s | 208 s | 232 s | 30 | tt |

All five benches take 20 CPU-minutes at slow_cold alone, against a budget of about 7 a corner for the cascade. cascade_startup_time and cascade_pm_differential therefore run at tt in CI, and `make cascade-corners` runs their two benches at slow_cold and fast_hot. The slow_cold and fast_hot figures of those two rows in the table above come from the same `signoff sim` commands that the target makes, started by hand into another run folder. `make cascade-corners` on commit cf70b4a then took 22.7 minutes and read the same figures: start-up 0.05 us at both corners (6.02 and 7.80 mW), differential phase margin 107.17 deg at slow_cold and 77.37 deg at fast_hot, both on section B's second op-amp. With this split, CI spends about 4.6 CPU-minutes at slow_cold, 5.4 at fast_hot and 10.8 at tt on the cascade, about 21 in all (7 a corner), plus about 4 for the planted fault, which reruns cascade_ac at each corner.

At slow_cold the stability deck finds no operating point by gmin or source stepping and ngspice falls back to a transient one, about 90 s before each of the eight sweeps. The same circuit without the probes converges by gmin stepping, and so does the circuit with probes on section A's op-amps alone, but not with probes on section B's. A nodeset of every node from a converged run did not help. At tt a 1 Tohm shunt on every node (the bench's --options rshunt=1e12) lets gmin stepping converge, and it moved no margin by more than 0.02 deg against a run without it. fast_hot converges with it as well.

The third harmonic of the tone settles slowly. At fast_hot the last two periods read -67.5 dBc after 30 us, -72.3 dBc after 60 us and -76.2 dBc after 100 us, falling about 30 % every 10 us, so the bench analyses the last five periods of 100 us, as the biquad's does. A 50 ns step reads the same as 20 ns within 0.01 dB, and a 5 ns step the same as 20 ns.

### Attempts

- 2026-12-25, cascade_q_a, cascade_q_b and cascade_stopband_2mhz, first cut (cascade_ac at tt, working tree on commit 1605fed): RQ set from the biquad's lift read as a fixed shift of 1/Q (l = 61.28 um for A, 132.91 um for B) gave Q 0.5587 for A (+3.23 %), 1.2088 for B (-7.48 %) and 21.90 dB at 2 MHz. Cause: the lift is a nearly fixed fraction of Q (about 14 % in A, 15 % in B), not a fixed shift of 1/Q. Next: each RQ scaled by its section's Q error, then centred between slow_cold and fast_hot, after which the 2 MHz stopband read 23.21 dB at tt.
- 2026-12-25, cascade_pm_differential at slow_cold (cascade_stability at commit 95a9fc6, minutes = 10): the bench ran past its 10 minutes and gave no figure, because each sweep falls back to a transient operating point. Next: the row runs at tt in CI and at slow_cold from make cascade-corners, with minutes = 30.
- 2026-12-25, cascade_pm_differential at slow_cold, the 107.17 deg of `make cascade-corners` on commit cf70b4a: every sweep took its operating point from the transient fallback, which need not be a DC solution (see Measurement code), so the figure is not valid, and the benches refuse it since commit bfe7ecf. Next: find why the probed cascade does not converge by gmin stepping at -40 C (the unprobed cascade and the one with probes on section A alone do), for example by a nodeset of the bank's unit nodes at their summing nodes, as the I/Q study found for its bank.
- 2026-12-25, cascade_stability at slow_cold after the bank's off units were parked (`signoff sim signoff/estra.toml cascade_stability --corner slow_cold -j 1 --out build/stab/cascade_sc`, commit 5e17735, whose stability bench runs each loop as a step of one ngspice session): every operating point came from dynamic gmin stepping and the log holds no transient fallback. The run took 192 s against 804 s before, and read 113.79 and 112.81 deg for section A's op-amps, 113.90 deg for section B's first and 99.51 deg for its second (pm_diff_deg). The bench's command and its place in CI were left as they were.

- 2026-12-25, cascade_pm_differential at slow_cold after the 5.73 um resistors, attempt 1 (`make cascade-corners` on commit 0636a4e, 20 minutes, and `signoff sim signoff/estra.toml cascade_stability --corner slow_cold -j 1` on commit 1b0506d, which solves a fallback again by Newton): every sweep falls back to the transient operating point, and Newton from the fallback's state (559 nodes set, stepping off) falls back again, so the bench fails without a figure. The 98.89 deg that the make target printed came from the fallback and is not valid. On the 2.85 um design of commit 5e17735 the same bench had converged by dynamic gmin stepping (99.51 deg), and fast_hot converges now (70.09 deg). Cause: not found; the cascade without probes converges, and the probes add only zero-volt sources and zero-ampere injections at DC. Next: more stepping.
- 2026-12-25, cascade_pm_differential at slow_cold, attempt 2 (the same bench in a scratch copy of the configuration with `--options rshunt=1e12,gminsteps=100,srcsteps=100`, commit 1b0506d): ngspice then takes spice3 gmin stepping, which fails as well as 100 source steps, and Newton from the fallback's state falls back again. Next: another linear solver.
- 2026-12-25, cascade_pm_differential at slow_cold, attempt 3 (scratch copy with `--options rshunt=1e12,klu`, commit 1b0506d): dynamic gmin, true gmin and source stepping fail with KLU too, and Newton from the fallback's state falls back again. The row is judged at tt in CI and at fast_hot by the make target; at slow_cold it stays open in signoff/pending with no valid figure. Next, outside this round: find which node of the probed cascade Newton cannot settle, for example by comparing the fallback's state with the unprobed cascade's converged operating point node by node.

## CI time

- 2026-12-25, whole .ci/run on a clean clone of commit 829793a with an empty HOME, with the cascade and the I/Q pair in signoff/estra.toml: 1035 s (17 minutes) on 8 cores, 100 CPU-minutes, both configurations SIGNOFF PASS. `make signoff` on commit a02b237 took 19 minutes beside a `make plots` run on two cores. The biquad alone took 701 s for the whole .ci/run on commit c0c3421.
- 2026-12-25, whole .ci/run on a clean clone of commit cb5b21d (the code of 829793a, after the check and the nodeset were taken back): 868 s on 8 cores, 80 CPU-minutes, both configurations SIGNOFF PASS, and no log of its sign-off runs holds the transient fallback.
- 2026-12-25, whole .ci/run on a clean clone of commit 69a5bc3 with an empty HOME, with the stability bench at three codes and the blocker bench: 1317 s (22 minutes) on 8 cores, 135 CPU-minutes, beside a one-core `make im3` for its first 4 minutes. signoff/estra_opamp.toml ended SIGNOFF PASS and every row of signoff/estra.toml was met (36 of 36 items), but its faults check failed, because the cascade fault's patch no longer applied to the resized design/estra_lpf4.spice, and a patch that does not apply is no catch. Fix: the patch was made again on the new file (commit 1225d5c); in a fault run of it the inner op-amp output reads 1.38 to 1.41 of full scale.
- 2026-12-25, whole .ci/run on a clean clone of commit 1225d5c with an empty HOME: 1063 s (17.7 minutes) on 8 cores, 114 CPU-minutes, both configurations SIGNOFF PASS, every figure equal to that of the run of commit 69a5bc3, the cascade fault caught (inner op-amp output 1.38 to 1.41 of full scale), and no log of its sign-off runs holds the transient fallback.
- 2026-12-26, whole .ci/run on a clean clone of commit c3cacac with an empty HOME, with patience = 3: 2989 s (49.8 minutes) on 8 cores, 307 CPU-minutes, both configurations SIGNOFF PASS, its values.csv equal line for line to that of the run of commit e1db234 (48.1 minutes), and no log of its sign-off runs holds the transient fallback.

## Measurement code

- 2026-12-24, the one-process ngspice session hung at random because select() cannot see text that Python had already buffered. Fix: the session reads the raw pipe.
- 2026-12-24, Tian's formula: one current ratio had its sign swapped. The loaded-loop test caught it (1500 read for 750). Fix: the ratio reads Ia/Ib.
- 2026-12-24, an ideal driver in a test loop divided by zero. Fix: the formula is written without fractions, so T falls back to the voltage-injection ratio.
- 2026-12-24, a common-mode break at the op-amp outputs read about -390 dB on the stand-in filter and never crossed 0 dB, as the review predicted. The bench breaks the common-mode loop at cmfb.
- 2026-12-24, signoff also reads stderr for figures, so progress lines never contain an equals sign.
- 2026-12-25, an operating point from ngspice's transient fallback gave a false I/Q figure at slow_cold (0.0900 dB on sample 8, with one bank's floating unit nodes 0.58 V below their summing node, where a converged point reads 0.0522 dB). Fix: estra/ngspice.py refuses any command-bench analysis whose log holds "Transient op started" (commit bfe7ecf). The logs of the clean-clone CI run of commit 829793a hold no such line, so no CI figure came from the fallback. The cascade's stability deck at slow_cold and I/Q sample 8 at slow_cold fall back, so `make cascade-corners` and `make iq-corners` now fail there. The crossing runs of doc/crossings.md were made before this check and were not rerun.
- 2026-12-25, with that check the clean-clone CI run of commit 65c6186 failed its faults check: under the Miller fault the model filter at slow_cold (model card with GBW 117 MHz and k3 of -31239 /V2) found no operating point by gmin or source stepping, the bench stopped on the transient fallback, and a crash is no catch. Fix: the model filter deck sets each bank's unit nodes, which float when their switch is off, to the summing nodes' 0.9 V with .nodeset. The faulted bench then converged by gmin stepping at all three corners and missed model_gbw (117.2 to 119.0 MHz), and the product's model bench at slow_cold read 0.17042 % against 0.17045 % before (`signoff sim signoff/estra.toml model --corner slow_cold -j 1`).
- 2026-12-25, the clean-clone CI run of commit d577ee4 then failed on the product: with the nodeset, the model filter at fast_hot fell back to the transient operating point, where it had converged by gmin stepping without one, so model_f3db and model_gbw gave no value there. The check and the nodeset were both taken back, and the code is again that of commit 829793a, whose CI logs hold no fallback. Next, in its own issue: a bench that meets the fallback solves again from a converged start (a nodeset on retry only, or the banks' unit nodes parked), and then the check returns with the cascade's and the I/Q pair's slow_cold runs on converged points.
- 2026-12-25, the mechanism since commit 4328791: a command bench whose analysis shows the transient fallback ("Transient op started") takes the fallback's state from an operating point of the same circuit (its deck with the session's alterparam, option and reset lines), sets every node to it with .nodeset, turns gmin and source stepping off (`.options gminsteps=0 srcsteps=0`) and runs the analysis again in a separate ngspice, and it fails if ngspice falls back again or reports an error (estra/ngspice.py, resolve). The deck benches that solve an operating point (opamp_gain, hd3, cascade_hd3, iq_crosstalk, and hd3_code of the crossings) read their run.log in the post script and fail on the fallback; startup, startup_dead and cascade_startup run their transients with uic and solve none ("Operating point simulation skipped by 'uic'").
- 2026-12-25, test deck for the re-solve: ngspice 45 raises any itl1 under 100 to 100 (itl1 = 1 to 4 left a three-diode chain converging in 6 iterations), so no lowered limit makes Newton fail. Fix: tests/cases/transient_fallback.spice has an exponential load without junction limiting, from which Newton needs more than 100 iterations from zero, and, for the case that must fail, a node with no DC solution at all, where the fallback still reports success.
- 2026-12-25, iq_crosstalk at tt on commit cbe0e73 before the check (`signoff sim signoff/estra.toml iq_crosstalk --corner tt -j 1`, beside six other ngspice runs on the 8 cores): sample 1 ran past the bench's 6 minutes after dynamic and true gmin stepping failed and source stepping converged, so its rows gave no value. Cause: the load, since the same run on a lighter load took 7.4 minutes for both samples. With the check both samples read as without it (-176.19 and -174.98 dB, 7.0827 and 6.8468 mW), so the minutes were not changed.
- 2026-12-25, the re-solve on the bank before commit cbe0e73 (unit nodes floating) with the Miller fault, model bench at slow_cold in a scratch copy: the model filter fell back, every bank node of the fallback's state sat within 0.04 mV of 0.9 V, and Newton from it fell back again (the faulted card has k3 = -31239 /V2), so the bench failed with that message and gave no figure. With the parked bank the faulted bench converges by dynamic gmin stepping and misses model_gbw at 117.22 MHz.
- 2026-12-25, check of the re-solve on the product: in a scratch copy whose command-bench decks carry `.options gminsteps=0 srcsteps=0`, all four AC analyses of the trim bench at slow_cold fell back, Newton from each fallback's state converged (285 nodes set), and every figure equalled that of the plain run, which converges by dynamic gmin stepping, to five digits (drift_error_pct 5.337 against 5.3373 %).
- 2026-12-25, runs on commit 4328791 (`signoff sim signoff/estra.toml BENCH --corner CORNER -j 1`): model at slow_cold (model_gbw 29.62 MHz, model_f3db 0.272 %) and fast_hot (30.20 MHz, 0.402 %), opamp_gain at slow_cold with its 10 samples (lowest 122.1 dB), hd3 at slow_cold (-98.73 dBc), the model bench at slow_cold with the Miller fault (model_gbw missed at 117.22 MHz), and, for the open slow_cold items, cascade_stability (pm_diff_deg 99.51 deg, 3.1 minutes) and iq_ac with its 10 samples (largest gain difference 0.0317 dB on sample 9, phase 0.269 deg) at slow_cold: no log holds the transient fallback, and every operating point came from dynamic gmin stepping or source stepping. The I/Q samples no longer repeat the draws of the table above (sample 8 reads 0.0181 dB), most likely because the bank's new pfets take their own mismatch draws.
- 2026-12-25, the CMFB loop was broken inside its own diode on the extracted op-amp. The stability bench took every MOS with its gate on the broken net and its drain elsewhere for a load, and Magic writes one finger of the CMFB diode xmcd source first (X163 vdd cmfb cmfb vdd), so that finger's gate went to the probe's load side and a third of the diode's transconductance was counted inside the loop. pm_cmfb read 88.3, 99.2 and 79.1 deg at tt, slow_cold and fast_hot in the CI run of commit 1225d5c, and the common-mode rows of the table under Stability at the bank's end codes came from the same break. Fix (commit c6d4109): a MOS is a load only when neither its drain nor its source is on the net. On the case in tests/cases (a two-finger diode with one finger written source first) the old rule read 105.4 deg against 87.0 deg for the same circuit written drain first. Listing the load terminals of every loop under both rules changed only x163:g of cmfb in the extracted op-amp. The clean-clone CI run of commit e1db234 reads pm_cmfb 68.8, 75.4 and 63.0 deg, OTA2 at code 0 at every corner, and every differential and auxiliary figure as in the run of commit 1225d5c (79.7, 94.9 and 68.1 deg, and 61.1, 61.2 and 62.0 deg). The stability bench at the three crossings, with the command that `make crossings` gives it (commit e1db234, 1577 to 1692 s each, no transient fallback), reads pm_cmfb 63.5, 69.8 and 69.0 deg, where `make crossings` of commit c64089f read 80.0, 90.5 and 88.0 deg, and its differential and auxiliary margins equal that run's. `make plots` on commit e1db234 took 54.7 minutes, beside those runs for its first half, and changed only the loop-gain plot.
- 2026-12-25, the stability bench ran past its 20 minutes at tt on the machine of that fix (`signoff sim signoff/estra.toml stability --corner tt -j 1` on commit c6d4109, 35 of the 36 loops of code 6 done), where the table under Stability at the bank's end codes records 521 s. One AC run of its deck alone took 29 to 31 s, 24 s of it in the operating point's dynamic gmin stepping, with the old and the new break alike, and the trim bench at slow_cold took 63 s against 44 s recorded. Fix (commit e1db234): patience = 3 in signoff/estra.toml triples every bench time-out. In the clean-clone CI run of commit e1db234 the stability bench took 1582, 1701 and 1912 s at tt, slow_cold and fast_hot, and five more benches ran past their own minutes at one corner or more (read from the times of each run folder's files): hd3 663 to 738 s against 10 minutes, model 305 to 311 s against 4, iq_crosstalk 403 and 454 s against 6, cascade_hd3 310 s at fast_hot against 5, and blocker 148 to 161 s against 2, so the whole machine is slower and the time-outs are raised together rather than one bench at a time.

## Planted faults

- 2026-12-24, the start-up fault was not caught by the first whole run: the settle measurement stopped with an error when the outputs ended at 4 mV, and a crash is no catch. Fix: an output common mode that ends outside its band is reported as the whole record after the start (at least 40 us, twice the start-up limit), so the row fails with a figure.

- The start-up fault grounds the pull-down gates. With it, the startup_dead bench leaves the outputs at 6 mV at slow_cold and the settle measurement fails.
- The Miller-capacitor fault draws both capacitors 19 um square. In a scratch run of the model bench at tt it moved the model's gain-bandwidth from 32.4 to 317.7 MHz, and the stability bench read pm_differential of 18.9 deg at tt and 12.4 deg at fast_hot.
- The cascade fault wires section B to the input and section A behind it. On a scratch clone with the patch applied, `signoff sim signoff/estra.toml cascade_ac --corner tt -j 1` read cascade_node_gain 1.3594 at 0.87 MHz (1.3477 at fast_hot), with the trimmed -3 dB frequency, drift, passband and stopband rows met, the stopband within 0.005 dB and the -3 dB frequency within 0.05 % of the product's. The section Q rows miss as well, since each section is then fitted from the other's output. The product reads 0.99994 at all three corners.

## Datasheet and model targets

- 2026-12-25, the model targets now build their cells as signoff does for the benches: a cell with a layout key in signoff/estra.toml (the op-amp) is read from build/extracted/estra_opamp.spice, which `make extracted` writes with `signoff extract signoff/estra_opamp.toml estra_opamp` (6 s), and a missing extraction stops the target. The file was identical, below its title line, to the op-amp netlist that `signoff sim` wrote for the trim bench.
- 2026-12-25, `make im3` on commit 8596afd, tt, two tones at 90 and 110 kHz of 0.3 V differential peak each: the model filter reads -106.0 dBc at 70 kHz and -105.1 dBc at 130 kHz, the transistor filter with extracted op-amps -111.2 and -109.5 dBc. The run took 604 s on one core, 512 s of it in the transistor filter's 300 us transient at reltol 1e-5. The model reads 4 to 5 dB high because its cubic term is fitted to one point (the block's HD3 at 100 kHz and 1.2 Vpp), so it is a bound from above rather than a prediction of IM3.
- 2026-12-25, `make trim-sweep` on commit 8596afd took 323 s on one core (100 to 118 s a corner). At each corner's own temperature the model filter's code 6 gives 0.9788 MHz (tt), 0.7843 MHz (slow_cold) and 1.2674 MHz (fast_hot). At -40 C code 0, which the 27 C trim procedure picks at slow_cold, reads 3.9 % high (1.0394 MHz) and code 1 reads 1.4 % low. The procedure trims at 27 C (1.39 % at code 0 on the transistors) and holds the code, which the drift row covers (4.08 % at slow_cold).
- 2026-12-25, first `make plots` stopped after the trim run: `signoff sim` exits non-zero when the default-code row (judged at tt alone in sign-off) reads -23.5 % and +30.8 % at the other corners. Fix: the target ignores that exit and checks instead that the run's values.csv holds the bench's trimmed figure at all three corners, so a bench that fails at any corner still stops the target.
- 2026-12-25, plot runs at tt on the extracted op-amp (`signoff sim signoff/estra.toml BENCH --corner tt -j 1 --out build/plots/BENCH`, on commit 8596afd): hd3 230 s, noise 31 s, stability 622 s, and trim 58 s for all three corners with -j 2. No bench was added to signoff/estra.toml for the plots.
- 2026-12-25, `make plots` on commit 3b0a93c took 1195 s (its trim sweep 289 s, then the trim, hd3, noise and stability runs) and failed, as it must, on the cascade curve, because signoff/estra.toml has no cascade_ac bench on this branch. Every other curve was drawn, each PNG 800 x 500 px and 27 to 71 kB.
- 2026-12-25, fresh clone of commit 829793a: `make plots` (with its `make trim-sweep`) took 15.3 minutes and `make im3` 7.6 minutes, run side by side, both exit 0. Every PNG came out byte for byte as committed, and the IM3 figures equal those of commit 8596afd.

- 2026-12-25, `make plots` on commit 1b0506d (970 s, with its own trim sweep of 183 s) and `make im3` on the same commit (558 s), after the 5.73 um resistors and the parked bank units: every curve was drawn. In the trim sweep the model filter's operating point came from the transient fallback at one code at tt and one at slow_cold, and Newton from that state converged at both (51 nodes set), so no code was read on the fallback. The two-tone products read -110.1 and -108.3 dBc on the model and -120.3 and -115.1 dBc on the transistors, against -106.0 and -105.1 dBc and -111.2 and -109.5 dBc on commit 8596afd.

## Matched I/Q pair

estra_iq (design/estra_iq.spice) places two estra_lpf channels side by side. One 4-bit code (trim_0 to trim_3) drives both integrators of both channels, each channel has its own bias pin (ibias_i, ibias_q), and vcm, vdd and vss are shared. The trim procedure takes one AC sweep of the I channel at 27 C with the default code and applies the nearest code to both channels, because channels trimmed apart could sit a code step apart.

| port | direction | description |
|---|---|---|
| inp_i, inn_i, inp_q, inn_q | input | differential inputs of the I and Q channels, driven through 200 ohm per side |
| outp_i, outn_i, outp_q, outn_q | output | low-pass outputs, 4 pF load each |
| trim_0 to trim_3 | input | one code for all eight banks, LSB first |
| ibias_i, ibias_q | input | 10 uA into each channel's bias block |
| vcm | input | 0.9 V reference, shared |
| vdd, vss | supply | shared |

Two benches judge the pair, both on the extracted op-amps in all four integrators. iq_ac (benches/iq_ac.py, fixture benches/iq_fixture.spice) trims on I, then compares the channels at 100 kHz, 500 kHz and 1 MHz at the corner's temperature and prints the largest gain and phase difference and the image rejection at the frequency where it is lowest. iq_crosstalk (benches/iq_crosstalk.sp, read by `python3 -m estra.iq`) drives a 500 kHz tone that gives 1.2 Vpp at I's output, with Q's inputs at 0.9 V through 200 ohm, vdd and vss each shared through 1 ohm and vcm through 10 kohm. It reads Q's differential output by FFT at 500 kHz and 1 MHz over 6 whole periods after 2 periods of settling, so both tones fall exactly on a bin. The supply power row is read from the same transient (mean bench supply power over the analysed periods, both channels, tone running), which costs no further operating point of four extracted op-amps; a separate start-up bench was not built.

The sign-off tool runs a samples row with two samples or more, so the crosstalk and power rows run on two fixed-seed samples, and every sample must hold. A perfectly matched pair couples nothing into Q's differential output, so crosstalk needs mismatch.

### Figures

Rows of signoff/estra.toml at tt (CI) and the same benches at the extremes, `signoff sim signoff/estra.toml iq_ac --corner CORNER -j 1` and `signoff sim signoff/estra.toml iq_crosstalk --corner CORNER -j 1` on the bench files of commit c73ede2, extracted op-amps, 10 samples for iq_ac and 2 for iq_crosstalk (with -j 2 at fast_hot). Power is judged at tt only; the extremes are shown for reference. The tt figures were read again on commit c8105cb with `signoff sim signoff/estra.toml iq_ac iq_crosstalk --corner tt -j 3`, and every figure came out the same.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| iq_gain_match, largest over 10 samples | 0.05 dB max | 0.0481 dB (sample 8) | 0.0900 dB (sample 8), missed | 0.0455 dB (sample 8) |
| iq_phase_match, largest over 10 samples | 0.5 deg max | 0.362 deg (sample 7) | 0.408 deg (sample 7) | 0.338 deg (sample 7) |
| iq_image_rejection (stretch), lowest | 45 dB min | 49.4 dB (sample 4) | 45.5 dB (sample 8) | 50.5 dB (sample 4) |
| iq_crosstalk, larger of two samples | -60 dB max | -178.2 dB | -180.3 dB | -168.0 dB |
| iq_supply_power, larger of two samples | 10 mW max | 6.86 mW | 5.96 mW | 7.73 mW |
| trim code | | 6 (5 on samples 5 and 9) | 0 | 14 |
| gain difference at 1 MHz, sigma over 10 seeds | | 0.0238 dB | 0.0347 dB | 0.0224 dB |
| phase difference at 1 MHz, sigma over 10 seeds | | 0.198 deg | 0.237 deg | 0.184 deg |

The crosstalk reads far below the limit because the pair draws a nearly constant class-A current, so the shared rails carry only 2.0 to 3.9 uV peak to peak (supply_ripple_uv) and Q's mismatch turns little of that into a differential signal. The spectrum floor of Q's output away from the harmonics sits at -260 to -267 dB, so the reading is not limited by the record.

### Bench times and CI

Each bench was timed once at slow_cold with `-j 1` on commit c73ede2, with other work on the machine. iq_ac took 40 to 135 s a sample (10 samples, 10.9 minutes in all), because each operating point of the pair takes 35 to 40 s of gmin stepping, and a sample whose code moves from the default needs two. iq_crosstalk took 163 to 178 s a sample. minutes is 5 for iq_ac and 6 for iq_crosstalk.

In CI every I/Q row is a samples row, so the I/Q benches run at tt only. The tt run of both benches on commit c8105cb took 16.8 CPU-minutes (user time, 7.6 minutes on three cores), against about 6 a corner planned for the three corners, so the I/Q pair takes about as much CPU as planned in all but puts it at one corner. The extremes run outside CI in `make iq-corners` (both benches at slow_cold and fast_hot, with samples), and their figures are in the table above.

### Resistor width and the sources of mismatch

`make iq-sources` runs benches/iq_sources.py. It takes the 10 tt samples of iq_ac from a signoff run (the headers and the extracted netlist that signoff wrote), builds scratch copies of the netlist in build/iq-sources/scratch, and reruns each seed with mismatch on in one group of devices and off in the rest, at each sample's own trim code. The kit scales every mismatch term by mismatch_factor times MC_MM_SWITCH, and ngspice resolves a .param inside a subcircuit for every subcircuit instantiated below it, so a `.param mismatch_factor={iq_mm_GROUP}` line inside estra_lpf (filter resistors), estra_opamp and estra_bias (op-amps) switches those groups. The bank's switches and MIM units share estra_capbank, so there the kit's own coefficients (sw_mm_vth0 of nfet_01v8_lvt and sw_mm_cmim) are scaled instead. The draws do not depend on the switches: the copy with every group on repeats the product bench's figures on every seed, and the study fails if it does not. The copy with every group off must read zero, and it reads under 1e-5 dB and 1e-4 deg. The narrow copy redraws every filter resistor 1 um wide at the same nominal resistance, from the kit's model (a head of 345.8 ohm um over (W + 0.156 um) and a body of 325 ohm/sq over L + 0.247 um), so RQ becomes 26.74 um long and R12 and R21 43.62 um.

Figures at 1 MHz over the 10 tt seeds (`python3 benches/iq_sources.py --from-run build/iq-run/ac2 --jobs 3`, commit 8ae584f, which is `make iq-sources` on the samples of the tt run above instead of a new signoff run). Sigma is the spread of the signed I-against-Q difference; the largest is over all three frequencies and all seeds.

| mismatch on in | filter resistors | gain sigma | phase sigma | largest gain | largest phase |
|---|---|---|---|---|---|
| nothing | 2.85 um | 0.0000 dB | 0.0000 deg | 0.0000 dB | 0.0000 deg |
| every group (the product) | 2.85 um | 0.0238 dB | 0.198 deg | 0.0481 dB | 0.362 deg |
| filter resistors | 2.85 um | 0.0151 dB | 0.048 deg | 0.0280 dB | 0.151 deg |
| op-amps and bias blocks | 2.85 um | 0.0116 dB | 0.194 deg | 0.0222 dB | 0.329 deg |
| bank switches | 2.85 um | 0.0000 dB | 0.0001 deg | 0.0001 dB | 0.0003 deg |
| bank MIM units | 2.85 um | 0.0005 dB | 0.004 deg | 0.0011 dB | 0.007 deg |
| every group | 1 um | 0.0538 dB | 0.232 deg | 0.1071 dB | 0.476 deg |
| filter resistors | 1 um | 0.0452 dB | 0.145 deg | 0.0848 dB | 0.417 deg |

Widening the filter resistors from 1 um to 2.85 um at the same resistance cuts the gain difference at 1 MHz from 0.054 to 0.024 dB per sigma, and the resistors' own part from 0.045 to 0.015 dB, the factor of about 3 that the kit's body and head terms give for the two widths. The phase difference falls only from 0.232 to 0.198 deg per sigma. The resistors' own phase part falls by the same factor of 3 (0.145 to 0.048 deg), but the op-amps give 0.194 deg per sigma on their own, so the phase difference is set by the op-amps and not by the resistors, the bank switches or the capacitors. Of the three candidate sources, op-amp bandwidth is the main one: the op-amp group's mismatch moves each channel's Q lift and w0 shift, and the study switches that group as a whole (op-amps with their bias blocks) without splitting it further. At 1 um one sample of ten reads 0.107 dB and would miss the 0.05 dB row by a factor of two; at 2.85 um the largest is 0.048 dB, so the gain row holds with little margin and the op-amps give about a quarter of its variance. Wider resistors would not close the phase difference further, because its resistor part is already a quarter of the op-amps' part.

### The 5.73 um resistors

Every filter resistor is now 5.73 um wide (section Q in magnitude and the 5.73 um resistors). The study's copies at 2.85 um and 1 um redraw the resistors at the same nominal resistance from the kit's model. `python3 benches/iq_sources.py --out build/iq-sources --runs none,all,res,opamp,all_2p85um,res_2p85um --jobs 2` on commit 0636a4e (17.6 minutes, its own 10-sample iq_ac run at tt included) read, at 1 MHz over the 10 tt seeds:

| mismatch on in | filter resistors | gain sigma | phase sigma | largest gain | largest phase |
|---|---|---|---|---|---|
| nothing | 5.73 um | 0.0000 dB | 0.0000 deg | 0.0000 dB | 0.0000 deg |
| every group (the product) | 5.73 um | 0.0088 dB | 0.162 deg | 0.0166 dB | 0.274 deg |
| filter resistors | 5.73 um | 0.0057 dB | 0.021 deg | 0.0126 dB | 0.045 deg |
| op-amps and bias blocks | 5.73 um | 0.0055 dB | 0.157 deg | 0.0091 dB | 0.293 deg |
| every group | 2.85 um | 0.0139 dB | 0.167 deg | 0.0288 dB | 0.249 deg |
| filter resistors | 2.85 um | 0.0115 dB | 0.043 deg | 0.0247 dB | 0.091 deg |

The wider resistors halve their own part, from 0.0115 to 0.0057 dB per sigma, the factor of about 2 that four times the area gives, and the gain difference falls from 0.0139 to 0.0088 dB per sigma. The phase is still set by the op-amps (0.157 of 0.162 deg per sigma). The op-amp part of the gain difference is about half of what the study of commit 8ae584f read (0.0116 dB), and the 2.85 um resistors' part a quarter lower than then (0.0151 dB). That design had R at 14.55 kohm, a Q of 0.668 and the bank's off units floating, whose state the operating point of each channel set. Which of these changes moved the two parts was not split by a run. `make iq-corners` on commit 0636a4e (19.3 minutes) then read a largest gain difference of 0.0180 dB at slow_cold and 0.0162 dB at fast_hot, and a largest phase difference of 0.317 deg, on operating points that no log shows from the transient fallback, so iq_gain_match is met at both extremes.

### Design failures

- 2026-12-25, iq_ac, first version: 100 s a sample at tt (18 minutes for 10 samples), because the trim sweep and the matching sweep each solved the pair's operating point (40 s of gmin stepping each, also with itl1 = 400, rshunt or a nodeset on the outputs). Fix: one linear 10 kHz sweep from 10 kHz to 2 MHz serves the trim and holds the three matching points, so a sample whose code stays at the default needs one operating point, and KLU (35 against 43 s an operating point). 9.2 minutes for 10 samples at tt.
- 2026-12-25, iq_crosstalk, first version: 30 us at a 4 ns step took 9.5 minutes a sample at tt, and the tone came out at 1.174 Vpp because the default code puts the tt corner 2 % low. Fix: 2 settling and 6 analysed periods at a 10 ns step (about 3 minutes a sample) and 0.632 V of differential drive (1.200 Vpp at tt).
- 2026-12-25, iq_sources, first scratch copy: the bank switches wrapped in a subcircuit of their own changed every draw of the sample (seed 1 with every group on read +0.0205 dB and -0.0094 deg at 100 kHz against the product bench's -0.0279 dB and +0.0315 deg). Fix: the bank's coefficients are scaled in place. The second copy left the bank under estra_lpf's switch, so the switch and capacitor runs read zero. Fix: estra_capbank sets mismatch_factor to 1 itself.
- 2026-12-25, iq_gain_match at slow_cold, attempt 1 (`signoff sim signoff/estra.toml iq_ac --corner slow_cold -j 1`, commit c73ede2): sample 8 reads 0.0900 dB at 1 MHz (0.0550 dB at 100 kHz, 0.0760 dB at 500 kHz) against 0.05 dB, where tt and fast_hot read 0.0481 and 0.0455 dB on the same seed. At DC the channels agree within 0.002 dB, and at 10 kHz they differ by 0.022 dB. The same seed at slow_cold with mismatch in one group alone (`python3 benches/iq_sources.py --from-run build/iq-run/ac_slow_cold --corner slow_cold --only 8`, commit 8ae584f for the resistor, switch and capacitor runs, and the copy before the bank fix for the op-amp run, which that fix does not touch) gives +0.066 dB and -0.234 deg at 1 MHz from the op-amps and bias block, +0.025 dB and +0.102 deg from the filter resistors, and under 0.0003 dB from the bank's switches and capacitors. Scratch decks of the same seed at slow_cold with mismatch on in one op-amp instance at a time (an instance parameter on a copy of the extracted op-amp, bias blocks off, not committed) show that no single op-amp does it: each alone moves the 100 kHz gain by under 0.001 dB and the 1 MHz gain by 0.018 dB at most (Q's OTA1), while all four together give +0.056 dB at 100 kHz and +0.065 dB at 1 MHz. The cause is therefore the op-amps' mismatch acting together at -40 C, most likely through the operating point that their offsets set in both channels (the shared vcm and the outputs' headroom at slow_cold), and not one op-amp's bandwidth; all four show 69 to 70 dB of gain at 10 kHz. Next step: compare the DC operating points of the four op-amps with all four mismatched against one at a time, starting with the output stages' headroom. The row is judged at tt in CI, where it is met.
- 2026-12-25, iq_gain_match at slow_cold, draws of the one-op-amp copies. `signoff sim signoff/estra.toml iq_ac --corner slow_cold -j 1 --out build/iqdiag/sc_run` on commit 829793a reads the same 0.0900 dB on sample 8 (8.1 minutes). Scratch decks (build/iqdiag, not committed) built from that sample's header.spice and cells.spice, with the product's filter, pair and fixture and the control section run straight at code 0 and -40 C, repeat the bench's iq_match sweep bit for bit. In a copy with an instance parameter mm on the extracted op-amp (`.param mismatch_factor={mm}` inside it, passed down through estra_lpf and estra_iq) and mismatch on in Q's OTA1 alone, the delvto of each of its 523 transistors is equal to the product deck's, and the other three op-amps read their corner values. The copies therefore draw the same values as the product. That copy reads +0.0006 dB at 100 kHz and +0.0178 dB at 1 MHz, as in attempt 1.
- 2026-12-25, iq_gain_match at slow_cold, operating point of sample 8. Dynamic gmin, true gmin and source stepping all fail at -40 C in the product bench and in the scratch copy, and ngspice falls back to its transient operating point. Of the 10 slow_cold samples only sample 8 does so at -40 C. The copy with one op-amp's mismatch alone converges by dynamic gmin stepping. In both cases the four op-amps are healthy and alike: start sits at 6 to 12 mV (pull-downs off), cmsense at 0.895 to 0.909 V, gcp1 and gcp2 at 0.55 to 0.63 V and the tail at 0.26 to 0.27 V, and no transistor is out of saturation apart from xmqs and the vrefy replica, which are in triode by design. No op-amp is latched and no aux loop is at a rail. tt on the same seed (27 C, code 6, source stepping) shows the same picture with the output common mode at 0.88 to 0.89 V against 0.90 to 0.91 V, l1 and l2 at 1.09 to 1.11 V against 0.74 to 0.76 V, and every unit node at its summing node. The state that differs is that of the bank's unit nodes. At code 0 they float behind off switches whose body is the summing node, and the fallback leaves them where its ramp put them, 0.76 to 1.09 V against summing nodes near 0.90 V. In the p-side bank of Q's second integrator (xiq.xlpfq.xc2p) they sit at 0.317 V, 0.58 V below tp, so the drain junctions of its four switches are forward-biased. xs3 carries 7.4 nA at 0.28 uS and the bank has 0.53 uS in all (1.9 Mohm), where the same switch in I's bank reads gmin (1e-12 S) and the other banks' unit nodes sit within 0.19 V of their summing nodes. This is not a DC solution, because a 10 Gohm resistor from each unit node to its summing node still leaves the node at 0.317 V, so the fallback returns the state at the end of its transient.
- 2026-12-25, iq_gain_match at slow_cold, the mechanism. The 15 off units of that bank (about 0.45 pF each with the parasitic) in series with the forward-biased junctions form a doublet near 12 kHz across the p side of Q's second integrator. In the AC sweep the bank's unit node follows tp below the corner, and (v(n3) - v(tp)) / (v(outp_q) - v(tp)) reads 0.0008 at 10 Hz, 0.62 at +50 deg at 10 kHz and 0.96 at 100 kHz, where every other bank reads 0.968 at every frequency. Above the corner the branch is a 1.9 Mohm loss across one side of C2, which lowers Q's passband gain by about R21 x R12 x G / (2 x RQ) = 0.6 %, or 0.054 dB, against the 0.056 dB that the fallback adds at 100 kHz over the converged operating point below. The I against Q phase peaks at 0.187 deg at 10 kHz on the step. What is shown is the junction state, the doublet and its size. Why gmin and source stepping fail on this sample is not shown: a nodeset of the 32 unit nodes alone at 0.9 V and `.option rshunt=1e12` both still fell back to the transient (rshunt left the node at 0.305 V).
- 2026-12-25, iq_gain_match at slow_cold, sample 8 on a converged operating point. Newton from a nodeset of every node of the fallback's state, with the 32 unit nodes moved to their summing node, converges with no stepping and moves none of the op-amp nodes by more than 0.19 mV. Sample 8 then reads -0.0009 dB at 100 kHz, +0.0212 dB at 500 kHz and +0.0522 dB at 1 MHz (0.198 deg largest phase), and the channels agree within 0.002 dB from DC to 10 kHz. tt reads -0.0009, +0.0211 and +0.0481 dB on the same seed. With mismatch in the four op-amps alone (bias blocks, resistors and banks off), the fallback gives +0.0563 dB at 100 kHz and +0.0650 dB at 1 MHz and a converged operating point gives +0.0007 and +0.0276 dB. The four one-op-amp copies, each converged by gmin stepping, sum to +0.0007 and +0.0277 dB. The op-amps' mismatch therefore adds linearly. What did not add was the solver's path, because one op-amp's mismatch lets gmin stepping converge and the four together do not.
- 2026-12-25, iq_gain_match at slow_cold, fix and next step. The figure of attempt 1 was read on an operating point that is not a DC solution, so the fix belongs in the bench and not in a block. iq_ac should refuse an AC sweep after the transient fallback ("Transient op" in its log), or solve again by Newton from a nodeset of the fallback's state with the unit nodes at their summing node, as the scratch deck did. The stability and cascade benches, which already fall back at slow_cold, should be checked the same way. That change would move sample 8 at slow_cold from 0.0900 to 0.0522 dB, which still misses 0.05 dB by 0.002 dB, so the row stays missed at slow_cold. In silicon the forward junction pulls the unit node up toward the summing node, so its resistance grows about as the time since power-up, and by the diode law the loss should fall below 0.001 dB within about 1 ms at -40 C. That estimate was not simulated. A design guard, a device that parks each off unit node at vcm or a switch body on vss, would also remove the state, but it loads the outputs or adds body effect to the on switches and needs the layout redrawn. Next step: the bench change in its own issue, then iq_ac and `make iq-sources` at slow_cold on converged operating points, to split the remaining 0.052 dB between the filter resistors and the op-amps.

## Out-of-band blocker

Two blockers at 1.5 MHz and 2.5 MHz, each 0.6 V differential peak at the source (the drive that gives full scale in band), put their third-order product 2 x 1.5 - 2.5 = 0.5 MHz in the passband. benches/blocker.sp drives the biquad at the default code with the usual fixture. The 1.5 MHz blocker is the fixture's own source, and the 2.5 MHz blocker enters as a current of vamp/2 over 200 ohm into each input, which is the Norton form of a second source in series behind the fixture's 200 ohm. The fixture is therefore unchanged, and no other bench's netlist changes. A scratch copy with the second blocker as a series voltage source behind the 200 ohm instead read every output point within 0.1 nV of the bench at tt. `python3 -m estra.blocker` reads the output by FFT over the last two 2 us periods, in which both blockers and every product repeat, and prints the product as im3_dbfs and both blockers at the output, all against a full-scale in-band sine of 0.6 V differential peak.

The record is 10 us at a 4 ns maximum step, the last 4 us analysed. In 24 us records at a 2 ns step (40 us at tt), the product read after 6 us equals the one after 20 us within 0.001 dB at tt, slow_cold and fast_hot, while after 2 us slow_cold still reads -61.06 against -60.76 dBFS. A 2 ns step reads the same as 4 ns within 0.001 dB at all three corners, and 1 ns the same as 2 ns at tt.

### Figures

`signoff sim signoff/estra.toml blocker --corner CORNER -j 1` on commit fc740e4, extracted op-amps, default code, one core a run:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| blocker_im3, product at 0.5 MHz (stretch, -66 dBFS max) | -58.00 dBFS | -60.76 dBFS | -55.50 dBFS |
| 1.5 MHz blocker at the output | -7.56 dBFS | -10.63 dBFS | -4.52 dBFS |
| 2.5 MHz blocker at the output | -15.42 dBFS | -18.93 dBFS | -11.50 dBFS |
| bench time | 61 s | 60 s | 59 s |

The row misses at every corner. fast_hot is the worst, because the default code puts that corner's -3 dB frequency 30 % high, so both blockers come out 3 to 4 dB larger than at tt, and 1 to 2 dB larger on OTA1's output. The bench's minutes is 2, twice its slow_cold time.

### The stage that sets the product

Scratch decks (build/blocker, not committed) were made from the bench's own deck at tt and fast_hot on the design of commit fc740e4, with one change each, probes on both summing nodes and OTA1's output, and the bench's step and record. The model runs take the Verilog-A op-amp with the parameters that the model bench reads at that corner (`signoff sim signoff/estra.toml model --corner CORNER -j 1`), either linear (k3 = 0 and a 100 V output limit) or as fitted (k3 = -907 /V2 at tt).

| run | product at the output, tt | fast_hot |
|---|---|---|
| bench as it stands | -58.00 dBFS | -55.50 dBFS |
| OTA1 linear model, OTA2 transistors | -79.89 dBFS | -72.12 dBFS |
| OTA2 linear model, OTA1 transistors | -58.49 dBFS | -56.35 dBFS |
| both linear models (the resistors, banks and bias alone) | -139.1 dBFS | not run |
| OTA1 fitted model, OTA2 transistors | -47.22 dBFS | not run |
| blockers 3 dB lower (0.424 V each) | -67.64 dBFS | not run |
| blockers 6 dB lower (0.3 V each) | -76.96 dBFS | -74.51 dBFS |
| OTA1's output stage at twice its width and current | -59.44 dBFS | -57.25 dBFS |
| OTA1 with three of its four Miller units a side | -64.72 dBFS | -61.85 dBFS |

OTA1 sets the product. With OTA1 linear the product falls by 22 dB at tt and 17 dB at fast_hot, with OTA2 linear by 0.5 and 0.9 dB, and the passives with both op-amps linear are clean to -139 dBFS. The product falls 3.2 dB for each dB of blocker level, so it is third order.

Within OTA1 it is the first stage, not the output stage. At tt OTA1's output carries the blockers at -4.6 and -8.0 dBFS, and its finite gain at 1.5 and 2.5 MHz leaves 19.4 and 21.7 mV differential peak (-29.8 and -28.8 dBFS) on its summing nodes, where the product reads -69.0 dBFS. OTA2's summing nodes carry -33.4 and -36.8 dBFS, with the product at -82.6 dBFS. Doubling OTA1's output stage moves the product by 1.4 dB at tt and 1.8 dB at fast_hot. One Miller unit less a side raises OTA1's gain-bandwidth by about a third, which lowers the blockers on its summing nodes by 2.3 to 2.5 dB and the product by 6.7 dB at tt and 6.4 dB at fast_hot, close to three times as much. That run also lowers the first stage's signal current, which the Miller capacitor sets, so it does not separate the input pair from the regulated cascodes above it. The pair is the likely part, because it runs near weak inversion for its noise (see Op-amp core), where its linear range is only a few thermal voltages.

The fitted model reads 11 dB above the transistors, because its cubic term is fitted to the block's HD3 at 100 kHz and 1.2 Vpp, where the input swing is small, so it does not predict this product.

To meet -66 dBFS at fast_hot, OTA1's part of the product (-56.35 dBFS with OTA2 linear) must fall by about 14 dB, because OTA2's part (-72.12 dBFS with OTA1 linear) adds to it partly in phase (-55.50 dBFS together). By the three-to-one slope above, that needs about 5 dB less blocker on OTA1's summing nodes, or roughly 1.7 times OTA1's gain-bandwidth at 1.5 to 2.5 MHz. That was not simulated. A smaller Miller capacitor alone moves the crossover toward the second pole and costs phase margin (the Miller-capacitor fault under Planted faults reads 18.9 deg at tt), so the gain-bandwidth would have to come from more input transconductance at the same capacitor. A degenerated input pair would linearise the pair instead, at a cost in input noise (6.9 nV/rtHz against the 8 nV/rtHz budget, see Op-amp core).

- 2026-12-25, blocker_im3 (stretch, -66 dBFS max): -58.00 dBFS at tt, -60.76 at slow_cold and -55.50 at fast_hot (blocker bench, commit fc740e4). Cause: OTA1's first stage, most likely its input pair, on the 19 to 22 mV of each blocker that OTA1's gain at 1.5 and 2.5 MHz leaves on its summing nodes. Next step: more gain-bandwidth in OTA1 from the input transconductance, or a degenerated input pair, checked against the noise and phase margin rows. The design was not changed, so the row stays a stretch miss.
- 2026-12-25, first blocker deck: a 40 us record at a 2 ns step took 9 minutes at tt. Fix: 10 us at 4 ns, since the product settles within 6 us and the coarser step reads the same within 0.001 dB, about 1 minute a corner.
