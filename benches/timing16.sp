gardelta 16-clock timing run
.include cells/gardelta.spice

* PD falls 20 ns after the second CLK rising edge, READY rises at the sixth clock
.param vin=0.3 vcm=0.9 tclk=1.953125u tstart=0.1u tpd=2.0731u nclk=22

Vinp inp_s 0 {vcm + vin/2}
Vinn inn_s 0 {vcm - vin/2}
Vpd pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
.include benches/gardelta_bench.inc

.option klu reltol=1e-3 method=gear rshunt=1e14
.tran 5n {tstart + nclk*tclk}
.control
set wr_singlescale
set wr_vecnames
save v(ready)
run
let ready_end = v(ready)[length(v(ready))-1]
echo "ready_end_v = $&ready_end"
.endc
.end
