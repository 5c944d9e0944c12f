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

* Each branch was estimated as about 250 um of Metal2 over 16 cells, 50 fF.
* The 16 elements' P rails (184 um, 16 x 1.78 fF, henna_element extracted)
* now hold 28.5 fF of it. The feed from the driver to each row's first
* element (the other 66 um) lies in no drawn block, so it keeps the rest of
* the estimate, 21.5 fF, until the core is assembled. The branch's
* resistance stays estimated.
rwp_a p_drv p_a 20
cwf_a p_a VSS 21.5f
rwp_b p_drv p_b 20
cwf_b p_b VSS 21.5f
rwp_c p_drv p_c 20
cwf_c p_c VSS 21.5f
rwp_d p_drv p_d 20
cwf_d p_d VSS 21.5f

* ----------------------------------------------------------------------------
* Elements
* ----------------------------------------------------------------------------
* Per element: 20 fF of select line and a drain track of about 200 um from
* the array's top edge to its switch pair. The drain track resistor rwd<k>,
* from the switch side to the sink, carries exactly the element current,
* which the units testbench reads.

cwsel1 SEL1 VSS 20f
rwd1 ds1 d1 20
cwd1 ds1 VSS 20f
xel1 VDD VSS p_a SEL1 ds1 outp_bus outn_bus henna_element

cwsel2 SEL2 VSS 20f
rwd2 ds2 d2 20
cwd2 ds2 VSS 20f
xel2 VDD VSS p_a SEL2 ds2 outp_bus outn_bus henna_element

cwsel3 SEL3 VSS 20f
rwd3 ds3 d3 20
cwd3 ds3 VSS 20f
xel3 VDD VSS p_a SEL3 ds3 outp_bus outn_bus henna_element

cwsel4 SEL4 VSS 20f
rwd4 ds4 d4 20
cwd4 ds4 VSS 20f
xel4 VDD VSS p_a SEL4 ds4 outp_bus outn_bus henna_element

cwsel5 SEL5 VSS 20f
rwd5 ds5 d5 20
cwd5 ds5 VSS 20f
xel5 VDD VSS p_a SEL5 ds5 outp_bus outn_bus henna_element

cwsel6 SEL6 VSS 20f
rwd6 ds6 d6 20
cwd6 ds6 VSS 20f
xel6 VDD VSS p_a SEL6 ds6 outp_bus outn_bus henna_element

cwsel7 SEL7 VSS 20f
rwd7 ds7 d7 20
cwd7 ds7 VSS 20f
xel7 VDD VSS p_a SEL7 ds7 outp_bus outn_bus henna_element

cwsel8 SEL8 VSS 20f
rwd8 ds8 d8 20
cwd8 ds8 VSS 20f
xel8 VDD VSS p_a SEL8 ds8 outp_bus outn_bus henna_element

cwsel9 SEL9 VSS 20f
rwd9 ds9 d9 20
cwd9 ds9 VSS 20f
xel9 VDD VSS p_a SEL9 ds9 outp_bus outn_bus henna_element

cwsel10 SEL10 VSS 20f
rwd10 ds10 d10 20
cwd10 ds10 VSS 20f
xel10 VDD VSS p_a SEL10 ds10 outp_bus outn_bus henna_element

cwsel11 SEL11 VSS 20f
rwd11 ds11 d11 20
cwd11 ds11 VSS 20f
xel11 VDD VSS p_a SEL11 ds11 outp_bus outn_bus henna_element

cwsel12 SEL12 VSS 20f
rwd12 ds12 d12 20
cwd12 ds12 VSS 20f
xel12 VDD VSS p_a SEL12 ds12 outp_bus outn_bus henna_element

cwsel13 SEL13 VSS 20f
rwd13 ds13 d13 20
cwd13 ds13 VSS 20f
xel13 VDD VSS p_a SEL13 ds13 outp_bus outn_bus henna_element

cwsel14 SEL14 VSS 20f
rwd14 ds14 d14 20
cwd14 ds14 VSS 20f
xel14 VDD VSS p_a SEL14 ds14 outp_bus outn_bus henna_element

cwsel15 SEL15 VSS 20f
rwd15 ds15 d15 20
cwd15 ds15 VSS 20f
xel15 VDD VSS p_a SEL15 ds15 outp_bus outn_bus henna_element

cwsel16 SEL16 VSS 20f
rwd16 ds16 d16 20
cwd16 ds16 VSS 20f
xel16 VDD VSS p_a SEL16 ds16 outp_bus outn_bus henna_element

cwsel17 SEL17 VSS 20f
rwd17 ds17 d17 20
cwd17 ds17 VSS 20f
xel17 VDD VSS p_b SEL17 ds17 outp_bus outn_bus henna_element

cwsel18 SEL18 VSS 20f
rwd18 ds18 d18 20
cwd18 ds18 VSS 20f
xel18 VDD VSS p_b SEL18 ds18 outp_bus outn_bus henna_element

