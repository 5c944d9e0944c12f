* Two units of henna_sinks as Magic's resistance extraction names them, with
* one dummy. Written by hand for tests/test_ground.py.

.subckt henna_sinks VSS VBN VBC D1 D2
X0 D1.t0 VBC.t1 a_100_200.t1 w_1_1.t0 sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=2u
X1 VSS.t3 VBN.t2 a_100_200.t0 w_1_1.t1 sg13_lv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=9u
X2 a_300_200.t0 VBC.t4 D2.t0 w_1_1.t2 sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u
+ w=6u l=2u
X3 a_300_200.t1 VBN.t5 VSS.t7 w_1_1.t3 sg13_lv_nmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=9u
X4 VSS.t9 VSS.t8 VSS.t10 w_1_1.t4 sg13_lv_nmos ad=2.38p pd=14.68u as=0 ps=0 w=7u l=9u
R0 VSS VSS.n0 10
R1 VSS.n0 VSS.t3 0.5
R2 VSS.n0 VSS.t7 25
R3 VSS.t7 VSS.t9 1.5
R4 VSS.t9 VSS.t8 0.2
R5 VSS.t9 VSS.t10 0.2
R6 D1 D1.t0 2.2
R7 D2.t0 D2 2.2
R8 VBN VBN.t2 40
R9 VBN.t2 VBN.t5 40
R10 VBC VBC.t1 40
R11 VBC.t1 VBC.t4 40
R12 w_1_1.t0 w_1_1.t1 128.7
R13 w_1_1.t1 w_1_1.t2 61.7
C0 VBN VSS 1.5f
.ends
