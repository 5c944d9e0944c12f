henna-steer units: element currents at a static code
* ============================================================================
* units.sp   unit currents with every block in place
* ============================================================================

.include spice/henna_steer.sp
.include $ROOT/build/stimulus/units.inc

* Supplies and reference
vdd     vdd   0      {vdd}
vsensep vdd   vddlp  0
vsensen vdd   vddln  0
iref    vdd   iref   10u

xdut vdd 0 vddlp vddln iref clk
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48
+ sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64
+ outp outn henna_steer

.control
op

* Each drain track carries exactly its element's current. The device name is
* built in a variable because '$&k[i]' would read as an index into k.
set columns = ( idiff vbn vbn_bias )
set current = "[i]"
let idiff = i(vsensep) - i(vsensen)
let vbn = v(xdut.vbn)
let vbn_bias = v(xdut.vbn_bias)
let k = 1
while k <= 64
  set track = "@r.xdut.rwd$&k"
  let unit$&k = $track$current
  set element = "xdut.xel$&k"
  let gate$&k = v({$element}.gp) - v({$element}.gn)
  set columns = ( $columns unit$&k gate$&k )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata units.dat $columns
rusage everything
.endc
.end
