* A circuit whose operating point comes only from ngspice's transient fallback
* Node a: an exponential load without junction limiting. Newton from zero overshoots to about 5 V
* and comes back about 25 mV an iteration, so it needs more than ngspice's 100 iterations, while a
* transient from zero settles in 1 us and the fallback ends on the DC solution, 0.7271 V.
* Node b: with noroot=1, i(v) = v/1k + 1 mA (1 + v^2) has no zero, so the circuit has no DC solution
* at all; its 1 F capacitor keeps the fallback's 10 us near 0 V and the fallback still "finishes".
* Gmin and source stepping are off, so ngspice goes from Newton straight to the fallback.
.param noroot=0
v1 in 0 dc 5 ac 1
r1 in a 1k
c1 a 0 1n
b1 a 0 i=1e-15*(exp(40*v(a))-1)
r2 b 0 1k
c2 b 0 1
b2 b 0 i=noroot*1e-3*(1+v(b)*v(b))
.options gminsteps=0 srcsteps=0
