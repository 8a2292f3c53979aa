# Design failures

Each entry is a failure met while building gardelta, with its cause and the fix that went in.

## Sequencer flip-flops lost their state in the whole-circuit run

The first 16-clock run at tt showed CLKEN, RST and READY changing on falling CLK edges, and once all three
returning to their reset values with PD low and BIASOK high. gd_seq alone behaved. The kit's cell netlists
carry no junction areas, so the latch nodes of sky130_fd_sc_hd__dfrtp_1 have gate capacitance only, and the
trapezoidal steps that the rest of the circuit allows corrupted them. The netlist writer now gives every
transistor of the copied cells drain and source areas for a 0.29 um diffusion, as our own schematics have.

## Comparator decisions taken with wrong signs in long runs

With a 50 ns maximum step the StrongARM decided several cycles with the wrong sign, and in others both
outputs sat at VDD through the strobe. A trapezoidal step longer than twice the latch's regeneration time
constant flips the sign of the growing mode instead of following it. A 5 ns maximum step with 1 ns points
after each CLK edge cured the flip-flops, but the first whole sign-off run still gave 16.9 dB in tran_sine:
about one decision in five went against a summer output of up to 0.1 V, and the loop ran with bursts of wrong
bits. Points every 20 ps through the decision window fixed the decisions at nearly twice the run time;
reltol = 1e-4 fixed them at 35% more run time. The whole-circuit decks now use reltol = 1e-4.

## Strobe ended at P2D put the precharge on the DAC edge

To keep the StrongARM from holding its decision while the P2D summer reset moved its inputs, the strobe was
made to end at P2D. Its precharge edge can upset the NAND SR latch: as the low output rises, the cross-coupled
NMOS pulls the other output down while the tail still conducts. At P2D that flipped D just as DP and DN
decoded it, so the DAC fed back the wrong bit in many cycles. The strobe ends at P1 rising again, when D is
needed by neither the DAC nor BS, and with the decisions resolved as above the held decision survives the
summer reset.

## Deep-n-well diode given in the wrong units

sky130_fd_pr__model__parasitic__diode_pw2dn takes its area and perimeter in metres for its current, and the
scale option does not apply to it. Written in um2 and um, the p-well diode of gd_bootsw leaked 3.4 uA at
ff_hot. In metres its leakage is right (1.6 pA for 137 um2 at ff_hot), but its capacitance in ngspice comes
out near 1e-20 F, against the 37 fF that the same model gives in um2. Each p-well in deep n-well therefore
carries the diode in metres for its leakage and a separate capacitor for its junction capacitance.

## Wake-up over 10 us at ss_cold and with mismatch

The first whole run gave 10.4 us at ss_cold and 10.3 us in one mismatch sample at tt, where tt itself gave
1.7 us. The output common modes jumped by more than 20 mV when RST fell, about 8.8 us after PD. In preset both
OTAs sank about 3 uA from VCMO, because VBCM sat 7 mV above the sink level that the output branches need, and
the 6.5 kohm fast ladder let VCMO sag by 19 mV at tt and 25 mV at ss_cold. After release the CMFB moved the
outputs back to VCMO plus that 7 mV. The replica sink of gd_ota is now 5% wider than a quarter, which brings
the preset current under 0.5 uA a side at every corner, and the fast ladder has four times the units in
parallel (under 2 kohm at the taps). wake at tt then gave 1.5 us, and 1.5 to 1.7 us over five mismatch samples.

## Comparator dead zone from kickback onto the floating summer

With the decisions resolved, tran_sine at tt gave 32.1 dB, against 42.6 dB for an ideal loop on the same
record, and the bit stream carried 15 dB too much noise from 8 to 64 kHz. A model of the loop whose decisions
are random or held within 20 to 40 mV of the threshold gives the same spectrum. The summer branches opened at
P1 falling, the same edge that strobes the StrongARM, so the sum nodes and every branch plate floated together
with only their parasitics to ground, and the StrongARM's few femtocoulombs of kickback moved them by 0.15 V in
common mode and up to 80 mV differentially. Eight times larger summer capacitors were tried and dropped,
since the floating network's capacitance to ground stayed small. The branches now open at P1D, after the
decision, so the OTAs and the input source absorb the kick, and the StrongARM input pair is half as wide.
The strobe ending at P2D (above) flipped further decisions in the same runs. With both fixed, a 60-clock sine
run at tt decided +1 for every summer output down to +6.5 mV and -1 for every one up to -1.8 mV.

## Comparator offset of up to 42 mV

