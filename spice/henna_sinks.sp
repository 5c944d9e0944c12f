* ============================================================================
* henna_sinks.sp   64 cascoded 8 uA unit sinks
* ============================================================================

.subckt henna_sinks VSS VBN VBC
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32
+ D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47 D48
+ D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64

* ----------------------------------------------------------------------------
* Unit sinks
* ----------------------------------------------------------------------------
* Sink 7 x 9 um (63 um2) at Vgs - Vth of 0.25 V: 3.9 mV um / sqrt(63) times
* gm/Id of 7.8 /V, with 0.06% from beta, gives a current sigma of 0.39%
* (0.35% to 0.44% over ten mismatch samples at tt, schematic).
* Cascode 6 x 2 um at Vgs - Vth of 0.12 V needs about 0.16 V across it, and
* its long channel holds the threshold near 0.24 V above a 0.28 V source.
* Each diffusion is unshared and 0.34 um long.
xsink1  mid1  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc1  D1    VBC  mid1   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink2  mid2  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc2  D2    VBC  mid2   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink3  mid3  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc3  D3    VBC  mid3   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink4  mid4  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc4  D4    VBC  mid4   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink5  mid5  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc5  D5    VBC  mid5   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink6  mid6  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc6  D6    VBC  mid6   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink7  mid7  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc7  D7    VBC  mid7   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink8  mid8  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc8  D8    VBC  mid8   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink9  mid9  VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc9  D9    VBC  mid9   VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink10 mid10 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc10 D10   VBC  mid10  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink11 mid11 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc11 D11   VBC  mid11  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink12 mid12 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc12 D12   VBC  mid12  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink13 mid13 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc13 D13   VBC  mid13  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink14 mid14 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc14 D14   VBC  mid14  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink15 mid15 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc15 D15   VBC  mid15  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink16 mid16 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc16 D16   VBC  mid16  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink17 mid17 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc17 D17   VBC  mid17  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink18 mid18 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc18 D18   VBC  mid18  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink19 mid19 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc19 D19   VBC  mid19  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink20 mid20 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc20 D20   VBC  mid20  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink21 mid21 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc21 D21   VBC  mid21  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink22 mid22 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc22 D22   VBC  mid22  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink23 mid23 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc23 D23   VBC  mid23  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink24 mid24 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc24 D24   VBC  mid24  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink25 mid25 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc25 D25   VBC  mid25  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink26 mid26 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc26 D26   VBC  mid26  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink27 mid27 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc27 D27   VBC  mid27  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink28 mid28 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc28 D28   VBC  mid28  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink29 mid29 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc29 D29   VBC  mid29  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink30 mid30 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc30 D30   VBC  mid30  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink31 mid31 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc31 D31   VBC  mid31  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink32 mid32 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc32 D32   VBC  mid32  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink33 mid33 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc33 D33   VBC  mid33  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink34 mid34 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc34 D34   VBC  mid34  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink35 mid35 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc35 D35   VBC  mid35  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink36 mid36 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc36 D36   VBC  mid36  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink37 mid37 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc37 D37   VBC  mid37  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink38 mid38 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc38 D38   VBC  mid38  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink39 mid39 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc39 D39   VBC  mid39  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink40 mid40 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc40 D40   VBC  mid40  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink41 mid41 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc41 D41   VBC  mid41  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink42 mid42 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc42 D42   VBC  mid42  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink43 mid43 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc43 D43   VBC  mid43  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink44 mid44 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc44 D44   VBC  mid44  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink45 mid45 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc45 D45   VBC  mid45  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink46 mid46 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc46 D46   VBC  mid46  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink47 mid47 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc47 D47   VBC  mid47  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink48 mid48 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc48 D48   VBC  mid48  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink49 mid49 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc49 D49   VBC  mid49  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink50 mid50 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc50 D50   VBC  mid50  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink51 mid51 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc51 D51   VBC  mid51  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink52 mid52 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc52 D52   VBC  mid52  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink53 mid53 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc53 D53   VBC  mid53  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink54 mid54 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc54 D54   VBC  mid54  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink55 mid55 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc55 D55   VBC  mid55  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink56 mid56 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc56 D56   VBC  mid56  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink57 mid57 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc57 D57   VBC  mid57  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink58 mid58 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc58 D58   VBC  mid58  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink59 mid59 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc59 D59   VBC  mid59  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink60 mid60 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc60 D60   VBC  mid60  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink61 mid61 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc61 D61   VBC  mid61  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink62 mid62 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc62 D62   VBC  mid62  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink63 mid63 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc63 D63   VBC  mid63  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsink64 mid64 VBN  VSS    VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xcasc64 D64   VBC  mid64  VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ----------------------------------------------------------------------------
* Dummy ring
* ----------------------------------------------------------------------------
* 36 dummy units close the 8 x 8 grid into 10 x 10 so that every unit sees
* the same neighbours in the drawn array.
xdsink1  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc1  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink2  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc2  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink3  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc3  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink4  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc4  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink5  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc5  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink6  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc6  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink7  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc7  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink8  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc8  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink9  VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc9  VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink10 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc10 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink11 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc11 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink12 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc12 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink13 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc13 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink14 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc14 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink15 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc15 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink16 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc16 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink17 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc17 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink18 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc18 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink19 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc19 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink20 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc20 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink21 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc21 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink22 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc22 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink23 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc23 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink24 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc24 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink25 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc25 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink26 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc26 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink27 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc27 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink28 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc28 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink29 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc29 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink30 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc30 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink31 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc31 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink32 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc32 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink33 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc33 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink34 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc34 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink35 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc35 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdsink36 VSS VSS VSS VSS sg13_lv_nmos w=7u l=9u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xdcasc36 VSS VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends henna_sinks
