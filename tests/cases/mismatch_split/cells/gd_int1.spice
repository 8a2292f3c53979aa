* schematic of gd_int1, ignored after signoff's extraction
.subckt gd_int1 VDD VSS VGP VGN OTAP OTAN OUTP OUTN CMC CMFB IB VCMI VCMO P1 P1B P2 P2B PRE PREB PD
Xota VDD VSS OTAN OTAP gd_ota
.ends gd_int1
