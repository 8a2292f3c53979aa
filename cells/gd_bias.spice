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

* OTA bias sinks, 2.3 times the core branch
* At twice the core branch IB1 fell to 1.89 uA at ss_cold, under the 2 uA that the OTAs are sized for.
Xib1 IB1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=2 m=2 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xib2 IB2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=2 m=2 ad=0.667 as=0.667 pd=5.18 ps=5.18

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
* static pull-down, so that SENSE falls and the start-up acts again if the core stops without PD
* It sinks 0.1 nA at ss_cold to 0.1 uA at ff_hot, against the mirror's surplus of a quarter of the core current.
Xsleak SENSE TAPI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi1p SENSEB SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi1n SENSEB SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi2p BIASOK SENSEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi2n BIASOK SENSEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up, pulls PBIAS down with up to 70 uA (ff_hot) until SENSE rises
Xst PBIAS SENSEB NST VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsten NST PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main ladder, 18:33:14 units of 15 kohm
* VCMO at 47/65 of VDD leaves the OTAs' PMOS output stacks 0.45 V at 1.62 V, which keeps an output at
* VCMO + 0.15 V saturated at ff and 105 C. At 16:35:14 OTA 1's output cascode left saturation there and its
* gain fell to 48.8 dB, and 17:34:14 gave 55.3 dB.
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
Xrm16 MT15 MT16 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm17 MT16 MT17 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm18 MT17 TAPO VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm19 TAPO MM1 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm20 MM1 MM2 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm21 MM2 MM3 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm22 MM3 MM4 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm23 MM4 MM5 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm24 MM5 MM6 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm25 MM6 MM7 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm26 MM7 MM8 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm27 MM8 MM9 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm28 MM9 MM10 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm29 MM10 MM11 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm30 MM11 MM12 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm31 MM12 MM13 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm32 MM13 MM14 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm33 MM14 MM15 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm34 MM15 MM16 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm35 MM16 MM17 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm36 MM17 MM18 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm37 MM18 MM19 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm38 MM19 MM20 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm39 MM20 MM21 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm40 MM21 MM22 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm41 MM22 MM23 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm42 MM23 MM24 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm43 MM24 MM25 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm44 MM25 MM26 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm45 MM26 MM27 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm46 MM27 MM28 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm47 MM28 MM29 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm48 MM29 MM30 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm49 MM30 MM31 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm50 MM31 MM32 VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm51 MM32 TAPI VSS sky130_fd_pr__res_high_po w=0.35 l=14
Xrm52 TAPI MB1 VSS sky130_fd_pr__res_high_po w=0.35 l=14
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
* on the taps too, where the buffer inputs kicked TAPO by 22 mV as they turned off
XCTO TAPO VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCTI TAPI VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset enable, RST and not PD
Xfn1p FASTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfn2p FASTB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfn1n FASTB RST NF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfn2n NF1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfip FAST FASTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfin FAST FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* taps joined to VCMO and VCMI outside reset
* In reset the buffers below drive VCMO and VCMI from the unloaded taps, so the preset load drops no
* voltage across the 195 kohm of the ladder at TAPO.
Xjo TAPO FASTL VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xji TAPI FASTLB VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late copies of the reset enable
* The buffers let go of VCMO and VCMI about 3 ns after RST falls, after the PREB edge (up to 1.4 ns), and
* each output switch opens before its clamps act, so the clamp steps stay off VCMO and VCMI.
XRF FAST FR VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCF FR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xflbp FASTLB FR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xflbn FASTLB FR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xflp FASTL FASTLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfln FASTL FASTLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfldp FASTLD FASTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfldn FASTLD FASTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xflep FASTLE FASTLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xflen FASTLE FASTLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* buffer bias, from resistors of its own
* The buffers draw nothing from the core. Mirrored from NBIAS and PBIAS, their switch-off at release pulled
* IB1 down by 22% for 90 ns at ss_cold. About 3 uA each at tt, 2.4 to 4.6 uA over the corners.
Xbmpe NBF FASTLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN1 NBF NBF1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBN2 NBF1 NBF2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBN3 NBF2 NBF3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBN4 NBF3 NBR VSS sky130_fd_pr__res_high_po w=0.35 l=100
Xbnr NBR NBR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbnrc NBR FASTLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbmne PBF FASTL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBP1 PBR PBF1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBP2 PBF1 PBF2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBP3 PBF2 PBF3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBP4 PBF3 PBF VSS sky130_fd_pr__res_high_po w=0.35 l=100
Xbpr PBR PBR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbprc PBR FASTLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCMO buffer, two stages in unity gain
* The preset load reaches 1.5 uA at ss_cold and ff_hot, and one stage would need ten times the current for
* its 1/gm to hold VCMO within 5 mV, so a PMOS output stage gives the gain.
Xbot NTO NBR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long narrow pair for a low gm, which keeps the loop stable with the preset MOSCAPs on the output
* The mirror runs in weak inversion with about four times the pair's gm, so its mismatch dominates the
* offset, which the preset leaves on the output common mode. At w = 4, l = 2 (pair w = 1, l = 8) one of
* five mismatch samples held the outputs 29 mV under VCMO in reset and took 9.98 us to wake, so both
* pairs have four times that area now.
Xboa MIRO VCMO NTO VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbob XO TAPO NTO VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpa MIRO MIRO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbpb XO MIRO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output stage at 7 times a mirror device's current and W/L, so XO sits at MIRO
Xbo2 OUTO XO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xbos OUTO NBR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC XO ZO sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XRZO ZO OUTO VSS sky130_fd_pr__res_high_po w=1 l=60
* The output switches are long (PMOS) or regular-threshold (NMOS), because minimum lvt ones leaked enough
* from the clamped outputs at ff_hot to pull the taps 90 mV off after release. A regular PMOS
* here did not hold VCMO in reset at ss_cold.
Xbosw OUTO FASTLB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbocl MIRO FASTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbocx XO FASTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbocy OUTO FASTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCMI buffer, the same with a PMOS pair in its own n-well
Xbit PTI PBR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbia MIRI VCMI PTI PTI sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbib XI TAPI PTI PTI sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbna MIRI MIRI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbnb XI MIRI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbi2 OUTI XI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xbis OUTI PBR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCI XI ZI sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XRZI ZI OUTI VSS sky130_fd_pr__res_high_po w=1 l=60
Xbisw OUTI FASTL VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbicl MIRI FASTLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbicx XI FASTLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbicy OUTI FASTLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gd_bias
