* signoff's netlist for the mismatch split test: a flat gd_int1 and two whole cells
.subckt gd_int1 VDD VSS VGP VGN OTAP OTAN OUTP OUTN CMC CMFB IB VCMI VCMO P1 P1B P2 P2B PRE PREB PD
X0 xota_tail OTAP xota_foldp xota_tail sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=1
X1 VGP OUTP VGP VGP sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=53.6 ps=375.84 w=10 l=9.4
X2 xota_foldp CMC VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7975 pd=5.79 as=0.7975 ps=5.79 w=5.5 l=2
X3 OUTP IB xota_srcp VDD sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.29 as=11.6 ps=80.58 w=40 l=1
X4 net_1 xota_ncas VSS sky130_fd_pr__res_high_po_0p35 l=35.67
X5 vbcm net_1 VSS sky130_fd_pr__res_high_po_0p35 l=35.66
X6 CMFB P1 xcmfb_sbp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.294 pd=2.24 as=0.294 ps=2.24 w=0.42 l=0.15
X7 vbcm PRE CMFB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=3.4 as=0.7 ps=3.4 w=1 l=0.15
X8 VCMI PRE VGP VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=5.4 as=1.4 ps=5.4 w=2 l=0.15
X9 CMFB OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 VSS PD vbcm VSS sky130_fd_pr__nfet_01v8 ad=0.294 pd=2.24 as=0.294 ps=2.24 w=0.42 l=0.15
Cw0 CMC OUTN 5.2e-17
.ends gd_int1

.subckt gd_tg A B EN ENB VDD VSS
Xmn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends gd_tg

.subckt gd_bias VDD VSS IB
Xna IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCO IB VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends gd_bias

.subckt gd_ota VDD VSS INP INN
XMinp VDD INP INN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1
.ends gd_ota
