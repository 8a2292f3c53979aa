gardelta power-down entered from a running burst
.include cells/gardelta.spice

* PD falls at 2.07 us, the macro converts a 0.2 V input, PD rises at 20 us with CLK still running, four
* clocks after READY rose
.param vcm=0.9 vin=0.2 tclk=1.953125u tstart=0.1u tpd=2.0731u tpdon=20u
.param vhalf={0.5*vdd}
.csparam vhalf={vhalf}

Vinp inp_s 0 {vcm + vin/2}
Vinn inn_s 0 {vcm - vin/2}
Vpd pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0 {tpdon} 0 {tpdon + 2n} {vdd})
.include benches/gardelta_bench.inc

* the current is averaged over ten whole clocks, from 12 us after PD rises
.option klu reltol=1e-3 method=gear rshunt=1e14
.tran 5n 52u
.control
save v(bs) v(ready) i(vdd)
run
meas tran ready_burst_v max v(ready) from=14u to=20u
* the power-down levels mean nothing unless the burst was running
if ready_burst_v < vhalf
  echo "error: READY did not rise during the burst"
  quit 1
end
meas tran i_pd_avg avg i(vdd) from=32u to=51.53125u
meas tran bs_pd_max_v max v(bs) from=21u to=52u
meas tran ready_pd_max_v max v(ready) from=21u to=52u
* magnitudes, since a level a few nV below VSS would meet a maximum only by its sign
let i_pd_ua = abs(i_pd_avg) * 1e6
let bs_pd = abs(bs_pd_max_v)
let ready_pd = abs(ready_pd_max_v)
echo "i_pd_ua = $&i_pd_ua"
echo "ready_burst_v = $&ready_burst_v"
echo "bs_pd_max_v = $&bs_pd"
echo "ready_pd_max_v = $&ready_pd"
.endc
.end