The first mismatch run of offset_comp at tt (eight samples) gave a comparator offset of 13 mV sigma and 42 mV
in the worst sample. The loop holds the summer's mean at the comparator's threshold, so x2 moves by about 1.75
times the offset, and 42 mV would take x2 out of its 0.1 V window. The StrongARM's input pair and latch had been
left at the minimum size (w = 2 and 1 um, l = 0.15 um) to keep its kickback small. They now have four times
that area (w = 4 and 2 um, l = 0.3 um), which gave 3.9 mV sigma and 13 mV worst over the same eight samples,
with the decision at 1 mV still under 2 ns at ss_cold.

## Comparator decisions wrong in the block bench at reltol = 1e-3

With the larger comparator, the old comp_decide deck at tt returned every decision inverted, while the same
deck at ss_cold and the offset bench were right. The deck ran at ngspice's default reltol of 1e-3, under which
the latch's regeneration is followed wrongly, as in the whole-circuit runs before. Every bench that resolves a
decision of the StrongARM now sets reltol = 1e-4.

## Comparator dead zone through the summer

Driven through the real summer (Ca0 to Ca2 behind gd_tg, the P2D resets) by gd_clkgen's phases, gd_comp
alternated its decision every clock at +-1 mV at tt, ss_hot and ff_hot, and took repeated 0.1 mV inputs wrong at
ss_cold, while it decided right at 3 mV and 10 mV. It stayed so at reltol = 1e-5 with a 10 ps step and with Gear.
The cause was the NAND set-reset latch, which took OM and OP directly: its PMOS on the side of the last decision
has its drain at VSS, the other one has source and drain at VDD, so the two outputs carried loads that differ by
a few fF as they fall, and the less loaded side won against 1 mV. Inverters now stand between the StrongARM and
a NOR latch, so each output carries the same load whatever the latch holds. Their NMOS is the wider, since with
equal inverters D glitched to 0.6 V while OM and OP both dipped to 0.75 V at the strobe. comp_decide then
decided all nine inputs (+-1 mV and +-0.1 mV) right at the four corners (signoff sim, schematic).

## Current meter ringing under trapezoidal steps

In bias_start the 0 V meter in series with IB1 read 0.5 uA either side of the sink's own current, alternating
every half microsecond, while every node voltage was steady. Trapezoidal ringing on the gate capacitance of the
OTA reference caused it, and the bench now integrates with Gear.

## Summer branch plates with no DC reference

The branch plate pairs of the summer float through every reset, so their common mode is set only by history.
Started from an operating point, comp_decide's sum nodes sat 0.36 to 0.54 V above VCMO, above VDD at ff_hot.
The bench now starts the plates with .ic at the branch levels. The whole-circuit runs start from power-down
and reach the same levels through the first clocks.

## Reset buffers for VCMO and VCMI

The fast reset ladder was replaced by two enabled two-stage buffers that copy the unloaded ladder taps.
- A one-stage buffer's 1/gm gave about 13 mV per uA of preset load, and the load reaches 1.5 uA at ss_cold and
  ff_hot, so VCMO came out 20 mV off. A PMOS (NMOS) output stage with Miller compensation gives the gain.
- Clamping the first stage at turn-off pushed the output above VDD through the compensation capacitor, and the
  output switch lifted VCMO by 0.28 V. The outputs are clamped too, and the output switches open on an earlier
  edge of a 3 ns delayed enable than the clamps act.
- Buffer tails mirrored from the core pulled IB1 down by 22% for 90 ns at release, which gave 7.9 us of wake at
  ss_cold. The buffers now take their bias from resistors of their own.
- The buffer inputs kicked the 180 kOhm tap by 22 mV as they turned off. A 0.2 pF MIM capacitor on each tap
  fixed it.
- Minimum-length lvt output switches leaked at ff_hot and pulled the taps 90 mV off after release (17 us of
  wake). A standard-Vt PMOS did not hold VCMO at ss_cold. The switches are now an lvt PMOS of w = 4, l = 1 and
  a standard-Vt NMOS.
With the buffers the wake-up takes 5.5 to 6.5 us, against 0.8 to 2.3 us with the ladder: when CLKEN starts,
the sampling capacitors that floated in early reset dump their charge on VCMO (80 mV at ss_cold), and the
buffers take about 2 us to recover where the 1.5 kOhm ladder took nanoseconds. It stays under the 10 us limit.

## Bootstrap switch delay logic

The first non-overlap logic for gd_bootsw (series stacks and long-L inverters) overshot the rails by up to
0.4 V, and with the bottom plate floating the charge of XG raised TOP 2.05 V above GATE. Split series switches,
an RC delay and MIM-loaded gate nodes fixed both. The start-up device of gd_bias at l = 4 delayed BIASOK by
0.4 us at ss_cold and moved READY a clock later in one case, so it is l = 1.

## Bootstrap switch over 1.98 V at ff_hot

