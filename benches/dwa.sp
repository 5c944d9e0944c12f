henna-steer dwa: the whole DAC with rotation on
* ============================================================================
* dwa.sp   element selection and output, cycle by cycle
* ============================================================================

.include spice/henna_steer.sp
.include spice/henna_dac.sp
.include $ROOT/build/stimulus/dwa.inc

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
* about twice as fast as the default solver. A relative tolerance of 1e-3
* is 0.03 LSB at full scale.
.option klu reltol=1e-3

.control
save i(vsensep) i(vsensen) clk
let k = 1
while k <= 64
  set element = "xdut.xsteer.xel$&k"
  save {$element}.gp {$element}.gn
  let k = k + 1
end
set xtrtol=7
* A 1 ns step, as in the ramp: with 0.2 ns the drawn blocks needed about 27
* Newton iterations a time point from the start (269 CPU s for the first
* 200 ns at tt, 7 s with 1 ns), and the run did not finish in 30 minutes.
tran 1n $&stop_time 0 10n

* Gate difference of every switch pair
let idiff = i(vsensep) - i(vsensen)
set columns = ( idiff clk )
let k = 1
while k <= 64
  set element = "xdut.xsteer.xel$&k"
  let gate$&k = v({$element}.gp) - v({$element}.gn)
  set columns = ( $columns gate$&k )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dwa.dat $columns
rusage everything
.endc
.end
