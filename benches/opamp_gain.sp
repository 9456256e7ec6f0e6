ESTRA op-amp gain in the filter
.param trim1=6 trim2=6 vamp=0 ftone=100k
vdd vdd 0 {vdd}
.include design/estra_lpf.spice
.include benches/fixture.spice

* excitation into OTA2's summing nodes, quiet until the second run
* OTA1's output is the band-pass node and carries only microvolts at DC when the input drives the filter, so OTA1's gain is read with this excitation, which puts about 16 mV on it.
vx2p x2p 0 dc 0.9 ac 0
vx2n x2n 0 dc 0.9 ac 0
rx2p x2p xlpf.tp 1meg
rx2n x2n xlpf.tn 1meg

.control
set num_threads=1
op

* input drives the filter
ac lin 1 0.01 0.01
let g2in = db(mag(v(outp)-v(outn))/mag(v(xlpf.tn)-v(xlpf.tp)))
set gain2_input = "$&g2in"

* input quiet, excitation into OTA2's summing nodes
alter @vsrcp[acmag] = 0
alter @vsrcn[acmag] = 0
alter @vx2p[acmag] = 0.5
alter @vx2n[acmag] = 0.5
alter @vx2n[acphase] = 180
ac lin 1 0.01 0.01
let vid1 = mag(v(xlpf.sn)-v(xlpf.sp))
let vid2 = mag(v(xlpf.tn)-v(xlpf.tp))
print vid1 vid2
let g1 = db(mag(v(xlpf.v1p)-v(xlpf.v1n))/vid1)
let g2 = db(mag(v(outp)-v(outn))/vid2)
let g2in = $gain2_input
let agree = abs(g2 - g2in)
let gmin = g1
if g2 < g1
  let gmin = g2
end

* report
echo "gain1_db = $&g1"
echo "gain2_db = $&g2"
echo "gain2_input_db = $&g2in"
echo "gain2_agree_db = $&agree"
echo "gain_db = $&gmin"
.endc
.end
