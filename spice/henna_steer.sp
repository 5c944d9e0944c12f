* ============================================================================
* henna_steer.sp   analog top: bias, array, cells, loads, clock
* ============================================================================

.subckt henna_steer VDD VSS VDDLP VDDLN IREF CLK
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32
+ SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48
+ SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 SEL64
+ OUTP OUTN

* ----------------------------------------------------------------------------
* Bias and unit sinks
* ----------------------------------------------------------------------------
xbias VDD VSS IREF vbn_bias vbc_bias henna_bias

* Routes from the bias block to the array edge, about 100 um each. The gate
* lines along the rows are part of the drawn array.
rwvbn vbn_bias vbn 2
cwvbn vbn VSS 20f
rwvbc vbc_bias vbc 2
cwvbc vbc VSS 20f

xsinks VSS vbn vbc
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
+ d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48
+ d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 d64
+ henna_sinks

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------
* The write pulse reaches the cells in four branches of 16 cells.
xclock VDD VSS CLK p_drv henna_clock

* Each branch is about 250 um of Metal2 over 16 cells.
rwp_a p_drv p_a 20
cwp_a p_a VSS 50f
rwp_b p_drv p_b 20
cwp_b p_b VSS 50f
rwp_c p_drv p_c 20
cwp_c p_c VSS 50f
rwp_d p_drv p_d 20
cwp_d p_d VSS 50f

* ----------------------------------------------------------------------------
* Elements
* ----------------------------------------------------------------------------
* Per element: 20 fF of select line, 5 fF on each switch gate, and a drain
* track of about 200 um from the array's top edge to its switch pair.
* The drain track resistor rwd<k>, from the switch side to the sink, carries
* exactly the element current, which the units testbench reads.
cwsel1 SEL1 VSS 20f
xlat1 VDD VSS p_a SEL1 gp1 gn1 henna_latch
cwgp1 gp1 VSS 5f
cwgn1 gn1 VSS 5f
rwd1 ds1 d1 20
cwd1 ds1 VSS 20f
xsw1 ds1 gp1 gn1 outp_bus outn_bus VSS henna_switch

cwsel2 SEL2 VSS 20f
xlat2 VDD VSS p_a SEL2 gp2 gn2 henna_latch
cwgp2 gp2 VSS 5f
cwgn2 gn2 VSS 5f
rwd2 ds2 d2 20
cwd2 ds2 VSS 20f
xsw2 ds2 gp2 gn2 outp_bus outn_bus VSS henna_switch

cwsel3 SEL3 VSS 20f
xlat3 VDD VSS p_a SEL3 gp3 gn3 henna_latch
cwgp3 gp3 VSS 5f
cwgn3 gn3 VSS 5f
rwd3 ds3 d3 20
cwd3 ds3 VSS 20f
xsw3 ds3 gp3 gn3 outp_bus outn_bus VSS henna_switch

cwsel4 SEL4 VSS 20f
xlat4 VDD VSS p_a SEL4 gp4 gn4 henna_latch
cwgp4 gp4 VSS 5f
cwgn4 gn4 VSS 5f
rwd4 ds4 d4 20
cwd4 ds4 VSS 20f
xsw4 ds4 gp4 gn4 outp_bus outn_bus VSS henna_switch

cwsel5 SEL5 VSS 20f
xlat5 VDD VSS p_a SEL5 gp5 gn5 henna_latch
cwgp5 gp5 VSS 5f
cwgn5 gn5 VSS 5f
rwd5 ds5 d5 20
cwd5 ds5 VSS 20f
xsw5 ds5 gp5 gn5 outp_bus outn_bus VSS henna_switch

cwsel6 SEL6 VSS 20f
xlat6 VDD VSS p_a SEL6 gp6 gn6 henna_latch
cwgp6 gp6 VSS 5f
cwgn6 gn6 VSS 5f
rwd6 ds6 d6 20
cwd6 ds6 VSS 20f
xsw6 ds6 gp6 gn6 outp_bus outn_bus VSS henna_switch

cwsel7 SEL7 VSS 20f
xlat7 VDD VSS p_a SEL7 gp7 gn7 henna_latch
cwgp7 gp7 VSS 5f
cwgn7 gn7 VSS 5f
rwd7 ds7 d7 20
cwd7 ds7 VSS 20f
xsw7 ds7 gp7 gn7 outp_bus outn_bus VSS henna_switch

