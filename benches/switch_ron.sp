switch on-resistance over the passed level
* Sizes as placed in the top level and its blocks:
*   input sampling                  gd_bootsw, 0.6 to 1.2 V
*   summer branches and resets      gd_tg, 0.6 to 1.5 V
*   VCMI and virtual grounds        nfet_01v8_lvt w=2 l=0.15 (integrator 1), w=1 l=0.15 (integrator 2)
*   x1 and VCMO                     pfet_01v8_lvt w=4 l=0.35
*   VREFN and VREFP DAC             nfet_01v8_lvt w=2 l=0.15, pfet_01v8_lvt w=4 l=0.35
*   CMFB, VBCM side                 nfet_01v8_lvt w=0.42 l=0.15
*   CMFB, VCMO and output side      pfet_01v8_lvt w=0.84 l=0.35
.include cells/gd_tg.spice
.include cells/gd_bootsw.spice

vdd vdd 0 {vdd}

* 10 mV across each switch, its level swept by va
va a 0 0.9
vtg btg a 10m
xtg a btg vdd 0 vdd 0 gd_tg
vnl bnl a 10m
xnl a vdd bnl 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnl2 bnl2 a 10m
xnl2 a vdd bnl2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl bpl a 10m
xpl a 0 bpl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcn bcn a 10m
xcn a vdd bcn 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vcp bcp a 10m
xcp a 0 bcp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bootstrapped switch: one clock a level, 0.6 V to 1.2 V
vin in 0 pwl 0 0.6 1u 0.6 1.01u 0.7 2u 0.7 2.01u 0.8 3u 0.8 3.01u 0.9 4u 0.9 4.01u 1.0 5u 1.0 5.01u 1.1
+ 6u 1.1 6.01u 1.2
vbo bo in 10m
vck ck0 0 pulse 0 {vdd} 0.3u 2n 2n 0.5u 1u
vckb ckb0 0 pulse {vdd} 0 0.3u 2n 2n 0.5u 1u
rck ck0 ck 1k
rckb ckb0 ckb 1k
xboot vdd 0 in bo ck ckb gd_bootsw

.control
dc va 0.6 1.5 0.01
let r = 10m/abs(i(vtg))/1000
meas dc ron_tg_kohm max r

* virtual-ground levels follow the input common mode, so the sweep reaches 50 mV above VCMI
dc va 0.3 0.5 0.01
let r = 10m/abs(i(vnl))/1000
meas dc ron_nlvt1_kohm max r
let r = 10m/abs(i(vnl2))/1000
meas dc ron_nlvt2_kohm max r
let ron_nlvt_kohm = max(ron_nlvt1_kohm, ron_nlvt2_kohm)
echo ron_nlvt_kohm = $&ron_nlvt_kohm

* VCMO - 0.15 V is 1.07 V at a 1.62 V supply
dc va 1.0 1.5 0.01
let r = 10m/abs(i(vpl))/1000
meas dc ron_plvt_kohm max r
let r = 10m/abs(i(vcp))/1000
meas dc ron_cmfb_p_kohm max r

* VBCM lies between 0.59 and 0.67 V over the corners
dc va 0.5 0.7 0.01
let r = 10m/abs(i(vcn))/1000
meas dc ron_cmfb_n_kohm max r

dc va 0.5875 0.5875 0.01
let r = 10m/abs(i(vnl))/1000
meas dc ron_vrefn_kohm max r
dc va 1.2125 1.2125 0.01
let r = 10m/abs(i(vpl))/1000
meas dc ron_vrefp_kohm max r

* worst on-resistance in the second half of each on phase
tran 1n 7u 0 5n
let r = 10m/abs(i(vbo))/1000
let w = (time gt 0.55u)*(time lt 0.78u) + (time gt 1.55u)*(time lt 1.78u) + (time gt 2.55u)*(time lt 2.78u)
let w = w + (time gt 3.55u)*(time lt 3.78u) + (time gt 4.55u)*(time lt 4.78u) + (time gt 5.55u)*(time lt 5.78u)
let w = w + (time gt 6.55u)*(time lt 6.78u)
let ron_boot_kohm = vecmax(r*w)
echo ron_boot_kohm = $&ron_boot_kohm
.endc
.end
