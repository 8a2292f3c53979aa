OTA 1 operating point at its bias and integrator 1 load

* supply, bias and references
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 1k
Vrst rst_s 0 0
Rrst rst_s rst 1k
Xbias vdd 0 pd rst ib1 ib2 vcmi vcmo biasok gd_bias
Xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vrefp refp_s 0 1.2125
Rrefp refp_s refp 1k
Vin in_s 0 0.9
Rin in_s in 1k

* static phase levels, phase 1 to start with
Vp1 p1_s 0 {vdd}
Rp1 p1_s p1 1k
Vp1b p1b_s 0 0
Rp1b p1b_s p1b 1k
Vp2 p2_s 0 0
Rp2 p2_s p2 1k
Vp2b p2b_s 0 {vdd}
Rp2b p2b_s p2b 1k
Vpre pre_s 0 0
Rpre pre_s pre 1k
Vpreb preb_s 0 {vdd}
Rpreb preb_s preb 1k

* OTA 1 on its own supply source, inverting from VGP to OUTP, and its CMFB
Vota vdd vota 0
Xota vota 0 vgn vgp outp outn cmc ib1 vbcm pd gd_ota
Xcmfb outp outn cmc vcmo vbcm p1 p1b p2 p2b pre preb vdd 0 gd_cmfb

* integrating MOSCAPs, nine units a side
Xcp1 outp vgp vdd gd_moscap
Xcp2 outp vgp vdd gd_moscap
Xcp3 outp vgp vdd gd_moscap
Xcp4 outp vgp vdd gd_moscap
Xcp5 outp vgp vdd gd_moscap
Xcp6 outp vgp vdd gd_moscap
Xcp7 outp vgp vdd gd_moscap
Xcp8 outp vgp vdd gd_moscap
Xcp9 outp vgp vdd gd_moscap
Xcn1 outn vgn vdd gd_moscap
Xcn2 outn vgn vdd gd_moscap
Xcn3 outn vgn vdd gd_moscap
Xcn4 outn vgn vdd gd_moscap
Xcn5 outn vgn vdd gd_moscap
Xcn6 outn vgn vdd gd_moscap
Xcn7 outn vgn vdd gd_moscap
Xcn8 outn vgn vdd gd_moscap
Xcn9 outn vgn vdd gd_moscap

* preset switches of gd_int1, open
Xprgp vgp pre vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprgn vgn pre vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprop outp preb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpron outn preb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpros outp preb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cs1 and its switches: on the virtual grounds in phase 2
XCs1p c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
XCs1n c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
Xs1cmp c1rp p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1cmn c1rn p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1vgp c1rp p2 vgp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1vgn c1rn p2 vgn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1inp c1lp p1 in 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1inn c1ln p1 in 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1rp c1lp p2b refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs1rn c1ln p2b refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase 1 loads: Cs2 and the summer's x1 branch
Xs2xp c2lp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2xn c2ln p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cp c2lp p2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cn c2ln p2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs2p c2rp c2lp sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
XCs2n c2rn c2ln sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
Xs2rp c2rp p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2rn c2rn p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsup outp a1p p1 p1b vdd 0 gd_tg
Xsun outn a1n p1 p1b vdd 0 gd_tg
XCa1p vcmo a1p sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
XCa1n vcmo a1n sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33

* wire loads
Cwxp outp 0 10f
Cwxn outn 0 10f
Cwvgp vgp 0 3f
Cwvgn vgn 0 3f
Cwcmc cmc 0 5f
Cwvbcm vbcm 0 5f
Cwc1rp c1rp 0 5f
Cwc1rn c1rn 0 5f
Cwc2lp c2lp 0 12f
Cwc2ln c2ln 0 12f

* DC servos for the operating point. The differential one holds the outputs at VCMO +- 0.15 V with the
* virtual grounds at VCMI, the common-mode one stands in for the settled switched
* capacitors, which hold CMC at the output common mode less VCMO - VBCM.
Lsvp outp svp 1e12
Bsvp svp vgp V = v(vcmo) - v(vcmi) + 0.15
Lsvn outn svn 1e12
Bsvn svn vgn V = v(vcmo) - v(vcmi) - 0.15
Bsvc svc 0 V = (v(outp) + v(outn))/2 - v(vcmo) + v(vbcm)
Lsvc svc cmc 1e12

.nodeset v(outp)={0.723*vdd+0.15} v(outn)={0.723*vdd-0.15} v(vgp)={0.216*vdd} v(vgn)={0.216*vdd}
.nodeset v(cmc)=0.5 v(vbcm)=0.5 v(xota.foldp)=0.25 v(xota.foldn)=0.25 v(xota.tail)=0.9

.control
set noaskquit
op
* operating-point saturation margins, |vds| - |vdsat|
set devs = ( xmref.msky130_fd_pr__pfet_01v8 xmrefc.msky130_fd_pr__pfet_01v8 xmtail.msky130_fd_pr__pfet_01v8 xminp.msky130_fd_pr__pfet_01v8_lvt xminn.msky130_fd_pr__pfet_01v8_lvt xmtopp.msky130_fd_pr__pfet_01v8 xmtopn.msky130_fd_pr__pfet_01v8 xmpcp.msky130_fd_pr__pfet_01v8 xmpcn.msky130_fd_pr__pfet_01v8 xmncp.msky130_fd_pr__nfet_01v8 xmncn.msky130_fd_pr__nfet_01v8 xmsinkp.msky130_fd_pr__nfet_01v8 xmsinkn.msky130_fd_pr__nfet_01v8 xmrf.msky130_fd_pr__pfet_01v8 xmrfc.msky130_fd_pr__pfet_01v8 xmrnc.msky130_fd_pr__nfet_01v8 xmrns.msky130_fd_pr__nfet_01v8 )
let satmin = 10
foreach d $devs
  let vds = abs(@m.xota.{$d}[vds])
  let vdsat = abs(@m.xota.{$d}[vdsat])
  let id = abs(@m.xota.{$d}[id]) * 1e6
  let marg = vds - vdsat
  echo "sat $d vds $&vds vdsat $&vdsat id_ua $&id margin $&marg"
  if marg < satmin
    let satmin = marg
  end
end
echo "sat_margin_min_v = $&satmin"
let ota_op_ua = i(vota) * 1e6
echo "ota_op_ua = $&ota_op_ua"
.endc
.end