cwsel8 SEL8 VSS 20f
xlat8 VDD VSS p_a SEL8 gp8 gn8 henna_latch
cwgp8 gp8 VSS 5f
cwgn8 gn8 VSS 5f
rwd8 ds8 d8 20
cwd8 ds8 VSS 20f
xsw8 ds8 gp8 gn8 outp_bus outn_bus VSS henna_switch

cwsel9 SEL9 VSS 20f
xlat9 VDD VSS p_a SEL9 gp9 gn9 henna_latch
cwgp9 gp9 VSS 5f
cwgn9 gn9 VSS 5f
rwd9 ds9 d9 20
cwd9 ds9 VSS 20f
xsw9 ds9 gp9 gn9 outp_bus outn_bus VSS henna_switch

cwsel10 SEL10 VSS 20f
xlat10 VDD VSS p_a SEL10 gp10 gn10 henna_latch
cwgp10 gp10 VSS 5f
cwgn10 gn10 VSS 5f
rwd10 ds10 d10 20
cwd10 ds10 VSS 20f
xsw10 ds10 gp10 gn10 outp_bus outn_bus VSS henna_switch

cwsel11 SEL11 VSS 20f
xlat11 VDD VSS p_a SEL11 gp11 gn11 henna_latch
cwgp11 gp11 VSS 5f
cwgn11 gn11 VSS 5f
rwd11 ds11 d11 20
cwd11 ds11 VSS 20f
xsw11 ds11 gp11 gn11 outp_bus outn_bus VSS henna_switch

cwsel12 SEL12 VSS 20f
xlat12 VDD VSS p_a SEL12 gp12 gn12 henna_latch
cwgp12 gp12 VSS 5f
cwgn12 gn12 VSS 5f
rwd12 ds12 d12 20
cwd12 ds12 VSS 20f
xsw12 ds12 gp12 gn12 outp_bus outn_bus VSS henna_switch

cwsel13 SEL13 VSS 20f
xlat13 VDD VSS p_a SEL13 gp13 gn13 henna_latch
cwgp13 gp13 VSS 5f
cwgn13 gn13 VSS 5f
rwd13 ds13 d13 20
cwd13 ds13 VSS 20f
xsw13 ds13 gp13 gn13 outp_bus outn_bus VSS henna_switch

cwsel14 SEL14 VSS 20f
xlat14 VDD VSS p_a SEL14 gp14 gn14 henna_latch
cwgp14 gp14 VSS 5f
cwgn14 gn14 VSS 5f
rwd14 ds14 d14 20
cwd14 ds14 VSS 20f
xsw14 ds14 gp14 gn14 outp_bus outn_bus VSS henna_switch

cwsel15 SEL15 VSS 20f
xlat15 VDD VSS p_a SEL15 gp15 gn15 henna_latch
cwgp15 gp15 VSS 5f
cwgn15 gn15 VSS 5f
rwd15 ds15 d15 20
cwd15 ds15 VSS 20f
xsw15 ds15 gp15 gn15 outp_bus outn_bus VSS henna_switch

cwsel16 SEL16 VSS 20f
xlat16 VDD VSS p_a SEL16 gp16 gn16 henna_latch
cwgp16 gp16 VSS 5f
cwgn16 gn16 VSS 5f
rwd16 ds16 d16 20
cwd16 ds16 VSS 20f
xsw16 ds16 gp16 gn16 outp_bus outn_bus VSS henna_switch

cwsel17 SEL17 VSS 20f
xlat17 VDD VSS p_b SEL17 gp17 gn17 henna_latch
cwgp17 gp17 VSS 5f
cwgn17 gn17 VSS 5f
rwd17 ds17 d17 20
cwd17 ds17 VSS 20f
xsw17 ds17 gp17 gn17 outp_bus outn_bus VSS henna_switch

cwsel18 SEL18 VSS 20f
xlat18 VDD VSS p_b SEL18 gp18 gn18 henna_latch
cwgp18 gp18 VSS 5f
cwgn18 gn18 VSS 5f
rwd18 ds18 d18 20
cwd18 ds18 VSS 20f
xsw18 ds18 gp18 gn18 outp_bus outn_bus VSS henna_switch

cwsel19 SEL19 VSS 20f
xlat19 VDD VSS p_b SEL19 gp19 gn19 henna_latch
cwgp19 gp19 VSS 5f
cwgn19 gn19 VSS 5f
rwd19 ds19 d19 20
cwd19 ds19 VSS 20f
xsw19 ds19 gp19 gn19 outp_bus outn_bus VSS henna_switch

