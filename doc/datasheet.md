# gardelta datasheet

gardelta is a second-order, one-bit, fully differential switched-capacitor delta-sigma modulator macro on
SKY130 for the battery voltage and current monitor of a power-management chip. It converts a 10 Hz to 2 kHz
band at a 512 kHz clock (OSR 128) into a bit stream, and is powered down between bursts of conversions. Its
integrating capacitors are nfet_01v8_lvt MOSCAPs. The sampling capacitors shift the signal from the 0.9 V
input common mode down to the OTA input common mode (0.216 VDD), while the OTA outputs sit at 0.753 VDD, so
every MOSCAP sees about 0.54 VDD of gate drive and stays in strong inversion. A feedforward (CIFF) loop keeps
the integrator swings inside ±0.1 V, where the MOSCAP capacitance is flat within 3.2%.

The figures below come from one sign-off run, «RUN», and say whether each is a model figure, a transistor
figure with the first integrator extracted from its layout (gd_int1, drawn in klayout.db and checked in
Magic and netgen), or a schematic figure. Transistor runs are noiseless transients, so noise enters only the
model, where it is estimated from .noise, because ngspice has no periodic noise analysis.

## Key figures

| figure | value | corner | source |
|---|---|---|---|
«KEY»

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog input | differential input, ±0.5 V full scale, common mode 0.9 V ± 50 mV |
| VREFP, VREFN | analog input | 1.2125 V and 0.5875 V, driven through up to 1 kOhm |
| CLK | digital input | 512 kHz, CLK high is phase 1; it may keep running in power-down |
| PD | digital input | high: power-down, no static current, every switch open |
| BS | digital output | the bit stream, valid on CLK rising, low until READY |
| READY | digital output | high once the integrators have been preset and released |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| clock | 512 kHz, 2 ns edges, through up to 1 kOhm |
| input | ±0.5 V differential full scale (80% of VREFP - VREFN = 0.625 V), common mode 0.9 V ± 50 mV |
| references | VREFP 1.2125 V, VREFN 0.5875 V |
| loads | 20 fF on BS and on READY |

Hold PD high until the supply is inside its range. The bias block's run detector has no supply threshold,
and in a slow supply ramp with PD low BIASOK is already high near 1 V (doc/crossings.md).

A conversion of a DC input takes the mean of the bit stream times VREFP - VREFN: a sinc2 mean over 256 clocks
gives the DC rows below, and sinc3 decimation gives the sine figures.

## Specification

Every row of the specification (signoff/gardelta.limits.toml), then the rows of our own that hold the design
review's covers, each with its worst value over the locked corners and, where a row has them, the mismatch
samples at tt. The table was made by `scripts/results_table.py --worst` from spec/values.csv of «RUN». A
value of "not measured" means that no bench of this tree prints the figure.

«TABLE»

Rows not met, each listed in signoff/pending with its reason:

«UNMET»

## Main curves

![model spectrum](model_spectrum.png)

The model's output for a -3 dBFS tone at 523 Hz at «WORST», the worst corner, after sinc3 decimation to
8 kHz, from the parameters that model_sndr simulated at that corner in «RUN» (scripts/plots.py).

![SNDR against input level](model_sndr_level.png)

SNDR against input level at «WORST», from the same model parameters. The peak comes a few dB below full
scale, where the third harmonic of the MOSCAP's C(V) and the one-bit loop's own distortion grow.

![MOSCAP C(V)](moscap_cv.png)

Capacitance of one side of the first integrator, from its output to its virtual ground, at each corner, as
model_cv measured it on the extracted core with the OTA powered down (the grey band is the ±0.1 V window).
The model fits a cubic to each side at each corner.

![wake-up](wake_tt.png)

Output common modes and bias current after PD falls, at tt on transistors (wake, «RUN»).

![layout](gd_int1_layout.png)

The drawn first integrator (OTA 1, its CMFB and the MOSCAP array), 119.3 x 237.0 um.

## The model

The model (model/) runs the CIFF loop clock by clock on each side of both integrators. Each side integrates
charge into its MOSCAP, whose voltage follows the charge curve fitted from model_cv at that corner, with the
finite-gain factors of a delaying integrator from OTA 1's and OTA 2's forward gain in the integrating phase
(ota1_loop and ota2_loop). The CMFB holds each output pair about VCMO, so the virtual grounds carry the
common mode of the two MOSCAP voltages and the sampling capacitors return it as charge. The MIM capacitors
are the kit's at that corner with the sizes of cells/gardelta.spice. The comparator decides against the
threshold that model_comp found after a high and after a low decision, which holds its offset and
hysteresis at its own inputs. Its summer is the passive capacitor sum of the netlist, with the switches left
out.

Noise is drawn with fixed seeds:

| source | how it is estimated |
|---|---|
| kT/C of Cs1 | 4 kT/Cs1 a clock, differential, both phases |
| OTA 1 thermal | white density from model_noise's .noise of the extracted core, over the closed loop's noise bandwidth (pi/2 times the phase-2 crossover of ota1_loop) |
| OTA 1 flicker | K/f^alpha fitted to the same .noise from 1 Hz to 1 MHz, as a shaped sequence at the input |
| Cs2 kT/C | 4 kT/Cs2 at int2's input |
| comparator | the input stage's .noise density with the strobe held at 0.4 VDD, over one over twice the decision time at 1 mV, plus 2 kT/C of the summer |

In-band noise of each source in «RUN»:

«NOISE»

OTA 2's noise and offset and the switches' charge injection are not modelled. The sine test runs 65,536
clocks after 2,048 clocks of settling, decimates by 64 through sinc3 and takes SNDR over 10 Hz to 2 kHz from a
rectangular-window DFT of the 1,024 outputs, where the tone completes 67 cycles. SNR leaves out the
harmonics inside the band (HD2 and HD3), SDR counts only them.

tran_dc compares the model with the transistors. The model converts the same DC input for as many clocks as
the transistor loop ran after its release, without noise, and the two 256-clock sinc2 means are compared in
% of full scale (dc_agree). The block benches of a mismatch sample draw the mismatch of their own devices,
not of the whole circuit's, so for each sample the model takes OTA 1's offset from the sample's own record:
the mean difference of the two virtual grounds at the end of phase 2 in the averaging window.

## Power-down and wake-up

PD high holds gd_seq in reset, turns off the bias and both OTAs and stops every phase, so the CMFB
capacitors keep their charge. When PD falls the preset acts at once: the virtual grounds are tied to VCMI,
both outputs of each OTA to VCMO through small buffers enabled only in reset, and each CMFB control to its
nominal level. gd_seq releases on BIASOK, raises CLKEN two clocks later, holds RST two more clocks and raises
READY on the clock after RST falls, 9.75 us after PD falling.

«READY»

## Sequencer

gd_seq is synthesised to sky130_fd_sc_hd cells, and its cell netlist is what the transistor runs simulate.
seq_bench runs a self-checking SystemVerilog testbench around a reference model of its own in Icarus, on the
RTL and on the gate netlist, through PD and BIASOK in every order and timing, short and long power-downs and
BIASOK dropping while running, and counts any unknown output after reset. seq_flow takes it through the
kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5% derate.

«SEQ»
