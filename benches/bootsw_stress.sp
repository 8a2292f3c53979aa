gd_bootsw terminal voltages through the sampling edges
.include cells/gd_clkgen.spice
.include cells/gd_bootsw.spice
.include cells/gd_tg.spice

* The input sits at the top of its range and phase 2 leaves the plate at VREFN, so the gate rises furthest
* above the plate at turn-on.
.param tclk=1.953125u vinp=1.2

Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
Vd d_s 0 0
Rd d_s d 1k
Vclk clk_s 0 PULSE(0 {vdd} 0.1u 2n 2n {tclk/2 - 2n} {tclk})
Rclk clk_s clk 1k
Xclk vdd 0 clk en d p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb strobe gd_clkgen

* P side as at the top level, the right plate on VCMI
Vin in_s 0 {vinp}
Rin in_s in 1k
Xboot vdd 0 in c1lp p1d p1db gd_bootsw
Vrefp refp_s 0 1.2125
Rrefp refp_s refp 1k
Vrefn refn_s 0 0.5875
Rrefn refn_s refn 1k
Xdacp c1lp dpb refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdacn c1lp dn refn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCs1 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
Vcm cm_s 0 {0.216*vdd}
Rcm cm_s c1rp 1k
Cwc1lp c1lp 0 25f

* the other loads of P1D and P1DB: the N-side switch, six summer branches and wire
Vinn inn_s 0 {1.8 - vinp}
Rinn inn_s inn 1k
Xbootn vdd 0 inn c1ln p1d p1db gd_bootsw
XCs1n c1rp c1ln sky130_fd_pr__cap_mim_m3_1 w=18.11 l=18.11
Cwc1ln c1ln 0 25f
Xsu1 sa1 sb1 p1d p1db vdd 0 gd_tg
Xsu2 sa1 sb2 p1d p1db vdd 0 gd_tg
Xsu3 sa2 sb3 p1d p1db vdd 0 gd_tg
Xsu4 sa2 sb4 p1d p1db vdd 0 gd_tg
Xsu5 sa3 sb5 p1d p1db vdd 0 gd_tg
Xsu6 sa3 sb6 p1d p1db vdd 0 gd_tg
Vsa1 sa1 0 0.9
Vsa2 sa2 0 {0.723*vdd}
Vsa3 sa3 0 {0.723*vdd}
Csb1 sb1 0 20f
Csb2 sb2 0 20f
Csb3 sb3 0 200f
Csb4 sb4 0 200f
Csb5 sb5 0 290f
Csb6 sb6 0 290f
CwP1D p1d 0 15f

.tran 0.05n 6u 0 0.1n

.control
run
* every terminal pair of every device of gd_bootsw, after the first clock
let window = time gt 1e-6
let vmax = 0
set worst = none
let d = vecmax(abs(v(in) - v(xboot.gate)) * window)
if d > vmax
  let vmax = d
  set worst = "in-gate"
end
let d = vecmax(abs(v(c1lp) - v(in)) * window)
if d > vmax
  let vmax = d
  set worst = "c1lp-in"
end
let d = vecmax(abs(v(in) - v(xboot.bot)) * window)
if d > vmax
  let vmax = d
  set worst = "in-bot"
end
let d = vecmax(abs(v(c1lp) - v(xboot.gate)) * window)
if d > vmax
  let vmax = d
  set worst = "c1lp-gate"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.gate)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-gate"
end
let d = vecmax(abs(v(c1lp) - v(xboot.bot)) * window)
if d > vmax
  let vmax = d
  set worst = "c1lp-bot"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.top)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-top"
end
let d = vecmax(abs(v(p1db) - v(xboot.ckbn)) * window)
if d > vmax
  let vmax = d
  set worst = "p1db-ckbn"
