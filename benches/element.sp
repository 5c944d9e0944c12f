henna-steer element: one element at the far end of its write-pulse branch
* ============================================================================
* element.sp   settling, write margin and crossing of one element
* ============================================================================

.include spice/henna_bias.sp
.include spice/henna_sinks.sp
.include spice/henna_clock.sp
.include spice/henna_load.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* A 1 ohm strap feeds the element and the driver, as in cell_timing, because
* straight from a source the run stops at ss, -40 C with "timestep too small".
vdd     vdd     0        {vdd}
vcell   vcell   0        {vdd}
rcell   vcell   vdd_cell 1
vdrv    vdrv    0        {vdd}
rdrv    vdrv    vdd_drv  1

* ----------------------------------------------------------------------------
* Clock and write-pulse wire
* ----------------------------------------------------------------------------
* CLK through 50 ohm with 100 ps edges, 5.12 MHz. It falls at 10 ns and
* rises at 107.7 ns + k * 195.3 ns.
vclk    clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 97.55n 195.3125n)
rclk    clk_src clk 50
xclock  vdd_drv 0 clk p_drv henna_clock

* Time step. The settling time after a transition comes out 3 to
* 17 % short where the step may grow past 20 ps in the first nanoseconds
* (2.92 to 3.40 ns in place of 3.505 ns at tt, with tighter tolerances too),
* and a 20 ps step throughout costs 160 CPU s a run. These sources carry no
* voltage; their edges, every 20 ps for 14.4 ns from 0.3 ns before each
* measured CLK falling edge, hold the step there, and elsewhere it may grow
* to 1 ns. The window covers the element's settling at every corner: at
* slow, 85 C it gives 9.145 ns in 28 CPU s, where a 7.2 ns window gave
* 9.246 ns in 22 CPU s (element, extracted, signoff sim of the cell with
* its 3 um pull-down stacks).
vstep2  step2 0 pulse(0 0 205.0125n 20p 20p 20p 80p 180)
rstep2  step2 0 1meg
vstep3  step3 0 pulse(0 0 400.325n 20p 20p 20p 80p 180)
rstep3  step3 0 1meg

* Four branches of 16 elements, as placed in the analog top. Each element
* carries its own 11.5 um of P rail, 1.8 fF of wiring (henna_element,
* extracted), so a branch holds 16 shares and the element under test, at the
* far end of branch d, adds its own. The feed from the driver to each
* branch's first element, 21.5 fF, is estimated as in the analog top.
* The write-foot devices (0.5 / 0.13 um) of the other elements are lumped
* as one device a branch.
.param prail = 1.8f
.param pfeed = 21.5f
rwp_a   p_drv p_a 20
cwp_a   p_a   0   {pfeed + 16 * prail}
rwp_b   p_drv p_b 20
cwp_b   p_b   0   {pfeed + 16 * prail}
rwp_c   p_drv p_c 20
cwp_c   p_c   0   {pfeed + 16 * prail}
rwp_d   p_drv p_d 20
cwp_d   p_d   0   {pfeed + 15 * prail}
xfoot_a 0 p_a 0 0 sg13_lv_nmos w=8u    l=0.13u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
xfoot_b 0 p_b 0 0 sg13_lv_nmos w=8u    l=0.13u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
xfoot_c 0 p_c 0 0 sg13_lv_nmos w=8u    l=0.13u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
xfoot_d 0 p_d 0 0 sg13_lv_nmos w=7.5u  l=0.13u ng=15 as=2.55p ad=2.55p ps=25.2u pd=25.2u

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------
* SEL toggles through a kit buffer 0.3 ns after a CLK rising edge, so the
* element is written high at the 2nd falling edge and low at the 3rd, once
* each way. A second pair of transitions gave the same figures to 5 ps.
vsel    sel_src 0 pwl(0 0
+  108.000n 0 108.020n {vdd}  303.312n {vdd} 303.332n 0)
rsel    sel_src sel_in 50
xbuf    sel sel_in vdd 0 sg13g2_buf_1
cwsel   sel 0 20f

* ----------------------------------------------------------------------------
* Element under test
* ----------------------------------------------------------------------------
* Drain track from the array as placed in the analog top. The zero-volt
* sources read the unit current and each output's current.
vunit   d1 d_track 0
rwd     ds d_track 20
cwd     ds 0 20f
xel     vdd_cell 0 p_d sel ds outp_el outn_el henna_element
vsp     outp_el outp 0
vsn     outn_el outn 0

* ----------------------------------------------------------------------------
* Bias and the element's own unit
* ----------------------------------------------------------------------------
* Element 1 of the array is the element's sink. The other 63 units sink into
* VDD, so VBN and VBC carry the whole array's gate load. The drain's track
* inside the drawn array carries 23.4 fF (henna_sinks, extracted, 17 fF of
* it to the neighbouring tracks), which its schematic lacks.
iref    vdd iref 10u
ciref   iref 0 100f
xbias   vdd 0 iref vbn vbc henna_bias
xsinks  0 vbn vbc d1
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ henna_sinks
cwarray d1 0 23.4f
.include $ROOT/build/stimulus/bias.inc

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Each side also carries the other 63 elements (504 uA from one wide kit
* device on the same gate line), so whichever side is on sits at the
* full-scale level, 0.74 V at the slow corner.
xfillp  outp vbn 0 0    sg13_lv_nmos w=441u l=9u ng=63 as=149.9p ad=149.9p ps=925u pd=925u
xfilln  outn vbn 0 0    sg13_lv_nmos w=441u l=9u ng=63 as=149.9p ad=149.9p ps=925u pd=925u
xload   vdd vdd outp outn 0 henna_load

