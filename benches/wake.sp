gardelta wake-up from power-down
.include cells/gardelta.spice

* tpd, vin and the initial state change per case
.param vcm=0.9 vin=0 tclk=1.953125u tstart=0.1u tpd=2.0731u tstop=62u

Vinp inp_s 0 {vcm + vin/2}
Vinn inn_s 0 {vcm - vin/2}
Vpd pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
.include benches/gardelta_bench.inc

.option klu reltol=1e-3 method=gear rshunt=1e14
.tran 5n {tstop}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(xdut.rst) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) @m.xdut.xbias.xib1.msky130_fd_pr__nfet_01v8_lvt[id] i(vdd)
run
wrdata wake.txt v(clk) v(ready) v(xdut.rst) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) @m.xdut.xbias.xib1.msky130_fd_pr__nfet_01v8_lvt[id] i(vdd)
.endc
.end
