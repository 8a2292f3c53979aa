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

RESULTS_TABLE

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
both outputs of each OTA to VCMO through a low-impedance ladder that is on only in reset, and each CMFB
control to its nominal level. gd_seq releases on BIASOK, raises CLKEN two clocks later, holds RST two more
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

A whole-circuit transient costs about 2.3 s of one core a clock at tt (2.3 to 2.8 s in the first whole
sign-off run, with eight runs sharing the eight cores), because the StrongARM and the flip-flops need a
5 ns maximum step and 1 ns points through every decision. The 16-clock timing run at tt, from PD falling to
the tenth clock after READY, took 42 s of which 3 s is loading the models. The long benches follow from it:

| bench | clocks a run | runs | core-minutes |
|---|---|---|---|
| tran_dc | 285 | 4 corners and 3 mismatch samples | 80 |
| wake | 4 cases of 30 | 4 corners and 5 mismatch samples | 51 |
| tran_sine | 560 (512 kept after READY) | tt | 22 |
| pd | 42 | 4 corners | 7 |
| block benches | | | 4 |

That is about 165 core-minutes. signoff runs eight simulations at a time, so the first whole run on eight
cores took 22 minutes for its spec check, set by the sine record, and CI takes about 25 minutes in all. On
two cores the same work takes about 85 minutes. The sine record was chosen as the longest that keeps the
eight-core run near the sine bench's own length: 512 clocks after READY give 29 sinc3 outputs at a 32 kHz
rate, so SNDR is measured in a 16 kHz band.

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
