ESTRA cascade start-up and supply power
.param tramp=10u
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* bias, reference and input common mode come up with the supply
ibiasa vdd ibias_a pwl(0 0 {tramp} 10u)
ibiasb vdd ibias_b pwl(0 0 {tramp} 10u)
vcmref vcmref 0 pwl(0 0 {tramp} 0.9)
rvcm vcmref vcm 1k
vsrcp srcp 0 pwl(0 0 {tramp} 0.9)
vsrcn srcn 0 pwl(0 0 {tramp} 0.9)
rsrcp srcp inp 200
rsrcn srcn inn 200

* default code 0110 on every bank
vt0 tlow 0 dc 0
vt1 thigh vdd dc 0
xlpf4 inp inn outp outn tlow thigh thigh tlow ibias_a ibias_b vcm vdd 0 estra_lpf4
.include design/estra_lpf.spice
.include design/estra_lpf4.spice
cloadp outp 0 4p
cloadn outn 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 60u 0 20n uic

* supply power, idle inputs, after start-up
let psupply = -v(vdd)*i(vdd)
meas tran pavg avg psupply from=50u to=60u
let power = pavg*1e3
let vocm = (v(outp)+v(outn))/2
meas tran vocm_end avg vocm from=55u to=60u
echo "power_mw = $&power"
echo "vocm_v = $&vocm_end"
wrdata startup.dat v(outp) v(outn)
.endc
.end
