integrating capacitance of both integrators against output voltage, and virtual-ground load
.include cells/gd_int1.spice
.include cells/gd_int2.spice

* bias and ladder taps; both OTAs powered down, so that the output sources alone set the outputs
Vdd vdd 0 {vdd}
Vpdb pdb 0 0
Vpdo pdo 0 {vdd}
Vrst rst 0 0
Xbias vdd 0 pdb rst ib1 ib2 vcmi vcmo biasok gd_bias
Vlow low 0 0
Vhigh high 0 {vdd}

* Each output sits at VCMO + s and each virtual ground at VCMI, through sources that carry the AC. The
* levels are copied from the taps once, so that the sweep neither loads the ladder nor moves with it.
Vfo fo 0 1.35
Vfi fi 0 0.39
Vo1p outp1 fo dc 0 ac 0
Vo1n outn1 fo dc 0 ac 0
Vg1p vgp1 fi dc 0 ac 0
Vg1n vgn1 fi dc 0 ac 0
Vo2p outp2 fo dc 0 ac 0
Vo2n outn2 fo dc 0 ac 0
Vg2p vgp2 fi dc 0 ac 0
Vg2n vgn2 fi dc 0 ac 0

* every phase low and the preset open
Xint1 vdd 0 vgp1 vgn1 vgp1 vgn1 outp1 outn1 cmc1 cmc1 ib1 vcmi vcmo low high low high low high pdo gd_int1
Xint2 vdd 0 vgp2 vgn2 outp2 outn2 ib2 vcmi vcmo low high low high low high pdo gd_int2

* the powered-down OTAs leave internal nodes floating
.option rshunt=1e12

.control
set noaskquit
op
let drive_v = v(vcmo) - v(vcmi)
echo "vcmo_v = $&v(vcmo)"
echo "vcmi_v = $&v(vcmi)"
echo "drive_v = $&drive_v"
set vcmo_level = "$&v(vcmo)"
alter vfi dc = $&v(vcmi)

* C from the output to its virtual ground, per side; the AC sits on the output source and the
* current is read in the virtual-ground source
foreach s -0.2 -0.16 -0.12 -0.08 -0.04 0 0.04 0.08 0.12 0.16 0.2
  let level = $vcmo_level + $s
  alter vfo dc = $&level
  alter vo1p acmag = 1
  alter vo1n acmag = 1
  alter vo2p acmag = 1
  alter vo2n acmag = 1
  ac lin 1 1e5 1e5
  let c1p = imag(i(vg1p)) / (2 * pi * 1e5)
  let c1n = imag(i(vg1n)) / (2 * pi * 1e5)
  let c2p = imag(i(vg2p)) / (2 * pi * 1e5)
  let c2n = imag(i(vg2n)) / (2 * pi * 1e5)
  echo "cv $s $&c1p $&c1n $&c2p $&c2n"
  alter vo1p acmag = 0
  alter vo1n acmag = 0
  alter vo2p acmag = 0
  alter vo2n acmag = 0
end

* everything on each virtual ground, outputs held, at the bias
alter vfo dc = $vcmo_level
alter vg1p acmag = 1
alter vg1n acmag = 1
alter vg2p acmag = 1
alter vg2n acmag = 1
ac lin 1 1e5 1e5
let t1p = -imag(i(vg1p)) / (2 * pi * 1e5)
let t1n = -imag(i(vg1n)) / (2 * pi * 1e5)
let t2p = -imag(i(vg2p)) / (2 * pi * 1e5)
let t2n = -imag(i(vg2n)) / (2 * pi * 1e5)
echo "vg_total $&t1p $&t1n $&t2p $&t2n"
.endc
.end
