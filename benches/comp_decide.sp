comparator decisions through the summer on the clock generator's own phases
.include cells/gd_clkgen.spice
.include cells/gd_comp.spice
.include cells/gd_tg.spice

.param tclk=1953.125n
.param tfirst=200n
.param vcmo={0.723*vdd}
.param vin=0.9
.param vhalf={0.5*vdd}
.csparam vhalf={vhalf}

vdd vdd 0 {vdd}

* clock and enable through 1 kohm, CLK high is phase 1
vclk clk0 0 pulse 0 {vdd} {tfirst} 2n 2n {tclk/2-2n} {tclk}
rclk clk0 clk 1k
ven en0 0 {vdd}
ren en0 en 1k

* VCMO for the summer reset
vvcmo vcmo0 0 {vcmo}
rvcmo vcmo0 vcmo 1k

* One summer input a cycle: -1, +1, +1, -1, +0.1, +0.1, -0.1, -0.1, +1 mV. Every branch carries the
* same differential, so the ideal sum is that differential. Each level is set in the middle of the phase 2
* before its decision, while the branches are open. The repeated signs catch a comparator that only
* toggles, the changes one that holds its last decision.
.param tset={tfirst+tclk/2+tclk/4}
.param s0=-0.5m s1=0.5m s2=0.5m s3=-0.5m s4=0.05m s5=0.05m s6=-0.05m s7=-0.05m s8=0.5m
vup up0 0 pwl 0 {vin+s0} {tset+0*tclk} {vin+s0} {tset+0*tclk+2n} {vin+s1} {tset+1*tclk} {vin+s1}
+ {tset+1*tclk+2n} {vin+s2} {tset+2*tclk} {vin+s2} {tset+2*tclk+2n} {vin+s3} {tset+3*tclk} {vin+s3}
+ {tset+3*tclk+2n} {vin+s4} {tset+4*tclk} {vin+s4} {tset+4*tclk+2n} {vin+s5} {tset+5*tclk} {vin+s5}
+ {tset+5*tclk+2n} {vin+s6} {tset+6*tclk} {vin+s6} {tset+6*tclk+2n} {vin+s7} {tset+7*tclk} {vin+s7}
+ {tset+7*tclk+2n} {vin+s8}
vun un0 0 pwl 0 {vin-s0} {tset+0*tclk} {vin-s0} {tset+0*tclk+2n} {vin-s1} {tset+1*tclk} {vin-s1}
+ {tset+1*tclk+2n} {vin-s2} {tset+2*tclk} {vin-s2} {tset+2*tclk+2n} {vin-s3} {tset+3*tclk} {vin-s3}
+ {tset+3*tclk+2n} {vin-s4} {tset+4*tclk} {vin-s4} {tset+4*tclk+2n} {vin-s5} {tset+5*tclk} {vin-s5}
+ {tset+5*tclk+2n} {vin-s6} {tset+6*tclk} {vin-s6} {tset+6*tclk+2n} {vin-s7} {tset+7*tclk} {vin-s7}
+ {tset+7*tclk+2n} {vin-s8}
vxp xp0 0 pwl 0 {vcmo+s0} {tset+0*tclk} {vcmo+s0} {tset+0*tclk+2n} {vcmo+s1} {tset+1*tclk} {vcmo+s1}
+ {tset+1*tclk+2n} {vcmo+s2} {tset+2*tclk} {vcmo+s2} {tset+2*tclk+2n} {vcmo+s3} {tset+3*tclk} {vcmo+s3}
+ {tset+3*tclk+2n} {vcmo+s4} {tset+4*tclk} {vcmo+s4} {tset+4*tclk+2n} {vcmo+s5} {tset+5*tclk} {vcmo+s5}
+ {tset+5*tclk+2n} {vcmo+s6} {tset+6*tclk} {vcmo+s6} {tset+6*tclk+2n} {vcmo+s7} {tset+7*tclk} {vcmo+s7}
+ {tset+7*tclk+2n} {vcmo+s8}
vxn xn0 0 pwl 0 {vcmo-s0} {tset+0*tclk} {vcmo-s0} {tset+0*tclk+2n} {vcmo-s1} {tset+1*tclk} {vcmo-s1}
+ {tset+1*tclk+2n} {vcmo-s2} {tset+2*tclk} {vcmo-s2} {tset+2*tclk+2n} {vcmo-s3} {tset+3*tclk} {vcmo-s3}
+ {tset+3*tclk+2n} {vcmo-s4} {tset+4*tclk} {vcmo-s4} {tset+4*tclk+2n} {vcmo-s5} {tset+5*tclk} {vcmo-s5}
+ {tset+5*tclk+2n} {vcmo-s6} {tset+6*tclk} {vcmo-s6} {tset+6*tclk+2n} {vcmo-s7} {tset+7*tclk} {vcmo-s7}
+ {tset+7*tclk+2n} {vcmo-s8}

