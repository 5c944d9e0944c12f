henna-steer cell_timing: one element, its retiming cell driving its switch pair
* ============================================================================
* cell_timing.sp   element characterisation
* ============================================================================

.include spice/henna_steer.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The cell and the clock driver have their own sources for their power
* figures. Fed straight from a source, the run stops at the first CLK rising
* edge at ss, -40 C with "timestep too small" on its branch, so a 1 ohm strap
* sits between each and its supply node.
vdd     vdd     0        {vdd}
vcell   vcell   0        {vdd}
rcell   vcell   vdd_cell 1
vdrv    vdrv    0        {vdd}
rdrv    vdrv    vdd_drv  1

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* CLK through 50 ohm with 100 ps edges, 5.12 MHz, into the driver of the
* analog top. It falls at 10 ns and rises at 107.7 ns + k * 195.3 ns.
vclk    clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 97.55n 195.3125n)
rclk    clk_src clk 50
xclock  vdd_drv 0 clk p_drv henna_clock

* Write-pulse wire as placed in the analog top. The cell under test sits at
* the far end of branch d, and each branch carries the clocked write-foot
* devices (0.5 / 0.13 um) of 16 cells, lumped here as one device of 16
* fingers (15 on branch d). Each element carries its own 11.5 um of P rail,
* 1.8 fF of wiring (henna_element, extracted), lumped in the same way; the
* element under test brings its own when it is drawn. The feed from the
* driver to each branch's first element, 21.5 fF, is estimated as in the
* analog top.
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
xldp_a  0 p_a 0 0 sg13_lv_nmos w=8u    l=0.13u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
xldp_b  0 p_b 0 0 sg13_lv_nmos w=8u    l=0.13u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
xldp_c  0 p_c 0 0 sg13_lv_nmos w=8u    l=0.13u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
xldp_d  0 p_d 0 0 sg13_lv_nmos w=7.5u  l=0.13u ng=15 as=2.55p ad=2.55p ps=25.2u pd=25.2u

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------
* SEL toggles after each CLK rising edge through a kit buffer, from 0 to
* 0.49 ns after the driver's input crosses half supply at the source, 70 ps
* later each cycle.
vsel    sel_src 0 pwl(0 0
+  107.700n 0 107.720n {vdd}  303.082n {vdd} 303.102n 0
+  498.465n 0 498.485n {vdd}  693.848n {vdd} 693.868n 0
+  889.230n 0 889.250n {vdd}  1084.612n {vdd} 1084.632n 0
+  1279.995n 0 1280.015n {vdd}  1475.378n {vdd} 1475.398n 0)
rsel    sel_src sel_in 50
xbuf    sel sel_in vdd 0 sg13g2_buf_1
cwsel   sel 0 20f

* ----------------------------------------------------------------------------
* Element under test
* ----------------------------------------------------------------------------
* Drain track as placed in the analog top. The switch-gate wiring is part of
* the element, so it is here only when the element is drawn.
rwd     ds d1 20
cwd     ds 0 20f
xel     vdd_cell 0 p_d sel ds outp_sw outn henna_element

* OUTP drain current sensed by a zero-volt source
vsp     outp_sw outp_x 0
rsp     outp_x outp 1m

* ----------------------------------------------------------------------------
* Bias and the element's own unit
* ----------------------------------------------------------------------------
* Element 1 of the array is the cell's sink. The other 63 units sink into
* VDD, so VBN and VBC carry the whole array's gate load.
iref    vdd iref 10u
ciref   iref 0 100f
xbias   vdd 0 iref vbn vbc henna_bias
xsinks  0 vbn vbc d1
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ henna_sinks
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

* The cell starts on OUTN, as SEL = 0 asks at the first falling edge
.nodeset v(xel.selb)={vdd} v(xel.sp)={vdd} v(xel.sn)=0 v(xel.gpx)=0 v(xel.gnx)=0
+ v(xel.gp)=0 v(xel.gn)={vdd}

.control
set num_threads=1
save v(clk) v(sel) v(xel.gp) v(xel.gn) v(ds) v(vdd) v(p_d) v(xel.sp) v(xel.sn)
+ i(vsp) i(vcell) i(vdrv)
tran 20p 1770n

* ----------------------------------------------------------------------------
* Per transition
* ----------------------------------------------------------------------------
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let low20 = 0.2 * vsup
let high80 = 0.8 * vsup
let dgp = v(xel.gp) - v(xel.gn)
let cross_max = 0
let cross_vmin = 10
let cross_rise = 10
let cross_fall = 10
let dip_max = 0
let early_max = 0
let early_on_max = 0
let low_max = 0
let margin_min = 10
let settle_max = 0
let rise_max = 0
let drop_max = 0
let sel_min = 10
let sel_max = -10
let pulse_min = 10
let pulse_max = 0
let pdelay_max = 0
let write_max = 0
meas tran low_ref find v(xel.gp) at=200n

