* gd_clkgen: non-overlapping phases, delayed phases, DAC decode and comparator strobe
.subckt gd_clkgen VDD VSS CLK EN D P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB STROBE

* inputs
Xick1p CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xick1n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xick2p CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xick2n CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xienp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xienn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* non-overlap: each phase waits for the other's delayed phase to fall
Xnor1p1 nor1_1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnor1p2 nor1_2 P2D nor1_1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnor1p3 N1 ENB nor1_2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnor1n1 N1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor1n2 N1 P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor1n3 N1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor2p1 nor2_1 CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnor2p2 nor2_2 P1D nor2_1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnor2p3 N2 ENB nor2_2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xnor2n1 N2 CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor2n2 N2 P1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnor2n3 N2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xip1bp P1B N1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xip1bn P1B N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip1p P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xip1n P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip2bp P2B N2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xip2bn P2B N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip2p P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xip2n P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P1 delay, both edges
* RC of about 25 ns keeps P1D falling 10 ns or more after P1 at ff_hot
Xid1p R1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xid1n R1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD1 R1 X1 VSS sky130_fd_pr__res_high_po w=0.35 l=61
XCD1 X1 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xix1p P1D X1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xix1n P1D X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip1dbp P1DB P1D VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xip1dbn P1DB P1D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P2 delay, slow rise and shorter fall
* The pull-down resistor sets 40 ns or more from P2 to P2D rising at ff_hot,
* the pull-up one 10 ns or more from P2 to P2D falling, which P1 waits for.
Xid2p U2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xid2n W2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRU2 U2 X2 VSS sky130_fd_pr__res_high_po w=0.35 l=61
XRW2 W2 X2 VSS sky130_fd_pr__res_high_po w=0.35 l=208
XCD2 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xix2p P2D X2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xix2n P2D X2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xip2dbp P2DB P2D VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xip2dbn P2DB P2D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC decode
Xidnp DI D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xidnn DI D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnordpp1 nordp_1 P2DB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnordpp2 DP DI nordp_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnordpn1 DP P2DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnordpn2 DP DI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnordnp1 nordn_1 P2DB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnordnp2 DN D nordn_1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnordnn1 DN P2DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnordnn2 DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xidpbp DPB DP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xidpbn DPB DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xidnbp DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xidnbn DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe, high from P1 falling through phase 2
* The StrongARM is precharged again only when P1 rises, after CLK rising has sampled BS and long after the DAC
* has used D, because the precharge edge can upset the SR latch.
Xnstp1 SN P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnstp2 SN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnstn1 nst_1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnstn2 SN EN nst_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xistp STROBE SN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xistn STROBE SN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gd_clkgen
