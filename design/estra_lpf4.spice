* ESTRA fourth-order cascade

.subckt estra_lpf4 inp inn outp outn trim_0 trim_1 trim_2 trim_3 ibias_a ibias_b vcm vdd vss

* section A, Q 0.541, placed first so that section B's peaking never reaches full scale
* RQ of 8.02 kohm (0.512 R) is lifted by the op-amps to a trimmed Q of 0.547 at slow_cold and
* 0.537 at fast_hot in the magnitude fit, centred on 0.541. Rin and the 200 ohm source make R
* for 0 dB, as in the biquad.
xa inp inn midp midn trim_0 trim_1 trim_2 trim_3 trim_0 trim_1 trim_2 trim_3 ibias_a vcm vdd vss estra_lpf
+ lq=140.06 lin=271.49

* section B, Q 1.307, driven by section A's second op-amp
* RQ of 18.25 kohm (1.164 R) is lifted to a trimmed Q of 1.327 at slow_cold and 1.285 at fast_hot,
* centred on 1.307. Rin is the full R, because no source resistance adds to it.
xb midp midn outp outn trim_0 trim_1 trim_2 trim_3 trim_0 trim_1 trim_2 trim_3 ibias_b vcm vdd vss estra_lpf
+ lq=320.4 lin=275.03

* wire estimates between the sections
cwmidp midp vss 30f
cwmidn midn vss 30f

.ends estra_lpf4
