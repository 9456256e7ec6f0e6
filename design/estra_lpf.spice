* ESTRA biquad low-pass filter

* lq and lin default to the biquad's RQ and Rin lengths, and a cascade section sets its own.
.subckt estra_lpf inp inn outp outn trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 ibias vcm vdd vss
+ params: lq=180.92 lin=271.49

* bias
xbias ibias ib1 ib2 vdd vss estra_bias

* first integrator, lossy
* The bench source's 200 ohm completes Rin to R for 0 dB. Every filter resistor is 5.73 um wide,
* a drawn width of the kit, because the I/Q pair's gain matching follows the resistors' area.
* Each length is solved from the kit's model at that width, head included.
xrinp inp sp vss sky130_fd_pr__res_high_po w=5.73 l={lin}
xrinn inn sn vss sky130_fd_pr__res_high_po w=5.73 l={lin}
* The op-amps' finite bandwidth lifts the Q of the magnitude by about 7 %, so RQ (10.3 kohm) sits
* at 0.66 R, centred between the Q fitted to the trimmed magnitude at slow_cold and at fast_hot on
* the extracted op-amps. R (15.7 kohm) puts the default code 2.5 % low at tt, which leaves code 0
* near 1 MHz at slow_cold and the fast corners inside the bank.
xrqp v1p sp vss sky130_fd_pr__res_high_po w=5.73 l={lq}
xrqn v1n sn vss sky130_fd_pr__res_high_po w=5.73 l={lq}
xc1p v1p sp trim1_0 trim1_1 trim1_2 trim1_3 vdd vss estra_capbank
xc1n v1n sn trim1_0 trim1_1 trim1_2 trim1_3 vdd vss estra_capbank
xota1 sn sp v1p v1n vcm ib1 vdd vss estra_opamp

* second integrator
xr12p v1p tp vss sky130_fd_pr__res_high_po w=5.73 l=275.03
xr12n v1n tn vss sky130_fd_pr__res_high_po w=5.73 l=275.03
xc2p outp tp trim2_0 trim2_1 trim2_2 trim2_3 vdd vss estra_capbank
xc2n outn tn trim2_0 trim2_1 trim2_2 trim2_3 vdd vss estra_capbank
xota2 tn tp outp outn vcm ib2 vdd vss estra_opamp

* loop resistor, crossed for the sign inversion
xr21p outn sp vss sky130_fd_pr__res_high_po w=5.73 l=275.03
xr21n outp sn vss sky130_fd_pr__res_high_po w=5.73 l=275.03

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
