* MOS stage in feedback, hierarchical schematic
* The stage's gate sits behind rg on inner net g; md is a diode on mid, whose gate is not a load.

.model nch nmos level=1 vto=0.5 kp=200u lambda=0.05

.subckt stage in out vdd
rg in g 100
m1 out g 0 0 nch w=10u l=1u
rl vdd out 10k
cl out 0 1p
.ends

.subckt amp in out vdd
vb vref 0 dc 1.0
e1 emid 0 in vref 10
rp emid mid 1k
cp mid 0 10p
md mid mid 0 0 nch w=1u l=1u
xs mid out vdd stage
.ends

.subckt fbtop out vdd
xamp out out vdd amp
.ends
