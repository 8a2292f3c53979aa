gardelta transistor sine conversion
.include cells/gardelta.spice

* -3 dBFS (0.354 V peak differential) at 3 kHz, PD falls 20 ns after the second CLK rising edge
* 280 clocks keep 257 bits after READY and the 16 skipped clocks, 14 sinc3 outputs for the fit. The first 280
* to 384 clocks of one 384-clock record at tt gave 49.3 to 51.0 dB, and 256 to 537 kept bits of an earlier
* 560-clock record gave 42.1 to 42.8 dB.
.param vcm=0.9 vpeak=0.354 fin=3k tclk=1.953125u tstart=0.1u tpd=2.0731u nclk=280

Vinp inp_s 0 SIN({vcm} {vpeak/2} {fin})
Vinn inn_s 0 SIN({vcm} {-vpeak/2} {fin})
Vpd pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
.include benches/gardelta_bench.inc

.option klu reltol=1e-3 method=gear rshunt=1e14
.tran 5n {tstart + nclk*tclk}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bs) v(ready) v(xdut.sp) v(xdut.sn) v(xdut.strobe) v(xdut.d)
run
wrdata tran_sine.txt v(clk) v(bs) v(ready) v(xdut.sp) v(xdut.sn) v(xdut.strobe) v(xdut.d)
.endc
.end
