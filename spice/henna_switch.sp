* ============================================================================
* henna_switch.sp   differential NMOS steering pair
* ============================================================================

.subckt henna_switch D GP GN OUTP OUTN VSS

* 4 / 0.5 um, two fingers. At ss, 1.08 V and -40 C the on device passes 8 uA
* with its source D at 0.58 V and its drain at the 0.74 V output, so it needs
* 0.50 V of gate drive (cell_timing, schematic). The 0.5 um channel needs less
* of it than the minimum length at this width, and 2 um2 of gate keeps the
* common node fast. The fingers share the drain, so each output line carries
* half the junction.
xswp OUTP GP D VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswn OUTN GN D VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends henna_switch
