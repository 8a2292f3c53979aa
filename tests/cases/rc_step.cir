RC step response for the settle and wrdata tests
* tau = 1 us, a 1 V step at 1 us with a 1 ns rise
VIN in 0 pwl(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n 12u 0 10n
wrdata rc_step.txt v(in) v(out)
.endc
.end
