* ESTRA op-amp core

.subckt estra_opamp inp inn outp outn vcm ibias vdd vss

* local bias
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA diode on the pin, W=16 keeps the pin at 0.31 V or more at slow_cold for the bias mirror below; l=2 for mirror accuracy
xmb1 auxp_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA into AuxP
xmb2 auxn_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA into AuxN
xmb3 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA into the NMOS diode
xmb4 vrefx ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA through xrx
xmn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA/um, the density of every NMOS sink

* load gate bias
xmn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xmlb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17.7 l=1 ad=5.133 as=5.133 pd=35.98 ps=35.98 $ sets about 52 uA in each fixed load

* vrefx
xmxr vdd vcm xrep vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ input-pair replica at 10 uA, same current density
xmn2 xrep nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 15 uA, the replica's 10 uA plus xmb4's 5 uA
xrx vrefx xrep vss sky130_fd_pr__res_high_po w=1 l=113 $ 37 kohm, about 0.18 V of drain-source margin above the replica source

* vrefy
* The replica sits in triode at half the load's current density, so its drop follows the
* load's saturation voltage without the mismatch gain of a device held at the edge.
xmyr yrep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA
xry yrep vrefy vss sky130_fd_pr__res_high_po w=1 l=135 $ 44 kohm, margin below the replica drop
xmn3 vrefy nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 5 uA

* first stage
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 150 uA, wide for 0.17 V of margin on a 0.27 V tail at slow_cold
xm1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ near weak inversion for gm, 50 um2 for the flicker corner
xm2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xmcn1 l1 gcn1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gate near 1.2 V at every corner
xmcn2 l2 gcn2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmcp1 l1 gcp1 y1 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ wide for low vdsat between y1 and a 1.42 V l1 at fast_hot
xmcp2 l2 gcp2 y2 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6
xml1 y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ fixed part, 52 uA, moderate inversion trades noise against the top headroom
xml2 y2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xmcmp1 y1 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ split-off part, 25 uA, lvt keeps cmfb clear of the CMFB pair at slow_cold
xmcmp2 y2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* cascode regulation
xauxp x1 x2 gcn1 gcn2 vrefx auxp_bias vdd vss estra_auxp
xauxn y1 y2 gcp1 gcp2 vrefy auxn_bias vdd vss estra_auxn

* second stage
xmo1 outp l1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 300 uA for gm2 near 1.7 mS at fast_hot, l1 from 0.74 V (slow_cold) to 1.44 V (fast_hot), short l for HD3
xmo2 outn l2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmk1 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 300 uA, vdsat near 0.13 V under a 0.6 V output minimum
xmk2 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* miller compensation
* Rz falls at fast_hot while 1/gm2 rises, so the zero is placed for that corner. A larger Rz
* leaves OTA1's loop flat near 0 dB from 30 to 150 MHz at slow_cold.
xrz1 l1 zc1 vss sky130_fd_pr__res_high_po w=2 l=4.6 $ 0.95 kohm at tt, 0.24 kohm above 1/gm2 at fast_hot
xrz2 l2 zc2 vss sky130_fd_pr__res_high_po w=2 l=4.6
xcc1 zc1 outp sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ 7.0 pF, crossover 26 to 54 MHz in the filter
xcc2 zc2 outn sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* common-mode sense
xrs1 outp cmsense vss sky130_fd_pr__res_high_po w=1 l=615 $ 200 kohm
xrs2 outn cmsense vss sky130_fd_pr__res_high_po w=1 l=615
xcs1 cmsense outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF bypass
xcs2 cmsense outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode amplifier
xmct ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA
xmca cmfb cmsense ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion for gm
xmcb cmref vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 uA, 1:2.7 to the split-off devices, balanced at tt
xmce cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* start-up pull-down
* With every output near 0 V the input pairs are starved and nothing pulls l1 down. The
* comparator lifts start while cmsense is more than about 0.2 V below vcm. A lower trip is
* not enough, because the second integrator's inputs sit at the first op-amp's output level
* and its input pair needs them near 0.7 V before it takes over.
xmqt qtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
xmqa vdd cmsense qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight times xmqb, for a trip 0.19 to 0.23 V below vcm
xmqb qsense vcm qtail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqd qsense qsense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqm start qsense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqs start nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 3.2 uA against the 4 uA tail
xmsu1 l1 start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the 77 uA load when on
xmsu2 l2 start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw1 x1 vss 5f
cw2 x2 vss 5f
cw3 y1 vss 5f
cw4 y2 vss 5f
cw5 l1 vss 10f
cw6 l2 vss 10f
cw7 cmfb vss 10f
cw8 gcn1 vss 5f
cw9 gcn2 vss 5f
cw10 gcp1 vss 5f
cw11 gcp2 vss 5f
cw12 cmsense vss 5f

.ends estra_opamp