cwsel20 SEL20 VSS 20f
xlat20 VDD VSS p_b SEL20 gp20 gn20 henna_latch
cwgp20 gp20 VSS 5f
cwgn20 gn20 VSS 5f
rwd20 ds20 d20 20
cwd20 ds20 VSS 20f
xsw20 ds20 gp20 gn20 outp_bus outn_bus VSS henna_switch

cwsel21 SEL21 VSS 20f
xlat21 VDD VSS p_b SEL21 gp21 gn21 henna_latch
cwgp21 gp21 VSS 5f
cwgn21 gn21 VSS 5f
rwd21 ds21 d21 20
cwd21 ds21 VSS 20f
xsw21 ds21 gp21 gn21 outp_bus outn_bus VSS henna_switch

cwsel22 SEL22 VSS 20f
xlat22 VDD VSS p_b SEL22 gp22 gn22 henna_latch
cwgp22 gp22 VSS 5f
cwgn22 gn22 VSS 5f
rwd22 ds22 d22 20
cwd22 ds22 VSS 20f
xsw22 ds22 gp22 gn22 outp_bus outn_bus VSS henna_switch

cwsel23 SEL23 VSS 20f
xlat23 VDD VSS p_b SEL23 gp23 gn23 henna_latch
cwgp23 gp23 VSS 5f
cwgn23 gn23 VSS 5f
rwd23 ds23 d23 20
cwd23 ds23 VSS 20f
xsw23 ds23 gp23 gn23 outp_bus outn_bus VSS henna_switch

cwsel24 SEL24 VSS 20f
xlat24 VDD VSS p_b SEL24 gp24 gn24 henna_latch
cwgp24 gp24 VSS 5f
cwgn24 gn24 VSS 5f
rwd24 ds24 d24 20
cwd24 ds24 VSS 20f
xsw24 ds24 gp24 gn24 outp_bus outn_bus VSS henna_switch

cwsel25 SEL25 VSS 20f
xlat25 VDD VSS p_b SEL25 gp25 gn25 henna_latch
cwgp25 gp25 VSS 5f
cwgn25 gn25 VSS 5f
rwd25 ds25 d25 20
cwd25 ds25 VSS 20f
xsw25 ds25 gp25 gn25 outp_bus outn_bus VSS henna_switch

cwsel26 SEL26 VSS 20f
xlat26 VDD VSS p_b SEL26 gp26 gn26 henna_latch
cwgp26 gp26 VSS 5f
cwgn26 gn26 VSS 5f
rwd26 ds26 d26 20
cwd26 ds26 VSS 20f
xsw26 ds26 gp26 gn26 outp_bus outn_bus VSS henna_switch

cwsel27 SEL27 VSS 20f
xlat27 VDD VSS p_b SEL27 gp27 gn27 henna_latch
cwgp27 gp27 VSS 5f
cwgn27 gn27 VSS 5f
rwd27 ds27 d27 20
cwd27 ds27 VSS 20f
xsw27 ds27 gp27 gn27 outp_bus outn_bus VSS henna_switch

cwsel28 SEL28 VSS 20f
xlat28 VDD VSS p_b SEL28 gp28 gn28 henna_latch
cwgp28 gp28 VSS 5f
cwgn28 gn28 VSS 5f
rwd28 ds28 d28 20
cwd28 ds28 VSS 20f
xsw28 ds28 gp28 gn28 outp_bus outn_bus VSS henna_switch

cwsel29 SEL29 VSS 20f
xlat29 VDD VSS p_b SEL29 gp29 gn29 henna_latch
cwgp29 gp29 VSS 5f
cwgn29 gn29 VSS 5f
rwd29 ds29 d29 20
cwd29 ds29 VSS 20f
xsw29 ds29 gp29 gn29 outp_bus outn_bus VSS henna_switch

cwsel30 SEL30 VSS 20f
xlat30 VDD VSS p_b SEL30 gp30 gn30 henna_latch
cwgp30 gp30 VSS 5f
cwgn30 gn30 VSS 5f
rwd30 ds30 d30 20
cwd30 ds30 VSS 20f
xsw30 ds30 gp30 gn30 outp_bus outn_bus VSS henna_switch

