gardelta power-up on a slow supply ramp with CLK running
.include cells/gardelta.spice

* The supply ramps from 0 V in 100 us with CLK running from the start, first with PD low throughout and then
* with PD at the supply until it reaches 1.62 V and low after it, the rule of the pin table. PD follows the
* ramp, as a gate on the same supply would drive it. The input, the references and CLK are at full level from
* the start.
.param vin=0.3 vcm=0.9 tclk=1.953125u tstart=0.1u
.param pdhigh=0

Vinp inp_s 0 {vcm + vin/2}
Vinn inn_s 0 {vcm - vin/2}
.include benches/gardelta_bench.inc
.param tramp=100u vddstart=0
.param vrule=1.62 tpd={tramp*vrule/vdd}
Vpd pd_s 0 PWL(0 0 {tpd} {pdhigh*vrule} {tpd+2n} 0)

.param vhalf={vdd/2} vlow=0.18
.csparam vhalf={vhalf}
.csparam vlow={vlow}
.csparam vrule={vrule}
.csparam tramp={tramp}
.csparam tpd={tpd}
.csparam tclk={tclk}
.csparam tstart={tstart}

.option klu reltol=1e-3 method=gear rshunt=1e14
.control

let tstop_low = tramp + 15u
let tstop = tpd + 26u

* READY counts as risen above 0.18 V, the level that row review_l4_ready holds it under in power-down.

* PD low through the ramp: the supply at READY's first rise, for comparison
save v(vdd) v(ready)
tran 5n $&tstop_low
let t_ready_low = 0
meas tran t_ready_low when v(ready)=vlow rise=1
if t_ready_low = 0
  echo "error: READY did not rise with PD low"
  quit 1
end
meas tran ready_vdd_pd_low_v find v(vdd) at=$&t_ready_low

* PD at the supply until 1.62 V: READY must rise after PD falls, and the loop must convert
alterparam pdhigh = 1
reset
save v(vdd) v(ready) v(bs) v(xdut.rst) v(xdut.vcmo) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 5n $&tstop
let t_ready = 0
meas tran t_ready when v(ready)=vlow rise=1
if t_ready = 0
  echo "error: READY did not rise after PD fell"
  quit 1
end
meas tran ready_vdd_v find v(vdd) at=$&t_ready
meas tran t_rst_fall when v(xdut.rst)=vhalf fall=last
meas tran ready_pd_max_v max v(ready) from=0 to=$&tpd
let ready_after_pd_us = (t_ready - tpd) * 1e6
echo "ready_after_pd_us = $&ready_after_pd_us"
if t_ready < tpd
  echo "error: READY rose before PD fell"
  quit 1
end
if ready_vdd_v < vrule
  echo "error: READY rose below a supply of 1.62 V"
  quit 1
end
if t_ready < t_rst_fall
  echo "error: READY rose before the preset was released"
  quit 1
end

* Converting from two clocks after READY: READY stays high, BS takes both levels and neither integrator
* leaves 0.2 V of differential output (twice the MOSCAP window of a side) at the phase ends, read 3 to 10 ns
* before each CLK edge. A loop that has run away sits near a rail.
let tconv = t_ready + 2 * tclk
let tafter = t_ready + 20n
let fraction = (time - tstart) / (tclk / 2) - floor((time - tstart) / (tclk / 2))
let atend = (fraction gt 1 - 20n / tclk) * (fraction lt 1 - 6n / tclk) * (time gt tconv)
let ends = mean(atend) * length(atend)
let ends_needed = floor((tstop - tconv) / (tclk / 2)) - 1
if ends < ends_needed
  echo "error: too few points at the phase ends after READY"
  quit 1
end
let x1d = abs(v(xdut.x1p) - v(xdut.x1n)) * atend
let x2d = abs(v(xdut.x2p) - v(xdut.x2n)) * atend
meas tran ready_min_v min v(ready) from=$&tafter to=$&tstop
meas tran bs_high_v max v(bs) from=$&tconv to=$&tstop
meas tran bs_low_v min v(bs) from=$&tconv to=$&tstop
meas tran x1_dm_max_v max x1d from=$&tconv to=$&tstop
meas tran x2_dm_max_v max x2d from=$&tconv to=$&tstop
let n = length(v(ready)) - 1
let x1_cm_err_mv = abs((v(xdut.x1p)[n] + v(xdut.x1n)[n]) / 2 - v(xdut.vcmo)[n]) * 1000
let x2_cm_err_mv = abs((v(xdut.x2p)[n] + v(xdut.x2n)[n]) / 2 - v(xdut.vcmo)[n]) * 1000
echo "x1_cm_err_mv = $&x1_cm_err_mv"
echo "x2_cm_err_mv = $&x2_cm_err_mv"
if ready_min_v < vhalf
  echo "error: READY fell after it rose"
  quit 1
end
if bs_high_v < vhalf
  echo "error: BS stayed low after READY"
  quit 1
end
if bs_low_v > vhalf
  echo "error: BS stayed high after READY"
  quit 1
end
if x1_dm_max_v > 0.2
  echo "error: the first integrator left its range after READY"
  quit 1
end
if x2_dm_max_v > 0.2
  echo "error: the second integrator left its range after READY"
  quit 1
end
.endc
.end
