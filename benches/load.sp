henna-steer load: in-band noise of the loads alone
* ============================================================================
* load.sp   in-band noise of the loads at full scale
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The full-scale current is an ideal DC source. It is the testbench's
* stimulus, not part of the IP, and makes no noise of its own. OUTN carries
* no current except in the last operating point.
vdd   vdd  0    {vdd}
ifull outp 0    dc 512u ac 1
inone outn 0    dc 0
xdut  vdd  vdd  outp outn 0 henna_load

* Circuit temperature in C, read back for 4kT/R
btemp temp 0    v=temper

.control
set num_threads=1
set numdgt=7

* ----------------------------------------------------------------------------
* Full scale into OUTP
* ----------------------------------------------------------------------------
op
let rp_ohm = (v(vdd) - v(outp))/512e-6
let kelvin = v(temp) + 273.15
set rload = "$&rp_ohm"
set kelvin = "$&kelvin"

* noise2 holds the noise integrated over the sweep, in V rms.
noise v(outp, outn) ifull dec 20 20 20k
let inband_na = onoise_total/$rload*1e9
set inband = "$&inband_na"

* ----------------------------------------------------------------------------
* Thermal part
* ----------------------------------------------------------------------------
* With no current the rppd flicker source is silent, so what remains is the
* thermal noise of both loads. The flicker part is the difference in power.
alter ifull dc=0
noise v(outp, outn) ifull dec 20 20 20k
let thermal_na = onoise_total/$rload*1e9
let flicker_na = sqrt($inband^2 - thermal_na^2)

* Two ideal resistors of the same value at the same temperature
let kt_na = sqrt(2*4*1.380649e-23*$kelvin/$rload*(20e3 - 20))*1e9
let thermal_ratio = thermal_na/kt_na
set thermal = "$&thermal_na"
set kt = "$&kt_na"
set ratio = "$&thermal_ratio"
set flicker = "$&flicker_na"

* ----------------------------------------------------------------------------
* Full scale into OUTN
* ----------------------------------------------------------------------------
alter inone dc=512e-6
op
let rn_ohm = (v(vdd) - v(outn))/512e-6
let mismatch_pct = (rn_ohm/$rload - 1)*100

echo "inband_na = $inband"
echo "thermal_na = $thermal"
echo "kt_na = $kt"
echo "thermal_ratio = $ratio"
echo "flicker_na = $flicker"
echo "rp_ohm = $rload"
echo "rn_ohm = $&rn_ohm"
echo "mismatch_pct = $&mismatch_pct"
rusage everything
.endc

.end