foreach k 2 3 4 5 6 7 8 9
  let kr = $k - 1
  meas tran tfall when v(clk)=$&half fall=$k
  meas tran trise when v(clk)=$&half rise=$&kr
  meas tran tsel when v(sel)=$&half cross=$&kr

  * SEL against the driver's input
  let after = tsel - trise
  if after < sel_min
    let sel_min = after
  end
  if after > sel_max
    let sel_max = after
  end

  * write pulse at the cell
  let tf1 = tfall - 1n
  meas tran tpon when v(p_d)=$&half rise=1 td=$&tf1
  meas tran tpoff when v(p_d)=$&half fall=1 td=$&tf1
  let width = tpoff - tpon
  if width < pulse_min
    let pulse_min = width
  end
  if width > pulse_max
    let pulse_max = width
  end
  if tpon - tfall > pdelay_max
    let pdelay_max = tpon - tfall
  end


  * crossing after CLK falling
  let tend = tfall + 40n
  let tdx = tfall - 2n
  meas tran tx when dgp=0 cross=1 td=$&tdx
  meas tran vx find v(xel.gp) at=$&tx
  let dt = tx - tfall
  if dt > cross_max
    let cross_max = dt
  end
  if vx < cross_vmin
    let cross_vmin = vx
  end

  * rising gate 10 to 90%, falling gate down its first 0.2 V, and the
  * crossing level by direction of GP
  meas tran gpend find v(xel.gp) at=$&tend
  if gpend > half
    let rising = v(xel.gp)
    let falling = v(xel.gn)
    if vx < cross_rise
      let cross_rise = vx
    end
  else
    let rising = v(xel.gn)
    let falling = v(xel.gp)
    if vx < cross_fall
      let cross_fall = vx
    end
  end
  * slave written: sp falls for GP, sn for GN
  if gpend > half
    meas tran twrite when v(xel.sp)=$&half fall=1 td=$&tf1
  else
    meas tran twrite when v(xel.sn)=$&half fall=1 td=$&tf1
  end
  if twrite - tpon > write_max
    let write_max = twrite - tpon
  end

  let lo10 = low_ref + 0.1 * (vsup - low_ref)
  let hi90 = low_ref + 0.9 * (vsup - low_ref)
  let top = vsup - 0.2
  meas tran t10 when rising=$&lo10 rise=1 td=$&tfall
  meas tran t90 when rising=$&hi90 rise=1 td=$&tfall
  meas tran tdrop when falling=$&top fall=1 td=$&tfall
  let rise = t90 - t10
  let drop = tdrop - tfall
  if rise > rise_max
    let rise_max = rise
  end
  if drop > drop_max
    let drop_max = drop
  end

  * dip of the common node
  meas tran dpre find v(ds) at=$&tfall
  meas tran dlow min v(ds) from=$&tfall to=$&tend
  let dip = dpre - dlow
  if dip > dip_max
    let dip_max = dip
  end

  * movement of either gate from CLK rising to CLK falling
  foreach node xel.gp xel.gn
    meas tran hi max v($node) from=$&trise to=$&tfall
    meas tran lo min v($node) from=$&trise to=$&tfall
    let move = hi - lo
    if move > early_max
      let early_max = move
    end
    if lo > half
      if move > early_on_max
        let early_on_max = move
      end
    end
  end

  * low level one cycle on, against the common node
  let tlate = tfall + 190n
  meas tran lp find v(xel.gp) at=$&tlate
  meas tran ln find v(xel.gn) at=$&tlate
  meas tran dlate find v(ds) at=$&tlate
  let low = lp
  if ln < lp
    let low = ln
  end
  if low > low_max
    let low_max = low
  end
  if dlate - low < margin_min
    let margin_min = dlate - low
  end

  * OUTP drain current within 1/128 of 8 uA of its final value
  let tfin = tfall + 90n
  meas tran ifin find i(vsp) at=$&tfin
  let err = abs(i(vsp) - ifin) * (time gt tfall) * (time lt tfin)
  meas tran tset when err=62.5n fall=last
  let settle = tset - tfall
  if settle > settle_max
    let settle_max = settle
  end
end

* ----------------------------------------------------------------------------
* Power
* ----------------------------------------------------------------------------
* Eight whole cycles from just before the first moving edge. The driver
* serves 64 cells, the cell only itself.
meas tran icell avg i(vcell) from=105n to=1667.5n
meas tran idrv avg i(vdrv) from=105n to=1667.5n

let cross_ns = cross_max * 1e9
let cross_v = cross_vmin
let cross_rise_v = cross_rise
let cross_fall_v = cross_fall
let low_v = low_max
let off_margin_v = margin_min
let d_dip_mv = dip_max * 1e3
let early_mv = early_max * 1e3
let early_on_mv = early_on_max * 1e3
let sel_after_min_ns = sel_min * 1e9
let sel_after_max_ns = sel_max * 1e9
let pulse_min_ns = pulse_min * 1e9
let pulse_max_ns = pulse_max * 1e9
let pulse_delay_ns = pdelay_max * 1e9
let write_ns = write_max * 1e9
let settle_ns = settle_max * 1e9
let rise_ns = rise_max * 1e9
let drop_ns = drop_max * 1e9
let cell_uw = -icell * vsup * 1e6
let driver_uw = -idrv * vsup * 1e6
echo "cross_ns = $&cross_ns"
echo "cross_v = $&cross_v"
echo "cross_rise_v = $&cross_rise_v"
echo "cross_fall_v = $&cross_fall_v"
echo "low_v = $&low_v"
echo "off_margin_v = $&off_margin_v"
echo "d_dip_mv = $&d_dip_mv"
echo "early_mv = $&early_mv"
echo "early_on_mv = $&early_on_mv"
echo "sel_after_min_ns = $&sel_after_min_ns"
echo "sel_after_max_ns = $&sel_after_max_ns"
echo "pulse_min_ns = $&pulse_min_ns"
echo "pulse_max_ns = $&pulse_max_ns"
echo "pulse_delay_ns = $&pulse_delay_ns"
echo "write_ns = $&write_ns"
echo "settle_ns = $&settle_ns"
echo "rise_ns = $&rise_ns"
echo "drop_ns = $&drop_ns"
echo "cell_uw = $&cell_uw"
echo "driver_uw = $&driver_uw"
rusage everything
.endc
.end
