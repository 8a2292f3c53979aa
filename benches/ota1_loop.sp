OTA 1 differential and common-mode loops in gd_int1 with its integrator load
.include cells/gd_int1.spice
.include cells/gd_bias.spice
.include cells/gd_tg.spice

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

* the drawn core, both loops broken at its pins
Xint1 vdd 0 vgp vgn otap otan outp outn cmc cmfb ib1 vcmi vcmo p1 p1b p2 p2b pre preb pd gd_int1

* differential break: OTA gates on the x side, virtual grounds on the y side
Vzp otap vgp 0 ac 0
Vzn otan vgn 0 ac 0
Izp 0 otap 0 ac 0
Izn 0 otan 0 ac 0

* common-mode break: OTA control on the x side, CMFB output on the y side
Vzc cmc cmfb 0 ac 0
Izc 0 cmc 0 ac 0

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

* wire loads outside the core
Cwc1rp c1rp 0 5f
Cwc1rn c1rn 0 5f
Cwc2lp c2lp 0 12f
Cwc2ln c2ln 0 12f

* DC-only servos for the operating point: the inductors are open at every analysed
* frequency. The differential one holds the outputs at VCMO +- 0.15 V with the
* virtual grounds at VCMI, the common-mode one stands in for the settled switched
* capacitors, which hold the OTA control at the output common mode less VCMO - VBCM.
Lsvp outp svp 1e15
Bsvp svp vgp V = v(vcmo) - v(vcmi) + 0.15
Lsvn outn svn 1e15
Bsvn svn vgn V = v(vcmo) - v(vcmi) - 0.15
Bsvc svc 0 V = (v(outp) + v(outn))/2 - v(vcmo) + v(xint1.vbcm)
Lsvc svc cmfb 1e15

.nodeset v(outp)={0.723*vdd+0.15} v(outn)={0.723*vdd-0.15} v(vgp)={0.216*vdd} v(vgn)={0.216*vdd}
.nodeset v(cmc)=0.5 v(cmfb)=0.5

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let vsup = v(vdd)
set vsupv = "$&vsup"

* Both loops in each phase, each broken by a series source and measured once with voltage and once
* with current injection. benches/loop_margin.py combines the two runs (Middlebrook) and finds the margins.
* The sweep starts at 10 Hz because below it the CMFB output is held only by switch leakage here.
* The differential runs also write the OTA output vo. Row ota1_gain holds dc_gain_db, the forward gain
* |vo/vx| at 10 Hz with this load, which is the specification's OTA 1 DC gain and the gain the model takes.
* The return ratio there is printed as loop_gain_db, lower by the feedback factor.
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
  let vx = v(otap) - v(otan)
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
  let vx_re = real(v(cmc))
  let vx_im = imag(v(cmc))
  let vy_re = real(v(cmfb))
  let vy_im = imag(v(cmfb))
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