* The write-pulse driver with CLK high at the start: no pulse. Without a
* nodeset on every net of the driver, the first Newton pass fails and gmin
* stepping takes about 2,100 iterations.
.nodeset v(p_drv)=0 v(p_a)=0 v(p_b)=0 v(p_c)=0 v(p_d)=0 v(xclock.clki)={vdd}
+ v(xclock.clkd1)={vdd} v(xclock.clkd)={vdd} v(xclock.clkdb)=0 v(xclock.pulse)=0

* The element starts on OUTN, as SEL = 0 asks at the first falling edge
.nodeset v(xel.selb)={vdd} v(xel.sp)={vdd} v(xel.sn)=0 v(xel.gpx)=0 v(xel.gnx)=0
+ v(xel.gp)=0 v(xel.gn)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(sel) v(p_d) v(ds) v(xel.gp) v(xel.gn) v(xel.sp) v(xel.sn)
+ i(vsp) i(vsn) i(vunit)
tran 20p 595n 0 1n

* ----------------------------------------------------------------------------
* Per transition
* ----------------------------------------------------------------------------
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let dgp = v(xel.gp) - v(xel.gn)
let settle_max = 0
let pulse_min = 10
let write_max = 0
let ratio_min = 1e6
let cross_rise = 10
let cross_fall = 10
let final_min = 10
let final_max = 0
let margin_min = 10
let common_min = 10

foreach k 2 3
  meas tran tfall when v(clk)=$&half fall=$k
  let tf1 = tfall - 1n

  * write pulse at the element and the slave's write
  meas tran tpon when v(p_d)=$&half rise=1 td=$&tf1
  meas tran tpoff when v(p_d)=$&half fall=1 td=$&tf1
  let width = tpoff - tpon
  let tend = tfall + 40n
  meas tran gpend find v(xel.gp) at=$&tend
  if gpend > half
    meas tran twrite when v(xel.sp)=$&half fall=1 td=$&tf1
  else
    meas tran twrite when v(xel.sn)=$&half fall=1 td=$&tf1
  end
  let write = twrite - tpon
  if width < pulse_min
    let pulse_min = width
  end
  if write > write_max
    let write_max = write
  end
  if width / write < ratio_min
    let ratio_min = width / write
  end

  * crossing level of the switch gates, by direction of GP, and the common
  * node there
  let tdx = tfall - 2n
  meas tran tx when dgp=0 cross=1 td=$&tdx
  meas tran vx find v(xel.gp) at=$&tx
  meas tran dx find v(ds) at=$&tx
  if dx < common_min
    let common_min = dx
  end
  if gpend > half
    if vx < cross_rise
      let cross_rise = vx
    end
  else
    if vx < cross_fall
      let cross_fall = vx
    end
  end

  * settled current of the on side against the unit's, and the off
  * switch's gate one cycle on against the common node
  let tlate = tfall + 190n
  meas tran iunit find i(vunit) at=$&tlate
  if gpend > half
    meas tran ion find i(vsp) at=$&tlate
    meas tran low find v(xel.gn) at=$&tlate
  else
    meas tran ion find i(vsn) at=$&tlate
    meas tran low find v(xel.gp) at=$&tlate
  end
  meas tran dlate find v(ds) at=$&tlate
  let final = abs(ion / iunit)
  if final < final_min
    let final_min = final
  end
  if final > final_max
    let final_max = final
  end
  if dlate - low < margin_min
    let margin_min = dlate - low
  end

  * OUTP current within 1/128 of 8 uA of its final value
  let tfin = tfall + 90n
  meas tran ifin find i(vsp) at=$&tfin
  let err = abs(i(vsp) - ifin) * (time gt tfall) * (time lt tfin)
  meas tran tset when err=62.5n fall=last
  if tset - tfall > settle_max
    let settle_max = tset - tfall
  end
end

let settle_ns = settle_max * 1e9
let pulse_ns = pulse_min * 1e9
let write_ns = write_max * 1e9
let pulse_over_write = ratio_min
let cross_rise_v = cross_rise
let cross_fall_v = cross_fall
let final_min_pct = (final_min - 1) * 100
let final_max_pct = (final_max - 1) * 100
let off_margin_v = margin_min
let cross_common_v = common_min
echo "settle_ns = $&settle_ns"
echo "pulse_ns = $&pulse_ns"
echo "write_ns = $&write_ns"
echo "pulse_over_write = $&pulse_over_write"
echo "cross_rise_v = $&cross_rise_v"
echo "cross_fall_v = $&cross_fall_v"
echo "final_min_pct = $&final_min_pct"
echo "final_max_pct = $&final_max_pct"
echo "cross_common_v = $&cross_common_v"
echo "off_margin_v = $&off_margin_v"
rusage everything
.endc
.end
