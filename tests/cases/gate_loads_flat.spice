* MOS stage in feedback, flat as extraction writes it
* The same circuit as gate_loads.spice with renumbered devices and path-named inner nets.

.model nch nmos level=1 vto=0.5 kp=200u lambda=0.05

.subckt amp in out vdd
V0 vref 0 dc 1.0
E0 emid 0 in vref 10
R1 emid mid 1k
C2 mid 0 10p
M1 mid mid 0 0 nch w=1u l=1u
R2 mid xs_g 100
M3 out xs_g 0 0 nch w=10u l=1u
R0 vdd out 10k
C1 out 0 1p
.ends

.subckt fbtop out vdd
xamp out out vdd amp
.ends
