* ESTRA bench fixture
* Needs .param trim1, trim2 (codes 0 to 15), vamp (differential peak volts), ftone, and a supply on node vdd.

* bias and reference
ibias vdd ibias dc 10u
vcmref vcmref 0 dc 0.9
rvcm vcmref vcm 1k

* differential source, 200 ohm per side
vsrcp srcp 0 dc 0.9 ac 0.5 sin(0.9 {vamp/2} {ftone})
vsrcn srcn 0 dc 0.9 ac -0.5 sin(0.9 {-vamp/2} {ftone})
rsrcp srcp inp 200
rsrcn srcn inn 200

* trim pins, static CMOS levels
vt1_0 trim1_0 0 dc {vdd*(trim1-2*floor(trim1/2))}
vt1_1 trim1_1 0 dc {vdd*(floor(trim1/2)-2*floor(trim1/4))}
vt1_2 trim1_2 0 dc {vdd*(floor(trim1/4)-2*floor(trim1/8))}
vt1_3 trim1_3 0 dc {vdd*(floor(trim1/8)-2*floor(trim1/16))}
vt2_0 trim2_0 0 dc {vdd*(trim2-2*floor(trim2/2))}
vt2_1 trim2_1 0 dc {vdd*(floor(trim2/2)-2*floor(trim2/4))}
vt2_2 trim2_2 0 dc {vdd*(floor(trim2/4)-2*floor(trim2/8))}
vt2_3 trim2_3 0 dc {vdd*(floor(trim2/8)-2*floor(trim2/16))}

* filter and ADC load
xlpf inp inn outp outn trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 ibias vcm vdd 0 estra_lpf
cloadp outp 0 4p
cloadn outn 0 4p
