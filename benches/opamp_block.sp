ESTRA op-amp block gain
vdd vdd 0 {vdd}

* bias and reference
* The ibias pin is a PMOS diode to vdd, so the bench draws 10 uA out of it, as estra_bias does in the filter.
ibias ibias 0 dc 10u
vcm vcm 0 dc 0.9

* differential source
vinp srcp 0 dc 0.9 ac 0.5
vinn srcn 0 dc 0.9 ac -0.5

* integrator network, loaded like OTA2
rinp srcp sp 16k
rinn srcn sn 16k
rfp outp sn 16k
rfn outn sp 16k
cfp outp sn 10p
cfn outn sp 10p
cloadp outp 0 4p
cloadn outn 0 4p
xopamp sp sn outp outn vcm ibias vdd 0 estra_opamp

.control
set num_threads=1
op
let vpin = v(ibias)
let vocm = (v(outp)+v(outn))/2
echo "ibias_pin_v = $&vpin"
echo "vocm_v = $&vocm"

* differential gain at 0.01 Hz
ac lin 1 0.01 0.01
let vid = mag(v(sp)-v(sn))
let vod = mag(v(outp)-v(outn))
let gain = db(vod/vid)
print vid vod

* report
echo "gain_db = $&gain"
.endc
.end
