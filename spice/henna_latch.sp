* ============================================================================
* henna_latch.sp   retiming cell driving one switch pair
* ============================================================================

* P is a write pulse of 0.3 to 0.5 ns that the clock driver makes at each CLK
* falling edge. SEL, launched by the logic at CLK rising, has been steady for
* half a period by then and stays so for another half, so the cell takes
* SEL on CLK falling and no edge of SEL can pass through it elsewhere.
.subckt henna_latch VDD VSS P SEL GP GN

* ----------------------------------------------------------------------------
* Select complement
* ----------------------------------------------------------------------------
* Minimum devices, so the SEL pin is about 1 fF
xsbp  selb SEL  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbn  selb SEL  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Write stacks, on only during P
* ----------------------------------------------------------------------------
* sp low turns GP on, sn low turns GN on. One clocked device at the shared
* foot serves both stacks. With the clocked device on the latch nodes
* instead, each pulse kicked sp and sn in all 64 cells, and the switch gates
* pumped VBC 21 mV off its level over the first microseconds of a ramp.
* With these sizes the stack flips the slave 0.16 ns into a 0.47 ns pulse at
* ss, 1.08 V, -40 C (cell_timing, schematic).
xwpd  sp   SEL  foot VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwnd  sn   selb foot VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwe   foot P    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Slave latch
* ----------------------------------------------------------------------------
* Holds the cell's state statically between pulses, so a static testbench
* sets it with a .nodeset of sp and sn (sp low for SEL = 1). Long PMOS so
* that the write stacks override it.
xslpp sp  sn   VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslpn sp  sn   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslnp sn  sp   VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslnn sn  sp   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* The slave pulls the rising output up at once, while the other output can
* only fall through a stack gated by the rising one, so the crossing lies
* near VDD and both switches conduct through every transition. The bottom
* device of each stack is gated by the output it pulls down, so its drive
* fades near one threshold. A long PMOS diode from VDD feeds the low output
* a fraction of a microamp against it, which holds the low level over the
* cycle instead of letting it leak away. The high output turns its own
* diode off. Sizes, for one switch gate of about 30 fF with its wire
* (cell_timing, schematic):
*   pull-up PMOS 0.8 um      gate rises 10 to 90 % in 0.48 ns at slow
*   stack NMOS 0.3 um        crosses at 0.93 V at slow, where 0.5 um
*                            crossed at 0.90 V in the cell's first form
*   bottom NMOS 1 / 0.5 um   the long channel keeps its threshold, and with
*                            it the low level, 0.24 V or more below the
*                            common node
*   diode PMOS 0.15 / 10 um  a fraction of a microamp, low level 0.19 V
*                            (fast) to 0.34 V (slow) one cycle on
xgpp  GP  sp   VDD VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xgpn  GP  GN   gpx VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgpl  gpx GP   VSS VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xgpb  GP  GP   VDD VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xgnp  GN  sn   VDD VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xgnn  GN  GP   gnx VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgnl  gnx GN   VSS VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xgnb  GN  GN   VDD VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends henna_latch
