* ESTRA AuxN gain-boost amplifier

.subckt estra_auxn y1 y2 g1 g2 vref ibias vdd vss

* mirror ibias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA, every NMOS source uses 2 um per uA at l=2
xmbn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ every PMOS source uses 2 um per uA at l=1

* set the fold and load references
* Each reference resistor is drawn as equal straight segments in series. Every segment adds a head,
* so the segment lengths are set for the resistance of the former single device.
xrf1 vdd rf1 vss sky130_fd_pr__res_high_po_0p35 l=56.68 $ 0.33 V at 2 uA, keeps xmp1 and xmi1 saturated
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=56.68
xrf3 rf2 reffold vss sky130_fd_pr__res_high_po_0p35 l=56.68
xmrf reffold ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xrl1 refload rl1 vss sky130_fd_pr__res_high_po_0p35 l=35.34 $ 0.24 V at 2 uA, leaves room under g1 at slow_cold
xrl2 rl1 rl2 vss sky130_fd_pr__res_high_po_0p35 l=35.34
xrl3 rl2 vss vss sky130_fd_pr__res_high_po_0p35 l=35.34
xmrl refload pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA

* shift vref onto p
* The level shifter is folded. A plain follower puts the replica drain on the shunt gate, and the
* replica stays saturated only while Vgs(xmsh) > p + vdsat(xmr) + 0.1 V.
* slow_cold: 0.79 V > 0.59 + 0.06 + 0.1 = 0.75 V holds. fast_hot: 0.73 V > 0.98 + 0.10 + 0.1 = 1.18 V fails.
xmr fold vref p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ replica of xmi1, same current and drain voltage
xmfs fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ copy of xmp1
xmfc shunt fcas fold vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ copy of xmpc1
xmfn shunt ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copy of xmn1, leaves the input current in xmr
xmsh p shunt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 25 uA, narrow for low gm because p has room above vss
* Keep the follower crossover well below the common-mode loop crossover (30 to 40 MHz). Node p
* softens above the follower crossover, and the common-mode loop loses up to 40 deg around it.
xcs1 shunt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 5.0 pF in four units, follower crossover near 8 MHz
xcs2 shunt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs3 shunt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs4 shunt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* regulate fold to reffold
xmfa fmir reffold ftail vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ long standard device, body effect lifts Vgs above Vsg(xmfc)
xmfb fcas fold ftail vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmfm fmir fmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmfo fcas fmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmft ftail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xcf fcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, regulator crossover near 5 MHz

* fold side 1
* The fold and sink fingers stay wide (20 um and 8 um). The input and replica currents are the
* differences of fold and sink currents, so any narrow-width shift between them grows severalfold there.
xmi1 f1 y1 p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 8.6 uA for a 40 MHz crossover into 100 fF, short to keep capacitance off y1
xmp1 f1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 16 uA, input plus cascode current
xmpc1 g1 pcas1 f1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ short lvt for low Vsg, keeps xmpb1 saturated at slow_cold
xmnc1 g1 ncas1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 8 uA, low vdsat for the output floor
xmn1 c1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 8 uA cascode current, raises the f1 pole

* regulate the PMOS cascode
* An NMOS pair senses f1, because f1 sits 0.33 V under vdd and a PMOS pair has no room there.
xmpa1 pmir1 reffold ptail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ long standard device, body effect lifts Vgs above Vsg(xmpc1)
xmpb1 pcas1 f1 ptail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmpm1 pmir1 pmir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpo1 pcas1 pmir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpt1 ptail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xcp1 pcas1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, regulator crossover near 5 MHz

* regulate the NMOS cascode
* A PMOS pair senses c1, because c1 sits 0.24 V above vss.
xmna1 nmir1 refload ntail1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ standard device, high Vsg keeps xmnb1 saturated over Vgs(xmnc1)
xmnb1 ncas1 c1 ntail1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmnm1 nmir1 nmir1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmno1 ncas1 nmir1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmnt1 ntail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xcn1 ncas1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, regulator crossover near 9 MHz

* fold side 2
xmi2 f2 y2 p vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmp2 f2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xmpc2 g2 pcas2 f2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xmnc2 g2 ncas2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmn2 c2 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

xmpa2 pmir2 reffold ptail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmpb2 pcas2 f2 ptail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.0725 pd=1.58 ps=0.79
xmpm2 pmir2 pmir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpo2 pcas2 pmir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmpt2 ptail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 pcas2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xmna2 nmir2 refload ntail2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmnb2 ncas2 c2 ntail2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmnm2 nmir2 nmir2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmno2 ncas2 nmir2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmnt2 ntail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 ncas2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* load the outputs
xcg g1 g2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF across the outputs, slows the differential loop and leaves the common-mode loop alone

.ends estra_auxn