cwsel19 SEL19 VSS 20f
rwd19 ds19 d19 20
cwd19 ds19 VSS 20f
xel19 VDD VSS p_b SEL19 ds19 outp_bus outn_bus henna_element

cwsel20 SEL20 VSS 20f
rwd20 ds20 d20 20
cwd20 ds20 VSS 20f
xel20 VDD VSS p_b SEL20 ds20 outp_bus outn_bus henna_element

cwsel21 SEL21 VSS 20f
rwd21 ds21 d21 20
cwd21 ds21 VSS 20f
xel21 VDD VSS p_b SEL21 ds21 outp_bus outn_bus henna_element

cwsel22 SEL22 VSS 20f
rwd22 ds22 d22 20
cwd22 ds22 VSS 20f
xel22 VDD VSS p_b SEL22 ds22 outp_bus outn_bus henna_element

cwsel23 SEL23 VSS 20f
rwd23 ds23 d23 20
cwd23 ds23 VSS 20f
xel23 VDD VSS p_b SEL23 ds23 outp_bus outn_bus henna_element

cwsel24 SEL24 VSS 20f
rwd24 ds24 d24 20
cwd24 ds24 VSS 20f
xel24 VDD VSS p_b SEL24 ds24 outp_bus outn_bus henna_element

cwsel25 SEL25 VSS 20f
rwd25 ds25 d25 20
cwd25 ds25 VSS 20f
xel25 VDD VSS p_b SEL25 ds25 outp_bus outn_bus henna_element

cwsel26 SEL26 VSS 20f
rwd26 ds26 d26 20
cwd26 ds26 VSS 20f
xel26 VDD VSS p_b SEL26 ds26 outp_bus outn_bus henna_element

cwsel27 SEL27 VSS 20f
rwd27 ds27 d27 20
cwd27 ds27 VSS 20f
xel27 VDD VSS p_b SEL27 ds27 outp_bus outn_bus henna_element

cwsel28 SEL28 VSS 20f
rwd28 ds28 d28 20
cwd28 ds28 VSS 20f
xel28 VDD VSS p_b SEL28 ds28 outp_bus outn_bus henna_element

cwsel29 SEL29 VSS 20f
rwd29 ds29 d29 20
cwd29 ds29 VSS 20f
xel29 VDD VSS p_b SEL29 ds29 outp_bus outn_bus henna_element

cwsel30 SEL30 VSS 20f
rwd30 ds30 d30 20
cwd30 ds30 VSS 20f
xel30 VDD VSS p_b SEL30 ds30 outp_bus outn_bus henna_element

cwsel31 SEL31 VSS 20f
rwd31 ds31 d31 20
cwd31 ds31 VSS 20f
xel31 VDD VSS p_b SEL31 ds31 outp_bus outn_bus henna_element

cwsel32 SEL32 VSS 20f
rwd32 ds32 d32 20
cwd32 ds32 VSS 20f
xel32 VDD VSS p_b SEL32 ds32 outp_bus outn_bus henna_element

cwsel33 SEL33 VSS 20f
rwd33 ds33 d33 20
cwd33 ds33 VSS 20f
xel33 VDD VSS p_c SEL33 ds33 outp_bus outn_bus henna_element

cwsel34 SEL34 VSS 20f
rwd34 ds34 d34 20
cwd34 ds34 VSS 20f
xel34 VDD VSS p_c SEL34 ds34 outp_bus outn_bus henna_element

cwsel35 SEL35 VSS 20f
rwd35 ds35 d35 20
cwd35 ds35 VSS 20f
xel35 VDD VSS p_c SEL35 ds35 outp_bus outn_bus henna_element

cwsel36 SEL36 VSS 20f
rwd36 ds36 d36 20
cwd36 ds36 VSS 20f
xel36 VDD VSS p_c SEL36 ds36 outp_bus outn_bus henna_element

cwsel37 SEL37 VSS 20f
rwd37 ds37 d37 20
cwd37 ds37 VSS 20f
xel37 VDD VSS p_c SEL37 ds37 outp_bus outn_bus henna_element

cwsel38 SEL38 VSS 20f
rwd38 ds38 d38 20
cwd38 ds38 VSS 20f
xel38 VDD VSS p_c SEL38 ds38 outp_bus outn_bus henna_element

cwsel39 SEL39 VSS 20f
rwd39 ds39 d39 20
cwd39 ds39 VSS 20f
xel39 VDD VSS p_c SEL39 ds39 outp_bus outn_bus henna_element

cwsel40 SEL40 VSS 20f
rwd40 ds40 d40 20
cwd40 ds40 VSS 20f
xel40 VDD VSS p_c SEL40 ds40 outp_bus outn_bus henna_element

cwsel41 SEL41 VSS 20f
rwd41 ds41 d41 20
cwd41 ds41 VSS 20f
xel41 VDD VSS p_c SEL41 ds41 outp_bus outn_bus henna_element

