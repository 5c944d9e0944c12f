* ============================================================================
* henna_element.sp   retiming cell and switch pair of one element
* ============================================================================

* P is a write pulse of 0.5 to 1.2 ns that the clock driver makes at each CLK
* falling edge. SEL, launched by the logic at CLK rising, has been steady for
* half a period by then and stays so for another half, so the cell takes
* SEL on CLK falling and no edge of SEL can pass through it elsewhere.
*
* Every device sits in this subcircuit itself, not in a subcircuit of its
* own, so that the cell's nodes keep their names in the extracted element
* (an extracted xlat.sp would become xlat_sp) and one set of nodesets serves
* both netlists.
.subckt henna_element VDD VSS P SEL D OUTP OUTN

* ----------------------------------------------------------------------------
* Select complement
* ----------------------------------------------------------------------------
* Minimum devices, so the SEL pin is about 1 fF
xsbp  selb SEL  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbn  selb SEL  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Write stacks, on only during P
* ----------------------------------------------------------------------------
* sp low turns gp on, sn low turns gn on. One clocked device at the shared
* foot serves both stacks. With the clocked device on the latch nodes
* instead, each pulse kicked sp and sn in all 64 cells, and the switch gates
* pumped VBC 21 mV off its level over the first microseconds of a ramp.
* With these sizes the stack flips the slave 0.20 ns into a 0.99 ns pulse at
* ss, 1.08 V, -40 C at the far end of a branch (element, extracted, CI run
* of a564d1b).
xwpd  sp   SEL  foot VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwnd  sn   selb foot VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwe   foot P    VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Slave latch
* ----------------------------------------------------------------------------
* Holds the cell's state statically between pulses, so a static testbench
* sets it with a .nodeset of sp and sn (sp low for SEL = 1). Long PMOS so
* that the write stacks override it.
xslpp sp   sn   VDD  VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslpn sp   sn   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslnp sn   sp   VDD  VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslnn sn   sp   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* The slave pulls the rising output up at once, while the other output can
* only fall through a stack gated by the rising one. The stack's top device
* is long and narrow, so that output falls slowly and is still near VDD
* when the rising one has come within the on switch's overdrive (67 to
* 118 mV) of VDD: one switch is above threshold at every instant of a
* transition. The bottom device of each stack is gated by the output it
* pulls down, so its drive fades near one threshold. A long PMOS diode
* from VDD feeds the low output a fraction of a microamp against it, which
* holds the low level over the cycle instead of letting it leak away. The
* high output turns its own diode off. Sizes, for one switch gate of 3 um2
* with its wire:
*   pull-up PMOS 0.8 um      gate rises 10 to 90 % in 0.28 ns at slow
*                            (cell_timing, schematic)
*   stack NMOS 0.15 / 3 um   the gates cross 22 to 26 mV under VDD, at
*                            1.05 V at slow (element, extracted); with
*                            0.3 / 0.13 um they crossed low enough that both
*                            switches were under threshold at every
*                            transition
*   bottom NMOS 1 / 0.5 um   the long channel keeps its threshold, and with
*                            it the low level, 0.24 V or more below the
*                            common node
*   diode PMOS 0.15 / 10 um  a fraction of a microamp, low level 0.19 V
*                            (fast) to 0.34 V (slow) one cycle on
xgpp  gp   sp   VDD  VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xgpn  gp   gn   gpx  VSS sg13_lv_nmos w=0.15u l=3u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgpl  gpx  gp   VSS  VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpb  gp   gp   VDD  VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xgnp  gn   sn   VDD  VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xgnn  gn   gp   gnx  VSS sg13_lv_nmos w=0.15u l=3u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgnl  gnx  gn   VSS  VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnb  gn   gn   VDD  VDD sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Switch pair
* ----------------------------------------------------------------------------
* 4 / 0.75 um, two fingers. Through a transition the common node holds the
* level that the leaving switch set while the gates cross under VDD, so the
* leaving switch keeps its steady Vgs - Vth less that drop. At 0.75 um the
* on switch runs at 67 mV or more when cold, and the larger switch drive
* stays 11.8 mV or more above zero at 1.32 V, -40 C with the other 63 units
* on either side (conduction, extracted). At 0.5 um it ran at 49 mV and both
* switches fell under threshold together there; 1 um kept 29 mV but cost
* 10 mV of the cascode's headroom at ss, 85 C, 1.08 V (schematic). The
* fingers share the drain, so each output line carries half the junction.
xswp  OUTP gp   D    VSS sg13_lv_nmos w=4u    l=0.75u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswn  OUTN gn   D    VSS sg13_lv_nmos w=4u    l=0.75u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends henna_element