end
let d = vecmax(abs(v(vdd) - v(xboot.ckbn)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-ckbn"
end
let d = vecmax(abs(v(p1db) - v(vdd)) * window)
if d > vmax
  let vmax = d
  set worst = "p1db-vdd"
end
let d = vecmax(abs(0 - v(xboot.ckbn)) * window)
if d > vmax
  let vmax = d
  set worst = "0-ckbn"
end
let d = vecmax(abs(0 - v(p1db)) * window)
if d > vmax
  let vmax = d
  set worst = "0-p1db"
end
let d = vecmax(abs(v(p1db) - v(xboot.cbr)) * window)
if d > vmax
  let vmax = d
  set worst = "p1db-cbr"
end
let d = vecmax(abs(0 - v(xboot.cbr)) * window)
if d > vmax
  let vmax = d
  set worst = "0-cbr"
end
let d = vecmax(abs(v(xboot.cbr) - v(xboot.cbrn)) * window)
if d > vmax
  let vmax = d
  set worst = "cbr-cbrn"
end
let d = vecmax(abs(v(vdd) - v(xboot.cbrn)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-cbrn"
end
let d = vecmax(abs(v(vdd) - v(xboot.cbr)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-cbr"
end
let d = vecmax(abs(0 - v(xboot.cbrn)) * window)
if d > vmax
  let vmax = d
  set worst = "0-cbrn"
end
let d = vecmax(abs(v(xboot.cbrn) - v(xboot.ckbd)) * window)
if d > vmax
  let vmax = d
  set worst = "cbrn-ckbd"
end
let d = vecmax(abs(v(vdd) - v(xboot.ckbd)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-ckbd"
end
let d = vecmax(abs(0 - v(xboot.ckbd)) * window)
if d > vmax
  let vmax = d
  set worst = "0-ckbd"
end
let d = vecmax(abs(v(xboot.ckbn) - v(xboot.ckbnl)) * window)
if d > vmax
  let vmax = d
  set worst = "ckbn-ckbnl"
end
let d = vecmax(abs(0 - v(xboot.ckbnl)) * window)
if d > vmax
  let vmax = d
  set worst = "0-ckbnl"
end
let d = vecmax(abs(v(p1db) - v(xboot.bot)) * window)
if d > vmax
  let vmax = d
  set worst = "p1db-bot"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.nbt)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-nbt"
end
let d = vecmax(abs(0 - v(xboot.bot)) * window)
if d > vmax
  let vmax = d
  set worst = "0-bot"
end
let d = vecmax(abs(v(p1db) - v(xboot.nbt)) * window)
if d > vmax
  let vmax = d
  set worst = "p1db-nbt"
end
let d = vecmax(abs(0 - v(xboot.nbt)) * window)
if d > vmax
  let vmax = d
  set worst = "0-nbt"
end
let d = vecmax(abs(v(xboot.ckbd) - v(xboot.nbt)) * window)
if d > vmax
  let vmax = d
  set worst = "ckbd-nbt"
end
let d = vecmax(abs(v(vdd) - v(xboot.gate)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-gate"
end
let d = vecmax(abs(v(vdd) - v(xboot.top)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-top"
end
let d = vecmax(abs(v(xboot.gate) - v(xboot.top)) * window)
if d > vmax
  let vmax = d
  set worst = "gate-top"
end
let d = vecmax(abs(v(p1db) - v(xboot.mid)) * window)
if d > vmax
  let vmax = d
  set worst = "p1db-mid"
end
let d = vecmax(abs(0 - v(xboot.mid)) * window)
if d > vmax
  let vmax = d
  set worst = "0-mid"
end
let d = vecmax(abs(v(xboot.gate) - v(xboot.mid)) * window)
if d > vmax
  let vmax = d
  set worst = "gate-mid"
end
let d = vecmax(abs(v(vdd) - v(xboot.mid)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-mid"
end
let d = vecmax(abs(v(vdd) - v(xboot.bot)) * window)
if d > vmax
  let vmax = d
  set worst = "vdd-bot"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.mid)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-mid"
end
let d = vecmax(abs(v(xboot.top) - v(xboot.xg)) * window)
if d > vmax
  let vmax = d
  set worst = "top-xg"
end
let d = vecmax(abs(v(xboot.gate) - v(xboot.xg)) * window)
if d > vmax
  let vmax = d
  set worst = "gate-xg"
end
let d = vecmax(abs(v(p1d) - v(xboot.xg)) * window)
if d > vmax
  let vmax = d
  set worst = "p1d-xg"
end
let d = vecmax(abs(v(xboot.nxd) - v(xboot.xg)) * window)
if d > vmax
  let vmax = d
  set worst = "nxd-xg"
end
let d = vecmax(abs(0 - v(xboot.xg)) * window)
if d > vmax
  let vmax = d
  set worst = "0-xg"
end
let d = vecmax(abs(v(p1d) - v(xboot.nxd)) * window)
if d > vmax
  let vmax = d
  set worst = "p1d-nxd"
end
let d = vecmax(abs(0 - v(p1d)) * window)
if d > vmax
  let vmax = d
  set worst = "0-p1d"
end
let d = vecmax(abs(0 - v(xboot.nxd)) * window)
if d > vmax
  let vmax = d
  set worst = "0-nxd"
end
let d = vecmax(abs(v(xboot.ckbnl) - v(xboot.nxd)) * window)
if d > vmax
  let vmax = d
  set worst = "ckbnl-nxd"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.nxd)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-nxd"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.ckbnl)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-ckbnl"
end
let d = vecmax(abs(v(xboot.bot) - v(xboot.xg)) * window)
if d > vmax
  let vmax = d
  set worst = "bot-xg"
end
let gate_plate = vecmax(abs(v(xboot.gate) - v(c1lp)) * window)
echo "worst pair $worst"
echo "bootsw_vmax_v = $&vmax"
echo "gate_plate_max_v = $&gate_plate"
.endc
.end