bootsw_stress found 2.002 V between XG and the CK pin (P1D) of Xxd1: XG sits at VDD in the off phase while
P1D undershoots VSS by 23 mV as P2 falls at the other clock edge. Swapping the two series devices, so that the
device on the local CKBNL met XG, gave 2.007 V between XG and VSS instead: CKBNL's rising edge then coupled XG
above TOP at turn-on. Gating both series devices from local nodes (CKBN and CKBNL) gave 2.021 V on the same
pair. Neither went in; the cell is as it was, and review_bootsw_stress stays listed as unmet with 2.002 V.


## Longer steps flipped the latched comparator

To bring CI's CPU time down, the whole-circuit decks were given a 20 ns maximum step, abstol = 0.1 nA and
vntol = 10 uV. In the 22-clock timing16 run at tt they gave the same bits as before, with the integrator
outputs within 20 uV at every phase end and a quarter fewer solver iterations. In the next CI run main_sine
fell to 12.2 dB and tran_dc at tt showed bursts of up to ten wrong bits. A 190-clock tran_dc at tt found the
cause: about 60 ns after a correct decision, at the P2D edge, the latched StrongARM flipped while STROBE was
still high, so D changed before the DAC used it. The same 190 clocks with the 5 ns step and the default
tolerances gave no flip, with the same comparator. The decks keep the 5 ns step and the default tolerances.

## Held decisions changed at the strobe's end and at P2D rising

Gear integration at reltol = 1e-3 with the 5 ns step cut the solver iterations of a 40-clock tran_dc at tt by
30% and kept every bit of the trapezoidal reltol = 1e-4 run, with the integrator outputs within 40 uV at
every phase end. In 268-clock runs at the corners, D then changed while the strobe still held the decision:
67 times at ss_cold and 174 at ss_hot. Each change came in one solver step at P2D falling, 22 to 26 ns after
CLK rising, just before the strobe ends: the latched StrongARM (OM at 0 V, OP at VDD, its inner nodes at 0 V)
went to the other state, with its input at 0 mV under the summer reset. At ff_hot the strobe itself ended
early once and the DC error rose to 0.69%. The comb's 1 ns points then ended 16 ns after CLK rising, and the
slow corners move P2D falling and the strobe's end to 26 to 30 ns. With 1 ns points for 50 ns after CLK
rising, the same settings ran 268 clocks at each of the four corners with no changed or wrong decision and
the same DC estimate as the trapezoidal runs (0.300064 V). A 10 ns maximum step with those points failed as
P2D rose in the middle of the hold: one changed decision at tt and five at ss_cold, a lost strobe at tt (DC
error 6.4%) and READY falling inside the window at ss_cold. The default charge tolerance of 1e-14 C exceeds
the whole gate charge of the comparator's devices, which may be why the step error check lets such a step
through (not confirmed); chgtol = 1e-16 C cost as many iterations as the old decks. The decks keep the 5 ns
step with the longer comb, and tran_dc and tran_sine count decisions against the summer input and held
decisions that change from READY on (review_decisions rows); a strobe too short to read fails the run.

## The model's first cut let the common mode of the charges run free

The first model integrated each side's charge on its own and took each output as the voltage of its own
MOSCAP. With the fitted C(V), whose first-order term is about 0.09 per volt, both sides' voltages carried an
even-order term of one sign, and int2 integrated it without bound, so x2 reached 0.17 V in the sine record at
tt against 0.05 V with a linear C. In the circuit the CMFB holds each output pair about VCMO, so the virtual
grounds take the common mode of the two MOSCAP voltages, and Cs returns it as charge in the next phase 2.
The model now does the same: each output is half the difference of its MOSCAP pair, and each side's charge
takes Cs times the virtual ground's common-mode shift. The swings fell to the linear case's values.

## The integrators left the MOSCAP window at the slow corners

c1 and c2 had been set from tran_dc's swings at one input, 0.3 V, which is 0.48 of the DAC level and makes a
short limit cycle. The model's DC sweep from -0.5 to +0.5 V in 25 mV steps found x1 at 0.106 V and x2 at
0.19 V at ss_cold and ss_hot, where the MIM capacitors are 12% high, against the MOSCAP window of 0.1 V
(crossings had already shown x2 at 0.157 V on transistors at +-0.5 V). Cs1 went from 0.85 to 0.74 pF and Cs2
from 0.5 to 0.25 pF, with Ca1 and Ca2 raised to keep a1 c1 = 2 a0 and a2 c1 c2 = a0. Once the comparator's
thresholds were measured through the summer, x1 still reached 0.099 V in the sine record at ss_hot, so Cs1
went on to 0.67 pF, with Ca1 at 263 fF and Ca2 at 740 fF. The model then gave at most 0.089 V for x1 and
0.093 V for x2 (the DC sweep at ss_cold) and 77.2 dB of SNDR at ss_hot, against 77.4 dB before any change
(signoff sim model_sndr at the four corners, schematic blocks with gd_int1 extracted). Without the
comparator's noise estimate the same sweep gives 0.075 and 0.062 V: the passive summer divides its input by
the sum of its capacitors, about 75 times a0, so the comparator's noise dithers the loop.

