* Op-amp model in the OTA2 block bench, ideal elements
* Known parameters: A0 100 dB, gain-bandwidth 20 MHz, no second pole, 1.0 V output limit.

.model opamp estra_opamp a0=1e5 gbw=20e6 fp2=1e12 vlim=1.0 k3=0
vdd vdd 0 dc 1.8
vcm vcm 0 dc 0.9
vdiff diff 0 dc 0 ac 1
vcmin cmin 0 dc 0.9
esrcp srcp cmin diff 0 0.5
esrcn srcn cmin diff 0 -0.5
rinp srcp sp 16k
rinn srcn sn 16k
rfp outp sp 16k
rfn outn sn 16k
cfp outp sp 10p
cfn outn sn 10p
cloadp outp 0 4p
cloadn outn 0 4p
nopamp sn sp outp outn vcm ib vdd 0 opamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e-2 1e9
let gain = (v(outp)-v(outn))/(v(sn)-v(sp))
let re = real(gain)
let im = imag(gain)
wrdata model_ac.txt re im
dc vdiff 0 2 0.01
let vin = v(diff)
let vod = v(outp)-v(outn)
let vcmout = (v(outp)+v(outn))/2
wrdata model_dc.txt vin vod vcmout
.endc
.end
