Integrator 1 settling of a 0.3 V differential output step
.include cells/gd_int1.spice
.include cells/gd_clkgen.spice

* CLK from 2 us, preset released after two clocks, as the sequencer does. The next
* clock moves the output to -0.15 V differential, the measured one to +0.15 V.
.param tper=1953.125n thalf={tper/2} tclk=2u tpre={tclk+2*tper} t0={tpre}
.param c1nom={1/6.4}
.param dstep={0.3/c1nom/4} dpre={0.15/c1nom/4} vlc=0.9
.param vhalf={vdd/2}
.csparam vhalf={vhalf}

* supply, bias and references
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 1k
Vrst rst_s 0 PWL(0 {vdd} {tpre} {vdd} {tpre+2n} 0)
Rrst rst_s rst 1k
Xbias vdd 0 pd rst ib1 ib2 vcmi vcmo biasok gd_bias
Xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* preset
Vpre pre_s 0 PWL(0 {vdd} {tpre} {vdd} {tpre+2n} 0)
Rpre pre_s pre 1k
Vpreb preb_s 0 PWL(0 0 {tpre} 0 {tpre+2n} {vdd})
Rpreb preb_s preb 1k

* phases from the clock generator, CLK high in phase 1
* D is held low, so DN and DNB carry the phase-2 DAC timing that the left plates see at the top level.
Vclk clk_s 0 PULSE(0 {vdd} {tclk} 2n 2n {thalf-2n} {tper})
Rclk clk_s clk 1k
Ven en_s 0 {vdd}
Ren en_s en 1k
Vd d_s 0 0
Rd d_s d 1k
Xclk vdd 0 clk en d p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb strobe gd_clkgen

* left-plate levels: sampled in phase 1 (A), driven in phase 2 (B)
* Each pair moves in the middle of a phase in which its switches are open.
.param ta={t0+3*tper/4} tb={t0+tper+tper/4}
Vap ap_s 0 PWL(0 {vlc-dpre} {ta} {vlc-dpre} {ta+2n} {vlc+dstep})
Rap ap_s ap 1k
Van an_s 0 PWL(0 {vlc+dpre} {ta} {vlc+dpre} {ta+2n} {vlc-dstep})
Ran an_s an 1k
Vbp bp_s 0 PWL(0 {vlc+dpre} {tb} {vlc+dpre} {tb+2n} {vlc-dstep})
Rbp bp_s bp 1k
Vbn bn_s 0 PWL(0 {vlc-dpre} {tb} {vlc-dpre} {tb+2n} {vlc+dstep})
Rbn bn_s bn 1k

* left-plate switches
Xlapn c1lp p1d ap 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlapp c1lp p1db ap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xlann c1ln p1d an 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlanp c1ln p1db an vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xlbpn c1lp dn bp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbpp c1lp dnb bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xlbnn c1ln dn bn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbnp c1ln dnb bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cs1 and its right-plate switches
XCs1p c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
XCs1n c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
Xs1cmp c1rp p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1cmn c1rn p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1vgp c1rp p2 vgp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1vgn c1rn p2 vgn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xint1 vdd 0 vgp vgn vgp vgn x1p x1n cmc cmc ib1 vcmi vcmo p1 p1b p2 p2b pre preb pd gd_int1

* next-stage loads: Cs2 and the summer's x1 branch in phase 1
Xs2xp c2lp p1db x1p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2xn c2ln p1db x1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cp c2lp p2db vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2cn c2ln p2db vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs2p c2rp c2lp sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
XCs2n c2rn c2ln sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
Xs2rp c2rp p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2rn c2rn p1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2vp c2rp p2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2vn c2rn p2 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsup x1p a1p p1 p1b vdd 0 gd_tg
Xsun x1n a1n p1 p1b vdd 0 gd_tg
XCa1p vcmo a1p sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
XCa1n vcmo a1n sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33

* wire loads
Cwxp x1p 0 10f
Cwxn x1n 0 10f
Cwvgp vgp 0 3f
Cwvgn vgn 0 3f
Cwc1lp c1lp 0 25f
Cwc1ln c1ln 0 25f
Cwc1rp c1rp 0 5f
Cwc1rn c1rn 0 5f
Cwc2lp c2lp 0 12f
Cwc2ln c2ln 0 12f
CwP1 p1 0 20f
CwP2 p2 0 20f
CwP1D p1d 0 15f
CwP2D p2d 0 15f

* capacitance references for c1 at this corner, outside the loop
Vcalg calg 0 {0.723*vdd} ac 1
Vcals cals 0 {0.216*vdd}
Xcalm calg cals vdd gd_moscap
Vcalc calc 0 0.9 ac 1
XCcal calc 0 sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11

.control
set noaskquit
op
ac lin 1 1e5 1e5
let cunit = imag(i(vcalg)) / (2 * pi * 1e5)
let cs1 = imag(i(vcalc)) / (2 * pi * 1e5)
let c1 = abs(cs1 / (9 * cunit))
set c1v = "$&c1"
let cs1_pf = abs(cs1) * 1e12
let cint1_pf = abs(9 * cunit) * 1e12
echo "cs1_pf = $&cs1_pf"
echo "cint1_pf = $&cint1_pf"
echo "c1 = $&c1"

* drive the left plates for exactly 0.3 V at this corner's c1
let dstepv = 0.3 / c1 / 4
let dprev = 0.15 / c1 / 4
set dstepv = "$&dstepv"
set dprev = "$&dprev"
alterparam dstep = $dstepv
alterparam dpre = $dprev
reset

* Settling counts from CLK falling at the pin, so the phase-2 delays of the clock
* generator (P2 after CLK, DN after P2) are inside the figure.
save v(x1p) v(x1n) v(vgp) v(vgn) v(clk) v(p2) v(dn)
tran 0.5n 9.85u 5.8u
let vd = v(x1p) - v(x1n)
let vcm = (v(x1p) + v(x1n)) / 2
let t0 = 2u + 2 * 1953.125n
let t1 = t0 + 1953.125n
let tend = t0 + 2 * 1953.125n - 17n
let tpre2 = t0 + 1953.125n / 2 + 10n
meas tran t2 when v(clk)=vhalf fall=1 from=$&t1 to=$&tend
meas tran tp2 when v(p2)=vhalf rise=1 from=$&t2 to=$&tend
meas tran tdn when v(dn)=vhalf rise=1 from=$&t2 to=$&tend
meas tran vstart find vd at=tpre2
meas tran vbefore find vd at=$&t2
meas tran vfinal find vd at=tend
meas tran vcm_end find vcm at=tend
meas tran vmax_p max v(x1p) from=$&t2 to=$&tend
let err = abs(vd - vfinal)
meas tran tlast when err=3e-4 cross=last from=$&t2 to=$&tend
let t_settle_us = (tlast - t2) * 1e6
let p2_delay_ns = (tp2 - t2) * 1e9
let dn_delay_ns = (tdn - tp2) * 1e9

* static error of the step against c1 times the input, as a magnitude; step_v keeps the sign
let step = vfinal - vbefore
let dvin = 0.3 / $c1v
let static_err_pct = 100 * abs(abs(step) / ($c1v * dvin) - 1)
echo "v_start = $&vstart v_before = $&vbefore v_final = $&vfinal vcm_end = $&vcm_end vmax_outp = $&vmax_p"
echo "p2_delay_ns = $&p2_delay_ns"
echo "dn_delay_ns = $&dn_delay_ns"
echo "step_v = $&step"
echo "t_settle_us = $&t_settle_us"
echo "static_err_pct = $&static_err_pct"
.endc
.end
