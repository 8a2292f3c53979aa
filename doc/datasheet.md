# gardelta datasheet

gardelta is a second-order, one-bit, fully differential switched-capacitor delta-sigma modulator macro on
SKY130 for the battery voltage and current monitor of a power-management chip. It converts a 10 Hz to 2 kHz
band at a 512 kHz clock (OSR 128) into a bit stream, and is powered down between bursts of conversions. Its
integrating capacitors are nfet_01v8_lvt MOSCAPs. The sampling capacitors shift the signal from the 0.9 V
input common mode down to the OTA input common mode (0.216 VDD), while the OTA outputs sit at 0.723 VDD, so
every MOSCAP sees about 0.51 VDD of gate drive and stays in strong inversion. A feedforward (CIFF) loop keeps
the integrator swings inside ±0.1 V, where the MOSCAP capacitance is flat within 3.9%.

The figures below come from the clean-clone sign-off run of commit 595f7c9 (.ci/run held to two cores, 2026-12-25) and say
whether each is a model figure, a transistor figure with the first integrator extracted from its layout
(gd_int1, drawn in klayout.db and checked in Magic and netgen), or a schematic figure. Transistor runs are
noiseless transients, so noise enters only the model, where it is estimated from .noise, because ngspice has
no periodic noise analysis.

## Key figures

| figure | value | corner | source |
|---|---|---|---|
| SNDR, -3 dBFS at 523 Hz, 10 Hz to 2 kHz | 76.77 dB (76.77 to 77.68 over the corners) | ss_hot | model |
| SNR, SDR | 77.23 dB, 86.76 dB | ss_hot, ss_hot | model |
| model against transistors, 0.3 V DC, 256-clock sinc2 mean | 0.031% of full scale, 0.046% with mismatch | tt | model and transistors |
| DC error at 0.3 V | 0.018% of full scale (0.41 to 1.15% in the three mismatch samples) | tt | transistors |
| sine on transistors, -3 dBFS, 16 kHz band, noiseless | 50.5 dB | tt | transistors |
| wake-up, PD falling to bias within 2% and common modes within 20 mV of their settled values | 8.29 us, 8.22 us with mismatch | ss_hot | transistors |
| PD falling to READY | 9.75 us | every corner | transistors |
| active supply current | 53.0 uA (75.0 uA at ff_hot) | tt | transistors |
| power-down supply current, CLK running | 1.44 uA | ff_hot | transistors |
| OTA 1 DC gain, phase margin | 66.3 dB, 85.8 deg | ss_hot, ff_hot | extracted core |
| integrator 1 settling to 0.1% of 0.3 V, phases from gd_clkgen | 0.475 us | ss_cold | extracted core |
| MOSCAP capacitance change over ±0.1 V | 3.88% | ss_hot | schematic |
| drawn first integrator | 28,281 um2 | | layout |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog input | differential input, ±0.5 V full scale, common mode 0.9 V ± 50 mV |
| VREFP, VREFN | analog input | 1.2125 V and 0.5875 V, driven through up to 1 kOhm |
| CLK | digital input | 512 kHz, CLK high is phase 1; it may keep running in power-down |
| PD | digital input | high: power-down, no static current, every switch open; must be held high until VDD has reached 1.62 V |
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

Hold PD high until the supply has reached 1.62 V. The bias block's run detector has no supply threshold,
so with PD low the macro wakes on a rising supply long before it is in range: in supply_ramp's 100 us ramp
with CLK running READY first rises at a supply of 0.95 V at ss_cold (0.71 V at tt and 0.47 V at ff_hot in
the runs of that bench made while it was written). With PD held high until 1.62 V, READY rises after PD
falls, at 1.62 V, and the loop converts (row review_l4_supply_ramp at ss_cold).

A conversion of a DC input takes the mean of the bit stream times VREFP - VREFN: a sinc2 mean over 256 clocks
gives the DC rows below, and sinc3 decimation gives the sine figures.

