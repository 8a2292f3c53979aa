comparator thresholds through the summer after each decision, and input-referred noise at the strobe
.include cells/gd_comp.spice
.include cells/gd_tg.spice

.param vcm={0.723*vdd}
.param vhalf={0.5*vdd}
.csparam vhalf={vhalf}
vdd vdd 0 {vdd}

* strobe through 1 kohm: a first decision from a large input of either sign, then one at the test level
vstb stb0 hold pulse 0 {vdd} 10n 2n 2n 36n 100n
vhold hold 0 dc 0
rstb stb0 strobe 1k

* the summer: each branch from its own source through 1 kohm and a closed gd_tg, as in phase 1 until P1D
* falls, onto the capacitors that benches/model_blocks.py adds with the top level's sizes and wire loads
* Every branch carries the same difference, so the ideal weighted sum is that difference:
* first from 5 ns to 55 ns, for the first decision, and then level.
vfirst first 0 dc 40m
vlevel level 0 dc 0
vnoise noise 0 dc 0 ac 1
vearly early 0 pwl 0 0 5n 0 7n 1 55n 1 57n 0
vlate late 0 pwl 0 0 55n 0 57n 1
bdiff diff 0 V = v(first) * v(early) + v(level) * v(late) + v(noise)
bup up0 0 V = 0.9 + v(diff) / 2
bun un0 0 V = 0.9 - v(diff) / 2
bxp xp0 0 V = {vcm} + v(diff) / 2
bxn xn0 0 V = {vcm} - v(diff) / 2
rinp up0 inp 1k
rinn un0 inn 1k
rx1p xp0 x1p 1k
rx1n xn0 x1n 1k
rx2p xp0 x2p 1k
rx2n xn0 x2n 1k
vclosed closed 0 {vdd}
vopen open 0 0
xsuup inp a0p closed open vdd 0 gd_tg
xsuun inn a0n closed open vdd 0 gd_tg
xsux1p x1p a1p closed open vdd 0 gd_tg
xsux1n x1n a1n closed open vdd 0 gd_tg
xsux2p x2p a2p closed open vdd 0 gd_tg
xsux2n x2n a2n closed open vdd 0 gd_tg

* the sum nodes rest at VCMO through 1 Gohm, which the summer reset sets in the circuit
vcmo cmo 0 {vcm}
rsp sp cmo 1g
rsn sn cmo 1g

xcmp vdd 0 sp sn strobe d db gd_comp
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

* Noise of the input stage with the strobe held at 0.4 VDD and both sum nodes at VCMO. There the tail is in
* saturation and the precharge devices are the loads, close to the state at the start of a decision.
alter vfirst dc = 0
alter vlevel dc = 0
let hold = 0.4 * vhalf * 2
alter vhold dc = $&hold
noise v(xcmp.xm, xcmp.xp) vnoise dec 10 1e6 1e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comp_noise.txt inoise_spectrum
.endc
.end
