* ============================================================================
* henna_latch.sp   retiming cell driving one switch pair
* ============================================================================

.subckt henna_latch VDD VSS CLK SEL GP GN

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
* Minimum inverter on the pin, so 64 cells add about 60 fF to the driver.
xckbn ckb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xckbp ckb CLK VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xckn  ck  ckb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xckp  ck  ckb VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Master latch, transparent while CLK is high
* ----------------------------------------------------------------------------
* m follows SEL and mb is its complement. With CLK low the loop mb -> m -> mb
* holds statically and decides the cell, so a static testbench sets its state
* with a .nodeset of m and mb (m high for SEL = 1). Set GP and GN to match as
* well. With m and mb alone the first Newton pass fails from about 8 cells on
* at ss and ff, and the gmin stepping that follows loses every latch state.

* clocked input stage, minimum devices, so the SEL pin is about 0.85 fF
xmip1 mi1 SEL VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip2 mb  ckb mi1 VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin2 mb  ck  mi2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmin1 mi2 SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* forward inverter
xmbp  m   mb  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbn  m   mb  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clocked feedback, on while CLK is low
xmfp1 mf1 m   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfp2 mb  ck  mf1 VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfn2 mb  ckb mf2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfn1 mf2 m   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Set and reset, active low, only while CLK is low
* ----------------------------------------------------------------------------
* sp = NAND(m, ckb, GN) sets GP and sn = NAND(mb, ckb, GP) sets GN, so each
* fires only while its own output is still low and ends once the other output
* has fallen. An element that keeps its state sees no edge on sp or sn. A set
* that followed the clock would kick the on switch's gate at every clock edge
* through the set PMOS, 0.66 LSB at the output with all 64 elements on one
* side (step, typical process, -40 C, schematic). Both are high while CLK is
* high, so the output latch holds and SEL cannot reach it.
*
* The output-gated NMOS sits next to the set node, so an element that holds
* its state keeps the clocked inner node off it. The three-device stacks are
* 0.4 um wide, and the switch gate still rises in 0.27 ns (sizes below).
xsppd sp  m   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsppc sp  ckb VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsppo sp  GN  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xspno sp  GN  spw VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xspnc spw ckb spx VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xspnd spx m   VSS VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

xsnpd sn  mb  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsnpc sn  ckb VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsnpo sn  GP  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsnno sn  GP  snw VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsnnc snw ckb snx VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsnnd snx mb  VSS VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Output latch, cross-coupled NAND pair
* ----------------------------------------------------------------------------
* GP = NAND(sp, GN) and GN = NAND(sn, GP). A set pulls its output up at once,
* while the other output can only fall through a stack gated by the one that
* is rising, so the crossing lies near VDD and both switches conduct through
* every transition.
*
* The bottom device of each stack is gated by the output it pulls down, so
* its drive fades as that output nears one threshold. A long PMOS diode from
* VDD feeds the low output about 0.3 uA against it, which holds the low level
* one cycle on at 0.18 to 0.34 V over the corners (cell_timing, schematic).
* The high output turns its own diode off.
*
* Sizes, for one switch gate of about 30 fF with its wire (cell_timing,
* schematic, slow corner: ss, 1.08 V, -40 C):
*   set PMOS 0.8 um        gate rises 10 to 90% in 0.27 ns
*   hold PMOS 0.6 um       neither gate moves more than 3.4 mV between
*                          CLK rising and CLK falling
*   stack NMOS 0.5 um      falling gate 0.2 V down 0.62 ns after CLK falling
*   bottom NMOS 1 / 0.5 um the long channel keeps its threshold, and with it
*                          the low level, 0.25 V below the common node
*   diode PMOS 0.15 / 10 um about 0.3 uA at tt
* The set NMOS sits below the one gated by the other output, so the set's
* inner node stays off the output that holds.

* GP side
xgpps GP  sp  VDD VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xgpph GP  GN  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgpno GP  GN  gpx VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xgpns gpx sp  gpy VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xgpnl gpy GP  VSS VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xgpbl GP  GP  VDD VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GN side
xgnps GN  sn  VDD VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xgnph GN  GP  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgnno GN  GP  gnx VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xgnns gnx sn  gny VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xgnnl gny GN  VSS VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xgnbl GN  GN  VDD VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends henna_latch