## Specification

Every row of the specification (signoff/gardelta.limits.toml), then the rows of our own that hold the design
review's covers, each with its worst value over the locked corners and, where a row has them, the mismatch
samples at tt. The table was made by `scripts/results_table.py --worst` from spec/values.csv of that run. A
value of "not measured" means that no bench of this tree prints the figure.

| row | limit | worst | where | source |
|---|---|---|---|---|
| sndr | ≥ 74 dB | 76.77 dB | ss_hot | model, from block runs with gd_int1 extracted |
| sndr_stretch (stretch) | ≥ 80 dB | 76.77 dB | ss_hot | model, from block runs with gd_int1 extracted |
| dc_agree | ≤ 0.5 % | 0.0305 % | tt | model against transistors, gd_int1 extracted |
| dc_agree_mismatch | ≤ 0.5 % | 0.0458 % | tt sample 3 | model against transistors, gd_int1 extracted |
| main_sine | ≥ 40 dB | 50.53 dB | tt | transistors, gd_int1 extracted |
| main_dc | ≤ 1.0 % | 0.0177 % | tt | transistors, gd_int1 extracted |
| wake_up | ≤ 10 us | 8.292 us | ss_hot | transistors, gd_int1 extracted |
| wake_up_mismatch | ≤ 10 us | 8.222 us | tt sample 3 | transistors, gd_int1 extracted |
| i_active | ≤ 80 uA | 53.01 uA | tt | transistors, gd_int1 extracted |
| i_pd | ≤ 2 uA | 1.44 uA | ff_hot | transistors, gd_int1 extracted |
| ota1_gain | ≥ 55 dB | 66.33 dB | ss_hot | transistors, gd_int1 extracted |
| ota1_pm | ≥ 60 deg | 85.75 deg | ff_hot | transistors, gd_int1 extracted |
| int1_settle | ≤ 0.8 us | 0.475 us | ss_cold | transistors, gd_int1 extracted |
| moscap_cv | ≤ 10 % | 3.876 % | ss_hot | schematic |
| moscap_overdrive | ≥ 0.1 V | 0.2176 V | ss_cold | schematic |
| ota1_cm_pm | ≥ 45 deg | 82.46 deg | ss_cold | transistors, gd_int1 extracted |
| ota2_pm | ≥ 60 deg | 86.9 deg | ff_hot | schematic |
| ota2_cm_pm | ≥ 45 deg | 80.81 deg | ss_cold | schematic |
| bias_start | ≤ 10 us | 0.1208 us | ff_hot tramp=0.001 | schematic |
| seq_failures | ≤ 0  | 0 | tt | RTL and gate netlist in Icarus |
| seq_reset_x | ≤ 0  | 0 | tt | RTL and gate netlist in Icarus |
| seq_setup | ≥ 0 ns | 1560 ns | tt | routed layout, OpenROAD |
| seq_hold | ≥ 0 ns | 0.141 ns | tt | routed layout, OpenROAD |
| seq_route | ≤ 0  | 0 | tt | routed layout, OpenROAD |
| review_o1_tg | ≤ 50 kohm | 29.14 kohm | ss_cold | schematic |
| review_o1_boot | ≤ 50 kohm | 0.3891 kohm | ss_hot | schematic |
| review_o1_nlvt | ≤ 50 kohm | 2.467 kohm | ss_hot | schematic |
| review_o1_plvt | ≤ 50 kohm | 3.627 kohm | ss_cold | schematic |
| review_o1_vrefn | ≤ 50 kohm | 1.413 kohm | ss_hot | schematic |
| review_o1_vrefp | ≤ 50 kohm | 2.236 kohm | ss_hot | schematic |
| review_o1_cmfb_n | ≤ 50 kohm | 19.68 kohm | ss_cold | schematic |
| review_o1_cmfb_p | ≤ 50 kohm | 18.79 kohm | ss_cold | schematic |
| review_o2_decide | ≥ 1  | 1 | ff_hot | schematic |
| review_o2_time | ≤ 20 ns | 1.96 ns | ss_cold | schematic |
| review_o2_margin | ≥ 0 ns | 77.91 ns | ff_hot | schematic |
| review_o3_ota1 | ≥ 0 V | 0.04959 V | ss_cold | transistors, gd_int1 extracted |
| review_o3_ota2 | ≥ 0 V | 0.04923 V | ss_cold | schematic |
| review_l5_overdrive | ≥ 0.1 V | 0.1676 V | ss_cold | schematic |
| review_l4_bs | ≤ 0.18 V | 0.0001598 V | ff_hot | transistors, gd_int1 extracted |
| review_l4_ready | ≤ 0.18 V | 1.339e-05 V | ss_cold | transistors, gd_int1 extracted |
| review_bias_ib1 | ≥ 2 uA | 2.223 uA | ss_cold | schematic |
| review_b4_static | ≤ 2 % | 0.8506 % | ff_hot | transistors, gd_int1 extracted |
| offset_ota1 | ≤ 5 mV | 1.933 mV | tt sample 1 | transistors, gd_int1 extracted |
| offset_comp | ≤ 30 mV | 13.44 mV | tt sample 4 | schematic |
| main_dc_mismatch | ≤ 1.0 % | 1.147 % | tt sample 3 | transistors, gd_int1 extracted |
| swing_x1 | ≤ 0.1 V | 0.069 V | ss_hot | transistors, gd_int1 extracted |
| swing_x2 | ≤ 0.1 V | 0.0244 V | ss_hot | transistors, gd_int1 extracted |
| swing_x1_mismatch | ≤ 0.1 V | 0.061 V | tt sample 2 | transistors, gd_int1 extracted |
| swing_x2_mismatch | ≤ 0.1 V | 0.0147 V | tt sample 2 | transistors, gd_int1 extracted |
| review_decisions | ≤ 0  | 0 | tt | transistors, gd_int1 extracted |
| review_decisions_held | ≤ 0  | 0 | tt | transistors, gd_int1 extracted |
| review_decisions_mismatch | ≤ 0  | 0 | tt sample 3 | transistors, gd_int1 extracted |
| review_decisions_held_mismatch | ≤ 0  | 0 | tt sample 3 | transistors, gd_int1 extracted |
| review_decisions_sine | ≤ 0  | 0 | tt | transistors, gd_int1 extracted |
| review_decisions_held_sine | ≤ 0  | 0 | tt | transistors, gd_int1 extracted |
| review_ready | ≤ 10 us | 9.748 us | ss_cold | transistors, gd_int1 extracted |
| review_ready_mismatch | ≤ 10 us | 9.747 us | tt sample 5 | transistors, gd_int1 extracted |
| review_l4_supply_ramp | ≥ 1.62 V | 1.62 V | ss_cold | schematic |
| review_bootsw_stress | ≤ 1.98 V | 2.002 V | ff_hot | schematic |
| crossing_ota1_gain | ≥ 55 dB | 59.63 dB | ff_hot vdd=1.62 | transistors, gd_int1 extracted |
| crossing_ota2_gain | ≥ 55 dB | 58.63 dB | ff_hot vdd=1.62 | schematic |
| review_l1_dc_x1 | ≤ 0.1 V | 0.0899 V | ss_cold | model, from block runs with gd_int1 extracted |
| review_l1_dc_x2 | ≤ 0.1 V | 0.094 V | ss_cold | model, from block runs with gd_int1 extracted |
| review_l1_sine_x1 | ≤ 0.1 V | 0.0928 V | ss_hot | model, from block runs with gd_int1 extracted |
| review_l1_sine_x2 | ≤ 0.1 V | 0.0505 V | ss_hot | model, from block runs with gd_int1 extracted |
| review_l1_overload | ≤ 50  | 0 | tt | model, from block runs with gd_int1 extracted |
| review_b3_snr | ≥ 74 dB | 77.23 dB | ss_hot | model, from block runs with gd_int1 extracted |
| review_b3_sdr | ≥ 74 dB | 86.76 dB | ss_hot | model, from block runs with gd_int1 extracted |