## Wake-up judged against values that had not settled

wake took its final values 5 ns before the third CLK edge after READY and judged both kinds of phase end
against one sample. tran_dc's 268-clock records, which start at the same PD falling edge, showed the output
common modes still moving after that instant (by 1 mV at tt and up to 5 mV in a mismatch sample) and the two
kinds of phase end settling about 7 mV apart, so a slow tail could be read as settled. wake now runs 14
clocks from PD falling, fails unless the last two clocks move each common mode by under 2 mV and the bias by
under 0.2%, and judges each kind of phase end against its own last value. In those records the common modes
meet that test by the 11th clock at every corner and sample. One case now starts with a full-scale input.

## Bootstrap switch: a protective device on the top-plate switch's gate

A fourth attempt at review_bootsw_stress put an NMOS with its gate at VDD, in the bottom-plate p-well, between
XG and the pull-down Xxd1, so that Xxd1's drain stays near VDD - Vtn. P1D's rising edge then couples into the
node between the two, which floats while the switch is off: it reached 1.95 V at ff_hot with both devices at
w = 2 um and 1.79 V at w = 1 um, and the largest voltage across a device pair at ff_hot was 2.008 to 2.010 V,
against 2.002 V without it. The change was not kept, and the row stays unmet with 2.002 V.

## DC error of 1.15% in mismatch sample 3

tran_dc's sample 3 read a 5.62 mV loop offset at int1 while offset_ota1 gave 1.07 mV for the same seed.
scripts/mismatch_split.py reran the sample with the mismatch on in one device group at a time: OTA 1's own
devices gave -5.62 mV and every other group together gave 0 (the switches and the clock generator each moved
one bit of the 256-clock window). The kit draws its mismatch in instance order, so offset_ota1, with fewer
devices ahead of Xint1, draws another OTA. With gardelta's devices placed ahead of Xint1 it reproduces the loop
offsets of all three samples within 0.002 mV. OTA 1 runs in weak inversion, and its NMOS folding sinks carry
twice the input pair's current, so their threshold mismatch reaches the input multiplied by 2.1. Over 100
seeds of that bench sigma is 2.63 mV (input pair 1.80, sinks 1.64, top sources 0.70 mV) and 8 of 100 exceed
5 mV. Four times the area on every OTA 1 device, emulated with a mismatch factor of 0.5, gives 1.31 mV and
-0.60% in sample 3; offset cancellation in int1 would remove all three parts. OTA 1 is drawn, so the resize
goes with the drawn core's next revision.

## OTA gain at ff, 105 C and 1.62 V, and a sequencer reset in the wake run

With VCMO at 0.753 VDD the PMOS output stack of each OTA keeps 0.40 V at 1.62 V, while the top device needs
about 0.16 V and the cascode at least 0.14 V at 105 C, whatever the supply. An output at VCMO + 0.15 V then
leaves its cascode 3.5 mV above Vdsat, and the gains fall to 48.8 dB (OTA 1) and 48.6 dB (OTA 2). The main
ladder at 17:34:14 gave 55.3 dB, and at 18:33:14 (VCMO = 0.723 VDD) 59.6 and 58.6 dB there, with every block
row met at the locked corners and the crossings. In the 14-clock wake run at ss_cold with that ladder, case
full_scale, all five sequencer flops returned to reset 23.5 us after PD fell, 72 ns after a CLK edge and in
one 1 ns time step, while PD, BIASOK and the flops' reset input stayed at their levels, and READY fell. The
ladder was first taken back.

The same deck, rerun alone, repeats the reset at 25.564 us. No input of the sequencer moves in that step and
the supply is ideal, so no circuit path can reset the flops: the decks' solver settings (KLU, reltol = 1e-3,
Gear) accepted a time step that jumped the flops' latches to their other state. Each of these changes alone
kept READY high to the end: ngspice's default Sparse solver (60.5 s against 46.8 s), reltol = 1e-4 (64.9 s),
trtol = 1, gmin = 1e-10, and rshunt from 1e12 down to 1e14 (46.0 s at 1e14); pivrel = 0.1 with pivtol =
1e-11 did not. The whole-circuit decks now set rshunt = 1e14, 10 fS from each node to ground (0.02 pA at
1.98 V, under 0.1% of the power-down current), and the 18:33:14 ladder is back with crossing_ota1_gain and
crossing_ota2_gain. A single case does not show that rshunt removes the jump rather than moving the time steps
off it, so every whole-circuit bench that runs the loop now fails if READY falls after its first rise: wake
and supply_ramp did, and tran_dc and tran_sine do now.
