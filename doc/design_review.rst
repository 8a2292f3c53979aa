Design review
=============

The plan was reviewed once before design work, by three readers who each looked for one kind of fault
(ordinary operation; limits, errors and mode changes; budgets) and worked concrete cases by hand. The table
keeps each finding with its failing case, the fix that went into the plan and the bench, test or recorded run
that covers it in this tree. Status is "covered" where that bench or test runs in CI today, "recorded" where a
run outside CI was made and its result is written here, and "open" where the cover does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - O1
     - A standard-Vt transmission gate passing 0.72 to 1.08 V at ss_cold is about 0.4 MOhm, so Cs1
       settles to about 91% with an error that depends on the input.
     - high
     - gd_bootsw on the inputs, single lvt devices chosen by level elsewhere, every switch under 50 kOhm at
       ss_cold and ss_hot.
     - switch_ron at ss_cold and ss_hot, held by rows review_o1_* in signoff/gardelta.toml. The recorded
       crossing runs (tran_dc at 0 V and tran_sine at ss_cold) have not been made.
     - covered
   * - O2
     - The comparator is given only the non-overlap gap to decide, so D repeats the last bit.
     - high
     - The comparator evaluates from P1 falling through phase 2, D comes from the SR latch and P2D rises at
       least 40 ns after P2.
     - comp_decide at ss_cold, driven by gd_clkgen at 1 mV and 0.1 mV, held by rows review_o2_*
     - covered
   * - O3
     - VCMI of 0.35 V starves the tail of a standard-Vt PMOS pair at ss_cold.
     - medium
     - pfet_01v8_lvt input pairs with the n-well on the common source.
     - ota1_loop and ota2_loop print the least saturation margin at every corner, held by rows
       review_o3_ota1 and review_o3_ota2
     - covered
   * - L1
     - Full scale equal to the DAC level overloads the loop.
     - high
     - VREFP - VREFN = 0.625 V, so full scale is 80% of the DAC level. The model's first sweep found x1 at
       0.106 V and x2 at 0.19 V at ss, so Cs1 is now 0.67 pF and Cs2 0.25 pF, with Ca1 and Ca2 raised to
       keep a1 c1 = 2 a0 and a2 c1 c2 = a0 (doc/failures.md).
     - model_sndr at every corner: DC inputs from -0.5 to +0.5 V in 25 mV steps, the -3 dBFS sine, and
       0.55 V for 200 clocks followed by 0 V, held by rows review_l1_dc_x1, review_l1_dc_x2,
       review_l1_sine_x1, review_l1_sine_x2 and review_l1_overload. The overload on transistors at
       ss_cold has not been run.
     - covered
   * - L2
     - Fixed VCMO and VCMI levels lose the MOSCAP drive over temperature and supply.
     - high
     - VCMO = 0.723 VDD and VCMI = 0.216 VDD from a ratio ladder (0.753 VDD until the crossings' review, R17).
     - moscap_cv prints VCMO, VCMI and their difference at every corner
     - covered
   * - L3
     - The preset pushes the OTA common-mode error into a high-impedance VCMO, so wake ends near 14 us.
     - high
     - A low-impedance VCMO path enabled only in reset, CMFB switched capacitors at least Cc/2.
     - wake with PD falling just after CLK rising, and wake_up_mismatch
     - covered
   * - L4
     - The sequencer and outputs depended on PD alone, so READY could rise with the integrators never reset.
     - medium
     - gd_seq reset by PD or not BIASOK, preset enabled by RST and not PD, BS gated by READY.
     - Icarus reset test from unknown flops with PD low (make test), and pd entered from a running burst
       with BS and READY held by rows review_l4_bs and review_l4_ready. PD must be high until the supply
       reaches 1.62 V: supply_ramp runs a 100 us ramp with CLK running under that rule and fails unless
       READY rises after PD falls and the loop converts, and row review_l4_supply_ramp holds the supply at
       READY's first rise at 1.62 V or more at ss_cold (R16).
     - covered
   * - L5
     - The virtual-ground common mode follows the input common mode, so the MOSCAP drive drops at 0.85 V.
     - medium
     - MOSCAP p-well in deep n-well tied to its source and drain, accepted input common mode 0.9 V +- 50 mV.
     - moscap_cv with the virtual ground 50 mV higher, held by row review_l5_overdrive. The recorded
       tran_dc runs at 0.85 and 0.95 V input common mode at ss_cold (doc/crossings.md) convert within
       0.013% of full scale with x1 inside the MOSCAP window.
     - covered
   * - B1
     - The sine record alone nears the CI time limit.
     - high
     - A timed 16-clock run first, one transistor DC run per corner, record length from the budget.
     - the timed run in the README and each CI log's time per bench
     - covered
   * - B2
     - The preset charge after a long power-down was not budgeted.
     - high
     - The preset acts from PD falling through a low-impedance path.
     - wake from the states of a long power-down (outputs at VDD, then at VSS with the virtual grounds at
       VSS), cases long_high and long_low, with the common-mode error at RST release printed beside
       each case (cm_err_rst_mv, R11).
     - covered
   * - B3
     - The noise budget was SNR, not SNDR.
     - medium
     - SNDR budget with HD2 and HD3 at -95 dBFS.
     - model_sndr prints snr_db, sdr_db, hd2_dbc and hd3_dbc beside sndr_db at every corner, with the
       in-band noise of each source, held by rows review_b3_snr and review_b3_sdr.
     - covered
   * - B4
     - OTA 1's output swing did not fit 1.62 V for a 0.3 V step read from zero.
     - medium
     - The step runs from -0.15 V to +0.15 V against its own final value, top PMOS at Vdsat <= 0.11 V.
     - int1_step at every corner with the static error printed beside it
     - covered


Repairs after the first circuit
-------------------------------

A second review read the first circuit's netlists, waveforms and benches and found the faults below. Each
row names its cover: for a bench, a case that fails on the code it replaced; for a circuit, the figure that
shows the change. R10 came later, from the long runs made to cut CI's CPU time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Cover
   * - R1
     - ota1_loop and ota2_loop read a loop of the wrong sign as stable: with the OTA inputs or the CMFB
       sense swapped the phase starts near +180 deg, and the deck printed its starting value of 180. They
       also kept the last unity crossing, not the worst.
     - One extraction (measure/stability.py behind benches/loop_margin.py) for both decks. It fails unless
       the loop gain at the lowest frequency is positive and real, takes the worst of all crossings and has
       no passing default.
     - tests/test_stability.py runs ngspice on tests/cases/loop_two_pole.cir (a two-pole loop of known
       margin, read within a degree) and on its inverted copy, which must fail.
   * - R2
     - bias_start could not see a dead start-up: the current sat at leakage, the final value equalled it,
       and t_start was clamped to 0.
     - A second case restarts the core from zero current at full VDD (PD pulsed), IB1 and IB2 are loaded by
       gd_ota's reference, the time is printed without the clamp, and the final IB1 is held to the 2 to
       5 uA window of the design by row review_bias_ib1. The row showed IB1 at 1.89 uA at ss_cold, so the
       OTA sinks now mirror 2.3 times the core branch instead of twice it (2.22 to 4.46 uA over the four
       corners, signoff sim bias_start on the schematic).
     - The planted fault fault_circuit (the start-up device's gate on SENSE instead of SENSEB) fails
       bias_start.
   * - R3
     - main_dc saw only the DC path, so a dead second integrator or a2 branch still converted a DC input.
     - tran_dc prints the peak x1 and x2 excursion of each side about its mean common mode at the phase ends,
       and a running sinc3 noise figure against an ideal second-order loop fed the same input.
     - rows swing_x1, swing_x2 (every corner) and swing_x1_mismatch, swing_x2_mismatch (three samples) against
       the MOSCAP window of 0.1 V; tests in tests/test_benches.py. swing_x1 missed at ss_hot (0.106 V with
       Cs1 at 1 pF); Cs1 and Ca0 are now 0.85 of that, which scales both states and keeps the loop. The
       crossings where x1 or x2 leave the window (doc/crossings.md) are listed in signoff/pending as
       crossing_swing.
   * - R4
     - comp_decide drove gd_comp through 1 kOhm into a grounded 200 fF, so kickback cleared in 0.2 ns and
       rows review_o2_* could not see the dead zone of doc/failures.md.
     - comp_decide drives the comparator through the real summer (Ca0 to Ca2 behind gd_tg on P1D, the P2D
       resets) with gd_clkgen's phases, at 1 mV and 0.1 mV of both signs.
     - rows review_o2_decide, review_o2_time and review_o2_margin at all four corners. review_o2_decide
       failed at every corner: the NAND latch loaded OM and OP by its own state, and the decision toggled at
       1 mV (doc/failures.md). With inverters and a NOR latch behind the StrongARM it decides all nine inputs
       right at the four corners.
   * - R5
     - pd passed without READY rising in the burst; the sine fit divided its residual by N - 3; moscap_cv
       used ideal buffers; switch_ron used sizes other than the top level's and left out gd_cmfb's switches.
     - pd fails unless READY rose; the residual is divided by N; moscap_cv hangs the unit on gd_bias's taps
       and takes C from the voltage across it; switch_ron uses the netlists' sizes over 0.6 to 1.2 V.
     - tests/test_sine.py; rows review_o1_cmfb_n and review_o1_cmfb_p.
   * - R6
     - wake printed READY's time per case but held nothing to it.
     - wake prints t_ready_us, the worst over its cases.
     - rows review_ready and review_ready_mismatch, at most 10 us.
   * - R7
     - gd_bias's fast reset ladder was 38,000 um2 of resistor and drew 283 uA at tt through the reset.
     - VCMO and VCMI are held in reset by small enabled buffers from unloaded ladder taps.
     - wake prints the wake charge and energy beside t_wake_us at every corner.
   * - R8
     - OTA 2 was OTA 1 unchanged, 27.5 uA at tt against 12 uA in the plan.
     - gd_ota2, a second size with scaled branches.
     - tran_dc's i_active_ua; ota2_loop's rows.
   * - R9
     - gd_bootsw's clock edges overlapped, grounding the input for about 1 ns and draining bootstrap charge;
       gd_bias's run detector had no path to lower SENSE; three comments claimed what the devices do not do.
     - Non-overlapping internal edges in gd_bootsw, a static pull-down on SENSE, true comments.
     - bootsw_stress at ff_hot against 1.98 V across any terminal pair: 2.002 V, from a 23 mV undershoot of
       the P1D pin. Two more arrangements of the XG pull-down gave 2.007 and 2.021 V (doc/failures.md); the
       row is listed unmet in signoff/pending with the best of the three, 2.002 V.
   * - R10
     - A long whole-circuit run could take wrong decisions, or change a held one, without any row seeing it
       unless the DC error or the SNDR moved: a 20 ns step gave bursts of wrong bits, and Gear with the
       comb ending 16 ns after CLK rising changed held decisions at P2D falling at the slow corners.
     - tran_dc and tran_sine save the summer output, the strobe and D, and count from READY on the
       decisions against more than 30 mV (the offset budget) and the held decisions that change; a strobe
       too short to read fails the run. The decks use Gear at reltol = 1e-3 with 1 ns points for 50 ns
       after each CLK rising edge (doc/failures.md).
     - rows review_decisions and review_decisions_held (every corner), their _mismatch rows (three
       samples) and _sine rows (tt); tests/test_decisions.py. On the Gear runs with the 16 ns comb the
       count was 67 at ss_cold and 174 at ss_hot.


Repairs at the crossings and with mismatch
------------------------------------------

A third review read CI's own waveforms, the crossings and the mismatch records. It found figures judged
against values that had not settled or were not representative, rows left unmet at the crossings, and a
bench with ideal phases. As above, a bench's cover is a case that fails on the code it replaced, and a
circuit's is the figure that shows the change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Cover
   * - R11
     - wake took its final values 5 ns before the third CLK edge after READY and judged both kinds of
       phase end against one sample, while tran_dc's longer records showed the common modes still moving
       there. A preset error decaying by 0.7 a clock, the CMFB's own ratio, read 0.39 us when it settles
       past 10 us. Every case ran with 0 V of input, and the common-mode error at RST release was not
       printed.
     - wake runs 12 clocks from PD falling and fails unless the last two clocks move each common mode by
       under 2 mV and the bias by under 0.2%. Each kind of phase end is judged against its own last value.
       Case after_clk now runs with a +0.5 V input (full_scale), every case prints cm_err_rst_mv, and a
       case fails if READY falls again after rising.
     - tests/test_benches.py: a 0.15 V tail shrinking by 0.7 a clock with READY at 9.75 us must read
       past 10 us (about 6 clocks, 11.7 us), where the old code read 8.68 us. A 0.4 V tail cut at the
       run's length and a bias still rising must fail, and phase ends settling 30 mV apart must read the
       tail's own time.
   * - R12
     - tran_dc's three mismatch samples gave DC errors of up to 1.15% of full scale, which no row held.
     - Row main_dc_mismatch (at most 1%, three samples). The source was found by turning the mismatch
       on one block at a time (scripts/mismatch_split.py, doc/failures.md).
     - main_dc_mismatch, listed unmet in signoff/pending with its figure. In sample 3 OTA 1 alone gives
       the whole loop offset (5.62 mV: folding sinks 3.58, top sources 1.24, input pair 0.87 mV) and every
       other block together none. offset_ota1 draws another OTA 1 for the same seed, listed in
       signoff/pending.
   * - R13
     - tran_dc's noise_db counted the DC error as noise: mismatch sample 3 read 13 dB over the ideal
       loop.
     - The running sinc3 estimate is taken about its own mean.
     - tests/test_benches.py: records converting 0.31 V and -0.3 V where the bench fed 0.3 V must read the
       ideal loop's noise within 1.5 dB (the old code read over 40 dB more for -0.3 V), and a 64-clock
       square wave must give its known ripple.
   * - R14
     - int1_step drove its switches from ideal PULSE phases with a 40 ns P2D delay, while gd_clkgen's DN
       rises 62 to 126 ns after P2 at the corners, so no clock-generator fault could move int1_settle.
     - The phases come from gd_clkgen (CLK through 1 kOhm), the phase-2 plates switch on DN, and settling
       counts from CLK falling at the pin. static_err_pct is printed as a magnitude, with step_v beside it.
     - int1_settle at 0.256 to 0.474 us over the corners (0.219 to 0.359 us before). gd_clkgen's P2D
       pull-down drawn four times as long gave 0.805 us at ss_cold, which fails int1_settle (a copy of the
       deck, not kept). Row review_b4_static holds the static error at 2%.
   * - R15
     - ota1_loop's dc_gain_db is OTA 1's forward gain with its load, while the phase-2 loop gain, which
       the row's text names, is lower (55.3 against 57.1 dB at ss_hot).
     - loop_margin.py prints both, dc_gain_db (forward, the specification's OTA 1 DC gain and the one the
       model takes) and loop_gain_db, and the bench says which one the row holds.
     - tests/test_loop_gain.py on a two-pole loop whose forward gain is twice its loop gain; the old
       script printed no loop gain.
   * - R16
     - The run detector has no supply threshold: in a 100 us ramp with PD low and CLK running READY rises
       at 0.47 V (ff_hot) to 0.95 V (ss_cold) of supply.
     - PD must be high until the supply reaches 1.62 V (pin table). supply_ramp runs the 100 us ramp with
       CLK running, with PD low (for comparison) and under the rule.
     - Row review_l4_supply_ramp at ss_cold: under the rule READY first rises at 1.62 V, 9.5 us after PD
       falls, and the loop converts. The PD-low case fails the same checks.
   * - R17
     - VCMO at 0.753 VDD leaves OTA 1's PMOS output stack 0.40 V at 1.62 V, and at ff and 105 C an output
       at VCMO + 0.15 V leaves its cascode 3.5 mV above Vdsat: 48.8 dB of gain, and 48.6 dB for OTA 2.
     - The main ladder at 18:33:14 (VCMO = 0.723 VDD). Its first whole-circuit run lost the sequencer's
       state in one time step at ss_cold (R20), which held it back for one revision.
     - Rows crossing_ota1_gain and crossing_ota2_gain (55 dB at ff_hot and 1.62 V): 59.6 and 58.6 dB in
       the clean-clone run of efeb6f3, 48.8 and 48.6 dB with the old ladder; review_l5_overdrive 0.168 V at
       ss_cold. make crossings: OTA 1 at least 59.88 dB and OTA 2 at least 57.99 dB at every crossing.
   * - R18
     - review_bootsw_stress: 2.002 V at ff_hot and up to 2.053 V at the 1.98 V crossings.
     - A protective NMOS with its gate at VDD between XG and Xxd1 was tried and gave 2.008 to 2.010 V at
       ff_hot, so it was not kept (doc/failures.md).
     - review_bootsw_stress, unmet in signoff/pending with 2.002 V; make crossings runs bootsw_stress at the
       1.98 V crossings.
   * - R19
     - gd_ota's comments stated a lower cascode threshold, outputs saturated at VCMO + 0.15 V at ff, 105 C,
       1.62 V, sinks near 0.2 V and gm/Id near 20.
     - The comments give the figures of ota1_sat and ota1_loop at the locked corners and the crossings.
     - Read against those runs.
   * - R20
     - With the 18:33:14 ladder, wake at ss_cold (case full_scale) had all five sequencer flops return to
       reset in one 1 ns time step, 72 ns after a CLK edge, with every input of the sequencer steady.
     - The same deck keeps the state with ngspice's Sparse solver or at reltol = 1e-4, so the jump is the
       solver's. The whole-circuit decks set rshunt = 1e14 (10 fS a node). tran_dc and tran_sine now fail
       if READY falls after its first rise, as wake and supply_ramp did.
     - The failing deck, rerun with rshunt = 1e14, keeps READY high to its end (doc/failures.md).
       tests/test_benches.py and tests/test_bitstream.py: a READY that falls inside tran_dc's window or in
       tran_sine's record must fail (the old code read both records as converting).
   * - R21
     - CI held to two cores took 93.4 min (commit 7a6b38e) against 100 min, and 30.4 min on eight cores
       at the landing of b02a0f2 against 30 min. With that case gone, a clean clone of faa429d took
       104.3 min held to two cores, with tran_dc, wake and tran_sine 10, 8 and 29% longer than in the
       six-core run of efeb6f3 (12,070 s of user time against 11,127 s).
     - wake leaves out the case with PD falling 20 ns before a CLK edge, which brought READY a clock
       early and gave the shortest wake-up at every corner (3.0 to 5.9 us against 5.7 to 8.1 us in the
       six-core run of bce35e2); seq_bench holds that wake at RTL and gate level. wake then runs 12
       clocks a case, not 14, and tran_sine 280 clocks, not 384. Cut from faa429d's records, 12 clocks
       move a common mode by 1.6 mV at most over their last two (10 fail at ss_hot) and change no wake-up
       time by more than 0.08 us, and the first 280 to 384 clocks of the sine record give 49.3 to 51.0 dB.
       42 clocks of wake a corner or sample become 36.
     - Held to two cores, a clean clone of 595f7c9 took 106.3 min (README's CPU budget), so the
       100 min are not met on this machine, and ci_time stays in signoff/pending.

