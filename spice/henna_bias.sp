* ============================================================================
* henna_bias.sp   reference mirror and wide-swing cascode bias
* ============================================================================

.subckt henna_bias VDD VSS IREF VBN VBC

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------
* IREF is the reference gate. The replica cascode, 1.25 unit cascodes at the
* same current density, holds the reference drain at the sinks' drain level.
* Its own drain is the reference gate, so it sits just below saturation. That
* is harmless because the mirror ratio is set by the reference device alone.
xcrep IREF vbc_gen ref_drain VSS sg13_lv_nmos w=7.5u l=2u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* Reference device, 8 in series by 10 fingers of the 7 x 9 um unit sink:
* W/L of 1.25 units at the unit's Vgs - Vth, so 10 uA gives 8 uA units, and
* 5,040 um2 of gate, which holds its flicker noise times the array gm to
* 2.6 nA in band (bias_noise at tt, extracted array). One device of 1.25
* units (79 um2) gives 20.4 nA from the reference alone (noise at tt, the
* planted fault small_reference).
xref1 ref_drain IREF ref_s1 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref2 ref_s1    IREF ref_s2 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref3 ref_s2    IREF ref_s3 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref4 ref_s3    IREF ref_s4 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref5 ref_s4    IREF ref_s5 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref6 ref_s5    IREF ref_s6 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref7 ref_s6    IREF ref_s7 VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u
xref8 ref_s7    IREF VSS    VSS sg13_lv_nmos w=70u l=9u ng=10 as=15.4p ad=13.3p ps=88.4u pd=73.8u

* ----------------------------------------------------------------------------
* Sink gate filter
* ----------------------------------------------------------------------------
* 500 ohm, whose thermal noise reaches the output through the whole array gm,
* adds about 1.6 nA in band. The reference device's 1/gm (about 13 kohm) and
* the gate capacitance on both sides of the resistor put the gate line's pole
* at 207 kHz at typical (bias_noise, extracted array). The four 1 pF capacitors take the
* sinks' drain kicks.
xrfilt  IREF VBN VSS rppd w=2u l=3.6u b=0
xcfilt1 VBN VSS cap_cmim w=25.77u l=25.77u
xcfilt2 VBN VSS cap_cmim w=25.77u l=25.77u
xcfilt3 VBN VSS cap_cmim w=25.77u l=25.77u
xcfilt4 VBN VSS cap_cmim w=25.77u l=25.77u

* ----------------------------------------------------------------------------
* Cascode gate
* ----------------------------------------------------------------------------
* VBC is the gate-source voltage of a diode at the cascode's length family,
* run at 13 times the cascode's current density, so the sinks' drains sit at
* their own Vdsat plus a margin that follows it over process and temperature.
* A fixed IR drop cannot do this, because the sink's Vdsat rises from 0.19 V
* cold to 0.28 V hot while the drop follows the resistor corner. The diode
* takes 8 uA from a unit-sized mirror on VBN through a PMOS mirror, so VBC
* does not depend on the supply. Worst margins over Vdsat at codes 64 and 0
* (headroom, extracted array, every corner at both temperature and supply
* ends, and the crossings):
*   diode 0.9 / 4 um       sink 72 mV (ff, 1.08 V, -40 C), cascode 67 mV
*                          (ss, 1.08 V, 85 C); 0.8 um leaves the cascode
*                          47 mV and 1.0 um leaves the sink 55 mV. Two
*                          strings of two give four times the area at the
*                          same W/L, which holds the branch's flicker noise
*                          at the output to 1.3 nA at tt.
*   PMOS 32 / 8 um         67 mV over its own Vdsat at ss, 1.08 V, 85 C
*                          (schematic operating point), where 8 / 4 um kept
*                          only 13 mV; the long channel is for flicker noise
*   mirror 7 / 9 um        one unit sink, so its current tracks the units
xmirror pmirror VBN VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xpdiode pmirror pmirror VDD VDD sg13_lv_pmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xpout   vbc_gen pmirror VDD VDD sg13_lv_pmos w=32u l=8u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xcgen1  vbc_gen vbc_gen cgen_a VSS sg13_lv_nmos w=0.9u l=4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xcgen2  cgen_a  vbc_gen VSS    VSS sg13_lv_nmos w=0.9u l=4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xcgen3  vbc_gen vbc_gen cgen_b VSS sg13_lv_nmos w=0.9u l=4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xcgen4  cgen_b  vbc_gen VSS    VSS sg13_lv_nmos w=0.9u l=4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* Cascode gate filter
* No DC current flows here. The RC keeps wideband noise and the cascodes'
* drain kicks off the gate line. Its pole is far above the audio band.
xrcasc vbc_gen VBC VSS rppd w=1u l=20u b=0
xccasc VBC  VSS cap_cmim w=25.77u l=25.77u

.ends henna_bias
