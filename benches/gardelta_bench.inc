* gardelta whole-circuit bench: supply, references, clock, pin sources and output loads
* Each deck defines tclk, tstart and the sources inp_s, inn_s and pd_s. The supply is steady unless a deck
* sets tramp and vddstart after this file.

.param tramp=1n vddstart={vdd}
Vdd vdd 0 PWL(0 {vddstart} {tramp} {vdd})
Vrefp refp_s 0 1.2125
Vrefn refn_s 0 0.5875
Vclk clk_s 0 PULSE(0 {vdd} {tstart} 2n 2n {tclk/2 - 2n} {tclk})

* every pin through 1 kohm
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Rrefp refp_s refp 1k
Rrefn refn_s refn 1k
Rclk clk_s clk 1k
Rpd pd_s pd 1k

Xdut vdd 0 inp inn refp refn clk pd bs ready gardelta

* next-stage loads on the digital outputs
Cbs bs 0 20f
Cready ready 0 20f

* time points at each CLK edge, through the strobe's end and through the comparator decision
* The decks integrate with Gear at reltol = 1e-3 and a 5 ns maximum step. Trapezoidal steps longer than
* twice a latch's regeneration time constant flip the sign of its growing mode, which needed reltol = 1e-4;
* Gear damps it instead. This unconnected comb forces 1 ns points for 50 ns after each CLK rising edge,
* through P2D falling and the strobe's end (14 to 30 ns after the edge at the corners), and for 31 ns after
* each falling edge, through the decision. Without the points through the strobe's end, or with a 10 ns step
* through P2D rising, held decisions changed in long runs (doc/failures.md); tran_dc and tran_sine count them.
* The decks also set rshunt = 1e14 (10 fS from every node to ground, 0.02 pA at 1.98 V). Without it, KLU at
* reltol = 1e-3 once accepted a time step that put all five sequencer flops into reset with every input steady
* (wake, ss_cold, full_scale; doc/failures.md). wake, tran_dc, tran_sine and supply_ramp fail if READY falls.
Vcomb comb 0 PWL(0n 0 1n 0.001 2n 0 3n 0.001 4n 0 5n 0.001 6n 0 7n 0.001 8n 0 9n 0.001 10n 0 11n 0.001 12n 0
+ 13n 0.001 14n 0 15n 0.001 16n 0 17n 0.001 18n 0 19n 0.001 20n 0 21n 0.001 22n 0 23n 0.001 24n 0 25n 0.001
+ 26n 0 27n 0.001 28n 0 29n 0.001 30n 0 31n 0.001 32n 0 33n 0.001 34n 0 35n 0.001 36n 0 37n 0.001 38n 0 39n
+ 0.001 40n 0 41n 0.001 42n 0 43n 0.001 44n 0 45n 0.001 46n 0 47n 0.001 48n 0 49n 0.001 50n 0 976.5625n 0.001
+ 977.5625n 0 978.5625n 0.001 979.5625n 0 980.5625n 0.001 981.5625n 0 982.5625n 0.001 983.5625n 0 984.5625n
+ 0.001 985.5625n 0 986.5625n 0.001 987.5625n 0 988.5625n 0.001 989.5625n 0 990.5625n 0.001 991.5625n 0
+ 992.5625n 0.001 993.5625n 0 994.5625n 0.001 995.5625n 0 996.5625n 0.001 997.5625n 0 998.5625n 0.001
+ 999.5625n 0 1000.5625n 0.001 1001.5625n 0 1002.5625n 0.001 1003.5625n 0 1004.5625n 0.001 1005.5625n 0
+ 1006.5625n 0.001 1007.5625n 0 1953.125n 0) r=0 td={tstart - 1n}
Rcomb comb 0 1meg
