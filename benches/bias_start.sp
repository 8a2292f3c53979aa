gd_bias start-up after a supply ramp
.include cells/gd_bias.spice
.param tramp=1e-5
.param tstop={tramp+40e-6}
.param vhalf={0.5*vdd}
.csparam tramp={tramp}
.csparam vhalf={vhalf}

* supply ramp, power-down low
vdd vdd 0 pwl 0 0 {tramp} {vdd}
vpd pd0 0 0
rpd pd0 pd 1k
vrst rst0 0 0
rrst rst0 rst 1k
xbias vdd 0 pd rst ib1 ib2 vcmi vcmo biasok gd_bias

* OTA bias diodes
vm1 vdd vl1 0
xl1 ib1 ib1 vl1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 10n {tstop} 0 20n
.save i(vm1) v(biasok)

.control
run

* the current is final at the end of the run, and t_start counts from the end of the ramp
let ib = i(vm1)
let n = length(ib)
let final = ib[n-1]
let err = abs(ib/final - 1)
let ok = v(biasok)
let last = 0
let t_ok = -1
let k = 0
while k < n
  if err[k] > 0.02
    let last = time[k]
  end
  if ok[k] < vhalf
    let t_ok = time[k]
  end
  let k = k + 1
end
let t_start = last - tramp
if t_start < 0
  let t_start = 0
end

let t_start_us = t_start*1e6
let i_ib1_ua = final*1e6
if t_ok < 0
  echo BIASOK never low
  quit 1
end
if t_ok >= time[n-1]
  echo BIASOK never high
  quit 1
end
* BIASOK's last rise through half the supply, from the start of the ramp
let biasok_t_us = t_ok*1e6
echo t_start_us = $&t_start_us
echo i_ib1_ua = $&i_ib1_ua
echo biasok_t_us = $&biasok_t_us
.endc
.end
