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

* time points at each CLK edge and through the comparator decision
* Trapezoidal steps longer than twice a latch's regeneration time constant flip the sign of its growing
* mode, which gives wrong StrongARM decisions and flip-flop states. This unconnected comb forces 1 ns
* points after each CLK edge, and the decks tighten reltol to 1e-4 so that the steps inside a decision
* follow the regeneration. The decks keep a 5 ns maximum step between the edges: with 20 ns the latched
* StrongARM flipped at the P2D edge in long runs (doc/failures.md).
Vcomb comb 0 PWL(0n 0 1n 0.001 2n 0 3n 0.001 4n 0 5n 0.001 6n 0 7n 0.001 8n 0 9n 0.001 10n 0 11n
+ 0.001 12n 0 13n 0.001 14n 0 15n 0.001 16n 0 976.5625n 0.001 977.5625n 0 978.5625n 0.001 979.5625n
+ 0 980.5625n 0.001 981.5625n 0 982.5625n 0.001 983.5625n 0 984.5625n 0.001 985.5625n 0 986.5625n
+ 0.001 987.5625n 0 988.5625n 0.001 989.5625n 0 990.5625n 0.001 991.5625n 0 992.5625n 0.001
+ 993.5625n 0 994.5625n 0.001 995.5625n 0 996.5625n 0.001 997.5625n 0 998.5625n 0.001 999.5625n 0
+ 1000.5625n 0.001 1001.5625n 0 1002.5625n 0.001 1003.5625n 0 1004.5625n 0.001 1005.5625n 0
+ 1006.5625n 0.001 1007.5625n 0 1953.125n 0) r=0 td={tstart - 1n}
Rcomb comb 0 1meg
