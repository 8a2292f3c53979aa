* gd_ota: folded-cascode OTA with a low-threshold PMOS input pair
.subckt gd_ota VDD VSS INP INN OUTP OUTN CMC IB VBCM PD

* PMOS reference, self-biased cascode
* The bias block sinks IB from node IB. RP drops 0.09 to 0.15 V. The cascode, at half the length, runs at
* a gate-source voltage 0.02 to 0.03 V below the top device's although body effect puts its threshold 0.01
* to 0.03 V higher, so the top devices get 0.11 to 0.18 V of drain-source voltage, 0.05 to 0.08 V above Vdsat
* (ota1_sat at the locked corners and crossings). With VCMO at 47/65 of VDD the outputs reach VCMO + 0.15 V
* in saturation at 1.62 V, with 0.05 to 0.06 V to spare in the cascode at ff and 105 C.
XMref PX PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrefc PB IB PX VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRP PB IB VSS sky130_fd_pr__res_high_po w=0.35 l=36

* tail, four times the reference
XMtail TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6

* input pair, n-well on the common source
* wide for low flicker noise and a gm/Id of 13 (ff_hot) to 19 (ss_cold)
XMinp FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMinn FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* top sources and cascodes at twice the reference current, Vdsat 0.06 to 0.10 V,
* cascodes at L = 1 um for gain
XMtopp SRCP PB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMtopn SRCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMpcp OUTP IB SRCP VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMpcn OUTN IB SRCN VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* NMOS cascodes and folding sinks, the sinks steered by CMC
* The sinks are long for low flicker noise and sit at 0.24 (ss_cold) to 0.41 V (ff_hot) of drain voltage.
XMncp OUTP NCAS FOLDP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMncn OUTN NCAS FOLDN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsinkp FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMsinkn FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58

* replica of one output branch at a quarter of its current
* VBCM is the sink gate level that balances the branch, NCAS the cascode gate.
XMrf RX PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrfc NCAS IB RX VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRN NCAS VBCM VSS sky130_fd_pr__res_high_po w=0.35 l=107
XMrnc VBCM NCAS RNX VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the replica sink is 5% wider than a quarter, because at a quarter VBCM came out 7 mV above
* the level the output branches need (wake at tt, first cut), which the preset then left as an error
XMrns RNX VBCM VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=2 ad=1.682 as=1.682 pd=12.18 ps=12.18

* power-down clamps
XMpdi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdp PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdn VBCM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gd_ota
