* The cells of bench units
.subckt henna_bias VDD VSS IREF VBN VBC
.ends
.subckt henna_sinks VSS VBN VBC D1 D64
.ends
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
.subckt sg13g2_inv_8 Y A VDD VSS
.ends
.subckt henna_latch VDD VSS CLK SEL GP GN
.ends
.subckt henna_switch D GP GN OUTP OUTN VSS
.ends
.subckt henna_load VDDLP VDDLN OUTP OUTN VSS
.ends
