* Two elements of henna_sinks as an extracted netlist might name them:
* instances renumbered, upper case, continuation lines, one sink in two
* parallel devices with drain and source swapped in one, a dummy and a
* parasitic capacitor.
.SUBCKT henna_sinks VSS VBN VBC D1 D2
X7 a_10_20# VBN VSS VSS sg13_lv_nmos w=3.5u l=9u
X3 D2 VBC a_40_20#
+ VSS sg13_lv_nmos w=6u l=2u
X0 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u
X5 D1 VBC a_10_20# VSS sg13_lv_nmos w=6u l=2u
X9 VSS VBN a_10_20# VSS sg13_lv_nmos w=3.5u l=9u
X2 a_40_20# VBN VSS VSS sg13_lv_nmos w=7u l=9u
C0 D1 VSS 1.5f
.ENDS
