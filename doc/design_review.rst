Design review of the ESTRA plan
===============================

The plan was reviewed against the specification before design work, by reading and hand calculation. A second set of cases came later from another reading of the plan. Each finding below names the case that fails, its severity, the fix that the design carries and the bench or test that covers it. The status column gives the result of the whole sign-off runs of commit 699b1ab on 2026-12-25 (`signoff run` of signoff/estra_opamp.toml and signoff/estra.toml, both SIGNOFF PASS), with the extracted op-amp in both integrators, unless a row names another run. The BR rows come from a later review of the parts beyond the specification (the fourth-order cascade and the matched I/Q pair), and their status is from the whole sign-off run of commit a02b237 on 2026-12-25 (`make signoff`, both configurations SIGNOFF PASS). The FR rows come from the review of the signed-off filter, and their status is from the clean-clone .ci/run of commit 1225d5c on 2026-12-25 (both configurations SIGNOFF PASS) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 27 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-01
     - Trim switch with its body at vss is below threshold at slow_cold, so the procedure picks code 0 and lands 5 to 7 % high.
     - serious
     - nfet_01v8_lvt switch in an isolated p-well with its body on the virtual ground, L = 1 um, W scaled per unit for Ron x C near 0.8 ns at ss, 1.62 V, -40 C.
     - trim and hd3 benches at slow_cold, crossing run at codes 0 and 15
     - met at every corner (trim 1.39 to 1.93 %, hd3 -80.1 dBc or lower); codes 0 and 15 in the crossing runs of commit 699b1ab, HD3 -75.6 dBc at worst
   * - DR-02
     - A common-mode probe at the op-amp outputs cuts only the weak outside path and misses the CMFB.
     - serious
     - The common-mode loop is broken at net ``cmfb`` inside the op-amp, a plain net name that extraction keeps.
     - stability bench (pm_cm_deg), loop-gain tests
     - met, pm_cm_deg 63.0 deg or more (clean-clone CI run of commit e1db234)
   * - DR-03
     - vcm made from a fixed current through a resistor moves from 0.80 to 0.98 V over the corners.
     - serious
     - The 0.9 V reference comes in on the vcm pin and ibias is a fixed 10 uA in every bench (see case R2-2).
     - startup bench (settle_us, vocm_v) at every corner
     - met, output common mode 0.878 to 0.904 V
   * - DR-04
     - A fixed X1 collapses the input device's Vds at fast_hot and costs 30 to 40 dB of gain.
     - serious
     - vrefx is made from vcm through an lvt replica of the input device plus a fixed margin.
     - opamp_gain at fast_hot, trim bench 85 C check
     - met, 153.7 dB at fast_hot, drift at -40 and 85 C 4.9 % or less
   * - DR-05
     - A plain CASFVF cannot hold AuxN's reference near VDD at fast_hot, so MCP leaves saturation.
     - serious
     - Each level shifter takes the plain or folded form by its saturation inequality, written beside it.
     - opamp_gain and pm_aux at both extremes, startup
     - met, both shifters folded, opamp_gain and pm_aux met at both extremes
   * - DR-06
     - A standard NMOS cascode needs a gate above AuxP's output ceiling at slow_cold.
     - serious
     - MCN is nfet_01v8_lvt with L of 0.5 um or more.
     - opamp_gain at slow_cold
     - met, 164.7 dB at slow_cold
   * - DR-07
     - Standard PMOS thresholds pull L1 too low at slow_cold.
     - serious
     - Second stage, AuxP input and the replicas are pfet_01v8_lvt, vrefy follows VDD.
     - opamp_gain and pm_differential at both extremes
     - met at both extremes
   * - DR-08
     - A 10 kHz flicker corner needs load gates so large that the CMFB has about 10 deg of margin.
     - serious
     - 1/f corner at or below 100 kHz, CMFB steers a split-off part of the load current.
     - pm_cmfb and output_noise at every corner
     - met, pm_cm 63.0 deg or more (clean-clone CI run of commit e1db234), noise 70.7 uVrms or less
   * - DR-09
     - A dead loop never crosses 0 dB and passes a lowest-margin row.
     - serious
     - The margin routine reports no margin for such a loop, and its group figure is then not printed, so the row fails.
     - tests/test_loopgain.py (loop that never crosses)
     - test in place and passing in make check
   * - DR-10
     - OTA1's in-network gain read with the input driving is at round-off level.
     - serious
     - Each op-amp's gain is read with a 1 Mohm excitation into OTA2's summing nodes and a quiet input, and OTA2's gain is read both ways.
     - opamp_gain bench, goal gain2_agree_db of at most 1 dB
     - met, the two readings of OTA2 agree within 0.0003 dB
   * - DR-11
     - HD3 target of -80 dBc assumed more loop gain than OTA2 has at 100 kHz.
     - minor
     - Target -77 dBc with an open-loop output-stage HD3 of -46 dBc at 0.3 V peak.
     - hd3 at every corner
     - met, -80.1 dBc worst (fast_hot)
   * - DR-12
     - Stretch rows at fast_hot depend on the code.
     - minor
     - The noise bench trims first. The untrimmed-spread stretch row may print unmet at fast_hot.
     - noise and trim benches
     - noise met after trim, untrimmed spread prints unmet at fast_hot (+30.8 %)
   * - DR-13
     - Power shares did not add up.
     - minor
     - 0.75 mA per op-amp planned.
     - supply_power at tt
     - met, 3.46 mW at tt
   * - DR-14
     - Worst trim residual is 2.7 %, not 2.5 %.
     - minor
     - Budget corrected.
     - f3db_trimmed at every corner
     - met, 1.93 % worst
   * - DR-15
     - The MIM model has no bottom-plate parasitic.
     - minor
     - The bank carries an estimated 2 % of each plate's capacitance to substrate.
     - trim and stability benches
     - in the bank's schematic, trim and stability met
   * - R2-1
     - At slow_cold the filter can sit with every op-amp output at 0 V when the input common mode rises last. Both input pairs are off, L1 rises to VDD and nothing pulls it down.
     - serious
     - The op-amp carries a pull-down on L1 that acts only when the output common mode is far below vcm.
     - startup_dead bench and its row startup_from_dead_state, at every corner
     - met, recovery in 0.24 to 0.57 us on the extracted op-amps; the planted fault, now in the layout script and the schematic alike, fails the row
   * - R2-2
     - The benches made ibias track res_high_po, which hides a 0.1 V common-mode error for a user who supplies the specified fixed 10 uA.
     - serious
     - vcm is a pin driven with 0.9 V, every bench drives ibias with a fixed 10 uA, and the output common mode is checked against 0.9 V itself.
     - startup bench, row output_cm_fixed_bias, at every corner
     - met, 0.878 to 0.904 V
   * - LR-01
     - AuxP's input devices and replica have their body on their source node p; in a well at vdd LVS fails, and p+ at vdd in a well at p is a latch-up trigger.
     - serious
     - xmi1, xmi2, xmr and their dummies share an n-well of their own, tapped to p and spaced from the vdd wells.
     - lvs of signoff/estra_opamp.toml, the aux loop margins on the extracted netlist
     - LVS match; lowest auxiliary margin 61.1 deg (tt) on the extracted op-amps
   * - LR-02
     - The bias family cannot share one finger width as sized; forcing one moves xmqt and xmqs by 25 to 56 %.
     - serious
     - A 2.5 um finger for the matched devices, with xmqt and xmqs drawn singly at their widths.
     - lvs, startup_from_dead_state on the extracted netlist
     - LVS match; recovery 0.24 to 0.57 us. xmqs is now 1 um wide (2 uA), after a mismatch sample on the extracted op-amp held a latched state at slow_cold (doc/design-notes.md)
   * - LR-03
     - The layout key disarms both circuit faults, because every bench then simulates the extracted netlist.
     - serious
     - Each circuit fault patches the layout script and the schematic alike and is built with make layout model.
     - faults check of signoff/estra.toml
     - both faults caught (model_gbw and startup_from_dead_state)
   * - LR-04
     - A block bench that sources 10 uA into the op-amp's ibias pin, a PMOS diode to vdd, turns the bias off.
     - serious
     - benches/opamp_block.sp draws 10 uA out of the pin and prints the pin voltage.
     - opamp_block_dc_gain and opamp_block_bias_pin at every corner
     - met, 158.7 dB or more, pin at 0.31 V or more (slow_cold) against the 0.3 V own row
   * - LR-05
     - Extraction multiplies bench time, and a time-out fails a row.
     - serious
     - Each bench timed at slow_cold on the extracted op-amp, minutes about twice that; fingers as wide as matching and tap reach allow.
     - the whole sign-off run in CI under 30 minutes
     - bench times in doc/design-notes.md; the whole .ci/run on a clean clone of commit d331d6e with an empty HOME took 12 minutes (716 s) on 8 cores (both configurations SIGNOFF PASS)
   * - BR-01
     - At the default code the cascade's corner is 1.29 MHz at fast_hot, where the stopband reads 15.4 dB at 2 MHz, and section B's Q centred at tt alone reads 3.4 % high there.
     - serious
     - The cascade's response and noise benches apply the trim procedure first, the stopband is judged at 27 C after trim, and each section's RQ is centred between its trimmed Q at slow_cold and fast_hot.
     - cascade_stopband_2mhz, cascade_stopband_4mhz, cascade_q_a and cascade_q_b (cascade_ac bench) at every corner
     - met, 22.5 dB at 2 MHz (slow_cold) and 46.3 dB at 4 MHz (fast_hot); Q 1.42 % (A) and 1.71 % (B) from their targets, in the run of commit a02b237
   * - BR-02
     - A fixed lead capacitor across R12 cancels a third to a half of the integrators' excess phase and spreads Q_B by +-2.4 % over the corners.
     - serious
     - No lead capacitor; RQ_B centred as in BR-01.
     - cascade_q_b at every corner
     - met, 1.3006 (tt), 1.3289 (slow_cold), 1.2847 (fast_hot) against 1.307
   * - BR-03
     - 1 um filter resistors give 0.051 dB of I/Q gain difference per sigma at 1 MHz, so a 0.1 dB row fails on one of 10 samples with a fair chance.
     - serious
     - Every filter resistor is 2.85 um wide, and the I/Q rows are 0.05 dB and 0.5 deg.
     - iq_gain_match and iq_phase_match (iq_ac bench, 10 samples at tt); `make iq-sources` for the width and the source of the phase
     - met at tt, 0.048 dB and 0.36 deg; per sigma 0.024 dB (2.85 um) against 0.054 dB (1 um), and the phase set by the op-amps (0.19 of 0.20 deg per sigma). At slow_cold one sample read 0.0522 dB on a converged point from a scratch deck, which FR-07 closes with wider resistors
   * - BR-04
     - The new rows push CI past 30 minutes.
     - serious
     - Each new bench timed at slow_cold on the extracted netlist; the cascade's start-up and stability rows and every I/Q row run at tt in CI and at the extremes from `make cascade-corners` and `make iq-corners`.
     - the whole CI run
     - `make signoff` of commit a02b237 took 19 minutes on 8 cores (on a machine shared with a plot run), and the whole .ci/run on a clean clone of commit cb5b21d with an empty HOME took 14.5 minutes (868 s), both configurations SIGNOFF PASS
   * - BR-05
     - An AC crosstalk row reads round-off, because a symmetric pair with an ideal supply couples nothing.
     - serious
     - The crosstalk row is a transient with vdd and vss shared through 1 ohm and vcm through 10 kohm, read by FFT on Q's differential output at 500 kHz and 1 MHz, on fixed-seed mismatch samples.
     - iq_crosstalk (iq_crosstalk bench, two samples, since the sign-off tool runs a samples row on two or more)
     - met, -178.2 dB at tt; the shared rails move 2 to 4 uV, so the figure is far below the row and is not limited by the record
   * - FR-01
     - The Q row takes the gain at the -90 deg point, which the op-amps' 3 deg of excess phase moves 4 % below w0, so it read 0.4 to 1.4 % while the magnitude of the trimmed filter fits Q = 0.668, 0.678 and 0.662.
     - serious
     - Q by a least-squares fit of the magnitude from 10 kHz to 3 MHz with its gain, f0 and Q free, and RQ of the biquad and of both cascade sections recentred on it between slow_cold and fast_hot.
     - q_trimmed, cascade_q_a and cascade_q_b at every corner; the fit's tests (known Q with and without 3 deg of delay and with a gain of 1.015, a short or garbled sweep, a fourth-order response)
     - met, 1.01 % at worst (slow_cold), sections A and B 1.01 % and 1.68 %
   * - FR-02
     - With Q raised to 0.707 the default code at fast_hot reads 1.389 MHz and needs 13.75 pF against the bank's 13.5 pF.
     - serious
     - Every resistor lengthened with RQ (R 15.68 kohm), each length solved from the kit's model at 5.73 um; the trimmed codes are 5 (tt), 0 (slow_cold) and 13 (fast_hot).
     - f3db_trimmed and the trim code at every corner and crossing
     - met, 1.75 % at worst; 2.05 % at worst over the crossings of commit c64089f, where fast devices with high passives read -24.3 % untrimmed
   * - FR-03
     - A deck cannot see ngspice's transient fallback, so a deck bench could print a figure from a state that is not a DC solution.
     - serious
     - opamp_gain, hd3, cascade_hd3, iq_crosstalk, blocker and the crossings' hd3_code read their ngspice log after each run and fail on the fallback; a command bench solves a fallback again by Newton from its state and fails if Newton does not converge.
     - tests of the log reader and of the re-solve on a deck in tests/cases that really falls back; the logs of the whole run
     - met, no log of the run shows the fallback; in `make plots` of commit 1b0506d the model filter fell back at two codes of the trim sweep and Newton converged at both; the cascade's stability deck at slow_cold falls back and Newton fails there, so that bench fails (open in signoff/pending)
   * - FR-06
     - An off unit's bottom plate floats, so the solver's fallback left it forward-biased at slow_cold, and at 85 C its switch junction rectifies the output swing and pumps the node up.
     - serious
     - A pfet_01v8 on each bit holds an off unit's plate at vdd; the stability bench breaks the differential and common-mode loops again at codes 0 and 15.
     - hd3 at fast_hot, the crossing run's hd3_code at codes 0 and 15, the stability bench at codes 0, 6 and 15 at every corner
     - met, HD3 -108.2 dBc at fast_hot with code 0 (crossings of commit c64089f, -75.6 dBc floating); lowest differential margin 68.1 deg at fast_hot with code 0 (70.0 at code 6, 75.3 at code 15)
   * - FR-07
     - One of 10 I/Q samples reads 0.0522 dB at slow_cold on a converged operating point against 0.05 dB.
     - serious
     - Every filter resistor 5.73 um wide.
     - iq_gain_match at tt in CI and at slow_cold and fast_hot in `make iq-corners`; `make iq-sources` for the width
     - met, 0.0166 dB at tt, 0.0180 dB at slow_cold and 0.0162 dB at fast_hot (commit 0636a4e); 0.0088 dB per sigma at 1 MHz against 0.0139 dB with 2.85 um resistors
   * - FR-08
     - The CMFB break counted a source-first finger of the extracted diode as a load, reading 16 to 24 deg high.
     - serious
     - Loads need drain and source off the net.
     - gate-rule tests, stability bench
     - met, 63.0 deg (run of e1db234)
