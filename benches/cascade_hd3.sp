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

* ten periods, 50 us to settle and the last five analysed
* The third harmonic still falls by about 30 % every 10 us after the tone starts, so the window
* starts at 50 us as in the biquad's bench. A 50 ns step reads the same HD3 as 20 ns within 0.01 dB.
tran 10n 100u 0 50n
let vout = v(outp)-v(outn)
let vin = v(srcp)-v(srcn)
wrdata cascade_hd3.dat vout vin
.endc
.end
