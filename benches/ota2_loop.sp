OTA 2 differential and common-mode loops with the integrator 2 load

* supply, bias and references
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 1k
Vrst rst_s 0 0
Rrst rst_s rst 1k
Xbias vdd 0 pd rst ib1 ib2 vcmi vcmo biasok gd_bias
Xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

* OTA, its inputs behind the injection points
Vota vdd vota 0
Xota vota 0 inp inn outp outn cmcb ib2 vbcm pd gd_ota2
Vzp inn vgp 0 ac 0
Vzn inp vgn 0 ac 0
Izp 0 inn 0 ac 0
Izn 0 inp 0 ac 0

* CMFB, its control output behind the common-mode injection point
Xcmfb outp outn cmca vcmo vbcm p1 p1b p2 p2b pre preb vdd 0 gd_cmfb
Vzc cmcb cmca 0 ac 0
Izc 0 cmcb 0 ac 0

* integrating MOSCAPs, two units a side
Xcp1 outp vgp vdd gd_moscap
Xcp2 outp vgp vdd gd_moscap
Xcn1 outn vgn vdd gd_moscap
Xcn2 outn vgn vdd gd_moscap

* preset switches of gd_int2, open
Xprgp vgp pre vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprgn vgn pre vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprop outp preb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpron outn preb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpros outp preb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cs2 and its switches: on the virtual grounds in phase 2, its left plate on
* int1's output (held at VCMO here) in phase 1 and on VCMO in phase 2
Xs2xp c2lp p1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2xn c2ln p1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cp c2lp p2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cn c2ln p2b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs2p c2rp c2lp sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
XCs2n c2rn c2ln sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
Xs2rp c2rp p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2rn c2rn p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2vp c2rp p2 vgp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2vn c2rn p2 vgn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 load: the summer's x2 branch
Xsup outp a2p p1 p1b vdd 0 gd_tg
Xsun outn a2n p1 p1b vdd 0 gd_tg
XCa2p vcmo a2p sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09
XCa2n vcmo a2n sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09

* wire loads
Cwxp outp 0 10f
Cwxn outn 0 10f
Cwvgp vgp 0 3f
Cwvgn vgn 0 3f
Cwcmc cmca 0 5f
Cwvbcm vbcm 0 5f
Cwc2lp c2lp 0 12f
Cwc2ln c2ln 0 12f

* DC-only servos for the operating point: the inductors are open at every analysed
* frequency. The differential one holds the outputs at VCMO +- 0.15 V with the
* virtual grounds at VCMI, the common-mode one stands in for the settled switched
* capacitors, which hold CMC at the output common mode less VCMO - VBCM.
Lsvp outp svp 1e12
Bsvp svp vgp V = v(vcmo) - v(vcmi) + 0.15
Lsvn outn svn 1e12
Bsvn svn vgn V = v(vcmo) - v(vcmi) - 0.15
Bsvc svc 0 V = (v(outp) + v(outn))/2 - v(vcmo) + v(vbcm)
Lsvc svc cmca 1e12

.nodeset v(outp)={0.723*vdd+0.15} v(outn)={0.723*vdd-0.15} v(vgp)={0.216*vdd} v(vgn)={0.216*vdd}
.nodeset v(cmca)=0.5 v(cmcb)=0.5 v(vbcm)=0.5 v(xota.foldp)=0.25 v(xota.foldn)=0.25 v(xota.tail)=0.9

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let vsup = v(vdd)
set vsupv = "$&vsup"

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

* Both loops in each phase, each broken by a series source and measured once with voltage and once
* with current injection. benches/loop_margin.py combines the two runs (Middlebrook) and finds the margins.
* The sweep starts at 10 Hz because below it the CMFB output is held only by switch leakage here.
foreach ph 1 2
  if $ph = 2
    alter vp1 dc = 0
    alter vp1b dc = $vsupv
    alter vp2 dc = $vsupv
    alter vp2b dc = 0
  end

  * differential, voltage injection
  alter vzp acmag = 0.5
  alter vzn acmag = 0.5
  alter vzn acphase = 180
  ac dec 20 10 1e9
  let vx = v(inn) - v(inp)
  let vy = v(vgp) - v(vgn)
  let vo = v(outp) - v(outn)
  let vx_re = real(vx)
  let vx_im = imag(vx)
  let vy_re = real(vy)
  let vy_im = imag(vy)
  let vo_re = real(vo)
  let vo_im = imag(vo)
  wrdata loop_dm_p{$ph}_v.txt vx_re vx_im vy_re vy_im vo_re vo_im
  alter vzp acmag = 0
  alter vzn acmag = 0

  * differential, current injection of 1 A
  alter izp acmag = 0.5
  alter izn acmag = 0.5
  alter izn acphase = 180
  ac dec 20 10 1e9
  let iy = -(i(vzp) - i(vzn))
  let ix = 1 + iy
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata loop_dm_p{$ph}_i.txt ix_re ix_im iy_re iy_im
  alter izp acmag = 0
  alter izn acmag = 0

  * common mode, voltage injection
  alter vzc acmag = 1
  ac dec 20 10 1e9
  let vx_re = real(v(cmcb))
  let vx_im = imag(v(cmcb))
  let vy_re = real(v(cmca))
  let vy_im = imag(v(cmca))
  wrdata loop_cm_p{$ph}_v.txt vx_re vx_im vy_re vy_im
  alter vzc acmag = 0

  * common mode, current injection
  alter izc acmag = 1
  ac dec 20 10 1e9
  let iy = -i(vzc)
  let ix = 1 + iy
  let ix_re = real(ix)
  let ix_im = imag(ix)
  let iy_re = real(iy)
  let iy_im = imag(iy)
  wrdata loop_cm_p{$ph}_i.txt ix_re ix_im iy_re iy_im
  alter izc acmag = 0
end
.endc
.end