Rows not met, each listed in signoff/pending with its reason:

- review_bootsw_stress: 2.002 V across a gd_bootsw device at ff_hot against 1.98 V, after three recorded
  attempts and a fourth with a protective device on the top-plate switch's gate (doc/failures.md).
- main_dc_mismatch: 1.15% of full scale in mismatch sample 3 against 1%, from OTA 1's own offset of 5.62 mV
  in that sample. Its NMOS folding sinks give 3.58 mV of it, because they carry twice the input pair's
  current in weak inversion (doc/failures.md).
- sndr_stretch: 76.77 dB against the stretch goal of 80 dB. A stretch row gates nothing. OTA 1's flicker
  noise (25 uV in band) is the largest term.

signoff/pending also keeps three items that are not rows: the CI time (README, CPU budget), the READY goal of
6 us (see Power-down and wake-up), and offset_ota1's bench, which draws another OTA 1 than the whole circuit
for the same seed, so its row does not hold the loop's offset.

## Main curves

![model spectrum](model_spectrum.png)

The model's output for a -3 dBFS tone at 523 Hz at ss_hot, the worst corner, after sinc3 decimation to
8 kHz, from the parameters that model_sndr simulated at that corner in that run (scripts/plots.py).

![SNDR against input level](model_sndr_level.png)

