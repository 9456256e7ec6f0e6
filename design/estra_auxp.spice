* ESTRA AuxP gain-boost amplifier

.subckt estra_auxp x1 x2 g1 g2 vref ibias vdd vss

* mirror ibias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10 uA, every NMOS source uses 2 um per uA at l=2
xmbn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ same density as xmp1, 15 um fingers like the whole pbias family

* set the fold and load references
xrl vdd refload vss sky130_fd_pr__res_high_po_0p35 l=93.99 $ 0.17 V at 2 uA, splits the room above g1 between xmp1 and xmpc1, drawn as a six-segment snake
xmrl refload ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmrf reffold reffold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense lvt diode, 0.2 V above the pair Vgs so the tails stay saturated
xmrfp reffold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 2 uA

* shift vref onto p
* The level shifter is folded. A plain follower puts the replica drain on the shunt gate, and the
* replica stays saturated only while vdd - Vsg(xmsh) < p - vdsat(xmr) - 0.1 V.
* slow_cold: 0.91 V < 1.26 - 0.10 - 0.1 = 1.06 V holds. fast_hot: 1.70 V < 1.12 - 0.17 - 0.1 = 0.85 V fails.
xmr fold vref p p sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ replica of xmi1, same current and drain voltage, same two 5.5 um fingers
xmfs fold ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=8.12 pd=29.16 ps=58.32 $ copy of xmn1
xmfc shunt fcas fold vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xmnc1
xmfp shunt pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=26.1 pd=122.32 ps=183.48 $ copy of xmp1, leaves the input current in xmr
xmsh p shunt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 30 uA, wide because p sits only 0.36 V under vdd at slow_cold
* Keep the follower crossover well below the common-mode loop crossover (50 to 70 MHz). Node p
* softens above the follower crossover, and the common-mode loop loses up to 40 deg around it.
xcs1 shunt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 5.0 pF in four units, follower crossover near 11 MHz
xcs2 shunt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs3 shunt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcs4 shunt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* regulate fold to reffold
xmfa fmir reffold ftail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ weak-inversion lvt, the tail fits under 0.7 V, two 1 um fingers per device
xmfb fcas fold ftail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmfm fmir fmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmfo fcas fmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmft ftail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xcf fcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, regulator crossover near 12 MHz

* fold side 1
xmi1 f1 x1 p p sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ 10 uA for a 40 MHz crossover into 100 fF, short to keep capacitance off x1
xmn1 f1 ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=8.12 pd=29.16 ps=58.32 $ 14 uA, input plus cascode current
xmnc1 g1 ncas1 f1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA, narrow to keep the f1 pole high
xmpc1 g1 pcas1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=12 ad=13.05 as=15.225 pd=93.48 ps=109.06 $ low vdsat for the output ceiling, low Vsg for xmpb1
xmp1 c1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=26.1 pd=122.32 ps=183.48 $ 4 uA, wide for low vdsat

* regulate the NMOS cascode
xmna1 nmir1 reffold ntail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ weak-inversion lvt, the tail fits under f1
xmnb1 ncas1 f1 ntail1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmnm1 nmir1 nmir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmno1 ncas1 nmir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmnt1 ntail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xcn1 ncas1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, regulator crossover near 12 MHz

* regulate the PMOS cascode
* An NMOS pair senses c1, because c1 sits 0.17 V under vdd and a PMOS pair has no room there.
xmpa1 pmir1 refload ptail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long standard device, body effect lifts Vgs above Vsg(xmpc1)
xmpb1 pcas1 c1 ptail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpm1 pmir1 pmir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmpo1 pcas1 pmir1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmpt1 ptail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA

* fold side 2
xmi2 f2 x2 p p sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
xmn2 f2 ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=8.12 pd=29.16 ps=58.32
xmnc2 g2 ncas2 f2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc2 g2 pcas2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=12 ad=13.05 as=15.225 pd=93.48 ps=109.06
xmp2 c2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=26.1 pd=122.32 ps=183.48

xmna2 nmir2 reffold ntail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmnb2 ncas2 f2 ntail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmnm2 nmir2 nmir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmno2 ncas2 nmir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmnt2 ntail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 ncas2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xmpa2 pmir2 refload ptail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb2 pcas2 c2 ptail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpm2 pmir2 pmir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmpo2 pcas2 pmir2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmpt2 ptail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the outputs
xcg g1 g2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF across the outputs, halves the differential crossover and leaves the common-mode loop alone

.ends estra_auxp
