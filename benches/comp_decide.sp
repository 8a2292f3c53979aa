comparator decisions on the clock generator's own phases
.include cells/gd_clkgen.spice
.include cells/gd_comp.spice

.param tclk=1953.125n
.param tfirst=200n
.param vcm={0.753*vdd}
.param vhalf={0.5*vdd}
.csparam vhalf={vhalf}

vdd vdd 0 {vdd}

* clock and enable through 1 kohm, CLK high is phase 1
vclk clk0 0 pulse 0 {vdd} {tfirst} 2n 2n {tclk/2-2n} {tclk}
rclk clk0 clk 1k
ven en0 0 {vdd}
ren en0 en 1k

* one differential input a cycle, set early in phase 1: -1, +1, -1, +0.1, -0.1, +1 mV
.param t1={tfirst+tclk+10n}
.param t2={tfirst+2*tclk+10n}
.param t3={tfirst+3*tclk+10n}
.param t4={tfirst+4*tclk+10n}
.param t5={tfirst+5*tclk+10n}
vinp inp0 0 pwl 0 {vcm-0.5m} {t1} {vcm-0.5m} {t1+2n} {vcm+0.5m} {t2} {vcm+0.5m} {t2+2n} {vcm-0.5m}
+ {t3} {vcm-0.5m} {t3+2n} {vcm+0.05m} {t4} {vcm+0.05m} {t4+2n} {vcm-0.05m} {t5} {vcm-0.05m} {t5+2n} {vcm+0.5m}
vinn inn0 0 pwl 0 {vcm+0.5m} {t1} {vcm+0.5m} {t1+2n} {vcm-0.5m} {t2} {vcm-0.5m} {t2+2n} {vcm+0.5m}
+ {t3} {vcm+0.5m} {t3+2n} {vcm-0.05m} {t4} {vcm-0.05m} {t4+2n} {vcm+0.05m} {t5} {vcm+0.05m} {t5+2n} {vcm-0.5m}
rinp inp0 inp 1k
rinn inn0 inn 1k
* summing capacitors seen at the comparator inputs
cinp inp 0 200f
cinn inn 0 200f

xclk vdd 0 clk en d p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb strobe gd_clkgen
xcmp vdd 0 inp inn strobe d db gd_comp

* estimated switch gate loads of the top level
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
cd d 0 10f

.tran 0.01n {tfirst+6*tclk} 0 0.05n
.save v(strobe) v(d) v(p1) v(p2) v(p2d)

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
meas tran td2 when v(d)=vhalf cross=1 td=5.062813e-06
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
meas tran td5 when v(d)=vhalf cross=1 td=1.092219e-05
meas tran tp2f5 when v(p2)=vhalf fall=1 td=9.945625e-06
meas tran tp1r5 when v(p1)=vhalf rise=1 td=9.945625e-06

* cycles 1 to 5 follow a decision of the other sign: -1, +1, -1, +0.1, -0.1, +1 mV
let ok = 1
if (dend0 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend1 - vhalf)*(1) <= 0
  let ok = 0
end
if (dend2 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend3 - vhalf)*(1) <= 0
  let ok = 0
end
if (dend4 - vhalf)*(-1) <= 0
  let ok = 0
end
if (dend5 - vhalf)*(1) <= 0
  let ok = 0
end
let t_decide_ns = 1e9*max(max((td1 - ts1), (td2 - ts2)), (td5 - ts5))
let margin_p2d_ns = 1e9*min(min(min(min((tp2d1 - td1), (tp2d2 - td2)), (tp2d3 - td3)), (tp2d4 - td4)), (tp2d5 - td5))
let nonoverlap_ns = 1e9*min(min(min(min(min(min(min(min(min(min((tp2r0 - tp1f0), (tp2r1 - tp1f1)), (tp2r2 - tp1f2)), (tp2r3 - tp1f3)), (tp2r4 - tp1f4)), (tp2r5 - tp1f5)), (tp1r1 - tp2f1)), (tp1r2 - tp2f2)), (tp1r3 - tp2f3)), (tp1r4 - tp2f4)), (tp1r5 - tp2f5))
let p2d_delay_ns = 1e9*min(min(min(min(min((tp2d0 - tp2r0), (tp2d1 - tp2r1)), (tp2d2 - tp2r2)), (tp2d3 - tp2r3)), (tp2d4 - tp2r4)), (tp2d5 - tp2r5))
let decide_ok = ok
echo t_decide_ns = $&t_decide_ns
echo decide_ok = $&decide_ok
echo margin_p2d_ns = $&margin_p2d_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo p2d_delay_ns = $&p2d_delay_ns
.endc
.end
