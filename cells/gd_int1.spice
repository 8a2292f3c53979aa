* gd_int1: first integrator core
.subckt gd_int1 VDD VSS VGP VGN OUTP OUTN IB VCMI VCMO P1 P1B P2 P2B PRE PREB PD

* OTA, inverting from VGP to OUTP
Xota VDD VSS VGN VGP OUTP OUTN CMC IB VBCM PD gd_ota
Xcmfb OUTP OUTN CMC VCMO VBCM P1 P1B P2 P2B PRE PREB VDD VSS gd_cmfb

* integrating MOSCAPs, nine units, about 6.4 pF a side
Xcp1 OUTP VGP VDD gd_moscap
Xcp2 OUTP VGP VDD gd_moscap
Xcp3 OUTP VGP VDD gd_moscap
Xcp4 OUTP VGP VDD gd_moscap
Xcp5 OUTP VGP VDD gd_moscap
Xcp6 OUTP VGP VDD gd_moscap
Xcp7 OUTP VGP VDD gd_moscap
Xcp8 OUTP VGP VDD gd_moscap
Xcp9 OUTP VGP VDD gd_moscap
Xcn1 OUTN VGN VDD gd_moscap
Xcn2 OUTN VGN VDD gd_moscap
Xcn3 OUTN VGN VDD gd_moscap
Xcn4 OUTN VGN VDD gd_moscap
Xcn5 OUTN VGN VDD gd_moscap
Xcn6 OUTN VGN VDD gd_moscap
Xcn7 OUTN VGN VDD gd_moscap
Xcn8 OUTN VGN VDD gd_moscap
Xcn9 OUTN VGN VDD gd_moscap

* preset, closed while PRE is high, a few hundred ohms at 1.62 V
Xprgp VGP PRE VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprgn VGN PRE VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprop OUTP PREB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpron OUTN PREB VCMO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpros OUTP PREB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cwcmc CMC VSS 5f
Cwvbcm VBCM VSS 5f
.ends gd_int1
