ESTRA third harmonic at a given trim code
* The code comes from signoff sim --at code=N and is applied to both integrators.
.param trim1={code} trim2={code} vamp=0.6 ftone=100k
vdd vdd 0 {vdd}
.include design/estra_lpf.spice
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 2n 100u 0 5n
let vout = v(outp)-v(outn)
let vin = v(srcp)-v(srcn)
wrdata hd3.dat vout vin
.endc
.end
