* ESTRA fourth-order cascade

.subckt estra_lpf4 inp inn outp outn trim_0 trim_1 trim_2 trim_3 ibias_a ibias_b vcm vdd vss

* section A, Q 0.541, placed first so that section B's peaking never reaches full scale
* RQ of 6.93 kohm (0.476 R) is lifted by the op-amps to a trimmed Q of 0.549 at slow_cold and
* 0.534 at fast_hot, centred on 0.541. Rin and the 200 ohm source make R for 0 dB, as in the biquad.
xa inp inn midp midn trim_0 trim_1 trim_2 trim_3 trim_0 trim_1 trim_2 trim_3 ibias_a vcm vdd vss estra_lpf
+ lq=59.31 lin=124.70

* section B, Q 1.307, driven by section A's second op-amp
* RQ of 16.46 kohm (1.131 R) is lifted to a trimmed Q of 1.329 at slow_cold and 1.285 at fast_hot,
* centred on 1.307. Rin is the full R, because no source resistance adds to it.
xb midp midn outp outn trim_0 trim_1 trim_2 trim_3 trim_0 trim_1 trim_2 trim_3 ibias_b vcm vdd vss estra_lpf
+ lq=143.31 lin=126.46

* wire estimates between the sections
cwmidp midp vss 30f
cwmidn midn vss 30f

.ends estra_lpf4