SNDR against input level at ss_hot, from the same model parameters. The peak comes a few dB below full
scale, where the third harmonic of the MOSCAP's C(V) and the one-bit loop's own distortion grow.

![MOSCAP C(V)](moscap_cv.png)

Capacitance of one side of the first integrator, from its output to its virtual ground, at each corner, as
model_cv measured it on the extracted core with the OTA powered down (the grey band is the ±0.1 V window).
The model fits a cubic to each side at each corner.

![wake-up](wake_tt.png)

Output common modes and bias current after PD falls, at tt on transistors (wake, that run).

![layout](gd_int1_layout.png)

The drawn first integrator (OTA 1, its CMFB and the MOSCAP array), 119.3 x 237.0 um.

## The model

The model (model/) runs the CIFF loop clock by clock on each side of both integrators. Each side integrates
charge into its MOSCAP, whose voltage follows the charge curve fitted from model_cv at that corner, with the
finite-gain factors of a delaying integrator from OTA 1's and OTA 2's forward gain in the integrating phase
(ota1_loop and ota2_loop). The CMFB holds each output pair about VCMO, so the virtual grounds carry the
common mode of the two MOSCAP voltages and the sampling capacitors return it as charge. The MIM capacitors
are the kit's at that corner with the sizes of cells/gardelta.spice. The comparator decides against the
threshold that model_comp finds after a high and after a low decision, with the top level's summer
capacitors and closed branch switches on its inputs, so the thresholds hold its offset, hysteresis and
kickback. In the loop the summer is the passive sum of those capacitors.

Noise is drawn with fixed seeds:

| source | how it is estimated |
|---|---|
| kT/C of Cs1 | 4 kT/Cs1 a clock, differential, both phases |
| OTA 1 thermal | white density from model_noise's .noise of the extracted core, over the closed loop's noise bandwidth (pi/2 times the phase-2 crossover of ota1_loop) |
| OTA 1 flicker | K/f^alpha fitted to the same .noise from 1 Hz to 1 MHz, as a shaped sequence at the input |
| Cs2 kT/C | 4 kT/Cs2 at int2's input |
| comparator | the input stage's .noise density with the strobe held at 0.4 VDD, over one over twice the decision time at 1 mV, plus 2 kT/C of the summer |

In-band noise of each source in that run:

