* ============================================================================
* henna_load.sp   600 ohm rppd loads with 1 pF per side
* ============================================================================

.subckt henna_load VDDLP VDDLN OUTP OUTN VSS

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* At a fixed 600 ohm the rppd flicker noise falls with the square root of the
* area, so 10 um wide holds it to 1.1 nA in band at 512 uA, where 4 um gives
* 2.5 nA (schematic, tt). The cost is about 10 fF more on each output.
* 22.84 um long gives 600 ohm at 260 ohm/sq with the model's heads and contacts.
xloadp VDDLP OUTP VSS rppd w=10u l=22.84u b=0
xloadn VDDLN OUTN VSS rppd w=10u l=22.84u b=0

* ----------------------------------------------------------------------------
* Output capacitors
* ----------------------------------------------------------------------------
* 25.77 um square is 1.00 pF at 1.5 fF/um2 with the fringe term.
xcapp OUTP VSS cap_cmim w=25.77u l=25.77u
xcapn OUTN VSS cap_cmim w=25.77u l=25.77u

.ends henna_load
