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
outputs sat at VDD through the strobe. The regeneration time constant is tens of picoseconds, and a
trapezoidal step much longer than that does not follow the growing mode. The whole-circuit benches now run
with a 5 ns maximum step and a bench source with 1 ns corners at each CLK edge and through the decision.

## StrongARM state lost when the summer was reset

The StrongARM was kept evaluating through phase 2 while P2D reset the summer, which swings both comparator
inputs to VCMO. In runs with long steps the held decision flipped at that edge. The strobe now ends at P2D,
so the StrongARM is precharged before its inputs move and the SR latch holds D for the DAC.

## Deep-n-well diode given in the wrong units

sky130_fd_pr__model__parasitic__diode_pw2dn takes its area and perimeter in metres, and the scale option does
not apply to it. Written in um2 and um, the p-well diode of gd_bootsw leaked 3.4 uA at ff_hot and the MOSCAP
unit's diode behaved as a near short in ngspice. gd_bootsw now gives them in metres. gd_moscap carries a
47 fF capacitor from its p-well to VDD instead, taken from the junction's capacitance at 1.4 V reverse bias.
