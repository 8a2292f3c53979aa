# gardelta

gardelta is a duty-cycled, fully differential, second-order switched-capacitor delta-sigma modulator macro on
SKY130 for the battery voltage and current monitor of a power-management chip. It converts a 10 Hz to 2 kHz
band at a 512 kHz clock (OSR 128) into a one-bit stream, and is powered down between bursts of conversions.

The integrating capacitors are nfet_01v8_lvt MOSCAPs. The sampling capacitors shift the signal from the
0.9 V input common mode down to the OTA input common mode VCMI (0.216 VDD, about 0.39 V at 1.8 V), while the
OTA outputs sit at VCMO (0.723 VDD, about 1.30 V). Every MOSCAP has its gate on an OTA output and its source,
drain and p-well on a virtual ground, so it sees about 0.51 VDD of gate drive and stays in strong inversion.
The fully differential structure cancels that DC drive. A feedforward (CIFF) loop keeps the integrator
swings small, which keeps the MOSCAP capacitance flat.

```
                       VREFP  VREFN
                         |      |
                        DAC switches (D)
                             |
INP, INN ---+--[gd_bootsw]--Cs1--[gd_int1]--x1--Cs2--[gd_int2]--x2
            |                                |                  |
            +------- a0 ------> summer <---- a1 ------- a2 -----+
                                  |
                              [gd_comp] --- D ---> DAC switches, BS (gated by READY)

CLK --> [gd_clkgen] --> P1 P1D P2 P2D DP DN STROBE
PD  --> [gd_bias] ----> IB1 IB2 VCMO VCMI BIASOK --> [gd_seq] --> RST CLKEN READY
```

The loop is

    x1[n+1] = x1[n] + c1 (u[n] - v[n])       c1 = Cs1/Cint1, about 0.10
    x2[n+1] = x2[n] + c2 x1[n]               c2 = Cs2/Cint2, about 0.18
    y[n]    = a0 u[n] + a1 x1[n] + a2 x2[n]  a1 c1 = 2 a0, a2 c1 c2 = a0, so NTF = (1 - z^-1)^2
    v[n]    = +-(VREFP - VREFN) = +-0.625 V

so the ±0.5 V full scale is 80% of the DAC level. c1 and c2 are set so that every MOSCAP stays inside
±0.1 V of its bias for any DC input up to full scale at every corner, which the model's sweep holds.

doc/datasheet.md is the macro's datasheet: pins, operating conditions, every row of the specification with
its worst figure, and the main curves.

## Results

The table below comes from the sign-off run of .ci/run on a clean clone of commit 595f7c9 on 2026-12-25, held
to two cores, in which signoff/gardelta.toml ended SIGNOFF OPEN (65 of 67 spec items met, the other two listed
in signoff/pending) and signoff/int1.toml ended SIGNOFF PASS, with all four planted faults caught. Every bench
that contains the first integrator simulates its capacitance-only extraction (gd_int1 is drawn); every other
block is its hand-written transistor netlist with junction areas and estimated wire loads, so signoff reports
the rows as met on the schematic. The rows sndr, sndr_stretch and review_l1_* and review_b3_* are the
model's, from block runs made in the same bench at that corner, and dc_agree compares the model with the
transistors. Each entry is the worst value at that corner, and the last column is the worst of the mismatch
samples at tt. The transistor runs are noiseless transients, so tran_sine and tran_dc show quantisation,
distortion and settling only. The rows named review_*, offset_*, swing_* and crossing_* are our own and hold
the covers of the design review (doc/design_review.rst). The table is made from the run's spec/values.csv by
scripts/results_table.py; review_bias_ib1 also has an upper bound of 5 uA.