cwsel42 SEL42 VSS 20f
rwd42 ds42 d42 20
cwd42 ds42 VSS 20f
xel42 VDD VSS p_c SEL42 ds42 outp_bus outn_bus henna_element

cwsel43 SEL43 VSS 20f
rwd43 ds43 d43 20
cwd43 ds43 VSS 20f
xel43 VDD VSS p_c SEL43 ds43 outp_bus outn_bus henna_element

cwsel44 SEL44 VSS 20f
rwd44 ds44 d44 20
cwd44 ds44 VSS 20f
xel44 VDD VSS p_c SEL44 ds44 outp_bus outn_bus henna_element

cwsel45 SEL45 VSS 20f
rwd45 ds45 d45 20
cwd45 ds45 VSS 20f
xel45 VDD VSS p_c SEL45 ds45 outp_bus outn_bus henna_element

cwsel46 SEL46 VSS 20f
rwd46 ds46 d46 20
cwd46 ds46 VSS 20f
xel46 VDD VSS p_c SEL46 ds46 outp_bus outn_bus henna_element

cwsel47 SEL47 VSS 20f
rwd47 ds47 d47 20
cwd47 ds47 VSS 20f
xel47 VDD VSS p_c SEL47 ds47 outp_bus outn_bus henna_element

cwsel48 SEL48 VSS 20f
rwd48 ds48 d48 20
cwd48 ds48 VSS 20f
xel48 VDD VSS p_c SEL48 ds48 outp_bus outn_bus henna_element

cwsel49 SEL49 VSS 20f
rwd49 ds49 d49 20
cwd49 ds49 VSS 20f
xel49 VDD VSS p_d SEL49 ds49 outp_bus outn_bus henna_element

cwsel50 SEL50 VSS 20f
rwd50 ds50 d50 20
cwd50 ds50 VSS 20f
xel50 VDD VSS p_d SEL50 ds50 outp_bus outn_bus henna_element

cwsel51 SEL51 VSS 20f
rwd51 ds51 d51 20
cwd51 ds51 VSS 20f
xel51 VDD VSS p_d SEL51 ds51 outp_bus outn_bus henna_element

cwsel52 SEL52 VSS 20f
rwd52 ds52 d52 20
cwd52 ds52 VSS 20f
xel52 VDD VSS p_d SEL52 ds52 outp_bus outn_bus henna_element

cwsel53 SEL53 VSS 20f
rwd53 ds53 d53 20
cwd53 ds53 VSS 20f
xel53 VDD VSS p_d SEL53 ds53 outp_bus outn_bus henna_element

cwsel54 SEL54 VSS 20f
rwd54 ds54 d54 20
cwd54 ds54 VSS 20f
xel54 VDD VSS p_d SEL54 ds54 outp_bus outn_bus henna_element

cwsel55 SEL55 VSS 20f
rwd55 ds55 d55 20
cwd55 ds55 VSS 20f
xel55 VDD VSS p_d SEL55 ds55 outp_bus outn_bus henna_element

cwsel56 SEL56 VSS 20f
rwd56 ds56 d56 20
cwd56 ds56 VSS 20f
xel56 VDD VSS p_d SEL56 ds56 outp_bus outn_bus henna_element

cwsel57 SEL57 VSS 20f
rwd57 ds57 d57 20
cwd57 ds57 VSS 20f
xel57 VDD VSS p_d SEL57 ds57 outp_bus outn_bus henna_element

cwsel58 SEL58 VSS 20f
rwd58 ds58 d58 20
cwd58 ds58 VSS 20f
xel58 VDD VSS p_d SEL58 ds58 outp_bus outn_bus henna_element

cwsel59 SEL59 VSS 20f
rwd59 ds59 d59 20
cwd59 ds59 VSS 20f
xel59 VDD VSS p_d SEL59 ds59 outp_bus outn_bus henna_element

cwsel60 SEL60 VSS 20f
rwd60 ds60 d60 20
cwd60 ds60 VSS 20f
xel60 VDD VSS p_d SEL60 ds60 outp_bus outn_bus henna_element

cwsel61 SEL61 VSS 20f
rwd61 ds61 d61 20
cwd61 ds61 VSS 20f
xel61 VDD VSS p_d SEL61 ds61 outp_bus outn_bus henna_element

cwsel62 SEL62 VSS 20f
rwd62 ds62 d62 20
cwd62 ds62 VSS 20f
xel62 VDD VSS p_d SEL62 ds62 outp_bus outn_bus henna_element

cwsel63 SEL63 VSS 20f
rwd63 ds63 d63 20
cwd63 ds63 VSS 20f
xel63 VDD VSS p_d SEL63 ds63 outp_bus outn_bus henna_element

cwsel64 SEL64 VSS 20f
rwd64 ds64 d64 20
cwd64 ds64 VSS 20f
xel64 VDD VSS p_d SEL64 ds64 outp_bus outn_bus henna_element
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
