# gardelta

gardelta is a duty-cycled, fully differential, second-order switched-capacitor delta-sigma modulator macro on
SKY130 for the battery voltage and current monitor of a power-management chip. It converts a 10 Hz to 2 kHz
band at a 512 kHz clock (OSR 128) into a one-bit stream, and is powered down between bursts of conversions.

The integrating capacitors are nfet_01v8_lvt MOSCAPs. The sampling capacitors shift the signal from the
0.9 V input common mode down to the OTA input common mode VCMI (0.216 VDD, about 0.39 V at 1.8 V), while the
OTA outputs sit at VCMO (0.753 VDD, about 1.36 V). Every MOSCAP has its gate on an OTA output and its source,
drain and p-well on a virtual ground, so it sees about 0.54 VDD of gate drive and stays in strong inversion.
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

    x1[n+1] = x1[n] + c1 (u[n] - v[n])       c1 = Cs1/Cint1, about 0.16
    x2[n+1] = x2[n] + c2 x1[n]               c2 = Cs2/Cint2, about 0.35
    y[n]    = a0 u[n] + a1 x1[n] + a2 x2[n]  a1 c1 = 2 a0, a2 c1 c2 = a0, so NTF = (1 - z^-1)^2
    v[n]    = +-(VREFP - VREFN) = +-0.625 V

so the ±0.5 V full scale is 80% of the DAC level.

## Results

The table below is still the one from the sign-off run before the drawn core, the reset buffers, OTA 2's
own size and the larger comparator went in; it has not been made again from a whole run of this tree. Every
figure in it comes from that earlier run (`make signoff`, as run by CI), on the schematic:
hand-written transistor netlists with junction areas and estimated wire loads, no layout yet. Each entry is the
worst value at that corner, and the last column is the worst of the mismatch samples at tt. The transistor runs
are noiseless transients, so tran_sine and tran_dc show quantisation, distortion and settling only; noise will
be estimated from .noise in the model. Rows of the specification that need the model, the sequencer's own
bench or its flow are not built yet and are listed in signoff/pending. The rows named review_* are our own
and hold the covers of the design review (doc/design_review.rst). The table is made from the run's
spec/values.csv by scripts/results_table.py.

| row | limit | tt | ss_cold | ss_hot | ff_hot | mismatch, worst |
|---|---|---|---|---|---|---|
| main_sine | ≥ 40 dB | 44.76 |  |  |  |  |
| main_dc | ≤ 1.0 % | 0.0024 | 0.0024 | 0.0024 | 0.0024 |  |
| wake_up | ≤ 10 us | 1.515 | 2.277 | 1.608 | 0.784 |  |
| wake_up_mismatch | ≤ 10 us |  |  |  |  | 1.636 |
| i_active | ≤ 80 uA | 61.52 |  |  |  |  |
| i_pd | ≤ 2 uA | 0.0541 | 0.04131 | 0.0562 | 0.6163 |  |
| ota1_gain | ≥ 55 dB | 69.02 | 67.94 | 60.19 | 66.4 |  |
| ota1_pm | ≥ 60 deg | 88.26 | 89.24 | 89.15 | 87.5 |  |
| int1_settle | ≤ 0.8 us | 0.3506 | 0.4726 | 0.3956 | 0.2699 |  |
| moscap_cv | ≤ 10 % | 1.953 | 2.656 | 3.198 | 1.575 |  |
| moscap_overdrive | ≥ 0.1 V | 0.4393 | 0.2672 | 0.3887 | 0.6207 |  |
| ota1_cm_pm | ≥ 45 deg | 84.49 | 82.96 | 85.63 | 84.67 |  |
| ota2_pm | ≥ 60 deg | 87.32 | 88.2 | 88.6 | 85.86 |  |
| ota2_cm_pm | ≥ 45 deg | 79.16 | 78.9 | 81.18 | 79.04 |  |
| bias_start | ≤ 10 us | 0 | 0 | 0 | 0 |  |
| review_o1_tg | ≤ 50 kohm |  | 29.14 | 13.1 |  |  |
| review_o1_boot | ≤ 50 kohm |  | 0.2201 | 0.3234 |  |  |
| review_o1_nlvt | ≤ 50 kohm |  | 1.474 | 2.196 |  |  |
| review_o1_plvt | ≤ 50 kohm |  | 5.355 | 5.619 |  |  |
| review_o1_vrefn | ≤ 50 kohm |  | 2.432 | 3.206 |  |  |
| review_o1_vrefp | ≤ 50 kohm |  | 4.069 | 4.665 |  |  |
| review_o2_decide | ≥ 1  |  | 1 |  |  |  |
| review_o2_time | ≤ 20 ns |  | 1.044 |  |  |  |
| review_o2_margin | ≥ 0 ns |  | 161.5 |  |  |  |
| review_o3_ota1 | ≥ 0 V | 0.05255 | 0.04173 | 0.03962 | 0.06166 |  |
| review_o3_ota2 | ≥ 0 V | 0.05255 | 0.04173 | 0.03961 | 0.06166 |  |
| review_l5_overdrive | ≥ 0.1 V | 0.3893 | 0.2172 | 0.3387 | 0.5707 |  |
| review_l4_bs | ≤ 0.18 V | 4.593e-07 | 5.906e-08 | 3.491e-06 | 0.00016 |  |
| review_l4_ready | ≤ 0.18 V | 3.487e-05 | 2.241e-05 | 3.157e-05 | 5.541e-05 |  |

