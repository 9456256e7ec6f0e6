* ESTRA op-amp core

.subckt estra_opamp inp inn outp outn vcm ibias vdd vss

* local bias
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA diode on the pin, W=16 keeps the pin at 0.31 V or more at slow_cold for the bias mirror below; l=2 for mirror accuracy; 8 um fingers for the whole mirror
xmb1 auxp_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA into AuxP
xmb2 auxn_bias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA into AuxN
xmb3 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 uA into the NMOS diode
xmb4 vrefx ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA through xrx
xmn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 2 uA/um, the density of every NMOS sink; 2.5 um fingers for every device on nbias

* load gate bias
xmn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 10 uA
xmlb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17.7 l=1 nf=3 ad=3.422 as=3.422 pd=24.76 ps=24.76 $ sets about 52 uA in each fixed load, three 5.9 um fingers keep the ratio

* vrefx
xmxr vdd vcm xrep vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ input-pair replica at 10 uA, same current density and finger
xmn2 xrep nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 15 uA, the replica's 10 uA plus xmb4's 5 uA
xrxa vrefx rxm vss sky130_fd_pr__res_high_po_0p69 l=38.26 $ two segments, 37 kohm in all, about 0.18 V of drain-source margin above the replica source
xrxb rxm xrep vss sky130_fd_pr__res_high_po_0p69 l=38.26

* vrefy
* The replica sits in triode at half the load's current density, so its drop follows the
* load's saturation voltage without the mismatch gain of a device held at the edge.
xmyr yrep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 5 uA, the loads' 10 um finger
xrya yrep rym vss sky130_fd_pr__res_high_po_0p69 l=45.84 $ two segments, 44 kohm in all, margin below the replica drop
xryb rym vrefy vss sky130_fd_pr__res_high_po_0p69 l=45.84
xmn3 vrefy nbias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 uA

* first stage
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 nf=30 ad=10.875 as=11.6 pd=83.7 ps=89.28 $ 150 uA, wide for 0.17 V of margin on a 0.27 V tail at slow_cold
xm1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=8 ad=14.5 as=29 pd=102.32 ps=204.64 $ near weak inversion for gm, 50 um2 for the flicker corner; four 2-finger units of the common-centroid quad
xm2 x2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=8 ad=14.5 as=29 pd=102.32 ps=204.64
xmcn1 l1 gcn1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16 $ gate near 1.2 V at every corner, two single-finger units interdigitated with xmcn2
xmcn2 l2 gcn2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
xmcp1 l1 gcp1 y1 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=21.75 as=43.5 pd=152.9 ps=305.8 $ wide for low vdsat between y1 and a 1.42 V l1 at fast_hot, five 2-finger units of 15 um
xmcp2 l2 gcp2 y2 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=10 ad=21.75 as=43.5 pd=152.9 ps=305.8
xml1 y1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=29 pd=102.9 ps=205.8 $ fixed part, 52 uA, moderate inversion trades noise against the top headroom; five 2-finger units of 10 um
xml2 y2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=29 pd=102.9 ps=205.8
xmcmp1 y1 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64 $ split-off part, 25 uA, lvt keeps cmfb clear of the CMFB pair at slow_cold; four 2-finger units
xmcmp2 y2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64

* cascode regulation
xauxp x1 x2 gcn1 gcn2 vrefx auxp_bias vdd vss estra_auxp
xauxn y1 y2 gcp1 gcp2 vrefy auxn_bias vdd vss estra_auxn

* second stage
xmo1 outp l1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 300 uA for gm2 near 1.7 mS at fast_hot, l1 from 0.74 V (slow_cold) to 1.44 V (fast_hot), short l for HD3; the cascodes' 15 um finger
xmo2 outn l2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmk1 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=60 ad=21.75 as=23.2 pd=167.4 ps=178.56 $ 300 uA, vdsat near 0.13 V under a 0.6 V output minimum; two rows of 30 fingers
xmk2 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=60 ad=21.75 as=23.2 pd=167.4 ps=178.56

* miller compensation
* Rz falls at fast_hot while 1/gm2 rises, so the zero is placed for that corner. A larger Rz
* leaves OTA1's loop flat near 0 dB from 30 to 150 MHz at slow_cold.
xrz1 l1 zc1 vss sky130_fd_pr__res_high_po_2p85 l=7.06 $ 0.95 kohm at tt, 0.24 kohm above 1/gm2 at fast_hot
xrz2 l2 zc2 vss sky130_fd_pr__res_high_po_2p85 l=7.06
xcc1a zc1 outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 $ four units, 7.0 pF, crossover 26 to 54 MHz in the filter
xcc1b zc1 outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc1c zc1 outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc1d zc1 outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc2a zc2 outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc2b zc2 outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc2c zc2 outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xcc2d zc2 outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* common-mode sense
xrs1a outp rs1a vss sky130_fd_pr__res_high_po_0p35 l=39.27 $ five segments, 200 kohm in all, interdigitated with xrs2
xrs1b rs1a rs1b vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs1c rs1b rs1c vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs1d rs1c rs1d vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs1e rs1d cmsense vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs2a outn rs2a vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs2b rs2a rs2b vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs2c rs2b rs2c vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs2d rs2c rs2d vss sky130_fd_pr__res_high_po_0p35 l=39.27
xrs2e rs2d cmsense vss sky130_fd_pr__res_high_po_0p35 l=39.27
xcs1 cmsense outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF bypass
xcs2 cmsense outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode amplifier
xmct ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 20 uA
xmca cmfb cmsense ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ near weak inversion for gm, two single-finger units interdigitated with xmcb
xmcb cmref vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmcd cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10 uA, 1:2.7 to the split-off devices, balanced at tt
xmce cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* start-up pull-down
* With every output near 0 V the input pairs are starved and nothing pulls l1 down. The
* comparator lifts start while cmsense is more than about 0.13 V below vcm. A lower trip is
* not enough, because the second integrator's inputs sit at the first op-amp's output level
* and its input pair needs them near 0.7 V before it takes over.
xmqt qtail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA, drawn alone because no 2.5 um finger count gives it
xmqa vdd cmsense qtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight times xmqb, for a trip 0.12 to 0.15 V below vcm (0.78 V at ss, 0.75 V at ff)
xmqb qsense vcm qtail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqd qsense qsense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqm start qsense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xmqs sinks half the comparator's tail: with cmsense low, qtail sits near 0.16 V at slow_cold and
* xmqt near triode, and with 3.2 uA one mismatch sample held a latched state with start low.
xmqs start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA against the 4 uA tail, drawn alone like xmqt
xmsu1 l1 start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the 77 uA load when on
xmsu2 l2 start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends estra_opamp
