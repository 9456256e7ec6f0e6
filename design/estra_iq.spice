* ESTRA matched I/Q filter pair

.subckt estra_iq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q trim_0 trim_1 trim_2 trim_3 ibias_i ibias_q vcm vdd vss

* I channel
* One code drives both integrators of both channels, because channels trimmed apart can sit a
* code step (3 to 5 % of w0) apart, which is 2 to 4 deg of phase near 1 MHz.
xlpfi inp_i inn_i outp_i outn_i trim_0 trim_1 trim_2 trim_3 trim_0 trim_1 trim_2 trim_3 ibias_i vcm vdd vss estra_lpf

* Q channel
xlpfq inp_q inn_q outp_q outn_q trim_0 trim_1 trim_2 trim_3 trim_0 trim_1 trim_2 trim_3 ibias_q vcm vdd vss estra_lpf

* wire estimates of the lines shared by both channels
cwvcm vcm vss 60f
cwt0 trim_0 vss 20f
cwt1 trim_1 vss 20f
cwt2 trim_2 vss 20f
cwt3 trim_3 vss 20f

.ends estra_iq
