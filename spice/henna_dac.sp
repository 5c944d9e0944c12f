* ============================================================================
* henna_dac.sp   henna_steer with its select logic in d_cosim
* ============================================================================

.subckt henna_dac VDD VSS VDDLP VDDLN IREF CLK RST_N FREEZE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 OUTP OUTN

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
ainputs [FREEZE RST_N CLK CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ [freeze_d rst_n_d clk_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ henna_input
.model henna_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* ----------------------------------------------------------------------------
* Select logic
* ----------------------------------------------------------------------------
* The node lists follow the wrapper's vectors from the most significant bit:
* inputs {freeze, rst_n, clk, code[6:0]}, outputs {ptr[5:0], sel[63:0]}.
* sel[k-1] selects element k, so the output list ends with element 1.
* The model delay stands for the flip-flops' clock-to-output time.
* $ROOT is replaced by the sign-off tool, in included files as well. ngspice
* runs on when the library fails to load, and only its 'failed to load'
* message, which sign-off counts as an error, shows it.
acosim [freeze_d rst_n_d clk_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ sel_d64 sel_d63 sel_d62 sel_d61 sel_d60 sel_d59 sel_d58 sel_d57
+ sel_d56 sel_d55 sel_d54 sel_d53 sel_d52 sel_d51 sel_d50 sel_d49
+ sel_d48 sel_d47 sel_d46 sel_d45 sel_d44 sel_d43 sel_d42 sel_d41
+ sel_d40 sel_d39 sel_d38 sel_d37 sel_d36 sel_d35 sel_d34 sel_d33
+ sel_d32 sel_d31 sel_d30 sel_d29 sel_d28 sel_d27 sel_d26 sel_d25
+ sel_d24 sel_d23 sel_d22 sel_d21 sel_d20 sel_d19 sel_d18 sel_d17
+ sel_d16 sel_d15 sel_d14 sel_d13 sel_d12 sel_d11 sel_d10 sel_d9
+ sel_d8 sel_d7 sel_d6 sel_d5 sel_d4 sel_d3 sel_d2 sel_d1]
+ henna_logic
.model henna_logic d_cosim simulation="$ROOT/build/henna_select_cosim.so" delay=300p

* ----------------------------------------------------------------------------
* Select lines
* ----------------------------------------------------------------------------
* The bridge ramps stand for the flip-flop output edges. Each line then has
* a kit buffer, so the edges that reach henna_steer come from transistors.
aoutputs
+ [sel_d1 sel_d2 sel_d3 sel_d4 sel_d5 sel_d6 sel_d7 sel_d8
+ sel_d9 sel_d10 sel_d11 sel_d12 sel_d13 sel_d14 sel_d15 sel_d16
+ sel_d17 sel_d18 sel_d19 sel_d20 sel_d21 sel_d22 sel_d23 sel_d24
+ sel_d25 sel_d26 sel_d27 sel_d28 sel_d29 sel_d30 sel_d31 sel_d32
+ sel_d33 sel_d34 sel_d35 sel_d36 sel_d37 sel_d38 sel_d39 sel_d40
+ sel_d41 sel_d42 sel_d43 sel_d44 sel_d45 sel_d46 sel_d47 sel_d48
+ sel_d49 sel_d50 sel_d51 sel_d52 sel_d53 sel_d54 sel_d55 sel_d56
+ sel_d57 sel_d58 sel_d59 sel_d60 sel_d61 sel_d62 sel_d63 sel_d64]
+ [sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sel_a16
+ sel_a17 sel_a18 sel_a19 sel_a20 sel_a21 sel_a22 sel_a23 sel_a24
+ sel_a25 sel_a26 sel_a27 sel_a28 sel_a29 sel_a30 sel_a31 sel_a32
+ sel_a33 sel_a34 sel_a35 sel_a36 sel_a37 sel_a38 sel_a39 sel_a40
+ sel_a41 sel_a42 sel_a43 sel_a44 sel_a45 sel_a46 sel_a47 sel_a48
+ sel_a49 sel_a50 sel_a51 sel_a52 sel_a53 sel_a54 sel_a55 sel_a56
+ sel_a57 sel_a58 sel_a59 sel_a60 sel_a61 sel_a62 sel_a63 sel_a64]
+ henna_output
.model henna_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

xbuf1  sel1  sel_a1  VDD VSS sg13g2_buf_1
xbuf2  sel2  sel_a2  VDD VSS sg13g2_buf_1
xbuf3  sel3  sel_a3  VDD VSS sg13g2_buf_1
xbuf4  sel4  sel_a4  VDD VSS sg13g2_buf_1
xbuf5  sel5  sel_a5  VDD VSS sg13g2_buf_1
xbuf6  sel6  sel_a6  VDD VSS sg13g2_buf_1
xbuf7  sel7  sel_a7  VDD VSS sg13g2_buf_1
xbuf8  sel8  sel_a8  VDD VSS sg13g2_buf_1
xbuf9  sel9  sel_a9  VDD VSS sg13g2_buf_1
xbuf10 sel10 sel_a10 VDD VSS sg13g2_buf_1
xbuf11 sel11 sel_a11 VDD VSS sg13g2_buf_1
xbuf12 sel12 sel_a12 VDD VSS sg13g2_buf_1
xbuf13 sel13 sel_a13 VDD VSS sg13g2_buf_1
xbuf14 sel14 sel_a14 VDD VSS sg13g2_buf_1
xbuf15 sel15 sel_a15 VDD VSS sg13g2_buf_1
xbuf16 sel16 sel_a16 VDD VSS sg13g2_buf_1
xbuf17 sel17 sel_a17 VDD VSS sg13g2_buf_1
xbuf18 sel18 sel_a18 VDD VSS sg13g2_buf_1
xbuf19 sel19 sel_a19 VDD VSS sg13g2_buf_1
xbuf20 sel20 sel_a20 VDD VSS sg13g2_buf_1
xbuf21 sel21 sel_a21 VDD VSS sg13g2_buf_1
xbuf22 sel22 sel_a22 VDD VSS sg13g2_buf_1
xbuf23 sel23 sel_a23 VDD VSS sg13g2_buf_1
xbuf24 sel24 sel_a24 VDD VSS sg13g2_buf_1
xbuf25 sel25 sel_a25 VDD VSS sg13g2_buf_1
xbuf26 sel26 sel_a26 VDD VSS sg13g2_buf_1
xbuf27 sel27 sel_a27 VDD VSS sg13g2_buf_1
xbuf28 sel28 sel_a28 VDD VSS sg13g2_buf_1
xbuf29 sel29 sel_a29 VDD VSS sg13g2_buf_1
xbuf30 sel30 sel_a30 VDD VSS sg13g2_buf_1
xbuf31 sel31 sel_a31 VDD VSS sg13g2_buf_1
xbuf32 sel32 sel_a32 VDD VSS sg13g2_buf_1
xbuf33 sel33 sel_a33 VDD VSS sg13g2_buf_1
xbuf34 sel34 sel_a34 VDD VSS sg13g2_buf_1
xbuf35 sel35 sel_a35 VDD VSS sg13g2_buf_1
xbuf36 sel36 sel_a36 VDD VSS sg13g2_buf_1
xbuf37 sel37 sel_a37 VDD VSS sg13g2_buf_1
xbuf38 sel38 sel_a38 VDD VSS sg13g2_buf_1
xbuf39 sel39 sel_a39 VDD VSS sg13g2_buf_1
xbuf40 sel40 sel_a40 VDD VSS sg13g2_buf_1
xbuf41 sel41 sel_a41 VDD VSS sg13g2_buf_1
xbuf42 sel42 sel_a42 VDD VSS sg13g2_buf_1
xbuf43 sel43 sel_a43 VDD VSS sg13g2_buf_1
xbuf44 sel44 sel_a44 VDD VSS sg13g2_buf_1
xbuf45 sel45 sel_a45 VDD VSS sg13g2_buf_1
xbuf46 sel46 sel_a46 VDD VSS sg13g2_buf_1
xbuf47 sel47 sel_a47 VDD VSS sg13g2_buf_1
xbuf48 sel48 sel_a48 VDD VSS sg13g2_buf_1
xbuf49 sel49 sel_a49 VDD VSS sg13g2_buf_1
xbuf50 sel50 sel_a50 VDD VSS sg13g2_buf_1
xbuf51 sel51 sel_a51 VDD VSS sg13g2_buf_1
xbuf52 sel52 sel_a52 VDD VSS sg13g2_buf_1
xbuf53 sel53 sel_a53 VDD VSS sg13g2_buf_1
xbuf54 sel54 sel_a54 VDD VSS sg13g2_buf_1
xbuf55 sel55 sel_a55 VDD VSS sg13g2_buf_1
xbuf56 sel56 sel_a56 VDD VSS sg13g2_buf_1
xbuf57 sel57 sel_a57 VDD VSS sg13g2_buf_1
xbuf58 sel58 sel_a58 VDD VSS sg13g2_buf_1
xbuf59 sel59 sel_a59 VDD VSS sg13g2_buf_1
xbuf60 sel60 sel_a60 VDD VSS sg13g2_buf_1
xbuf61 sel61 sel_a61 VDD VSS sg13g2_buf_1
xbuf62 sel62 sel_a62 VDD VSS sg13g2_buf_1
xbuf63 sel63 sel_a63 VDD VSS sg13g2_buf_1
xbuf64 sel64 sel_a64 VDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Analog top
* ----------------------------------------------------------------------------
xsteer VDD VSS VDDLP VDDLN IREF CLK
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48
+ sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64
+ OUTP OUTN henna_steer

.ends henna_dac
