gardelta power-up with PD low
.include cells/gardelta.spice

* the supply ramps in 10 us with PD held low, and CLK starts once it is up
.param vin=0.3 vcm=0.9 tclk=1.953125u tstart=12u nclk=18

Vinp inp_s 0 {vcm + vin/2}
Vinn inn_s 0 {vcm - vin/2}
Vpd pd_s 0 0
.include benches/gardelta_bench.inc
.param tramp=10u vddstart=0
.param vhalf={vdd/2} tstop={tstart + nclk*tclk}
.csparam vhalf={vhalf}
.csparam tramp={tramp}
.csparam t_last={tstop - 10n}

.option klu reltol=1e-3 method=gear
.tran 5n {tstop}
.control
save v(ready) v(bs) v(xdut.biasok) v(xdut.rst) v(xdut.vcmo) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
meas tran t_biasok when v(xdut.biasok)=vhalf rise=1
meas tran t_rst_fall when v(xdut.rst)=vhalf fall=last
meas tran t_ready when v(ready)=vhalf rise=1
meas tran ready_before_max_v max v(ready) from=0 to=$&t_biasok
meas tran ready_end find v(ready) at=$&t_last
if ready_end < vhalf
  echo "error: READY is low at the end of the run"
  quit 1
end
if t_ready < t_rst_fall
  echo "error: READY rose before the preset was released"
  quit 1
end
let t_ready_us = (t_ready - tramp) * 1e6
let n = length(v(ready)) - 1
let x1_cm_err_mv = abs((v(xdut.x1p)[n] + v(xdut.x1n)[n]) / 2 - v(xdut.vcmo)[n]) * 1000
let x2_cm_err_mv = abs((v(xdut.x2p)[n] + v(xdut.x2n)[n]) / 2 - v(xdut.vcmo)[n]) * 1000
echo "t_ready_ramp_us = $&t_ready_us"
echo "ready_before_biasok_v = $&ready_before_max_v"
echo "x1_cm_err_mv = $&x1_cm_err_mv"
echo "x2_cm_err_mv = $&x2_cm_err_mv"
.endc
.end
