* ============================================================================
* henna_clock.sp   write-pulse driver of the retiming cells
* ============================================================================

* P goes high as CLK falls and low again two delay gates later. It never
* moves at CLK rising, so SEL, which the logic launches on that edge, can
* never reach a cell's outputs then.
.subckt henna_clock VDD VSS CLK P

* The pin is buffered first, so that the delay gates and the NOR see the same
* edge. Each switches at its own threshold, and on a slow clock edge the
* difference would come off the pulse.
xclkin clki  CLK  VDD VSS sg13g2_buf_2

* CLK delayed and inverted, about 0.7 ns at typical. One delay gate gave
* a pulse of 0.466 ns at the far cell at ss, 1.08 V, -40 C, 2.96 times the
* 0.158 ns write (cell_timing, schematic), and the drawn cell's wiring only
* lengthens the write, so a second gate doubles the width: 0.99 ns against
* 0.197 ns there (element, extracted, CI run of a564d1b).
xdly1  clkd1 clki  VDD VSS sg13g2_dlygate4sd3_1
xdly2  clkd  clkd1 VDD VSS sg13g2_dlygate4sd3_1
xdlyn  clkdb clkd  VDD VSS sg13g2_inv_1

* P = NOR(CLK, not delayed CLK): high from CLK falling until the delayed
* CLK has fallen too
xpulse pulse clki clkdb VDD VSS sg13g2_nor2_2

* P carries the write-foot gates of 64 cells (0.5 / 0.13 um each, about
* 0.1 pF in all), the 64 elements' P rails (1.8 fF each, extracted) and the
* four feeds to the rows (21.5 fF each, estimated), about 0.3 pF. With
* buf_8 the pulse at the far cell is 0.63 ns wide at the fast corner, 9.6
* times the 0.066 ns in which it writes the slave (element, extracted, CI
* run of a564d1b), and 0.50 ns against 0.066 ns at ff, 1.32 V, -40 C, where
* it is shortest (element, extracted, signoff sim on the tree of 4bca2dc).
xdrive P pulse VDD VSS sg13g2_buf_8

.ends henna_clock
