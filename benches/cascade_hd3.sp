ESTRA cascade third harmonic at full scale
* 0.6 V differential peak gives 1.2 Vpp differential at the 0 dB output
.param trim=6 vamp=0.6 ftone=100k
vdd vdd 0 {vdd}
.include design/estra_lpf.spice
.include design/estra_lpf4.spice
.include benches/cascade_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* three periods, the last two analysed
* The operating point comes first and the slowest section settles in under 1 us, so one period
* of lead-in is enough.
tran 5n 30u 0 20n
let vout = v(outp)-v(outn)
let vin = v(srcp)-v(srcn)
wrdata cascade_hd3.dat vout vin
.endc
.end
