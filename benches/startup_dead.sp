ESTRA recovery from outputs held at 0 V
* Supply, bias and reference come up first while the preceding stage holds the inputs at 0 V and
* every op-amp output is held at 0 V. The input common mode rises from 30 us to 31 us and the
* outputs are released at 31 us.
vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias pwl(0 0 10u 10u)
vcmref vcmref 0 pwl(0 0 10u 0.9)
rvcm vcmref vcm 1k
vsrcp srcp 0 pwl(0 0 30u 0 31u 0.9)
vsrcn srcn 0 pwl(0 0 30u 0 31u 0.9)
rsrcp srcp inp 200
rsrcn srcn inn 200

* default code 0110 on both integrators
vt0 tlow 0 dc 0
vt1 thigh vdd dc 0
xlpf inp inn outp outn tlow thigh thigh tlow tlow thigh thigh tlow ibias vcm vdd 0 estra_lpf
.include design/estra_lpf.spice
cloadp outp 0 4p
cloadn outn 0 4p

* output clamps of the dead state
vhold hold 0 pwl(0 1.8 31u 1.8 31.01u 0)
shop outp 0 hold 0 clamp
shon outn 0 hold 0 clamp
sh1p xlpf.v1p 0 hold 0 clamp
sh1n xlpf.v1n 0 hold 0 clamp
.model clamp sw vt=0.9 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 80u 0 20n uic
meas tran vheld avg v(outp) from=25u to=30u
echo "held_outp_v = $&vheld"
wrdata startup.dat v(outp) v(outn)
.endc
.end
