* ESTRA I/Q bench fixture
* Needs .param code (0 to 15), vamp (differential peak volts into I), ftone, and a supply on node vdd.

* bias for each channel, shared reference
ibiasi vdd ibias_i dc 10u
ibiasq vdd ibias_q dc 10u
vcmref vcmref 0 dc 0.9
rvcm vcmref vcm 1k

* I source, 200 ohm per side
vsrcip srcip 0 dc 0.9 ac 0.5 sin(0.9 {vamp/2} {ftone})
vsrcin srcin 0 dc 0.9 ac -0.5 sin(0.9 {-vamp/2} {ftone})
rsrcip srcip inp_i 200
rsrcin srcin inn_i 200

* Q source, the same AC drive and no tone
vsrcqp srcqp 0 dc 0.9 ac 0.5
vsrcqn srcqn 0 dc 0.9 ac -0.5
rsrcqp srcqp inp_q 200
rsrcqn srcqn inn_q 200

* one code for both channels, static CMOS levels
vt0 trim_0 0 dc {vdd*(code-2*floor(code/2))}
vt1 trim_1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim_2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim_3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}

* pair and ADC loads
xiq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q trim_0 trim_1 trim_2 trim_3 ibias_i ibias_q vcm vdd 0 estra_iq
cloadip outp_i 0 4p
cloadin outn_i 0 4p
cloadqp outp_q 0 4p
cloadqn outn_q 0 4p
