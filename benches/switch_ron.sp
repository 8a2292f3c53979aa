switch on-resistance over the passed level
* Raw switch sizes, copied by the top level:
*   VCMI and virtual-ground switches  nfet_01v8_lvt w=1 l=0.15
*   VCMO, x1 and output-short switches pfet_01v8_lvt w=2 l=0.35
*   VREFN switch                       nfet_01v8_lvt w=1 l=0.15
*   VREFP switch                       pfet_01v8_lvt w=2 l=0.35
.include cells/gd_tg.spice
.include cells/gd_bootsw.spice

vdd vdd 0 {vdd}

* 10 mV across each switch, its level swept by va
va a 0 0.9
vtg btg a 10m
xtg a btg vdd 0 vdd 0 gd_tg
vnl bnl a 10m
xnl a vdd bnl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl bpl a 10m
xpl a 0 bpl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bootstrapped switch: one clock a level, 0.65 V to 1.15 V
vin in 0 pwl 0 0.65 1u 0.65 1.01u 0.75 2u 0.75 2.01u 0.85 3u 0.85 3.01u 0.95 4u 0.95 4.01u 1.05 5u 1.05 5.01u 1.15
vbo bo in 10m
vck ck0 0 pulse 0 {vdd} 0.3u 2n 2n 0.5u 1u
vckb ckb0 0 pulse {vdd} 0 0.3u 2n 2n 0.5u 1u
rck ck0 ck 1k
rckb ckb0 ckb 1k
xboot vdd 0 in bo ck ckb gd_bootsw

.control
dc va 0.65 1.3 0.01
let r = 10m/abs(i(vtg))/1000
meas dc ron_tg_kohm max r
dc va 0.35 0.45 0.01
let r = 10m/abs(i(vnl))/1000
meas dc ron_nlvt_kohm max r
dc va 1.1 1.5 0.01
let r = 10m/abs(i(vpl))/1000
meas dc ron_plvt_kohm max r
dc va 0.5875 0.5875 0.01
let r = 10m/abs(i(vnl))/1000
meas dc ron_vrefn_kohm max r
dc va 1.2125 1.2125 0.01
let r = 10m/abs(i(vpl))/1000
meas dc ron_vrefp_kohm max r

* worst on-resistance in the second half of each on phase
tran 1n 6u 0 5n
let r = 10m/abs(i(vbo))/1000
let w = (time gt 0.55u)*(time lt 0.78u) + (time gt 1.55u)*(time lt 1.78u) + (time gt 2.55u)*(time lt 2.78u)
let w = w + (time gt 3.55u)*(time lt 3.78u) + (time gt 4.55u)*(time lt 4.78u) + (time gt 5.55u)*(time lt 5.78u)
let ron_boot_kohm = vecmax(r*w)
echo ron_boot_kohm = $&ron_boot_kohm
.endc
.end
