henna-steer cell_timing: one retiming cell driving one switch pair
* ============================================================================
* cell_timing.sp   retiming cell and switch pair characterisation
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The cell has its own source for its power figure. Fed straight from that
* source, the run stops at the first CLK rising edge at ss, -40 C with
* "timestep too small" on its branch, so a 1 ohm strap sits between them.
vdd     vdd     0        {vdd}
vcell   vcell   0        {vdd}
rcell   vcell   vdd_cell 1

* ----------------------------------------------------------------------------
* Clock and select
* ----------------------------------------------------------------------------
* CLK through 50 ohm with 100 ps edges, 5.12 MHz. It falls at 10 ns, and the
* four falling edges from 205 ns on each move the state.
vclk    clk_src 0 pulse({vdd} 0 10n 0.1n 0.1n 97.55n 195.3n)
rclk    clk_src clk 50

* SEL toggles about 5 ns after each CLK rising edge, through a kit buffer
vsel    sel_src 0 pwl(0 0 112.5n 0 112.6n {vdd} 307.8n {vdd} 307.9n 0
+                     503.1n 0 503.2n {vdd} 698.4n {vdd} 698.5n 0)
rsel    sel_src sel_in 50
xbuf    sel sel_in vdd 0 sg13g2_buf_1
cwsel   sel 0 20f

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------
* Wire loads as placed in the analog top
xlat    vdd_cell 0 clk sel gp gn henna_latch
cwgp    gp 0 5f
cwgn    gn 0 5f
rwd     d ds 20
cwd     ds 0 20f
xsw     ds gp gn outp_sw outn 0 henna_switch

* OUTP drain current sensed by a zero-volt source
vsp     outp_sw outp_x 0
rsp     outp_x outp 1m

* ----------------------------------------------------------------------------
* Cascoded 8 uA sink and its bias
* ----------------------------------------------------------------------------
* 10 uA mirror: the reference runs at 1.25 times the unit W/L, and a
* 21.7 kohm rppd lifts the cascode gate 0.22 V above the sink gate.
iref    vdd vbc 10u
xrsh    vbc refg 0 rppd w=1u l=84u b=0
xcrep   refg vbc refd 0 sg13_lv_nmos w=7.5u  l=2u ng=1 as=2.55p  ad=2.55p  ps=15.68u pd=15.68u
xref    refd refg 0 0   sg13_lv_nmos w=8.75u l=9u ng=1 as=2.975p ad=2.975p ps=18.18u pd=18.18u
xcbn    refg 0 cap_cmim w=25.77u l=25.77u
xcbc    vbc  0 cap_cmim w=25.77u l=25.77u

xsink   mid refg 0 0    sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc   d vbc mid 0     sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Each side also carries the other 63 elements (504 uA from one wide kit
* device on the same gate line), so whichever side is on sits at the
* full-scale level, 0.74 V at the slow corner.
xfillp  outp refg 0 0   sg13_lv_nmos w=441u l=9u ng=63 as=149.9p ad=149.9p ps=925u pd=925u
xfilln  outn refg 0 0   sg13_lv_nmos w=441u l=9u ng=63 as=149.9p ad=149.9p ps=925u pd=925u

xrlp    vdd outp 0 rppd w=10u l=22.84u b=0
xrln    vdd outn 0 rppd w=10u l=22.84u b=0
xclp    outp 0 cap_cmim w=25.77u l=25.77u
xcln    outn 0 cap_cmim w=25.77u l=25.77u

* CLK starts high, so the master follows SEL = 0 and the output latch is
* given the same state until the first falling edge
.nodeset v(xlat.m)=0 v(xlat.mb)={vdd} v(gp)=0 v(gn)={vdd}

.control
set num_threads=1
save v(clk) v(sel) v(gp) v(gn) v(ds) v(vdd) i(vsp) i(vcell) i(vclk)
tran 20p 990n

* ----------------------------------------------------------------------------
* Per transition
* ----------------------------------------------------------------------------
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let dgp = v(gp) - v(gn)
let cross_max = 0
let cross_vmin = 10
let dip_max = 0
let early_max = 0
let sel_max = 0
let low_max = 0
let margin_min = 10
let settle_max = 0
let rise_max = 0
let drop_max = 0
meas tran low_ref find v(gp) at=200n

foreach k 2 3 4 5
  let kr = $k - 1
  meas tran tfall when v(clk)=$&half fall=$k
  meas tran trise when v(clk)=$&half rise=$&kr
  meas tran tsel when v(sel)=$&half cross=$&kr

  * crossing after CLK falling
  let tend = tfall + 40n
  let tdx = tfall - 2n
  meas tran tx when dgp=0 cross=1 td=$&tdx
  meas tran vx find v(gp) at=$&tx
  let dt = tx - tfall
  if dt > cross_max
    let cross_max = dt
  end
  if vx < cross_vmin
    let cross_vmin = vx
  end

  * rising gate 10 to 90%, falling gate down its first 0.2 V
  meas tran gpend find v(gp) at=$&tend
  if gpend > half
    let rising = v(gp)
    let falling = v(gn)
  else
    let rising = v(gn)
    let falling = v(gp)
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

  * movement before CLK falling, from CLK rising and from the SEL edge
  foreach node gp gn
    meas tran hi max v($node) from=$&trise to=$&tfall
    meas tran lo min v($node) from=$&trise to=$&tfall
    let move = hi - lo
    if move > early_max
      let early_max = move
    end
    meas tran hi max v($node) from=$&tsel to=$&tfall
    meas tran lo min v($node) from=$&tsel to=$&tfall
    let move = hi - lo
    if move > sel_max
      let sel_max = move
    end
  end

  * low level one cycle on, against the common node
  let tlate = tfall + 190n
  meas tran lp find v(gp) at=$&tlate
  meas tran ln find v(gn) at=$&tlate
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
* Power and clock pin
* ----------------------------------------------------------------------------
* Four whole cycles from just before the first moving edge
meas tran icell avg i(vcell) from=105n to=886.2n
meas tran qclk integ i(vclk) from=302n to=306n

let cross_ns = cross_max * 1e9
let cross_v = cross_vmin
let low_v = low_max
let off_margin_v = margin_min
let d_dip_mv = dip_max * 1e3
let early_mv = early_max * 1e3
let sel_mv = sel_max * 1e3
let settle_ns = settle_max * 1e9
let rise_ns = rise_max * 1e9
let drop_ns = drop_max * 1e9
let cell_uw = -icell * vsup * 1e6
let clk_ff = -qclk / vsup * 1e15
echo "cross_ns = $&cross_ns"
echo "cross_v = $&cross_v"
echo "low_v = $&low_v"
echo "off_margin_v = $&off_margin_v"
echo "d_dip_mv = $&d_dip_mv"
echo "early_mv = $&early_mv"
echo "sel_mv = $&sel_mv"
echo "settle_ns = $&settle_ns"
echo "rise_ns = $&rise_ns"
echo "drop_ns = $&drop_ns"
echo "cell_uw = $&cell_uw"
echo "clk_ff = $&clk_ff"
rusage everything
.endc
.end
