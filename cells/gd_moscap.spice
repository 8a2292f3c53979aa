* gd_moscap: one integrating MOSCAP unit in a deep-n-well p-well
.subckt gd_moscap G SD VDD
* 94 um2 of gate, about 0.7 pF in inversion, inside the 8 to 20 um length bin
XM1 SD G SD SD sky130_fd_pr__nfet_01v8_lvt w=10 l=9.4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* p-well to deep n-well junction, 12 x 11.4 um (1 um beyond the gate)
* The kit's pw2dn diode is left out: its 9e-10 ohm series resistance makes ngspice
* lose about 1 uA of KCL at this node, which wrecks the virtual ground. We use its
* cj and cjsw at 1.4 V reverse bias instead (47 fF at tt); its leakage is below 10 pA.
Cpw SD VDD 47f
.ends gd_moscap
