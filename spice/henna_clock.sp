* ============================================================================
* henna_clock.sp   write-pulse driver of the retiming cells
* ============================================================================

* P goes high as CLK falls and low again one delay gate later. It never
* moves at CLK rising, so SEL, which the logic launches on that edge, can
* never reach a cell's outputs then.
.subckt henna_clock VDD VSS CLK P

* The pin is buffered first, so that the delay gate and the NOR see the same
* edge. Each switches at its own threshold, and on a slow clock edge the
* difference would come off the pulse.
xclkin clki  CLK  VDD VSS sg13g2_buf_2

* CLK delayed and inverted, about 0.35 ns at typical
xdly   clkd  clki VDD VSS sg13g2_dlygate4sd3_1
xdlyn  clkdb clkd VDD VSS sg13g2_inv_1

* P = NOR(CLK, not delayed CLK): high from CLK falling until the delayed
* CLK has fallen too
xpulse pulse clki clkdb VDD VSS sg13g2_nor2_2
xdrive P pulse VDD VSS sg13g2_buf_8

.ends henna_clock