* branch sources through 1 kohm: the input at 0.9 V, x1 and x2 at VCMO as the OTAs hold them
rinp up0 inp 1k
rinn un0 inn 1k
rx1p xp0 x1p 1k
rx1n xn0 x1n 1k
rx2p xp0 x2p 1k
rx2n xn0 x2n 1k

xclk vdd 0 clk en d p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb strobe gd_clkgen

* summer branches, closed in phase 1 until P1D falls
xsuup inp a0p p1d p1db vdd 0 gd_tg
xsuun inn a0n p1d p1db vdd 0 gd_tg
xsux1p x1p a1p p1d p1db vdd 0 gd_tg
xsux1n x1n a1n p1d p1db vdd 0 gd_tg
xsux2p x2p a2p p1d p1db vdd 0 gd_tg
xsux2n x2n a2n p1d p1db vdd 0 gd_tg

* summer weights as in the top level
xca0p sp a0p sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
xca0n sn a0n sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
xca1p sp a1p sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
xca1n sn a1n sky130_fd_pr__cap_mim_m3_1 w=11.33 l=11.33
xca2p sp a2p sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09
xca2n sn a2n sky130_fd_pr__cap_mim_m3_1 w=19.09 l=19.09

* summer reset after the decision: branch plates shorted in pairs, sum nodes to VCMO
xsru a0p a0n p2d p2db vdd 0 gd_tg
xsrx1 a1p a1n p2d p2db vdd 0 gd_tg
xsrx2 a2p a2n p2d p2db vdd 0 gd_tg
xsrsp sp vcmo p2d p2db vdd 0 gd_tg
xsrsn sn vcmo p2d p2db vdd 0 gd_tg

xcmp vdd 0 sp sn strobe d db gd_comp

* wire loads of the top level
cwsp sp 0 4f
cwsn sn 0 4f
cwa0p a0p 0 2f
cwa0n a0n 0 2f
cwa1p a1p 0 8f
cwa1n a1n 0 8f
cwa2p a2p 0 10f
cwa2n a2n 0 10f
cwd d 0 5f

* estimated switch gate loads of the rest of the top level
cp1 p1 0 50f
cp1b p1b 0 50f
cp1d p1d 0 50f
cp1db p1db 0 50f
cp2 p2 0 50f
cp2b p2b 0 50f
cp2d p2d 0 50f
cp2db p2db 0 50f
cdp dp 0 30f
cdpb dpb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f

* The branch plates float in pairs through every reset, so nothing in the circuit sets their common mode.
* They start at the levels that the branches drive, as after many clocks, with the sum nodes on VCMO.
.ic v(a0p)={vin} v(a0n)={vin} v(a1p)={vcmo} v(a1n)={vcmo} v(a2p)={vcmo} v(a2n)={vcmo}
.ic v(sp)={vcmo} v(sn)={vcmo}

* the latch regeneration needs reltol = 1e-4 to be followed; at tt, step limits of 0.05, 0.2 and 0.5 ns gave
* the same decisions and decision times, and 0.2 ns takes a third of the run time of 0.05 ns
.option reltol=1e-4
.tran 0.01n {tfirst+9*tclk} 0 0.2n
.save v(strobe) v(d) v(p1) v(p2) v(p2d) v(sp) v(sn)

.control
run