| corner | c1 | c2 | OTA 1 gain | kT/C | OTA 1 thermal | OTA 1 flicker | comparator | SNDR | SNR | SDR | HD3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.104 | 0.179 | 71.6 dB | 13.9 uV | 15.4 uV | 25.1 uV | 0.61 mV | 77.68 dB | 77.93 dB | 90.12 dB | -90.3 dBc |
| ss_cold | 0.118 | 0.204 | 70.6 dB | 11.6 uV | 12.7 uV | 25.0 uV | 1.85 mV | 77.17 dB | 77.64 dB | 87.10 dB | -87.1 dBc |
| ss_hot | 0.120 | 0.208 | 66.4 dB | 14.7 uV | 16.3 uV | 25.1 uV | 0.93 mV | 76.77 dB | 77.23 dB | 86.76 dB | -86.8 dBc |
| ff_hot | 0.091 | 0.156 | 69.7 dB | 16.7 uV | 18.1 uV | 25.0 uV | 0.59 mV | 77.20 dB | 77.36 dB | 91.81 dB | -92.0 dBc |

The comparator column is its rms noise at its own input in each decision. It and the summer's kT/C are shaped by
the loop's second-order noise transfer, and int2's kT/C by its first-order one, so they add little in band.
The comparator's noise does widen the integrator swings, because the passive summer divides its inputs by
the sum of its capacitors, about 75 times Ca0: without it the model's DC sweep at ss_cold gave 0.075 V for
x1 and 0.062 V for x2 instead of 0.089 and 0.093 V (doc/failures.md, Cs1 and Cs2; 0.090 and 0.094 V with it
in this run). Its estimate at ss_cold is three times the other corners',
because 0.4 VDD on the strobe leaves the comparator's tail near its threshold there, and it has not been
checked against the noise of a real decision. The signal of -3 dBFS is 0.25 V rms.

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

wake runs each case for 12 clocks from PD falling, fails unless the last two clocks move each output common
mode by under 2 mV and the bias by under 0.2%, and judges each kind of phase end against its own last value.
One case starts with a +0.5 V input, and each prints the common-mode error at RST release (cm_err_rst_mv).
In that run the common modes come within 20 mV of their settled values 5.79 to 8.29 us after PD falling at
the four corners (ss_hot is the latest) and by 8.22 us in the five mismatch samples, and the common-mode error
at RST release is 12.4 to 23.8 mV (tt sample 3 the largest). READY's counts were chosen from tran_dc's
268-clock records, which run long after PD falls. Read the same way (each kind of phase end against the mean
of its last 100), those records put the common modes within 20 mV 6.8 to 7.8 us after PD falling at the
corners and by 9.7 us in mismatch sample 3 (0.3 V input), whose preset level lies 23 mV from where the
CMFB settles, so READY on the fifth clock after the release, at 9.75 us, leaves little to spare there. The
goal of 6 us is not met and stands in signoff/pending. It needs a smaller preset error before RST can be
released earlier. With PD falling just before a CLK rising edge READY comes one clock sooner (7.83 us at
tt in the wake run of commit bce35e2, a case that CI no longer runs).

## Sequencer

gd_seq is synthesised to sky130_fd_sc_hd cells, and its cell netlist is what the transistor runs simulate.
seq_bench runs a self-checking SystemVerilog testbench around a reference model of its own in Icarus, on the
RTL and on the gate netlist, through PD and BIASOK in every order and timing, short and long power-downs and
BIASOK dropping while running, and counts any unknown output after reset. seq_flow takes it through the
kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5% derate.

seq_bench checked 23,852 points on each of the RTL and the gate netlist with no failure and no unknown
output. The routed design has a worst setup slack of 1,560.5 ns (slow corner, a 1,953 ns period with 20% of
it for each port's delay) and a worst hold slack of 0.141 ns (fast corner), with no routing or antenna
violation (seq_flow, 52 s of one core).
