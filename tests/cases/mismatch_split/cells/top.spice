* top level for the mismatch split test
.include cells/gd_int1.spice

.subckt gardelta VDD VSS INP INN
Xbias VDD VSS IB gd_bias
XpreInvN PRE PREB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XdacPN C1LP DN INP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt
XCs1P C1RP C1LP sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
+ $ continued
Xint1 VDD VSS VG1P VG1N VG1P VG1N X1P X1N CMC1 CMC1 IB VCMI VCMO P1 P1B P2 P2B PRE PREB PD gd_int1
XsuX1P X1P A1P P1D P1DB VDD VSS gd_tg
XsuX1N X1N A1N P1D P1DB VDD VSS gd_tg
.ends gardelta
