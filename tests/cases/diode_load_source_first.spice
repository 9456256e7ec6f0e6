* Diode-loaded node in feedback, one finger written source first
* As diode_load.spice, with finger m2 written drain on ground and source on d, as extraction may write it.

.model nch nmos level=1 vto=0.5 kp=200u lambda=0.05

.subckt amp in out vdd
v0 vref 0 dc 1.0
e0 emid 0 in vref 10
r1 emid drv 1k
c1 drv 0 1n
i0 vdd d dc 50u
g0 0 d drv vref 100u
m1 d d 0 0 nch w=2u l=1u
m2 0 d d 0 nch w=1u l=1u
c2 d 0 2p
m3 out d 0 0 nch w=3u l=1u
r0 vdd out 10k
c3 out 0 1p
.ends

.subckt fbtop out vdd
xamp out out vdd amp
.ends