* edges of each cycle, searched from just before the edge expected
meas tran ts0 when v(strobe)=vhalf rise=1 td=1.156562e-06
meas tran tp1f0 when v(p1)=vhalf fall=1 td=1.156562e-06
meas tran tp2r0 when v(p2)=vhalf rise=1 td=1.156562e-06
meas tran tp2d0 when v(p2d)=vhalf rise=1 td=1.156562e-06
meas tran dend0 find v(d) at=2.123125e-06
meas tran ts1 when v(strobe)=vhalf rise=1 td=3.109688e-06
meas tran tp1f1 when v(p1)=vhalf fall=1 td=3.109688e-06
meas tran tp2r1 when v(p2)=vhalf rise=1 td=3.109688e-06
meas tran tp2d1 when v(p2d)=vhalf rise=1 td=3.109688e-06
meas tran dend1 find v(d) at=4.076250e-06
meas tran td1 when v(d)=vhalf cross=1 td=3.109688e-06
meas tran tp2f1 when v(p2)=vhalf fall=1 td=2.133125e-06
meas tran tp1r1 when v(p1)=vhalf rise=1 td=2.133125e-06
meas tran ts2 when v(strobe)=vhalf rise=1 td=5.062813e-06
meas tran tp1f2 when v(p1)=vhalf fall=1 td=5.062813e-06
meas tran tp2r2 when v(p2)=vhalf rise=1 td=5.062813e-06
meas tran tp2d2 when v(p2d)=vhalf rise=1 td=5.062813e-06
meas tran dend2 find v(d) at=6.029375e-06
meas tran tp2f2 when v(p2)=vhalf fall=1 td=4.086250e-06
meas tran tp1r2 when v(p1)=vhalf rise=1 td=4.086250e-06
meas tran ts3 when v(strobe)=vhalf rise=1 td=7.015938e-06
meas tran tp1f3 when v(p1)=vhalf fall=1 td=7.015938e-06
meas tran tp2r3 when v(p2)=vhalf rise=1 td=7.015938e-06
meas tran tp2d3 when v(p2d)=vhalf rise=1 td=7.015938e-06
meas tran dend3 find v(d) at=7.982500e-06
meas tran td3 when v(d)=vhalf cross=1 td=7.015938e-06
meas tran tp2f3 when v(p2)=vhalf fall=1 td=6.039375e-06
meas tran tp1r3 when v(p1)=vhalf rise=1 td=6.039375e-06
meas tran ts4 when v(strobe)=vhalf rise=1 td=8.969062e-06
meas tran tp1f4 when v(p1)=vhalf fall=1 td=8.969062e-06
meas tran tp2r4 when v(p2)=vhalf rise=1 td=8.969062e-06
meas tran tp2d4 when v(p2d)=vhalf rise=1 td=8.969062e-06
meas tran dend4 find v(d) at=9.935625e-06
meas tran td4 when v(d)=vhalf cross=1 td=8.969062e-06
meas tran tp2f4 when v(p2)=vhalf fall=1 td=7.992500e-06
meas tran tp1r4 when v(p1)=vhalf rise=1 td=7.992500e-06
meas tran ts5 when v(strobe)=vhalf rise=1 td=1.092219e-05
meas tran tp1f5 when v(p1)=vhalf fall=1 td=1.092219e-05
meas tran tp2r5 when v(p2)=vhalf rise=1 td=1.092219e-05
meas tran tp2d5 when v(p2d)=vhalf rise=1 td=1.092219e-05
meas tran dend5 find v(d) at=1.188875e-05
meas tran tp2f5 when v(p2)=vhalf fall=1 td=9.945625e-06
meas tran tp1r5 when v(p1)=vhalf rise=1 td=9.945625e-06
meas tran ts6 when v(strobe)=vhalf rise=1 td=1.287531e-05
meas tran tp1f6 when v(p1)=vhalf fall=1 td=1.287531e-05
meas tran tp2r6 when v(p2)=vhalf rise=1 td=1.287531e-05
meas tran tp2d6 when v(p2d)=vhalf rise=1 td=1.287531e-05
meas tran dend6 find v(d) at=1.384188e-05
meas tran td6 when v(d)=vhalf cross=1 td=1.287531e-05
meas tran tp2f6 when v(p2)=vhalf fall=1 td=1.189875e-05
meas tran tp1r6 when v(p1)=vhalf rise=1 td=1.189875e-05
meas tran ts7 when v(strobe)=vhalf rise=1 td=1.482844e-05
meas tran tp1f7 when v(p1)=vhalf fall=1 td=1.482844e-05
meas tran tp2r7 when v(p2)=vhalf rise=1 td=1.482844e-05
meas tran tp2d7 when v(p2d)=vhalf rise=1 td=1.482844e-05
meas tran dend7 find v(d) at=1.579500e-05
meas tran tp2f7 when v(p2)=vhalf fall=1 td=1.385188e-05
meas tran tp1r7 when v(p1)=vhalf rise=1 td=1.385188e-05
meas tran ts8 when v(strobe)=vhalf rise=1 td=1.678156e-05
meas tran tp1f8 when v(p1)=vhalf fall=1 td=1.678156e-05
meas tran tp2r8 when v(p2)=vhalf rise=1 td=1.678156e-05
meas tran tp2d8 when v(p2d)=vhalf rise=1 td=1.678156e-05
meas tran dend8 find v(d) at=1.774812e-05
meas tran td8 when v(d)=vhalf cross=1 td=1.678156e-05
meas tran tp2f8 when v(p2)=vhalf fall=1 td=1.580500e-05
meas tran tp1r8 when v(p1)=vhalf rise=1 td=1.580500e-05

