StrongARM comparator offset and hysteresis from a slow input triangle

.param tper=100n tfirst=50n nsteps=241 vspan=120m
.param vcm={0.723*vdd}
.param tturn={tfirst + nsteps*tper}
.param tend={tfirst + 2*nsteps*tper}
.param vhalf={0.5*vdd}
.csparam vhalf={vhalf}
.csparam tfirst={tfirst}
.csparam tturn={tturn}
.csparam vspan={vspan}

vdd vdd 0 {vdd}

* strobe through 1 kohm, one decision a period
vstb stb0 0 pulse 0 {vdd} {tfirst} 2n 2n {tper/2 - 4n} {tper}
rstb stb0 strobe 1k

* differential input from -60 mV to +60 mV and back, 0.5 mV a decision, about VCMO
vinp inp0 0 pwl 0 {vcm - vspan/4} {tfirst} {vcm - vspan/4} {tturn} {vcm + vspan/4} {tend} {vcm - vspan/4}
vinn inn0 0 pwl 0 {vcm + vspan/4} {tfirst} {vcm + vspan/4} {tturn} {vcm - vspan/4} {tend} {vcm + vspan/4}
rinp inp0 inp 1k
rinn inn0 inn 1k
cinp inp 0 200f
cinn inn 0 200f

xcmp vdd 0 inp inn strobe d db gd_comp
cd d 0 10f
cdb db 0 10f

* a latch regenerates wrongly under looser tolerances (doc/failures.md); steps of up to 0.2 ns gave the
* same worst offset as 0.1 ns at half the time, each sample within one 0.5 mV input step
.option reltol=1e-4
.tran 0.1n {tend} 0 0.2n
.save v(d) v(strobe)

.control
run
* D rises for the last time on the way up and falls for the last time on the way down, each at the first
* decision past the threshold of that direction
meas tran t_up when v(d)=vhalf rise=last to=$&tturn
meas tran t_down when v(d)=vhalf fall=last from=$&tturn
meas tran d_turn find v(d) at=$&tturn
if d_turn < vhalf
  echo "error: D is low at the top of the input triangle"
  quit 1
end
let v_up = -vspan/2 + vspan * (t_up - tfirst) / (tturn - tfirst)
let v_down = vspan/2 - vspan * (t_down - tturn) / (tturn - tfirst)
let comp_offset_mv = abs(v_up + v_down) / 2 * 1000
let comp_hysteresis_mv = (v_up - v_down) / 2 * 1000
echo "comp_offset_mv = $&comp_offset_mv"
echo "comp_hysteresis_mv = $&comp_hysteresis_mv"
.endc
.end