main_dc gives the same 0.0024% at every corner because the noiseless loop, with decisions that follow the
summer's sign, produces the same bit pattern for a 0.3 V input at every corner. The mismatch samples move it
(0.06 to 0.67%). bias_start reads 0 because the bias is already within 2% when the supply ramp ends. The
active current is 61.5 uA at tt (87 uA at ff_hot, where no row applies).

![tran_sine at tt](doc/tran_sine_tt.png)

The sine record at tt: 537 bits after READY, sinc3 decimation by 16 to a 16 kHz band, 44.8 dB SNDR, with
an ideal second-order loop giving 42.6 dB on a record of this length (made by scripts/plots.py from the
sign-off run's waveforms).

![wake at tt](doc/wake_tt.png)

Wake-up at tt with PD falling 20 ns after CLK rising: the preset holds both output common modes at VCMO from
PD falling, and the bias settles within 2 us (scripts/plots.py, same run).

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
tran_dc at ss_cold with the input common mode at 0.85 and 0.95 V and with +-0.5 V of input, and the whole
circuit through a 10 us supply ramp with PD low. doc/crossings.md records what each run printed. The crossing
where a row failed (OTA 1's gain at ff, 105 C and 1.62 V) is kept as row crossing_ota1_gain and is listed as
unmet.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog input | differential input, ±0.5 V full scale, common mode 0.9 V ± 50 mV |
| VREFP, VREFN | analog input | 1.2125 V and 0.5875 V, driven through up to 1 kOhm |
| CLK | digital input | 512 kHz; CLK high is phase 1. It may keep running in power-down |
| PD | digital input | high: power-down, no static current, every switch open |
| BS | digital output | the bit stream, valid on CLK rising, low until READY |
| READY | digital output | high once the integrators have been preset and released |

The accepted input common mode is 0.9 V ± 50 mV. The virtual grounds follow the input common mode one for
one, and below 0.85 V the MOSCAP overdrive at ss_cold starts to shrink towards its 0.1 V limit.

## Wake-up

PD high holds gd_seq in reset, turns off the bias and both OTAs and stops every phase, so the CMFB
capacitors keep their charge. When PD falls the preset acts at once: the virtual grounds are tied to VCMI,
both outputs of each OTA to VCMO, which two small buffers enabled only in reset copy from the unloaded ladder
taps, and each CMFB control to its nominal level. gd_seq releases on BIASOK, raises CLKEN two clocks later, holds RST two more
clocks and raises READY on the clock after RST falls.

## Running it

The main job is the sign-off of the whole configuration, which builds the sequencer netlist first:

    make signoff

The tests (pytest for the measurement code and the netlist writer, and the sequencer's reset test in Icarus
on the RTL and on the synthesised netlist):

    make test

One bench at one corner while designing, for example `make sim BENCH=int1_step CORNER=ss_cold`.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
Yosys (with read_slang), Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.

## CPU budget

A whole-circuit transient costs about 3 s of one core a clock at tt. The StrongARM and the flip-flops need a
5 ns maximum step, 1 ns points after every CLK edge and reltol = 1e-4 (doc/failures.md), and every one of the
roughly 480 transistors is a BSIM4 device. The 16-clock timing run at tt (benches/timing16.sp, PD falling, six
clocks of wake-up and sixteen converting) took 67 s, of which 3 s is loading the models. The long benches
follow from it, with the times that the CI run above took with eight runs sharing eight cores:

| bench | clocks a run | runs | seconds a run |
|---|---|---|---|
| tran_dc | 285 | 4 corners and 3 mismatch samples | 920 |
| wake | 4 cases of 30 | 4 corners and 5 mismatch samples | 460 |
| tran_sine | 560 (537 kept after READY) | tt | 1780 |
| pd | 42 | 4 corners | 95 |
| block benches | | | 1 to 70 |

That is about 3.6 core-hours at the speed of eight runs sharing eight cores. signoff runs eight simulations at
a time and starts the sine record first, so the spec check took 30 minutes on eight cores, set by the sine
record, and the whole of CI 34 minutes. On two cores the same work is projected at 100 to 110 minutes, at or
over the plan's 100, and has not been run. The sine record is the shortest that
gives enough sinc3 outputs for the fit: 537 bits give 31 outputs at 32 kHz, so SNDR is measured in a 16 kHz
band.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; gardelta.spice is the top level |
| rtl/ | gd_seq.sv, the wake-up sequencer |
| scripts/ | seq_spice.py, which writes the sequencer's transistor netlist from the Yosys netlist |
| benches/ | ngspice decks, and the Python command benches that run and measure the whole circuit |
| measure/ | bit sampling, sinc2 and sinc3 filters, sine fit and settling time |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design_review.rst (the review table) and failures.md (design failures met, with causes and fixes) |
| tests/ | pytest tests, their cases, and the sequencer testbench |
