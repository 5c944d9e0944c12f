henna-steer bias_noise: noise of the bias seen through one unit
* ============================================================================
* bias_noise.sp   in-band noise of the bias with one unit
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Unit 1 steers into OUTP. The other 63 units sink into VDD, so VBN carries
* the whole array's gate load while only one unit is observed.
vsup  vdd 0 {vdd}
vsense vdd vddlp 0
iref  vdd iref dc 10u ac 1
xbias vdd 0 iref vbn vbc henna_bias
xsinks 0 vbn vbc outp
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ henna_sinks
xload vddlp vdd outp outn 0 henna_load

* VBN settles through about 100 pF from a 10 uA branch, so the operating point
* is started near the answer to avoid a slow gmin search.
.include $ROOT/build/stimulus/bias.inc

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let iunit = i(vsense)
let rload = (v(vdd) - v(outp))/iunit
let iunit_ua = iunit*1e6
let vbn_v = v(vbn)
echo "iunit_ua = $&iunit_ua"
echo "vbn_v = $&vbn_v"

* ----------------------------------------------------------------------------
* Noise, 20 Hz to 20 kHz
* ----------------------------------------------------------------------------
* One point per summary keeps each source's band total in the noise2 plot,
* which the post script splits among the parts by their connections.
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata operating.dat rload
noise v(outp) iref dec 20 20 20k 1
print all > sources.txt

* ----------------------------------------------------------------------------
* Gate line pole
* ----------------------------------------------------------------------------
* The reference's AC current into IREF, seen at VBN across the whole array.
ac dec 50 1k 100meg
let vbn_low = vm(vbn)[0]/sqrt(2)
meas ac vbn_pole_hz when vm(vbn)=vbn_low fall=1
rusage everything
.endc

.end
