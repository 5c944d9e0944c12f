henna-steer noise: in-band output noise at code 64
* ============================================================================
* noise.sp   .noise of a static code, with its operating point checked
* ============================================================================

.include spice/henna_steer.sp
.include $ROOT/build/stimulus/noise.inc

* Supplies and reference
* The reference is noiseless here. Its own noise reaches the output 51.2
* times larger, which the datasheet states.
vdd     vdd   0      dc {vdd} ac 1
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

* Operating point the noise is linearised about
set columns = ( idiff vbn vbn_bias rload )
let idiff = i(vsensep) - i(vsensen)
let vbn = v(xdut.vbn)
let vbn_bias = v(xdut.vbn_bias)
let rload = (v(vddlp) - v(outp)) / i(vsensep)
let k = 1
while k <= 64
  set element = "xdut.xel$&k"
  let gate$&k = v({$element}.gp) - v({$element}.gn)
  set columns = ( $columns gate$&k )
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata operating.dat $columns

* One point per summary keeps each source's band total in the noise2 plot.
noise v(outp,outn) vdd dec 20 20 20k 1
print all > sources.txt
setplot noise1
wrdata spectrum.dat onoise_spectrum
rusage everything
.endc
.end
