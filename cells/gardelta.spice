* gardelta modulator top level
.include cells/gd_int1.spice
.include cells/gd_int2.spice

.subckt gardelta VDD VSS INP INN VREFP VREFN CLK PD BS READY

* bias, references and wake-up sequencer
Xbias VDD VSS PD RST IB1 IB2 VCMI VCMO BIASOK gd_bias
Xseq CLK PD BIASOK RST READY CLKEN VDD VSS gd_seq

* preset enable: RST and not PD
XpdInvP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
XpdInvN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XpreNandP1 PREB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XpreNandP2 PREB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XpreNandN1 PREB RST preMid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XpreNandN2 preMid PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PRE drives the NMOS preset gates of both integrators and both CMFBs, with 0.2 to 0.6 ns edges. The PMOS
* preset gates, ten times the area, hang on PREB from the NAND, whose edges take up to 1.4 ns at ss_hot.
XpreInvP PRE PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XpreInvN PRE PREB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phases
Xclk VDD VSS CLK CLKEN D P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB STROBE gd_clkgen

* integrator 1 input sampling (left plates)
XinP VDD VSS INP C1LP P1D P1DB gd_bootsw
XinN VDD VSS INN C1LN P1D P1DB gd_bootsw

* DAC: P side to VREFP when D, N side to VREFP when not D
XdacPP C1LP DPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.21 V needs a PMOS; a few ns with Cs1
XdacPN C1LP DN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.59 V passes well in an lvt NMOS
XdacNP C1LN DNB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XdacNN C1LN DP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cs1, bottom plate on the driven side
XCs1P C1RP C1LP sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11 $ 0.67 pF: c1 = 0.103 with 6.4 pF of MOSCAP keeps x1 within
XCs1N C1RN C1LN sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11 $ 0.09 V at ss (0.85 pF reached 0.106 V in the model's DC sweep)

* integrator 1 right plates
Xs1cmP C1RP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 V level, about 1 kohm at ss_cold
Xs1cmN C1RN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1vgP C1RP P2 VG1P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1vgN C1RN P2 VG1N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the OTA inputs and common-mode control are joined here, outside the drawn core
Xint1 VDD VSS VG1P VG1N VG1P VG1N X1P X1N CMC1 CMC1 IB1 VCMI VCMO P1 P1B P2 P2B PRE PREB PD gd_int1

* integrator 2 left plates: x1 in phase 1, VCMO in phase 2
Xs2xP C2LP P1DB X1P VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 to 1.5 V, PMOS by level
Xs2xN C2LN P1DB X1N VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cP C2LP P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cN C2LN P2DB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cs2
XCs2P C2RP C2LP sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 $ 0.25 pF: c2 = 0.18 with 1.4 pF of MOSCAP keeps x2 inside +-0.1 V
XCs2N C2RN C2LN sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 $ at ss (0.5 pF reached 0.19 V in the model's DC sweep)

* integrator 2 right plates
Xs2cmP C2RP P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of int1's, for half the capacitor
Xs2cmN C2RN P1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2vgP C2RP P2 VG2P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2vgN C2RN P2 VG2N VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xint2 VDD VSS VG2P VG2N X2P X2N IB2 VCMI VCMO P1 P1B P2 P2B PRE PREB PD gd_int2

* summer branches, closed in phase 1 until P1D falls
* The StrongARM strobes at P1 falling, so the branches stay closed through its decision. Left floating, the
* summer has only its plates' parasitics to ground and the kickback moved it by 0.1 V or more.
XsuUP INP A0P P1D P1DB VDD VSS gd_tg
XsuUN INN A0N P1D P1DB VDD VSS gd_tg
XsuX1P X1P A1P P1D P1DB VDD VSS gd_tg
XsuX1N X1N A1N P1D P1DB VDD VSS gd_tg
XsuX2P X2P A2P P1D P1DB VDD VSS gd_tg
XsuX2N X2N A2N P1D P1DB VDD VSS gd_tg

* summer weights a0 : a1 : a2 = 1 : 2/c1 : 1/(c1 c2)
XCa0P SP A0P sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46 $ 13.6 fF, the smallest weight, scaled with Cs1
XCa0N SN A0N sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XCa1P SP A1P sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33 $ 263 fF = 19.3 a0
XCa1N SN A1N sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
XCa2P SP A2P sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09 $ 740 fF = 54.3 a0
XCa2N SN A2N sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09

* summer reset after the decision (P2D): branch plates shorted in pairs, sum nodes to VCMO
XsrU A0P A0N P2D P2DB VDD VSS gd_tg
XsrX1 A1P A1N P2D P2DB VDD VSS gd_tg
XsrX2 A2P A2N P2D P2DB VDD VSS gd_tg
XsrSP SP VCMO P2D P2DB VDD VSS gd_tg
XsrSN SN VCMO P2D P2DB VDD VSS gd_tg

* comparator
Xcmp VDD VSS SP SN STROBE D DB gd_comp

* bit output, held low until READY
XbsNandP1 BSB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XbsNandP2 BSB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XbsNandN1 BSB D bsMid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XbsNandN2 bsMid READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XbsInvP BS BSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin load
XbsInvN BS BSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimated, dropped once drawn)
CwC1LP C1LP VSS 25f
CwC1LN C1LN VSS 25f
CwC1RP C1RP VSS 5f
CwC1RN C1RN VSS 5f
CwC2LP C2LP VSS 12f
CwC2LN C2LN VSS 12f
CwVG1P VG1P VSS 3f
CwVG1N VG1N VSS 3f
CwVG2P VG2P VSS 3f
CwVG2N VG2N VSS 3f
CwX1P X1P VSS 10f
CwX1N X1N VSS 10f
CwX2P X2P VSS 10f
CwX2N X2N VSS 10f
CwSP SP VSS 4f
CwSN SN VSS 4f
CwA0P A0P VSS 2f
CwA0N A0N VSS 2f
CwA1P A1P VSS 8f
CwA1N A1N VSS 8f
CwA2P A2P VSS 10f
CwA2N A2N VSS 10f
CwP1 P1 VSS 20f
CwP2 P2 VSS 20f
CwP1D P1D VSS 15f
CwP2D P2D VSS 15f
CwD D VSS 5f
CwPRE PRE VSS 20f
.ends gardelta
