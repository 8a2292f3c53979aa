* gd_comp: StrongARM comparator, inverters and a NOR set-reset latch
.subckt gd_comp VDD VSS INP INN STROBE D DB

* StrongARM
Xtail TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair and latch at four times the minimum area, for an offset of about 4 mV sigma
* At the minimum size the offset was 13 mV sigma, which moves x2 by twice that. The decision still
* takes under 2 ns at 1 mV and ss_cold, and the summer branches stay closed through it for kickback.
Xinp XM INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlnm OM OP XM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlnp OP OM XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlpm OM OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlpp OP OM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
Xprom OM STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xprop OP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xprxm XM STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xprxp XP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* inverters between the StrongARM and the latch
* Their input capacitance does not depend on the latch state. The NAND latch that took OM and OP
* directly loaded the side of its last decision less (a PMOS with its drain at VSS against one with
* source and drain at VDD), enough to make the decision toggle at 1 mV through the summer. The NMOS is
* the wider, so the outputs stay low while OM and OP both dip to about 0.75 V at the strobe.
Xbmp OMB OM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbmn OMB OM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbpp OPB OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpn OPB OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch of NOR gates, D high once OM falls
Xldp1 ld_1 OPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xldp2 D DB ld_1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xldn1 D OPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xldn2 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlbp1 lb_1 OMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xlbp2 DB D lb_1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xlbn1 DB OMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlbn2 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
CWOM OM VSS 1f
CWOP OP VSS 1f
.ends gd_comp
