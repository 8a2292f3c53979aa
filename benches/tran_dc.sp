gardelta transistor DC conversion
.include cells/gardelta.spice

* 0.3 V differential input, PD falls 20 ns after the second CLK rising edge
.param vin=0.3 vcm=0.9 tclk=1.953125u tstart=0.1u tpd=2.0731u nclk=268

Vinp inp_s 0 {vcm + vin/2}
Vinn inn_s 0 {vcm - vin/2}
Vpd pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
.include benches/gardelta_bench.inc

.option klu reltol=1e-3 method=gear rshunt=1e14
.tran 5n {tstart + nclk*tclk}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(ready) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.sp) v(xdut.sn) v(xdut.strobe) v(xdut.d) v(xdut.vg1p) v(xdut.vg1n)
run
wrdata tran_dc.txt v(clk) v(bs) v(ready) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.sp) v(xdut.sn) v(xdut.strobe) v(xdut.d) v(xdut.vg1p) v(xdut.vg1n)
.endc
.end