* summer output 1 ns before each strobe, as the comparator sees it
let vsum = v(sp) - v(sn)
let tb = ts0 - 1n
meas tran vsum0 find vsum at=$&tb
let tb = ts1 - 1n
meas tran vsum1 find vsum at=$&tb
let tb = ts2 - 1n
meas tran vsum2 find vsum at=$&tb
let tb = ts3 - 1n
meas tran vsum3 find vsum at=$&tb
let tb = ts4 - 1n
meas tran vsum4 find vsum at=$&tb
let tb = ts5 - 1n
meas tran vsum5 find vsum at=$&tb
let tb = ts6 - 1n
meas tran vsum6 find vsum at=$&tb
let tb = ts7 - 1n
meas tran vsum7 find vsum at=$&tb
let tb = ts8 - 1n
meas tran vsum8 find vsum at=$&tb
let vsum_small_uv = abs(vsum4)
let vsum_small_uv = min(vsum_small_uv, abs(vsum5))
let vsum_small_uv = min(vsum_small_uv, abs(vsum6))
let vsum_small_uv = min(vsum_small_uv, abs(vsum7))
let vsum_small_uv = 1e6*vsum_small_uv
let vsum_unit_uv = abs(vsum0)
let vsum_unit_uv = min(vsum_unit_uv, abs(vsum1))
let vsum_unit_uv = min(vsum_unit_uv, abs(vsum2))
let vsum_unit_uv = min(vsum_unit_uv, abs(vsum3))
let vsum_unit_uv = min(vsum_unit_uv, abs(vsum8))
let vsum_unit_uv = 1e6*vsum_unit_uv
echo vsum_small_uv = $&vsum_small_uv
echo vsum_unit_uv = $&vsum_unit_uv

* every decision must follow the sign of its input
let ok = 1
if (dend0 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend1 - vhalf)*(1) <= 0
  let ok = 0
end
if (dend2 - vhalf)*(1) <= 0
  let ok = 0
end
if (dend3 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend4 - vhalf)*(1) <= 0
  let ok = 0
end
if (dend5 - vhalf)*(1) <= 0
  let ok = 0
end
if (dend6 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend7 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend8 - vhalf)*(1) <= 0
  let ok = 0
end

* D moves only where the sign changes, so the timing comes from those cycles
let t_decide_ns = (td1 - ts1)
let t_decide_ns = max(t_decide_ns, (td3 - ts3))
let t_decide_ns = max(t_decide_ns, (td8 - ts8))
let t_decide_ns = 1e9*t_decide_ns
let margin_p2d_ns = (tp2d1 - td1)
let margin_p2d_ns = min(margin_p2d_ns, (tp2d3 - td3))
let margin_p2d_ns = min(margin_p2d_ns, (tp2d4 - td4))
let margin_p2d_ns = min(margin_p2d_ns, (tp2d6 - td6))
let margin_p2d_ns = min(margin_p2d_ns, (tp2d8 - td8))
let margin_p2d_ns = 1e9*margin_p2d_ns
let nonoverlap_ns = (tp2r0 - tp1f0)
let nonoverlap_ns = min(nonoverlap_ns, (tp2r1 - tp1f1))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r2 - tp1f2))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r3 - tp1f3))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r4 - tp1f4))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r5 - tp1f5))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r6 - tp1f6))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r7 - tp1f7))
let nonoverlap_ns = min(nonoverlap_ns, (tp2r8 - tp1f8))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r1 - tp2f1))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r2 - tp2f2))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r3 - tp2f3))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r4 - tp2f4))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r5 - tp2f5))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r6 - tp2f6))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r7 - tp2f7))
let nonoverlap_ns = min(nonoverlap_ns, (tp1r8 - tp2f8))
let nonoverlap_ns = 1e9*nonoverlap_ns
let p2d_delay_ns = (tp2d0 - tp2r0)
let p2d_delay_ns = min(p2d_delay_ns, (tp2d1 - tp2r1))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d2 - tp2r2))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d3 - tp2r3))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d4 - tp2r4))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d5 - tp2r5))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d6 - tp2r6))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d7 - tp2r7))
let p2d_delay_ns = min(p2d_delay_ns, (tp2d8 - tp2r8))
let p2d_delay_ns = 1e9*p2d_delay_ns
let decide_ok = ok
echo t_decide_ns = $&t_decide_ns
echo decide_ok = $&decide_ok
echo margin_p2d_ns = $&margin_p2d_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo p2d_delay_ns = $&p2d_delay_ns
.endc
.end