| row | limit | tt | ss_cold | ss_hot | ff_hot | mismatch, worst |
|---|---|---|---|---|---|---|
| sndr | ≥ 74 dB | 77.68 | 77.17 | 76.77 | 77.2 |  |
| sndr_stretch | ≥ 80 dB | 77.68 | 77.17 | 76.77 | 77.2 |  |
| dc_agree | ≤ 0.5 % | 0.0305 | 0 | 0 | 0.0153 |  |
| dc_agree_mismatch | ≤ 0.5 % |  |  |  |  | 0.0458 |
| main_sine | ≥ 40 dB | 50.53 |  |  |  |  |
| main_dc | ≤ 1.0 % | 0.0177 | 0.0128 | 0.0128 | 0.0024 |  |
| wake_up | ≤ 10 us | 5.788 | 6.76 | 8.292 | 5.868 |  |
| wake_up_mismatch | ≤ 10 us |  |  |  |  | 8.222 |
| i_active | ≤ 80 uA | 53.01 |  |  |  |  |
| i_pd | ≤ 2 uA | 0.05968 | 0.0428 | 0.07529 | 1.44 |  |
| ota1_gain | ≥ 55 dB | 71.61 | 70.55 | 66.33 | 69.72 |  |
| ota1_pm | ≥ 60 deg | 86.93 | 87.78 | 87.88 | 85.75 |  |
| int1_settle | ≤ 0.8 us | 0.3371 | 0.475 | 0.3981 | 0.2564 |  |
| moscap_cv | ≤ 10 % | 2.339 | 3.331 | 3.876 | 1.835 |  |
| moscap_overdrive | ≥ 0.1 V | 0.3841 | 0.2176 | 0.3391 | 0.5609 |  |
| ota1_cm_pm | ≥ 45 deg | 83.15 | 82.46 | 84.17 | 83.12 |  |
| ota2_pm | ≥ 60 deg | 87.55 | 88.09 | 87.93 | 86.9 |  |
| ota2_cm_pm | ≥ 45 deg | 81.11 | 80.81 | 82.28 | 81.36 |  |
| bias_start | ≤ 10 us | 0.08351 | 0.09958 | 0.1169 | 0.1208 |  |
| seq_failures | ≤ 0  | 0 |  |  |  |  |
| seq_reset_x | ≤ 0  | 0 |  |  |  |  |
| seq_setup | ≥ 0 ns | 1560 |  |  |  |  |
| seq_hold | ≥ 0 ns | 0.141 |  |  |  |  |
| seq_route | ≤ 0  | 0 |  |  |  |  |
| review_o1_tg | ≤ 50 kohm |  | 29.14 | 13.1 |  |  |
| review_o1_boot | ≤ 50 kohm |  | 0.2661 | 0.3891 |  |  |
| review_o1_nlvt | ≤ 50 kohm |  | 1.707 | 2.467 |  |  |
| review_o1_plvt | ≤ 50 kohm |  | 3.627 | 3.306 |  |  |
| review_o1_vrefn | ≤ 50 kohm |  | 1.036 | 1.413 |  |  |
| review_o1_vrefp | ≤ 50 kohm |  | 1.933 | 2.236 |  |  |
| review_o1_cmfb_n | ≤ 50 kohm |  | 19.68 | 17.43 |  |  |
| review_o1_cmfb_p | ≤ 50 kohm |  | 18.79 | 16.83 |  |  |
| review_o2_decide | ≥ 1  | 1 | 1 | 1 | 1 |  |
| review_o2_time | ≤ 20 ns | 0.86 | 1.96 | 1.24 | 0.59 |  |
| review_o2_margin | ≥ 0 ns | 102.9 | 158.9 | 131.2 | 77.91 |  |
| review_o3_ota1 | ≥ 0 V | 0.06217 | 0.04959 | 0.06155 | 0.07324 |  |
| review_o3_ota2 | ≥ 0 V | 0.0618 | 0.04923 | 0.06136 | 0.07285 |  |
| review_l5_overdrive | ≥ 0.1 V | 0.3341 | 0.1676 | 0.2891 | 0.5109 |  |
| review_l4_bs | ≤ 0.18 V | 3.501e-07 | 5.284e-09 | 3.417e-06 | 0.0001598 |  |
| review_l4_ready | ≤ 0.18 V | 1.009e-05 | 1.339e-05 | 7.847e-06 | 9.641e-06 |  |
| review_bias_ib1 | ≥ 2 uA | 3.191 | 2.223 | 3.028 | 4.465 |  |
| review_b4_static | ≤ 2 % | 0.717 | 0.6828 | 0.7291 | 0.8506 |  |
| offset_ota1 | ≤ 5 mV |  |  |  |  | 1.933 |
| offset_comp | ≤ 30 mV |  |  |  |  | 13.44 |
| main_dc_mismatch | ≤ 1.0 % |  |  |  |  | 1.147 |
| swing_x1 | ≤ 0.1 V | 0.0558 | 0.0674 | 0.069 | 0.0439 |  |
| swing_x2 | ≤ 0.1 V | 0.0167 | 0.0223 | 0.0244 | 0.0116 |  |
| swing_x1_mismatch | ≤ 0.1 V |  |  |  |  | 0.061 |
| swing_x2_mismatch | ≤ 0.1 V |  |  |  |  | 0.0147 |
| review_decisions | ≤ 0  | 0 | 0 | 0 | 0 |  |
| review_decisions_held | ≤ 0  | 0 | 0 | 0 | 0 |  |
| review_decisions_mismatch | ≤ 0  |  |  |  |  | 0 |
| review_decisions_held_mismatch | ≤ 0  |  |  |  |  | 0 |
| review_decisions_sine | ≤ 0  | 0 |  |  |  |  |
| review_decisions_held_sine | ≤ 0  | 0 |  |  |  |  |
| review_ready | ≤ 10 us | 9.747 | 9.748 | 9.747 | 9.747 |  |
| review_ready_mismatch | ≤ 10 us |  |  |  |  | 9.747 |
| review_l4_supply_ramp | ≥ 1.62 V |  | 1.62 |  |  |  |
| review_bootsw_stress | ≤ 1.98 V |  |  |  | 2.002 |  |
| crossing_ota1_gain | ≥ 55 dB |  |  |  | 59.63 |  |
| crossing_ota2_gain | ≥ 55 dB |  |  |  | 58.63 |  |
| review_l1_dc_x1 | ≤ 0.1 V | 0.0594 | 0.0899 | 0.0825 | 0.0498 |  |
| review_l1_dc_x2 | ≤ 0.1 V | 0.0394 | 0.094 | 0.0795 | 0.0228 |  |
| review_l1_sine_x1 | ≤ 0.1 V | 0.061 | 0.0917 | 0.0928 | 0.0483 |  |
| review_l1_sine_x2 | ≤ 0.1 V | 0.0223 | 0.0473 | 0.0505 | 0.0138 |  |
| review_l1_overload | ≤ 50  | 0 | 0 | 0 | 0 |  |
| review_b3_snr | ≥ 74 dB | 77.93 | 77.64 | 77.23 | 77.36 |  |
| review_b3_sdr | ≥ 74 dB | 90.12 | 87.1 | 86.76 | 91.81 |  |

