* gd_bias: constant-gm bias, common-mode ladders and bias-good flag
.subckt gd_bias VDD VSS PD RST IB1 IB2 VCMI VCMO BIASOK

* power-down inverter
Xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* constant-gm core
* lvt devices leave headroom for a PMOS and an NMOS diode at 1.62 V and -40 C, long L for mirror accuracy
Xpa NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xna NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times the unit, so gm = 1/R sets the current
Xnb PBIAS NBIAS NS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1 NS NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XRC2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XRC3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XRC4 NR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12.5

* power-down clamps
Xpcl PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xncl NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OTA bias sinks, twice the core branch
Xib1 IB1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xib2 IB2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* run detector
* A quarter-scale replica of the degenerated core device sinks a quarter of the core current,
* against half of it from the PMOS mirror, so SENSE rises only once the degeneration acts.
* At low current the replica sinks twice what the mirror sources and the start-up stays on.
Xsp SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsn SENSE NBIAS NSD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1 NSD NRD1 VSS sky130_fd_pr__res_high_po w=0.35 l=52.7
XRD2 NRD1 NRD2 VSS sky130_fd_pr__res_high_po w=0.35 l=52.7
XRD3 NRD2 NRD3 VSS sky130_fd_pr__res_high_po w=0.35 l=52.7
XRD4 NRD3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=52.7
* Holds SENSE low against the supply ramp's coupling while the core current is still tiny.
XCS SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xspd SENSE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi1p SENSEB SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi1n SENSEB SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi2p BIASOK SENSEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi2n BIASOK SENSEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up, weak to limit the kick
Xst PBIAS SENSEB NST VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsten NST PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main ladder, 16:35:14 units of 15 kohm
* The top switch matches the fast ladder's one at 1/120 of the width, so both drop the same voltage.
Xlm LTOP PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrm1 LTOP MT1 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm2 MT1 MT2 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm3 MT2 MT3 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm4 MT3 MT4 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm5 MT4 MT5 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm6 MT5 MT6 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm7 MT6 MT7 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm8 MT7 MT8 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm9 MT8 MT9 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm10 MT9 MT10 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm11 MT10 MT11 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm12 MT11 MT12 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm13 MT12 MT13 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm14 MT13 MT14 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm15 MT14 MT15 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm16 MT15 VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm17 VCMO MM1 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm18 MM1 MM2 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm19 MM2 MM3 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm20 MM3 MM4 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm21 MM4 MM5 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm22 MM5 MM6 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm23 MM6 MM7 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm24 MM7 MM8 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm25 MM8 MM9 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm26 MM9 MM10 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm27 MM10 MM11 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm28 MM11 MM12 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm29 MM12 MM13 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm30 MM13 MM14 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm31 MM14 MM15 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm32 MM15 MM16 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm33 MM16 MM17 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm34 MM17 MM18 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm35 MM18 MM19 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm36 MM19 MM20 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm37 MM20 MM21 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm38 MM21 MM22 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm39 MM22 MM23 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm40 MM23 MM24 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm41 MM24 MM25 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm42 MM25 MM26 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm43 MM26 MM27 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm44 MM27 MM28 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm45 MM28 MM29 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm46 MM29 MM30 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm47 MM30 MM31 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm48 MM31 MM32 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm49 MM32 MM33 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm50 MM33 MM34 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm51 MM34 VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm52 VCMI MB1 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm53 MB1 MB2 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm54 MB2 MB3 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm55 MB3 MB4 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm56 MB4 MB5 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm57 MB5 MB6 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm58 MB6 MB7 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm59 MB7 MB8 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm60 MB8 MB9 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm61 MB9 MB10 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm62 MB10 MB11 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm63 MB11 MB12 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm64 MB12 MB13 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm65 MB13 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=14

* tap decoupling
XCO VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCI VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* fast ladder enable, RST and not PD
Xfn1p FASTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfn2p FASTB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfn1n FASTB RST NF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfn2n NF1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfip FAST FASTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfin FAST FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast ladder, the same units 120 in parallel, used only in reset
* Both OTAs sink about 3 uA from VCMO in preset, so the tap needs under 2 kohm to stay within 5 mV.
Xlf FTOP FASTB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=40 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrf1 FTOP FT1 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf2 FT1 FT2 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf3 FT2 FT3 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf4 FT3 FT4 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf5 FT4 FT5 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf6 FT5 FT6 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf7 FT6 FT7 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf8 FT7 FT8 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf9 FT8 FT9 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf10 FT9 FT10 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf11 FT10 FT11 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf12 FT11 FT12 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf13 FT12 FT13 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf14 FT13 FT14 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf15 FT14 FT15 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf16 FT15 FO VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf17 FO FM1 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf18 FM1 FM2 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf19 FM2 FM3 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf20 FM3 FM4 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf21 FM4 FM5 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf22 FM5 FM6 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf23 FM6 FM7 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf24 FM7 FM8 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf25 FM8 FM9 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf26 FM9 FM10 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf27 FM10 FM11 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf28 FM11 FM12 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf29 FM12 FM13 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf30 FM13 FM14 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf31 FM14 FM15 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf32 FM15 FM16 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf33 FM16 FM17 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf34 FM17 FM18 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf35 FM18 FM19 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf36 FM19 FM20 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf37 FM20 FM21 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf38 FM21 FM22 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf39 FM22 FM23 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf40 FM23 FM24 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf41 FM24 FM25 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf42 FM25 FM26 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf43 FM26 FM27 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf44 FM27 FM28 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf45 FM28 FM29 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf46 FM29 FM30 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf47 FM30 FM31 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf48 FM31 FM32 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf49 FM32 FM33 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf50 FM33 FM34 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf51 FM34 FI VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf52 FI FB1 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf53 FB1 FB2 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf54 FB2 FB3 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf55 FB3 FB4 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf56 FB4 FB5 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf57 FB5 FB6 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf58 FB6 FB7 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf59 FB7 FB8 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf60 FB8 FB9 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf61 FB9 FB10 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf62 FB10 FB11 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf63 FB11 FB12 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf64 FB12 FB13 VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xrf65 FB13 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=14 m=120
Xto VCMO FASTB FO VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xti VCMI FAST FI VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends gd_bias
