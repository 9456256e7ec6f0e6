ESTRA out-of-band blocker intermodulation
* two blockers at 1.5 and 2.5 MHz, each 0.6 V differential peak, the drive that gives full scale
* in band, so their product 2 x 1.5 - 2.5 = 0.5 MHz lands in the passband
.param trim1=6 trim2=6 vamp=0.6 ftone=1.5meg fsecond=2.5meg
vdd vdd 0 {vdd}
.include design/estra_lpf.spice
.include benches/fixture.spice

* second blocker
* It enters as the Norton twin of a second source behind the fixture's 200 ohm, a current of
* vamp/2 over 200 ohm into each input, so the fixture stays as every other bench uses it.
itonep 0 inp dc 0 sin(0 {vamp/2/200} {fsecond})
itonen 0 inn dc 0 sin(0 {-vamp/2/200} {fsecond})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* five repeat periods of 2 us, the last two analysed
* After 6 us the product reads the same as after 20 us within 0.001 dB at tt, slow_cold and
* fast_hot, where 2 us still leaves slow_cold 0.3 dB off. A 2 ns step reads the same as 4 ns
* within 0.001 dB.
tran 1n 10u 0 4n
let vout = v(outp)-v(outn)
wrdata blocker.dat vout
.endc
.end
