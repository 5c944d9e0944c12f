* Two elements of henna_sinks as an extracted netlist might give them:
* instances renumbered, upper case, continuation lines, drain and source in
* either order, one sink in two parallel devices, a dummy and a parasitic
* capacitor.
.SUBCKT henna_sinks VSS VBN VBC D1 D2
X4 VSS VBN mid1 VSS sg13_lv_nmos w=3.5u l=9u
X1 D2 VBC mid2
+ VSS sg13_lv_nmos w=6u l=2u
X0 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u
X3 mid1 VBC D1 VSS sg13_lv_nmos w=6u l=2u
X6 mid1 VBN VSS VSS sg13_lv_nmos w=3.5u l=9u
X2 VSS VBN mid2 VSS sg13_lv_nmos w=7u l=9u
Cw0 D1 VSS 1.5f
.ENDS
