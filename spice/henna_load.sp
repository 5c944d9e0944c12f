* ============================================================================
* henna_load.sp   600 ohm rppd loads with 1 pF per side
* ============================================================================

.subckt henna_load VDDLP VDDLN OUTP OUTN VSS

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* At a fixed 600 ohm the rppd flicker noise falls with the square root of the
* area, so 10 um wide holds it to 1.05 nA in band at 512 uA, where 4 um gives
* 2.46 nA (load bench at tt, schematic). The cost is about 10 fF more on each
* output.
* Each load is two segments in series, interleaved with the other load's in
* the layout, and LVS compares their lengths. A segment carries its own heads
* and contacts, so two 11.28 um segments give 599.9 ohm at typical, where one
* 22.84 um device gave 600.1 ohm (op of the kit's rppd model, 1 V across).
xloadp1 VDDLP MIDP VSS rppd w=10u l=11.28u b=0
xloadp2 MIDP  OUTP VSS rppd w=10u l=11.28u b=0
xloadn1 VDDLN MIDN VSS rppd w=10u l=11.28u b=0
xloadn2 MIDN  OUTN VSS rppd w=10u l=11.28u b=0

* ----------------------------------------------------------------------------
* Output capacitors
* ----------------------------------------------------------------------------
* 25.77 um square is 1.00 pF at 1.5 fF/um2 with the fringe term.
xcapp OUTP VSS cap_cmim w=25.77u l=25.77u
xcapn OUTN VSS cap_cmim w=25.77u l=25.77u

.ends henna_load
