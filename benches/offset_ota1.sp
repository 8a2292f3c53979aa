OTA 1 input offset in the first integrator core
.include cells/gd_int1.spice

* supply, bias and references
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 1k
Vrst rst_s 0 0
Rrst rst_s rst 1k
Xbias vdd 0 pd rst ib1 ib2 vcmi vcmo biasok gd_bias
Xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 1 levels, preset open
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vpre pre 0 0
Vpreb preb 0 {vdd}

Xint1 vdd 0 vgp vgn vgp vgn outp outn cmc cmfb ib1 vcmi vcmo p1 p1b p2 p2b pre preb pd gd_int1

* DC-only servos: each output follows its own virtual ground shifted by VCMO - VCMI, so the OTA closes
* a unity loop and its input offset appears between the virtual grounds. The common-mode one stands in
* for the settled switched capacitors.
Lsvp outp svp 1e12
Bsvp svp vgp V = v(vcmo) - v(vcmi)
Lsvn outn svn 1e12
Bsvn svn vgn V = v(vcmo) - v(vcmi)
Bsvc svc 0 V = (v(outp) + v(outn))/2 - v(vcmo) + v(xint1.vbcm)
Lsvc svc cmc 1e12

.nodeset v(outp)={0.723*vdd} v(outn)={0.723*vdd} v(vgp)={0.216*vdd} v(vgn)={0.216*vdd} v(cmc)=0.5

.control
set noaskquit
op
let offset_mv = abs(v(vgp) - v(vgn)) * 1000
let out_cm_v = (v(outp) + v(outn)) / 2
echo "ota1_offset_mv = $&offset_mv"
echo "ota1_out_cm_v = $&out_cm_v"
.endc
.end
