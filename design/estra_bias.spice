* ESTRA bias distribution

.subckt estra_bias ibias ib1 ib2 vdd vss

* input diode
* long L for output resistance, wide for a low saturation voltage, because each op-amp's bias pin sits only 0.31 V above vss at slow_cold
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* one 10 uA copy to each op-amp
xm1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gate line filter
* 2 pF in four drawable units against the diode's 1/gm of about 5 kohm keeps supply and substrate noise off the mirrors above 10 MHz
xcf1 ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
xcf2 ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
xcf3 ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68
xcf4 ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68

* wire estimates
cw0 ibias vss 10f
cw1 ib1 vss 20f
cw2 ib2 vss 20f

.ends estra_bias
