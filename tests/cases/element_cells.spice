* henna_element as signoff writes it into cells.spice, cut down
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 Y VSS 9f
.ends sg13g2_inv_1
.subckt henna_element VDD VSS P SEL D OUTP OUTN
X11 VDD gp gp VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=10u
X12 OUTP gp D VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u
X8 D gn OUTN VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u
+ w=2u l=0.5u
Cw1 gp VSS 2.5e-15
Cw2 VDD gp 0.25f
Cw3 gn gp 1e-15
Cw4 gn VSS 4e-15
Cw5 OUTN gn 0.5f
Cw6 P VSS 1.8e-15
.ends henna_element
