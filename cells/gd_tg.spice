* gd_tg: low-threshold transmission gate
.subckt gd_tg A B EN ENB VDD VSS
* small for low injection, 30 kohm worst near 0.8 V at ss_cold
Xmn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends gd_tg
