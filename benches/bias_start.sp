gd_bias start-up after a supply ramp and from zero current at full supply
.include cells/gd_bias.spice
.param tramp=1e-5
.param tsettle=40e-6
.param tpdon={tramp+tsettle}
.param tpdoff={tpdon+5e-6}
.param tstop={tpdoff+tsettle}
.param vhalf={0.5*vdd}
.csparam tramp={tramp}
.csparam tpdon={tpdon}
.csparam tpdoff={tpdoff}
.csparam vhalf={vhalf}

* Supply ramp with PD low, then PD high for 5 us, which clamps the core to zero current, and low again
* at full supply, so the start-up acts once on a rising supply and once on a dead core.
vdd vdd 0 pwl 0 0 {tramp} {vdd}
vpd pd0 0 pwl 0 0 {tpdon} 0 {tpdon+2n} {vdd} {tpdoff} {vdd} {tpdoff+2n} 0
rpd pd0 pd 1k
vrst rst0 0 0
rrst rst0 rst 1k
xbias vdd 0 pd rst ib1 ib2 vcmi vcmo biasok gd_bias

* both OTAs' own references as the loads, the OTAs powered and their controls on the replica level
vzero zero0 0 0
rzero zero0 otapd 1k
vm1 ib1o ib1 0
xota1 vdd 0 vcmi vcmi o1p o1n vbcm1 ib1o vbcm1 otapd gd_ota
xota2 vdd 0 vcmi vcmi o2p o2n vbcm2 ib2 vbcm2 otapd gd_ota

* Trapezoidal steps rang the meter's current by 0.5 uA about the sink's own, so the run uses Gear. The
* maximum step is 20 ns, or a 5000th of a slower supply ramp; the restart from zero current, the one fast
* event of a slow-ramp run, starts on the PD breakpoints, where the steps begin short.
.param tmaxstep={max(20n, tramp/5000)}
.option method=gear
.tran 10n {tstop} 0 {tmaxstep}
.save i(vm1) v(biasok)

.control
run

* Each case is judged against its own final value, at the end of its window. The ramp case counts
* from the end of the ramp and may be negative where the current is final before the supply is.
let ib = i(vm1)
let n = length(ib)
let kon = 0
let k = 0
while time[k] < tpdon
  let kon = k
  let k = k + 1
end
let final_ramp = ib[kon]
let final_zero = ib[n-1]
let last_ramp = 0
let last_zero = tpdoff
let low_ramp = 0
let low_zero = 0
let rise_ramp = -1
let rise_zero = -1
let ok = v(biasok)
let k = 0
while k < n
  if time[k] <= tpdon
    if abs(ib[k]/final_ramp - 1) > 0.02
      let last_ramp = time[k]
    end
    if ok[k] < vhalf
      let low_ramp = 1
      let rise_ramp = time[k]
    end
  end
  if time[k] >= tpdoff
    if abs(ib[k]/final_zero - 1) > 0.02
      let last_zero = time[k]
    end
    if ok[k] < vhalf
      let low_zero = 1
      let rise_zero = time[k]
    end
  end
  let k = k + 1
end

* BIASOK must have been low and end high in each case
if low_ramp = 0
  echo error: BIASOK never low after the ramp
  quit 1
end
if low_zero = 0
  echo error: BIASOK never low after PD
  quit 1
end

* a case whose BIASOK is still low at its end has not started, and counts as its whole window
let t_start_ramp_us = (last_ramp - tramp) * 1e6
let t_start_zero_us = (last_zero - tpdoff) * 1e6
if rise_ramp >= time[kon]
  echo BIASOK is low at the end of the ramp case
  let t_start_ramp_us = (time[kon] - tramp) * 1e6
end
if rise_zero >= time[n-1]
  echo BIASOK is low at the end of the zero-current case
  let t_start_zero_us = (time[n-1] - tpdoff) * 1e6
end
let t_start_us = max(t_start_ramp_us, t_start_zero_us)
let i_ramp_ua = final_ramp * 1e6
let i_zero_ua = final_zero * 1e6
let biasok_ramp_us = rise_ramp * 1e6
let biasok_zero_us = (rise_zero - tpdoff) * 1e6
echo t_start_ramp_us = $&t_start_ramp_us
echo t_start_zero_us = $&t_start_zero_us
echo t_start_us = $&t_start_us
* IB1 at the end of each case, both judged
echo i_ib1_ua = $&i_ramp_ua
echo i_ib1_ua = $&i_zero_ua
echo biasok_t_us = $&biasok_ramp_us
echo biasok_zero_t_us = $&biasok_zero_us
.endc
.end
