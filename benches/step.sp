henna-steer step: settling after a 0 to 64 step, rotation frozen
* ============================================================================
* step.sp   full-scale step through the logic
* ============================================================================

.include spice/henna_steer.sp
.include spice/henna_dac.sp
.include $ROOT/build/stimulus/step.inc

* Supplies and reference
* The reference arrives with the output capacitance of its source and wire.
vdd     vdd   0      {vdd}
vsensep vdd   vddlp  0
vsensen vdd   vddln  0
iref    vdd   iref   10u
ciref   iref  0      100f

xdut vdd 0 vddlp vddln iref clk rst_n freeze code0 code1 code2 code3 code4 code5 code6 outp outn henna_dac

* Solver and step control
* XSPICE lowers the truncation-error tolerance to 1 in a deck with A devices,
* so the control block sets it back to 7. KLU factors the 10,000 equations
* about twice as fast as the default solver. The step is held to 0.5 ns
* so that the settling edge is resolved to a small part of a nanosecond.
.option klu

.control
save i(vsensep) i(vsensen) clk
set xtrtol=7
tran 0.05n $&stop_time 0 0.5n

let idiff = i(vsensep) - i(vsensen)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat idiff clk
rusage everything
.endc
.end
