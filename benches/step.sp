henna-steer step: settling after a 0 to 64 step, rotation frozen
* ============================================================================
* step.sp   full-scale step through the logic
* ============================================================================

.include spice/henna_steer.sp
.include spice/henna_dac.sp
.include $ROOT/build/stimulus/step.inc

* Supplies and reference
vdd     vdd   0      {vdd}
vsensep vdd   vddlp  0
vsensen vdd   vddln  0
iref    vdd   iref   10u

xdut vdd 0 vddlp vddln iref clk rst_n freeze code0 code1 code2 code3 code4 code5 code6 outp outn henna_dac

.control
save i(vsensep) i(vsensen) clk
tran 0.05n $&stop_time

let idiff = i(vsensep) - i(vsensen)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat idiff clk
rusage everything
.endc
.end
