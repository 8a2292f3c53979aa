* gd_moscap: one integrating MOSCAP unit in a deep-n-well p-well
.subckt gd_moscap G SD VDD
* 94 um2 of gate, about 0.7 pF in inversion, inside the 8 to 20 um length bin
XM1 SD G SD SD sky130_fd_pr__nfet_01v8_lvt w=10 l=9.4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* p-well to deep n-well junction, 12 x 11.4 um (1 um beyond the gate)
* The kit's diode takes metres and gives the right leakage so, but almost no capacitance in
* ngspice. Its junction capacitance is added apart: cj and cjsw at 1.4 V reverse bias, 47 fF at tt.
XD1 SD VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=136.8e-12 perim=46.8e-6
Cpw SD VDD 47f
.ends gd_moscap