The rows that miss are review_bootsw_stress, after its recorded attempts, and main_dc_mismatch in one
mismatch sample; sndr_stretch is a stretch row and gates nothing.

main_dc gives 0.0024 to 0.0177%: the noiseless loop produces nearly the same bit pattern for a 0.3 V input at
every corner. The mismatch samples move it to 0.41 to 1.15%, and row main_dc_mismatch holds them to 1%; sample
3 misses. Their error is OTA 1's own offset: rerunning sample 3 with the mismatch on in one group of devices
at a time (scripts/mismatch_split.py) gives the whole 5.62 mV loop offset to OTA 1, of which its NMOS folding
sinks give 3.58 mV, and nothing to the other blocks (doc/failures.md). The block bench offset_ota1 draws
another OTA 1 for the same seed, because the kit draws mismatch in instance order; that stands in
signoff/pending. The active current is 53.0 uA at tt (75.0 uA
at ff_hot, where no row applies). The review_decisions rows count, from READY on, comparator decisions
against more than 30 mV of summer input and held decisions that change before the strobe falls; none did in
any run.

![tran_sine at tt](doc/tran_sine_tt.png)

The sine record at tt: 257 bits after READY and 16 skipped clocks, sinc3 decimation by 16 to a 16 kHz band,
50.5 dB SNDR (made by scripts/plots.py from the sign-off run's waveforms). It was 42.5 dB before Cs1 and Cs2
were rescaled.

![wake at tt](doc/wake_tt.png)

Wake-up at tt with PD falling 20 ns after CLK rising and a +0.5 V input (case full_scale): the reset
buffers hold both output common modes near VCMO from PD falling, the clock starts two clocks before RST
falls, and the bias settles within 1 us (scripts/plots.py, same run). wake runs 12 clocks from PD falling,
fails unless the last two move each common mode by under 2 mV and the bias by under 0.2%, and judges each
kind of phase end against its own last value.

## The drawn first integrator

gd_int1 (OTA 1, its switched-capacitor CMFB, the eighteen MOSCAP units and the preset switches) is drawn by
one klayout.db script, layout/gd_int1.py (`make layout`). The input pair is common-centroid (ABBA fingers) with
dummies at its ends, the PMOS mirror devices share one diffusion with dummies at both ends, and the MOSCAP
units of both sides are interleaved in a checkerboard inside a ring of dummy units in deep n-well. Each unit
sits in a p-well island of its own tied to its virtual ground, and an n-well grid at VDD separates the
islands. The dummy units are cut at the gate, so they extract as no device. The OTA inputs and the CMFB
output have pins of their own (OTAP, OTAN, CMC, CMFB), joined at the top level, so the stability benches break
both loops outside the drawn cell.

![gd_int1 layout](doc/gd_int1_layout.png)

| figure | value | source |
|---|---|---|
| core area | 28,281 um2 (119.3 x 237.0 um) | GDS of `make layout` |
| MOSCAP gate area | 846 um2 a side (9 units of 10 x 9.4 um), about 6.4 pF | schematic |
| cap_mim_m3_1 of the same capacitance | about 3,200 um2 a side at 2 fF/um2 | arithmetic |
| MOSCAP array with its dummy ring and deep n-well | about 102 x 77 um | GDS |
| wiring capacitance | 2,783 fF, of which about 160 fF from each virtual ground to VDD (p-well over deep n-well) | extracted |
| devices | 82 after extraction, against 53 in the schematic | extracted |

signoff/int1.toml (kind analog) holds the drawn core to zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match, and the row ota1_pm on the capacitance-only extraction at every corner. Its
bench ota1_loop instantiates gd_int1 itself. The bias block and the summer switch of that bench are its
fixtures and stay schematic, which signoff notes. signoff/gardelta.toml lists gd_int1 with the same layout, so
every bench that contains the first integrator, the whole-circuit ones included, simulates the extracted core.
Magic extracts no well diode, so the p-well junction of the MOSCAP wells is there as its overlap capacitance
only, and its leakage (picoamperes) is left out.

## Crossings

The specification's ranges allow corners beyond the four locked ones. `make crossings` runs each block's
shortest bench at ss, 1.62 V and -40 C with nominal passives; ff, 1.62 V and 105 C; ss, 1.62 V and -40 C with
resistors and capacitors low; ff, 1.98 V and 105 C with them high; and ff, 1.98 V and -40 C. It also runs
tran_dc at ss_cold with the input common mode at 0.85 and 0.95 V and with +-0.5 V of input. doc/crossings.md
records what each run printed. The crossing where rows failed (OTA 1's and OTA 2's gain at ff, 105 C and 1.62 V,
with VCMO at 0.753 VDD) is kept as rows crossing_ota1_gain and crossing_ota2_gain, met since VCMO moved to
0.723 VDD. The run detector has no supply threshold, so PD must
be held high until the supply has reached 1.62 V: supply_ramp, in CI at ss_cold, ramps the supply over
100 us with CLK running, once with PD low, where READY rises at 0.95 V of supply, and once under that rule,
where READY rises after PD falls at 1.62 V and the loop converts (row review_l4_supply_ramp).

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog input | differential input, ±0.5 V full scale, common mode 0.9 V ± 50 mV |
| VREFP, VREFN | analog input | 1.2125 V and 0.5875 V, driven through up to 1 kOhm |
| CLK | digital input | 512 kHz; CLK high is phase 1. It may keep running in power-down |
| PD | digital input | high: power-down, no static current, every switch open; must be held high until VDD has reached 1.62 V |
| BS | digital output | the bit stream, valid on CLK rising, low until READY |
| READY | digital output | high once the integrators have been preset and released |

The accepted input common mode is 0.9 V ± 50 mV. The virtual grounds follow the input common mode one for
one, and below 0.85 V the MOSCAP overdrive at ss_cold starts to shrink towards its 0.1 V limit.

## Wake-up

PD high holds gd_seq in reset, turns off the bias and both OTAs and stops every phase, so the CMFB
capacitors keep their charge. When PD falls the preset acts at once: the virtual grounds are tied to VCMI,
both outputs of each OTA to VCMO, which two small buffers enabled only in reset copy from the unloaded ladder
taps, and each CMFB control to its nominal level. gd_seq releases on BIASOK, raises CLKEN two clocks later,
holds RST two more clocks and raises READY on the clock after RST falls. Those counts come from tran_dc's
long records, in which the output common modes settle within 20 mV only after RST falls in the worst
mismatch sample (doc/datasheet.md, Power-down and wake-up).

## The model

The model (model/) runs the loop clock by clock on each side of both integrators, with each MOSCAP's charge
curve fitted at the corner, the finite-gain factors of each OTA, the kit's MIM capacitors, the comparator's
thresholds after a high and a low decision, and kT/C, OTA 1 thermal and flicker and comparator noise
estimated from .noise. benches/model_sndr.py simulates those blocks at the corner it is given (model_cv,
model_noise and model_comp, the MIM capacitors of cells/gardelta.spice, and the ota1_loop and ota2_loop
decks), with gd_int1 as its extraction, and prints SNDR, SNR, SDR, HD2 and HD3 of a -3 dBFS tone after sinc3
decimation, the in-band noise of each source and the integrator swings over DC inputs to full scale, the sine
and an overload. tran_dc runs the same block benches and the model for its own DC input and prints
dc_agree_pct_fs. doc/datasheet.md explains the model's equations and estimates.

## The sequencer

benches/seq_bench.sv is a self-checking testbench around a reference model of gd_seq, run in Icarus by
benches/seq_bench.py on the RTL and on the synthesised cell netlist; it also counts any unknown output after
reset. benches/seq_flow.py takes gd_seq through the stock OpenROAD flow for sky130_fd_sc_hd (flow/gd_seq)
with CORNERS = slow fast and a 5% derate, and times the routed design at each corner. Both run in CI as
command benches of signoff/gardelta.toml.

## Running it

The main job is the sign-off of every configuration in signoff/, which installs the Python packages of
requirements.txt through pip and builds the sequencer netlist and the drawn core first:

    make signoff

The tests (pytest for the model, the measurement code and the netlist writer, and the sequencer's reset test
in Icarus on the RTL and on the synthesised netlist), which install the same packages:

    make test

One bench at one corner while designing, for example `make sim BENCH=int1_step CORNER=ss_cold`. The
datasheet's plots come from the records of the last sign-off run with `make plots`, which installs
matplotlib from requirements-plots.txt.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
Yosys (with read_slang), Icarus Verilog, KLayout, Magic, netgen, the OpenROAD flow under `$FLOW_HOME` and the
SKY130 PDK under `$PDK_ROOT`, and Python 3 with pip. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.

## CPU budget

Held to two cores (`taskset -c 0,1`, with an empty HOME), a clean clone of commit 595f7c9 ran `.ci/run` in
106.3 minutes with 12,350 s of user time (3.43 core-hours), against 100 minutes, ending OPEN for gardelta and
PASS for int1. The same machine, held to two cores earlier the same day, took 104.3 minutes and 12,070 s for a
clean clone of faa429d, whose results table was that of the six-core run of efeb6f3 to the last digit. 595f7c9
runs wake for 12 clocks a case (14 before) and tran_sine for 280 clocks (384 before), which cut wake from
1,537 to 1,456 s and tran_sine from 1,560 to 1,246 s between those two runs, while the benches that did not
change (tran_dc, pd, supply_ramp and the block benches) took 8% longer together in the second (tran_dc 7,998 s
against 7,374 s). Held to six cores (`taskset -c 2-7`), a clean clone of efeb6f3 took 39.6 minutes and 11,127
s of user time (3.09 core-hours) on 2026-12-24, with tran_dc at 6,691 s, and the eight-core CI run at the
landing of b02a0f2 took 30.4 minutes against 30. The core-hours exceed 2.8 on every run since the model, and
the machine's speed moves them by up to 30% between runs of the same tree, so the 100 minutes are not met on
this machine today. The line ci_time in signoff/pending keeps these figures.

A whole-circuit transient costs about 3 to 4 s of one core a clock while eight runs share the eight cores. The
decks integrate with Gear at reltol = 1e-3 and a 5 ns maximum step, with 1 ns points for 50 ns after each CLK
rising edge and 31 ns after each falling edge (benches/gardelta_bench.inc). Against the trapezoidal
reltol = 1e-4 decks that came before, a 40-clock tran_dc at tt took 28% fewer solver iterations with every bit
the same. Longer steps or looser tolerances changed held comparator decisions in long runs
(doc/failures.md), which tran_dc and tran_sine now count (review_decisions rows). About 480 transistors are
BSIM4 devices, 149 of them in the sequencer's standard cells, and the extraction of gd_int1 adds about 16% a
clock.

Seconds of each bench in the two-core run of commit 595f7c9, each run's wall time while two runs shared the two
cores (close to its CPU time, since each ngspice run has one thread), from the times of the files in its run
folders:

| bench | clocks a run | runs | seconds, all runs | seconds, longest run |
|---|---|---|---|---|
| tran_dc | 268, and its model | 4 corners and 3 mismatch samples | 7,998 | 1,227 |
| wake | 3 cases of 12 | 4 corners and 5 mismatch samples | 1,456 | 183 |
| tran_sine | 280 (257 kept after READY and 16 skipped) | tt | 1,246 | 1,246 |
| pd | 26 | 4 corners | 376 | 99 |
| supply_ramp | 115 us with PD low and 126 us under the rule, about 123 | ss_cold | 283 | 283 |
| comp_decide | 9 | 4 corners | 257 | 68 |
| offset_comp | | 5 mismatch samples | 204 | 43 |
| int1_step | gd_clkgen's phases | 4 corners | 139 | 37 |
| model_sndr | block benches and 153,000 model clocks | 4 corners | 98 | 31 |
| seq_flow | | once | 69 | 69 |
| bias_start | | 4 corners, 3 cases | 50 | 5 |
| bootsw_stress | 3 | ff_hot | 45 | 45 |
| the other block benches and seq_bench | | | 42 | 6 |
| total | | | 12,263 | |

The rest of the user time is the build, `make test`, the layout checks and the planted faults (96 s for the
three of gardelta, whose model fault reruns model_sndr at the four corners). tran_sine is the longest single
run. The model adds about 8 s of block benches to each tran_dc run. tran_dc's
268 clocks are the 256-clock sinc2 window after READY, and its three mismatch samples belong to the locked
row dc_agree_mismatch.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; gardelta.spice is the top level |
| rtl/ | gd_seq.sv, the wake-up sequencer |
| scripts/ | seq_spice.py, which writes the sequencer's transistor netlist from the Yosys netlist |
| benches/ | ngspice decks, the Python command benches that run and measure the whole circuit and the model, and the sequencer's testbench and flow script |
| model/ | the behavioural model: loop, C(V) fit, spectrum figures and parameter file |
| flow/ | gd_seq's configuration and constraints for the OpenROAD flow |
| measure/ | bit sampling, sinc2 and sinc3 filters, sine fit and settling time |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md (design failures met, with causes and fixes) and crossings.md |
| tests/ | pytest tests, their cases, and the sequencer testbench |
