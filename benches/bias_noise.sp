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
set rload = "$&rload"
let vbn_v = v(vbn)
echo "iunit_ua = $&iunit_ua"
echo "vbn_v = $&vbn_v"

* ----------------------------------------------------------------------------
* Noise, 20 Hz to 20 kHz
* ----------------------------------------------------------------------------
* The trailing 1 makes ngspice keep each device's integrated contribution in
* the noise2 plot as onoise_total_<instance>_<source>, in V rms. A device's
* own total has a trailing space in its name and is reached only in quotes.
* PSP lists flicker twice, the first always zero, and a lookup by name finds
* the second. The inoise_total_ entries of single sources are not reliable.
noise v(outp) iref dec 20 20 20k 1

let total_na = onoise_total/$rload*1e9
let loadp = "onoise_total_n.xload.xloadp.nr1 "
let loadn = "onoise_total_n.xload.xloadn.nr1 "
let load_na = sqrt(loadp^2 + loadn^2)/$rload*1e9
let unit_na = sqrt(onoise_total^2 - loadp^2 - loadn^2)/$rload*1e9

let refflick = 0
let refflick = refflick + onoise_total_n.xbias.xref1.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref2.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref3.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref4.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref5.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref6.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref7.nsg13_lv_nmos_flicker^2
let refflick = refflick + onoise_total_n.xbias.xref8.nsg13_lv_nmos_flicker^2
let refth = 0
let refth = refth + onoise_total_n.xbias.xref1.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref2.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref3.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref4.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref5.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref6.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref7.nsg13_lv_nmos_idid^2
let refth = refth + onoise_total_n.xbias.xref8.nsg13_lv_nmos_idid^2
let ref_flicker_na = sqrt(refflick)/$rload*1e9
let ref_thermal_na = sqrt(refth)/$rload*1e9
let ref_flicker_pct = ref_flicker_na^2/unit_na^2*100

* Gate line noise reaches the output through all 64 units at code 64.
let ref_flicker_array_na = 64*ref_flicker_na

let filter_na = "onoise_total_n.xbias.xrfilt.nr1 "/$rload*1e9

* The cascode gate branch reaches the output only through the cascodes.
let vbc = 0
let vbc = vbc + "onoise_total_n.xbias.xcgen1.nsg13_lv_nmos "^2
let vbc = vbc + "onoise_total_n.xbias.xcgen2.nsg13_lv_nmos "^2
let vbc = vbc + "onoise_total_n.xbias.xcgen3.nsg13_lv_nmos "^2
let vbc = vbc + "onoise_total_n.xbias.xcgen4.nsg13_lv_nmos "^2
let vbc = vbc + "onoise_total_n.xbias.xpdiode.nsg13_lv_pmos "^2
let vbc = vbc + "onoise_total_n.xbias.xpout.nsg13_lv_pmos "^2
let vbc = vbc + "onoise_total_n.xbias.xmirror.nsg13_lv_nmos "^2
let vbc_branch_na = sqrt(vbc)/$rload*1e9

echo "total_na = $&total_na"
echo "unit_na = $&unit_na"
echo "load_na = $&load_na"
echo "vbc_branch_na = $&vbc_branch_na"
echo "ref_flicker_na = $&ref_flicker_na"
echo "ref_thermal_na = $&ref_thermal_na"
echo "ref_flicker_pct = $&ref_flicker_pct"
echo "ref_flicker_array_na = $&ref_flicker_array_na"
echo "filter_na = $&filter_na"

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
