henna-steer conduction: one element's switch pair under the top level's loads
* ============================================================================
* conduction.sp   switch drive through a transition, 63 units on one side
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

* Time step. These sources carry no voltage; their edges, every 20 ps for
* 4 ns from 0.3 ns before each measured CLK falling edge, hold the step
* through the write and the gates' crossing, and elsewhere it may grow to
* 1 ns.
vstep2  step2 0 pulse(0 0 205.0125n 20p 20p 20p 80p 50)
rstep2  step2 0 1meg
vstep3  step3 0 pulse(0 0 400.325n 20p 20p 20p 80p 50)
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
* each way.
vsel    sel_src 0 pwl(0 0
+  108.000n 0 108.020n {vdd}  303.312n {vdd} 303.332n 0)
rsel    sel_src sel_in 50
xbuf    sel sel_in vdd 0 sg13g2_buf_1
cwsel   sel 0 20f

* ----------------------------------------------------------------------------
* Element under test
* ----------------------------------------------------------------------------
rwd     ds d1 20
cwd     ds 0 20f
xel     vdd_cell 0 p_d sel ds outp outn henna_element

* ----------------------------------------------------------------------------
* Bias and the array
* ----------------------------------------------------------------------------
* Unit 1 is the element's sink. The other 63 units' drains go to one output
* through rside_p or rside_n, as in the top level at codes 63 and 64 or 0
* and 1, where the two sides share the 64 units. The drain's track inside
* the drawn array carries 23.4 fF (henna_sinks, extracted).
iref    vdd iref 10u
ciref   iref 0 100f
xbias   vdd 0 iref vbn vbc henna_bias
xsinks  0 vbn vbc d1
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest
+ henna_sinks
cwarray d1 0 23.4f
.include $ROOT/build/stimulus/bias.inc

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
rside_p rest outp 1
rside_n rest outn 1e12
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
* The PSP model's own Vgs and Vth of every switch finger, found by its
* connections in the netlist of this run (henna.post conduction). setcs
* keeps the command's case, which set would lower.
setcs probes = ( `env PYTHONPATH=$ROOT python3 -m henna.netlist probes cells.spice xel` )
set wr_singlescale
set wr_vecnames
save v(clk) $probes

* The other units on OUTP: the element joins them at the 2nd falling edge
tran 20p 595n 0 1n
wrdata switches_outp.dat v(clk) $probes

* The other units on OUTN: the element leaves them at the 2nd falling edge
alter rside_p 1e12
alter rside_n 1
tran 20p 595n 0 1n
wrdata switches_outn.dat v(clk) $probes
rusage everything
.endc
.end
