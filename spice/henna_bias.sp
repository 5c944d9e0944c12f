* ============================================================================
* henna_bias.sp   reference mirror and wide-swing cascode bias
* ============================================================================

* VDD feeds only the reference source outside this block.
.subckt henna_bias VDD VSS IREF VBN VBC

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* IREF drops 0.22 V (21.7 kohm at 10 uA) from the cascode gates to the
* reference gate, which sets the sink drains at about Vdsat + 50 mV with no
* second current branch.
xrshift IREF ref_gate VSS rppd w=1u l=84u b=0

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------
* Replica cascode, 1.25 unit cascodes at the same current density. Its drain
* is the reference gate, so it sits just below saturation. That is harmless
* because the mirror ratio is set by the reference device alone.
xcrep ref_gate IREF ref_drain VSS sg13_lv_nmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* Reference device, 8 in series by 10 fingers of the 7 x 9 um unit sink:
* W/L of 1.25 units at the unit's Vgs - Vth, so 10 uA gives 8 uA units, and
* 5,040 um2 of gate, which holds its flicker noise times the array gm to
* 2.6 nA in band (bias_noise at tt, schematic) where a 78 um2 device would
* give about 18 nA.
xref1 ref_drain ref_gate ref_s1 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref2 ref_s1    ref_gate ref_s2 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref3 ref_s2    ref_gate ref_s3 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref4 ref_s3    ref_gate ref_s4 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref5 ref_s4    ref_gate ref_s5 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref6 ref_s5    ref_gate ref_s6 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref7 ref_s6    ref_gate ref_s7 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref8 ref_s7    ref_gate VSS    VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u

* ----------------------------------------------------------------------------
* Sink gate filter
* ----------------------------------------------------------------------------
* 500 ohm, whose thermal noise reaches the output through the whole array gm,
* adds about 1.6 nA in band. The reference device's 1/gm (about 13 kohm) and
* the gate capacitance on both sides of the resistor put the gate line's pole
* near 190 kHz at typical (schematic). The four 1 pF capacitors take the
* sinks' drain kicks.
xrfilt  ref_gate VBN VSS rppd w=2u l=3.6u b=0
xcfilt1 VBN VSS cap_cmim w=25.77u l=25.77u
xcfilt2 VBN VSS cap_cmim w=25.77u l=25.77u
xcfilt3 VBN VSS cap_cmim w=25.77u l=25.77u
xcfilt4 VBN VSS cap_cmim w=25.77u l=25.77u

* ----------------------------------------------------------------------------
* Cascode gate filter
* ----------------------------------------------------------------------------
* No DC current flows here, so VBC equals IREF. The RC keeps edges on the
* reference source off the cascode gate line.
xrcasc IREF VBC VSS rppd w=1u l=20u b=0
xccasc VBC  VSS cap_cmim w=25.77u l=25.77u

.ends henna_bias