cwsel31 SEL31 VSS 20f
xlat31 VDD VSS p_b SEL31 gp31 gn31 henna_latch
cwgp31 gp31 VSS 5f
cwgn31 gn31 VSS 5f
rwd31 ds31 d31 20
cwd31 ds31 VSS 20f
xsw31 ds31 gp31 gn31 outp_bus outn_bus VSS henna_switch

cwsel32 SEL32 VSS 20f
xlat32 VDD VSS p_b SEL32 gp32 gn32 henna_latch
cwgp32 gp32 VSS 5f
cwgn32 gn32 VSS 5f
rwd32 ds32 d32 20
cwd32 ds32 VSS 20f
xsw32 ds32 gp32 gn32 outp_bus outn_bus VSS henna_switch

cwsel33 SEL33 VSS 20f
xlat33 VDD VSS p_c SEL33 gp33 gn33 henna_latch
cwgp33 gp33 VSS 5f
cwgn33 gn33 VSS 5f
rwd33 ds33 d33 20
cwd33 ds33 VSS 20f
xsw33 ds33 gp33 gn33 outp_bus outn_bus VSS henna_switch

cwsel34 SEL34 VSS 20f
xlat34 VDD VSS p_c SEL34 gp34 gn34 henna_latch
cwgp34 gp34 VSS 5f
cwgn34 gn34 VSS 5f
rwd34 ds34 d34 20
cwd34 ds34 VSS 20f
xsw34 ds34 gp34 gn34 outp_bus outn_bus VSS henna_switch

cwsel35 SEL35 VSS 20f
xlat35 VDD VSS p_c SEL35 gp35 gn35 henna_latch
cwgp35 gp35 VSS 5f
cwgn35 gn35 VSS 5f
rwd35 ds35 d35 20
cwd35 ds35 VSS 20f
xsw35 ds35 gp35 gn35 outp_bus outn_bus VSS henna_switch

cwsel36 SEL36 VSS 20f
xlat36 VDD VSS p_c SEL36 gp36 gn36 henna_latch
cwgp36 gp36 VSS 5f
cwgn36 gn36 VSS 5f
rwd36 ds36 d36 20
cwd36 ds36 VSS 20f
xsw36 ds36 gp36 gn36 outp_bus outn_bus VSS henna_switch

cwsel37 SEL37 VSS 20f
xlat37 VDD VSS p_c SEL37 gp37 gn37 henna_latch
cwgp37 gp37 VSS 5f
cwgn37 gn37 VSS 5f
rwd37 ds37 d37 20
cwd37 ds37 VSS 20f
xsw37 ds37 gp37 gn37 outp_bus outn_bus VSS henna_switch

cwsel38 SEL38 VSS 20f
xlat38 VDD VSS p_c SEL38 gp38 gn38 henna_latch
cwgp38 gp38 VSS 5f
cwgn38 gn38 VSS 5f
rwd38 ds38 d38 20
cwd38 ds38 VSS 20f
xsw38 ds38 gp38 gn38 outp_bus outn_bus VSS henna_switch

cwsel39 SEL39 VSS 20f
xlat39 VDD VSS p_c SEL39 gp39 gn39 henna_latch
cwgp39 gp39 VSS 5f
cwgn39 gn39 VSS 5f
rwd39 ds39 d39 20
cwd39 ds39 VSS 20f
xsw39 ds39 gp39 gn39 outp_bus outn_bus VSS henna_switch

cwsel40 SEL40 VSS 20f
xlat40 VDD VSS p_c SEL40 gp40 gn40 henna_latch
cwgp40 gp40 VSS 5f
cwgn40 gn40 VSS 5f
rwd40 ds40 d40 20
cwd40 ds40 VSS 20f
xsw40 ds40 gp40 gn40 outp_bus outn_bus VSS henna_switch

cwsel41 SEL41 VSS 20f
xlat41 VDD VSS p_c SEL41 gp41 gn41 henna_latch
cwgp41 gp41 VSS 5f
cwgn41 gn41 VSS 5f
rwd41 ds41 d41 20
cwd41 ds41 VSS 20f
xsw41 ds41 gp41 gn41 outp_bus outn_bus VSS henna_switch

cwsel42 SEL42 VSS 20f
xlat42 VDD VSS p_c SEL42 gp42 gn42 henna_latch
cwgp42 gp42 VSS 5f
cwgn42 gn42 VSS 5f
rwd42 ds42 d42 20
cwd42 ds42 VSS 20f
xsw42 ds42 gp42 gn42 outp_bus outn_bus VSS henna_switch

