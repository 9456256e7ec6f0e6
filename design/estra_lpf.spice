* ESTRA biquad low-pass filter

* lq and lin default to the biquad's RQ and Rin lengths, and a cascade section sets its own.
.subckt estra_lpf inp inn outp outn trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 ibias vcm vdd vss
+ params: lq=78.33 lin=124.70

* bias
xbias ibias ib1 ib2 vdd vss estra_bias

* first integrator, lossy
* The bench source's 200 ohm completes Rin to 14.55 kohm for 0 dB. Every filter resistor is
* 2.85 um wide, a drawn width of the kit, for the gain matching of an I/Q pair of channels.
xrinp inp sp vss sky130_fd_pr__res_high_po w=2.85 l={lin}
xrinn inn sn vss sky130_fd_pr__res_high_po w=2.85 l={lin}
* The op-amps' finite bandwidth lifts Q by 10 to 12 % and lowers w0, so RQ sits 12 % below
* R x 0.707, centring the trimmed Q between its slow_cold and fast_hot lifts with the extracted
* op-amps, and every resistor is 14.55 kohm rather than 16 kohm, which brings the -3 dB
* frequency back to 1 MHz at tt.
xrqp v1p sp vss sky130_fd_pr__res_high_po w=2.85 l={lq}
xrqn v1n sn vss sky130_fd_pr__res_high_po w=2.85 l={lq}
xc1p v1p sp trim1_0 trim1_1 trim1_2 trim1_3 vdd vss estra_capbank
xc1n v1n sn trim1_0 trim1_1 trim1_2 trim1_3 vdd vss estra_capbank
xota1 sn sp v1p v1n vcm ib1 vdd vss estra_opamp

* second integrator
xr12p v1p tp vss sky130_fd_pr__res_high_po w=2.85 l=126.46
xr12n v1n tn vss sky130_fd_pr__res_high_po w=2.85 l=126.46
xc2p outp tp trim2_0 trim2_1 trim2_2 trim2_3 vdd vss estra_capbank
xc2n outn tn trim2_0 trim2_1 trim2_2 trim2_3 vdd vss estra_capbank
xota2 tn tp outp outn vcm ib2 vdd vss estra_opamp

* loop resistor, crossed for the sign inversion
xr21p outn sp vss sky130_fd_pr__res_high_po w=2.85 l=126.46
xr21n outp sn vss sky130_fd_pr__res_high_po w=2.85 l=126.46

* wire estimates
cwsp sp vss 20f
cwsn sn vss 20f
cwtp tp vss 20f
cwtn tn vss 20f
cwv1p v1p vss 30f
cwv1n v1n vss 30f
cwop outp vss 30f
cwon outn vss 30f

.ends estra_lpf
