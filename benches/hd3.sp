ESTRA third harmonic at full scale
* 0.6 V differential peak gives 1.2 Vpp differential at the 0 dB output
.param trim1=6 trim2=6 vamp=0.6 ftone=100k
vdd vdd 0 {vdd}
.include design/estra_lpf.spice
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4

* ten periods, 50 us to settle and the last five analysed
tran 2n 100u 0 5n
let vout = v(outp)-v(outn)
let vin = v(srcp)-v(srcn)
wrdata hd3.dat vout vin
.endc
.end