cwsel43 SEL43 VSS 20f
xlat43 VDD VSS p_c SEL43 gp43 gn43 henna_latch
cwgp43 gp43 VSS 5f
cwgn43 gn43 VSS 5f
rwd43 ds43 d43 20
cwd43 ds43 VSS 20f
xsw43 ds43 gp43 gn43 outp_bus outn_bus VSS henna_switch

cwsel44 SEL44 VSS 20f
xlat44 VDD VSS p_c SEL44 gp44 gn44 henna_latch
cwgp44 gp44 VSS 5f
cwgn44 gn44 VSS 5f
rwd44 ds44 d44 20
cwd44 ds44 VSS 20f
xsw44 ds44 gp44 gn44 outp_bus outn_bus VSS henna_switch

cwsel45 SEL45 VSS 20f
xlat45 VDD VSS p_c SEL45 gp45 gn45 henna_latch
cwgp45 gp45 VSS 5f
cwgn45 gn45 VSS 5f
rwd45 ds45 d45 20
cwd45 ds45 VSS 20f
xsw45 ds45 gp45 gn45 outp_bus outn_bus VSS henna_switch

cwsel46 SEL46 VSS 20f
xlat46 VDD VSS p_c SEL46 gp46 gn46 henna_latch
cwgp46 gp46 VSS 5f
cwgn46 gn46 VSS 5f
rwd46 ds46 d46 20
cwd46 ds46 VSS 20f
xsw46 ds46 gp46 gn46 outp_bus outn_bus VSS henna_switch

cwsel47 SEL47 VSS 20f
xlat47 VDD VSS p_c SEL47 gp47 gn47 henna_latch
cwgp47 gp47 VSS 5f
cwgn47 gn47 VSS 5f
rwd47 ds47 d47 20
cwd47 ds47 VSS 20f
xsw47 ds47 gp47 gn47 outp_bus outn_bus VSS henna_switch

cwsel48 SEL48 VSS 20f
xlat48 VDD VSS p_c SEL48 gp48 gn48 henna_latch
cwgp48 gp48 VSS 5f
cwgn48 gn48 VSS 5f
rwd48 ds48 d48 20
cwd48 ds48 VSS 20f
xsw48 ds48 gp48 gn48 outp_bus outn_bus VSS henna_switch

cwsel49 SEL49 VSS 20f
xlat49 VDD VSS p_d SEL49 gp49 gn49 henna_latch
cwgp49 gp49 VSS 5f
cwgn49 gn49 VSS 5f
rwd49 ds49 d49 20
cwd49 ds49 VSS 20f
xsw49 ds49 gp49 gn49 outp_bus outn_bus VSS henna_switch

cwsel50 SEL50 VSS 20f
xlat50 VDD VSS p_d SEL50 gp50 gn50 henna_latch
cwgp50 gp50 VSS 5f
cwgn50 gn50 VSS 5f
rwd50 ds50 d50 20
cwd50 ds50 VSS 20f
xsw50 ds50 gp50 gn50 outp_bus outn_bus VSS henna_switch

cwsel51 SEL51 VSS 20f
xlat51 VDD VSS p_d SEL51 gp51 gn51 henna_latch
cwgp51 gp51 VSS 5f
cwgn51 gn51 VSS 5f
rwd51 ds51 d51 20
cwd51 ds51 VSS 20f
xsw51 ds51 gp51 gn51 outp_bus outn_bus VSS henna_switch

cwsel52 SEL52 VSS 20f
xlat52 VDD VSS p_d SEL52 gp52 gn52 henna_latch
cwgp52 gp52 VSS 5f
cwgn52 gn52 VSS 5f
rwd52 ds52 d52 20
cwd52 ds52 VSS 20f
xsw52 ds52 gp52 gn52 outp_bus outn_bus VSS henna_switch

cwsel53 SEL53 VSS 20f
xlat53 VDD VSS p_d SEL53 gp53 gn53 henna_latch
cwgp53 gp53 VSS 5f
cwgn53 gn53 VSS 5f
rwd53 ds53 d53 20
cwd53 ds53 VSS 20f
xsw53 ds53 gp53 gn53 outp_bus outn_bus VSS henna_switch

cwsel54 SEL54 VSS 20f
xlat54 VDD VSS p_d SEL54 gp54 gn54 henna_latch
cwgp54 gp54 VSS 5f
cwgn54 gn54 VSS 5f
rwd54 ds54 d54 20
cwd54 ds54 VSS 20f
xsw54 ds54 gp54 gn54 outp_bus outn_bus VSS henna_switch

