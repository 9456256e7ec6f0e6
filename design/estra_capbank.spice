* ESTRA integrator capacitor bank

.subckt estra_capbank out vg b0 b1 b2 b3 vdd vss

* fixed part, 7.50 pF in five 27.24 um units
* Bottom plate on the op-amp output, so its substrate parasitic loads a driven node instead of the virtual ground.
xcfix1 vg out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcfix2 vg out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcfix3 vg out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcfix4 vg out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcfix5 vg out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* binary units of 0.40 pF each (14 x 14 um)
xc0a out n0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1a out n1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1b out n1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2a out n2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2b out n2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2c out n2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2d out n2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3a out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3b out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3c out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3d out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3e out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3f out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3g out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc3h out n3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* switches at the virtual ground, isolated p-well tied to vg
* Ron is 15.6 kohm um at ss, 1.62 V, -40 C with L = 1 um, so W scales with the unit count for Ron x C near 0.8 ns.
xs0 n0 b0 vg vg sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1 n1 b1 vg vg sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 n2 b2 vg vg sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs3 n3 b3 vg vg sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* off units parked on vdd
* An off unit's bottom plate would float behind its switch, so the solver could leave it anywhere and
* at 85 C the switch's drain junction rectifies the output swing. Each pfet holds its unit's plate at
* vdd while the bit is low, so every junction of the bank stays reverse-biased in every code. W
* follows the unit count, for about 2.5 ns of Ron x C at ss, 1.62 V, -40 C.
xp0 n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* isolated p-well to deep n-well, deep n-well tied to vdd
* The kit's pw2dn diode stalls the transient at a low supply during the ramp, so its 0.9 V reverse-bias
* capacitance for a 300 um2 well (about 0.1 pF) is placed as an estimate instead.
cdw vg vdd 100f

* plate parasitics, estimated
* The MIM model has no bottom-plate capacitance, so about 2 % of each plate's capacitance is placed to substrate.
cpfix out vss 150f
cp0 n0 vss 8f
cp1 n1 vss 16f
cp2 n2 vss 32f
cp3 n3 vss 64f

* wire estimates
cwvg vg vss 15f

.ends estra_capbank
