comparator thresholds after each decision, and input-referred noise at the strobe
.include cells/gd_comp.spice

.param vcm={0.753*vdd}
.param vhalf={0.5*vdd}
.csparam vhalf={vhalf}
vdd vdd 0 {vdd}

* strobe through 1 kohm: a first decision from a large input of either sign, then one at the test level
vstb stb0 hold pulse 0 {vdd} 10n 2n 2n 36n 100n
vhold hold 0 dc 0
rstb stb0 strobe 1k

* the summer's sum nodes, about 0.5 pF each, driven from VCMO
* difference = first * (1 before 55 ns, then 0) + level
vfirst first 0 dc 40m
vwindow window 0 pwl 0 1 55n 1 57n 0
vlevel level 0 dc 0 ac 1
binp inp0 0 V = {vcm} + (v(first) * v(window) + v(level)) / 2
binn inn0 0 V = {vcm} - (v(first) * v(window) + v(level)) / 2
rinp inp0 inp 1k
rinn inn0 inn 1k
cinp inp 0 500f
cinn inn 0 500f

xcmp vdd 0 inp inn strobe d db gd_comp
cd d 0 10f
cdb db 0 10f

.option reltol=1e-4

.control
set noaskquit

* threshold after a high and after a low decision, by bisection over +-40 mV to about 5 uV
foreach first 40m -40m
  alter vfirst dc = $first
  set low = -40m
  set high = 40m
  repeat 14
    let middle = ($low + $high) / 2
    alter vlevel dc = $&middle
    tran 0.05n 146n 0 0.2n
    meas tran decided find v(d) at=145n
    if decided > vhalf
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
  end
  let threshold_mv = ($low + $high) / 2 * 1000
  if $first > 0
    echo "threshold_after_high_mv = $&threshold_mv"
  else
    echo "threshold_after_low_mv = $&threshold_mv"
  end
end

* decision time at 1 mV past the threshold, from a low decision
alter vfirst dc = -40m
let level = threshold_mv / 1000 + 1m
alter vlevel dc = $&level
tran 0.05n 146n 0 0.2n
meas tran t_strobe when v(strobe)=vhalf rise=2
meas tran t_decision when v(d)=vhalf rise=1 from=100n
let decide_ns = (t_decision - t_strobe) * 1e9
echo "comp_decide_ns = $&decide_ns"
destroy all

* Noise of the input stage with the strobe held at 0.4 VDD and both inputs at VCMO. There the tail is in
* saturation and the precharge devices are the loads, close to the state at the start of a decision.
alter vfirst dc = 0
alter vlevel dc = 0
let hold = 0.4 * vhalf * 2
alter vhold dc = $&hold
noise v(xcmp.xm, xcmp.xp) vlevel dec 10 1e6 1e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comp_noise.txt inoise_spectrum
.endc
.end