cwsel55 SEL55 VSS 20f
xlat55 VDD VSS p_d SEL55 gp55 gn55 henna_latch
cwgp55 gp55 VSS 5f
cwgn55 gn55 VSS 5f
rwd55 ds55 d55 20
cwd55 ds55 VSS 20f
xsw55 ds55 gp55 gn55 outp_bus outn_bus VSS henna_switch

cwsel56 SEL56 VSS 20f
xlat56 VDD VSS p_d SEL56 gp56 gn56 henna_latch
cwgp56 gp56 VSS 5f
cwgn56 gn56 VSS 5f
rwd56 ds56 d56 20
cwd56 ds56 VSS 20f
xsw56 ds56 gp56 gn56 outp_bus outn_bus VSS henna_switch

cwsel57 SEL57 VSS 20f
xlat57 VDD VSS p_d SEL57 gp57 gn57 henna_latch
cwgp57 gp57 VSS 5f
cwgn57 gn57 VSS 5f
rwd57 ds57 d57 20
cwd57 ds57 VSS 20f
xsw57 ds57 gp57 gn57 outp_bus outn_bus VSS henna_switch

cwsel58 SEL58 VSS 20f
xlat58 VDD VSS p_d SEL58 gp58 gn58 henna_latch
cwgp58 gp58 VSS 5f
cwgn58 gn58 VSS 5f
rwd58 ds58 d58 20
cwd58 ds58 VSS 20f
xsw58 ds58 gp58 gn58 outp_bus outn_bus VSS henna_switch

cwsel59 SEL59 VSS 20f
xlat59 VDD VSS p_d SEL59 gp59 gn59 henna_latch
cwgp59 gp59 VSS 5f
cwgn59 gn59 VSS 5f
rwd59 ds59 d59 20
cwd59 ds59 VSS 20f
xsw59 ds59 gp59 gn59 outp_bus outn_bus VSS henna_switch

cwsel60 SEL60 VSS 20f
xlat60 VDD VSS p_d SEL60 gp60 gn60 henna_latch
cwgp60 gp60 VSS 5f
cwgn60 gn60 VSS 5f
rwd60 ds60 d60 20
cwd60 ds60 VSS 20f
xsw60 ds60 gp60 gn60 outp_bus outn_bus VSS henna_switch

cwsel61 SEL61 VSS 20f
xlat61 VDD VSS p_d SEL61 gp61 gn61 henna_latch
cwgp61 gp61 VSS 5f
cwgn61 gn61 VSS 5f
rwd61 ds61 d61 20
cwd61 ds61 VSS 20f
xsw61 ds61 gp61 gn61 outp_bus outn_bus VSS henna_switch

cwsel62 SEL62 VSS 20f
xlat62 VDD VSS p_d SEL62 gp62 gn62 henna_latch
cwgp62 gp62 VSS 5f
cwgn62 gn62 VSS 5f
rwd62 ds62 d62 20
cwd62 ds62 VSS 20f
xsw62 ds62 gp62 gn62 outp_bus outn_bus VSS henna_switch

cwsel63 SEL63 VSS 20f
xlat63 VDD VSS p_d SEL63 gp63 gn63 henna_latch
cwgp63 gp63 VSS 5f
cwgn63 gn63 VSS 5f
rwd63 ds63 d63 20
cwd63 ds63 VSS 20f
xsw63 ds63 gp63 gn63 outp_bus outn_bus VSS henna_switch

cwsel64 SEL64 VSS 20f
xlat64 VDD VSS p_d SEL64 gp64 gn64 henna_latch
cwgp64 gp64 VSS 5f
cwgn64 gn64 VSS 5f
rwd64 ds64 d64 20
cwd64 ds64 VSS 20f
xsw64 ds64 gp64 gn64 outp_bus outn_bus VSS henna_switch

* ----------------------------------------------------------------------------
* Output buses and loads
* ----------------------------------------------------------------------------
* The buses collect 64 switch drains over about 400 um each.
rwoutp outp_bus OUTP 2
rwoutn outn_bus OUTN 2
cwoutp outp_bus VSS 150f
cwoutn outn_bus VSS 150f
xload VDDLP VDDLN OUTP OUTN VSS henna_load

.ends henna_steer
