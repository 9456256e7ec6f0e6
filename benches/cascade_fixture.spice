* ESTRA cascade bench fixture
* Needs .param trim (code 0 to 15), vamp (differential peak volts), ftone, and a supply on node vdd.

* bias and reference, 10 uA into each section
ibiasa vdd ibias_a dc 10u
ibiasb vdd ibias_b dc 10u
vcmref vcmref 0 dc 0.9
rvcm vcmref vcm 1k

* differential source, 200 ohm per side
vsrcp srcp 0 dc 0.9 ac 0.5 sin(0.9 {vamp/2} {ftone})
vsrcn srcn 0 dc 0.9 ac -0.5 sin(0.9 {-vamp/2} {ftone})
rsrcp srcp inp 200
rsrcn srcn inn 200

* trim pins, one code for every bank
vt_0 trim_0 0 dc {vdd*(trim-2*floor(trim/2))}
vt_1 trim_1 0 dc {vdd*(floor(trim/2)-2*floor(trim/4))}
vt_2 trim_2 0 dc {vdd*(floor(trim/4)-2*floor(trim/8))}
vt_3 trim_3 0 dc {vdd*(floor(trim/8)-2*floor(trim/16))}

* filter and ADC load
xlpf4 inp inn outp outn trim_0 trim_1 trim_2 trim_3 ibias_a ibias_b vcm vdd 0 estra_lpf4
cloadp outp 0 4p
cloadn outn 0 4p
