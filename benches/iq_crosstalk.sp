ESTRA I/Q crosstalk and supply power
* 0.632 V differential peak into I gives 1.2 Vpp at I's output at tt, where the default code
* puts the corner 2 % low and 500 kHz 0.42 dB down
.param code=6 vamp=0.632 ftone=500k
.include design/estra_lpf.spice
.include design/estra_iq.spice

* bench supply and ground, each shared by both channels through 1 ohm
vdd vdd 0 {vdd}
rsupply vdd vdd_chip 1
rground vss_chip 0 1

* bias for each channel, reference shared through 10 kohm
ibiasi vdd ibias_i dc 10u
ibiasq vdd ibias_q dc 10u
vcmref vcmref 0 dc 0.9
rvcm vcmref vcm 10k

* full-scale tone into I, 200 ohm per side
vsrcip srcip 0 dc 0.9 sin(0.9 {vamp/2} {ftone})
vsrcin srcin 0 dc 0.9 sin(0.9 {-vamp/2} {ftone})
rsrcip srcip inp_i 200
rsrcin srcin inn_i 200

* Q inputs quiet
vsrcq srcq 0 dc 0.9
rsrcqp srcq inp_q 200
rsrcqn srcq inn_q 200

* default code on both channels
vtlow tlow 0 dc 0
vthigh thigh vdd dc 0
xiq inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q tlow thigh thigh tlow ibias_i ibias_q vcm vdd_chip vss_chip estra_iq
cloadip outp_i 0 4p
cloadin outn_i 0 4p
cloadqp outp_q 0 4p
cloadqn outn_q 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* 2 periods to settle, then 6 whole periods for the FFT
* The filter's transient decays with 2Q/w0 = 0.23 us, so it is 150 dB down after 4 us. The record
* ends on a whole period and the FFT takes the last 12 us, so 500 kHz and 1 MHz fall exactly on
* bins 6 and 12 of an 83.3 kHz grid and need no window.
tran 5n 16u 0 10n
let vouti = v(outp_i)-v(outn_i)
let voutq = v(outp_q)-v(outn_q)
let psupply = -v(vdd)*i(vdd)
wrdata iq_crosstalk.dat vouti voutq psupply

* supply ripple on the shared rails, the main coupling path
let vchip = v(vdd_chip)-v(vss_chip)
meas tran ripple pp vchip from=4u to=16u
let ripple_uv = ripple*1e6
echo "supply_ripple_uv = $&ripple_uv"
.endc
.end
