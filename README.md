# henna-steer

henna-steer is a 65-level current-steering DAC with data weighted averaging
(DWA) on IHP SG13G2. It is the feedback and output DAC of an oversampled audio
converter. A code from 0 to 64 arrives at 5.12 MHz (OSR 128 for a 20 kHz band)
and leaves as a differential current of -512 uA to +512 uA into two on-chip
600 ohm rppd loads. Sixty-four cascoded 8 uA NMOS sinks make the levels. DWA
logic chooses which elements carry each code, so element mismatch is shaped
out of the audio band. Each element has its own retiming cell, a static latch
that takes its select line during a short write pulse made at CLK falling and
drives the element's NMOS switch pair at reduced swing with a high crossing
point. The supply range is 1.08 V to 1.32 V and the
temperature range -40 C to 85 C. Nothing is trimmed.

The datasheet is `doc/datasheet.rst`. This file covers the results, the
benches and their use.

## 1. Block diagram

```
 CODE[6:0] FREEZE RST_N         SEL1..64
 ----------------> henna_select --------> 64 x henna_element ==> OUTP, OUTN
 CLK ------------> (CLK rising)   kit      (retiming cell and switch pair,
        |                         buffers   write pulse P at CLK falling)
        +--> henna_clock --P (4 branches of 16)--^       ^ D1..64
                                                         |
 IREF 10 uA --> henna_bias --VBN (RC filter), VBC--> henna_sinks (64 x 8 uA)    henna_load (2 x 600 ohm, 2 x 1 pF)
```

The blocks are SPICE subcircuits in `spice/`, one a file. The logic is
SystemVerilog in `rtl/` and runs in ngspice through `d_cosim` (Verilator).
Each of the four leaf blocks with a script in the last column is drawn by
that one Magic Tcl script from the kit's device generators, and every row
simulates it from its extracted layout (section 7).

| Block | File | Ports | Drawn |
|---|---|---|---|
| henna_bias | spice/henna_bias.sp | VDD VSS IREF VBN VBC | layout/henna_bias.tcl |
| henna_sinks | spice/henna_sinks.sp | VSS VBN VBC D1 ... D64 | layout/henna_sinks.tcl |
| henna_element | spice/henna_element.sp | VDD VSS P SEL D OUTP OUTN | layout/henna_element.tcl |
| henna_clock | spice/henna_clock.sp | VDD VSS CLK P | no (kit cells) |
| henna_load | spice/henna_load.sp | VDDLP VDDLN OUTP OUTN VSS | layout/henna_load.tcl |
| henna_steer (analog top) | spice/henna_steer.sp | VDD VSS VDDLP VDDLN IREF CLK SEL1 ... SEL64 OUTP OUTN | no |
| henna_dac (top with logic) | spice/henna_dac.sp | VDD VSS VDDLP VDDLN IREF CLK RST_N FREEZE CODE0 ... CODE6 OUTP OUTN | no |
| henna_select | rtl/henna_select.sv | clk rst_n freeze code[6:0] sel[63:0] ptr[5:0] | routed by the stock OpenROAD flow (section 6) |

VDDLP and VDDLN feed the two loads and are tied to VDD in use. They are kept
apart so that a testbench can sense each side's current.

## 2. Results

The table gives every row of the specification with the figures of the CI
run of 2026-12-25 at commit 8f1bcf1 (`.ci/run` on a clean clone with an
empty HOME, which runs `signoff run` on every configuration in `signoff/`).
The CI run of eee0212, with the same decks and circuits, gave the same
figures. Every row simulates henna_sinks, henna_bias, henna_load and henna_element
from their drawn layouts, extracted with capacitance only; henna_clock (kit
cells) and the wiring between blocks are schematic with estimated wire
loads (the P wire's and the drain tracks' resistances, the select lines'
and drain tracks' capacitances). The corner runs have no mismatch except
unit_mismatch, the model rows and the element's write_margin_mismatch,
which run on mismatch samples. The corners are tt (1.20 V, 27 C), slow (ss,
1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

The run passed (`.ci/run` exited 0). henna_sinks, henna_bias and henna_load
ended SIGNOFF PASS. henna_element and henna_steer ended SIGNOFF OPEN: every
row of the specification was met at every corner, and each is open only on
planted faults that its rows do not catch, which `signoff/pending` lists as
misses (below). Neither is signed off.

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| full_scale | 471.04 to 552.96 uA | 512.20 | 508.74 | 514.23 | ramp | met |
| inl | at most 0.5 LSB | 0.0007 | 0.0005 | 0.0015 | ramp | met |
| monotonic (smallest step) | at least 0 LSB | 0.9995 | 0.9996 | 0.9991 | ramp | met |
| unit_mismatch, 10 samples | at most 0.5 % in each | 0.343 to 0.446 | | | units | met |
| settling | at most 15 ns | | 5.61 (-40 C), 7.48 (85 C) | | step | met |
| noise, 20 Hz to 20 kHz | at most 20 nA | 8.51 | 8.48 | 8.39 | noise | met, `.noise` estimate |
| noise_stretch | at most 12 nA | 8.51 | | | noise | met, `.noise` estimate |
| power, logic included | at most 1.5 mW | 0.739 | | | power | met |
| function_tt (wrong cycles) | 0 | 0 | | | dwa | met |
| function (wrong cycles) | 0 | 0 | 0 | 0 | dwa | met |
| array_full_scale (array alone) | 471.04 to 552.96 uA | | 508.62 (worst) | | array | met (508.62 to 514.18) |
| bias_full_scale (drawn bias, 64 units) | 471.04 to 552.96 uA | | 508.74 (worst) | | bias | met (508.74 to 514.24) |
| load_noise (two loads alone) | at most 20 nA | | | 1.60 (worst) | load | met (1.38 to 1.60) |
| element_settling | at most 15 ns | | 5.98 (-40 C), 9.71 (85 C) | | element | met |
| headroom_sink (project row) | at least 50 mV | 74.6 | 75.5 | 73.3 | headroom | met |
| headroom_cascode (project row) | at least 50 mV | 109.6 | 62.7 | 156.2 | headroom | met |
| write_margin (project row) | at least 3 | 7.10 | 5.04 | 9.64 | element | met |
| write_margin_mismatch (project row), 3 samples | at least 3 in each | | 4.68 to 4.91 | 9.16 to 9.53 | element | met |
| final_current_low / high (project rows) | at least -1 % / at most 0.1 % | | -0.0001 to 0.0000 | | element | met at every corner |
| crossing_rising / falling (project rows) | at least 0.85 V | 1.175 / 1.175 | 1.054 / 1.054 | 1.298 / 1.298 | element | met |
| off_switch_margin (project row) | at least 0.1 V | 0.500 | 0.248 | 0.741 | element | met |
| switch_overdrive (project row) | at least 0 V | 0.0257 | 0.0275 | 0.0323 | conduction | met |
| switch_overdrive_range (project row), -40 C and 85 C at 1.08 V and 1.32 V | at least 0 V | 0.0126 (worst) | 0.0166 (worst) | 0.0118 (worst) | conduction | met |
| dwa_gain, 5 samples | at least 20 dB in each | 51.7 to 60.5 | | | model | met |
| model_inl, 3 samples a corner | at most 0.15 LSB in each | 0.0010 to 0.0012 | 0.0007 to 0.0009 | 0.0021 to 0.0022 | model | met, model against the transistors |
| model_discrimination (project row), 3 samples | at most 0.2 in each | 0.024 to 0.042 | | | model | met |
| logic_bench (failures) | 0 | 0 | | | logic | met, RTL in Verilator |
| logic_reset (unknown bits) | 0 | 0 | | | logic | met, RTL in Icarus |
| logic_setup_slack | at least 0 ns | 91.47 (slow), 92.04 (fast) | | | flow | met, routed logic, 5 % derate, SDC pulse end 2.5 ns |
| logic_hold_slack | at least 0 ns | 0.405 (slow), 0.186 (fast) | | | flow | met, routed logic, 5 % derate |
| logic_route (violations) | 0 | 0 | | | flow | met, routed logic |

The headroom rows and switch_overdrive_range are the worst over four runs
at each corner (-40 C and 85 C, each at 1.08 V and 1.32 V). The
conduction bench runs the element twice, with the other 63 units' current
on OUTP and then on OUTN, as in the top level at codes 63 and 64 and at 0
and 1. henna_sinks, henna_bias and henna_load
ended SIGNOFF PASS with zero DRC errors and an LVS match, and the ground
check read at most 0.072 mV and 0.045 % (section 7). henna_element ended
SIGNOFF OPEN with DRC and LVS clean and every row met, open only on one
listed miss: the gates of the planted drive slip (the gp pull-up drawn
1.3 um long) still cross above the 0.85 V of the project row
crossing_rising (0.93 V at slow). The locked row element_settling catches
the same slip (15.23 ns at slow, 85 C), and so does the project row
switch_overdrive (-21 mV at fast, -7.5 mV at tt). The figures of the
element rows come from that sign-off.

`signoff/pending` also lists the ground check as a 'tool:' item (section 7)
and the assembled core with its ground plan, which is not drawn, with the
locked row core_settling that is judged on it.

The noise at code 64 splits as follows (noise, same run). The bias
reference device dominates, as planned.

| Source | tt | slow | fast |
|---|---|---|---|
| Reference device and mirror | 7.54 | 7.38 | 7.52 |
| VBN filter resistor | 1.65 | 1.86 | 1.46 |
| Rest of the bias (bias_rest: cascode gate branch, replica) | 1.39 | 1.46 | 1.17 |
| 64 sinks | 2.94 | 3.14 | 2.77 |
| Cascodes | 0.13 | 0.14 | 0.11 |
| Load on OUTP (carries 512 uA) | 1.29 | 1.22 | 1.36 |
| Load on OUTN | 0.74 | 0.63 | 0.85 |
| Switches, retiming cells, wires | 0.10 | 0.11 | 0.09 |
| Total (nA rms) | 8.51 | 8.48 | 8.39 |

Power at typical is 0.739 mW in all, transistors and logic (power at tt, a
-6 dBFS sine of 64 codes with rotation on, same run).

The planted faults below are each applied to a copy of the project by the
sign-off run, which reruns the row that they aim at (same run).

| Fault | Slip | Row aimed at | Result |
|---|---|---|---|
| latch_clock_inverted | write-pulse driver ends in an inverter, so the cells' clock is inverted | function_tt | caught, 26 wrong cycles at tt |
| small_reference | reference device of 1.25 units, drawn as one 8.75 um finger | noise | caught, 22.13 nA at slow (19.38 to 22.13) |
| narrow_loads | loads 0.5 um wide at 600 ohm, in the schematic and the layout | noise | not caught, 17.64 nA at worst; listed miss |
| inverted_nodesets | nodesets of cells 33 to 64 inverted | noise | every run voided (32 pairs unresolved), which sign-off does not count as a catch; listed miss |
| switch_outputs_swapped | OUTP and OUTN drains of element 20's switch pair swapped | model_discrimination | caught, gap ratio 0.99 to 1.01 (0.024 to 0.042 without it) |
| model_units_reversed | the model reads the 64 unit currents in reversed order | model_discrimination | caught, gap ratio 0.76 to 1.27 |
| logic_clamp_dropped | the code's clamp to 64 left out of the select logic | logic_bench | caught, 1,739 failing cycles |
| cascode_gate_on_vbn (henna_sinks) | element 37's cascode gate strapped to VBN in the layout | lvs | caught |
| bias_level_map_typo (henna_bias) | one entry of the reference's level map typed 5 where 6 belongs, so level 5 has eleven units and level 6 nine | lvs | caught |
| load_pins_swapped (henna_load) | the second load's pin names swapped in the layout script's wiring table, so the 1 pF hangs on VDDLN | lvs | caught |
| pullup_long_settling (henna_element) | the gp pull-up drawn 1.3 um long in place of 0.13 um, schematic and layout | element_settling | caught, 15.23 ns at slow, 85 C |
| pullup_long_crossing (henna_element) | the same slip | crossing_rising | not caught, 0.93 to 1.10 V; listed miss |
| pullup_long_overdrive (henna_element) | the same slip | switch_overdrive | caught, -0.021 V at fast and -0.0075 V at tt (+0.010 V at slow) |

## 3. Retiming cell

Each element's retiming cell is a static latch that is written only during
a short pulse P after CLK falls. It sits with the element's switch pair in
`spice/henna_element.sp` (17 devices of the cell and the two switches, flat,
so that the cell's nodes keep their names in the extracted element). The
clock driver `spice/henna_clock.sp` buffers CLK, delays it by two kit delay
gates, and makes P = NOR(CLK, not delayed CLK), so P rises as CLK falls and
falls two gate delays later. P reaches the 64 cells in four branches
through one kit buffer. It never moves at CLK rising, when the logic
launches SEL, so no edge of SEL can reach the switches then, and SEL has
been steady for half a period when P comes. The second delay gate doubles
the pulse of the earlier driver, which was 2.96 times the write at slow
(review finding R16, `doc/failures.rst` 7.9).

Inside the cell, an inverter makes the complement of SEL, and two NMOS
write stacks with one clocked device at their shared foot pull the slave
node sp (for OUTP) or sn (for OUTN) low during P. The slave is a pair of
cross-coupled inverters with long PMOS devices, so the stacks override it.
The output latch drives the switch gates. The slave pulls the rising gate
up at once through a PMOS, while the other gate can only fall through a
stack gated by the rising one, whose long, narrow top device (0.15 / 3 um)
lets it fall only slowly. The falling gate is still near VDD when the
rising one has come within the on switch's overdrive of VDD, and the
switches are 4 / 0.75 um, so that the on switch keeps 67 mV or more of
Vgs - Vth when cold. One switch is then above threshold at every instant
of a transition, with the other 63 units on either side, at every corner
and at both ends of the supply and temperature ranges (project rows
switch_overdrive and switch_overdrive_range, bench conduction). The bottom
device of each stack is a
long NMOS gated by the gate it pulls down, so the low level stops near its
threshold, and a long PMOS diode from VDD on each gate feeds the low one a
fraction of a microamp so that the level is held over the cycle. Only one
device of the 17 is gated by a clock.

The table gives the cell's figures from `cell_timing` (one element, biased
from henna_bias through element 1 of the array, the driver loaded with the
write-foot devices and P rails of 63 more elements and the feed estimate
of each branch), through `signoff sim` of the tree of 8f1bcf1 at each
corner without mismatch, on the extracted blocks and, in brackets, on the
schematic blocks.

| Figure | tt | slow | fast |
|---|---|---|---|
| Write pulse at the far cell (ns) | 0.72 (0.72) | 0.93 (0.93) | 0.61 (0.61) |
| Pulse start after CLK falling (ns) | 0.30 (0.30) | 0.45 (0.45) | 0.21 (0.21) |
| Slave written after the pulse starts (ns) | 0.107 (0.081) | 0.197 (0.158) | 0.068 (0.048) |
| Switch gates cross after CLK falling (ns) | 1.10 (0.93) | 1.42 (1.17) | 0.91 (0.79) |
| Crossing level, GP rising (V) | 1.175 (1.178) | 1.054 (1.054) | 1.299 (1.301) |
| Crossing level, GP falling (V) | 1.175 (1.178) | 1.053 (1.053) | 1.298 (1.301) |
| Rising gate, 10 to 90 % (ns) | 0.28 (0.22) | 0.37 (0.28) | 0.22 (0.17) |
| Falling gate, its first 0.2 V (ns) | 1.91 (1.57) | 2.41 (1.95) | 1.68 (1.41) |
| Low gate level one cycle on (V) | 0.259 (0.259) | 0.336 (0.336) | 0.187 (0.187) |
| Common node less the low level (V) | 0.500 (0.500) | 0.248 (0.248) | 0.741 (0.741) |
| Common node dip at the transition (mV) | 10.8 (11.9) | 11.6 (12.4) | 8.7 (9.6) |
| Element current settled to 1/128 (ns) | 6.96 (5.67) | 5.96 (4.86) | 8.36 (6.86) |
| Largest move of either gate, CLK rising to CLK falling (mV) | 5.8 (3.3) | 5.1 (2.5) | 11.8 (6.0) |
| The same, the gate that is high (mV) | 2.2 (0.9) | 2.0 (0.7) | 2.7 (1.2) |
| Cell power (uW) | 0.79 (0.70) | 0.39 (0.32) | 1.33 (1.22) |
| Driver power for 64 cells (uW) | 2.9 (2.9) | 2.3 (2.3) | 3.8 (3.8) |
| Wiring on GP and GN (fF) | 7.50, 7.90 | 7.50, 7.90 | 7.50, 7.90 |

The crossing level moves by at most 2.7 mV between the schematic and the
extracted element in either direction. The drawn wiring slows the write,
both gates and the settling, and in the half period before CLK falls it
lets the gates move more than in the schematic, the gate that is high by
at most 2.7 mV. The falling gate takes 1.7 to 2.4 ns for its first 0.2 V,
against 0.22 to 0.37 ns for the rising gate's whole swing, which is what
keeps one switch on. The cell power at tt is 0.79 uW, where the cell with
0.3 / 0.13 um stack devices took 0.69 uW (cell_timing of a564d1b). The
schematic blocks have no wire loads inside
them, and the array's drain track (23.4 fF, extracted) is missing there
too, so their settling is the faster. The settling time of the element
bench, the one that sign-off judges, is in section 2.

In each cycle of the bench, SEL moves through a kit buffer a different time
after CLK rising, 0.09 to 0.65 ns over the three corners, with no bridge. A copy of the deck
with 3 ns and 10 ns clock edges, run once on the cell of d556770 (which fed
its low level from one PMOS between the outputs), gave the same pulse
widths as with 0.1 ns edges, because the driver buffers CLK before it
splits. The crossings record (`doc/crossings.rst`) gives the cell's figures
at the crossings.

The flow's SDC holds `sel` at the cells 5 ns before CLK falling and until
2.5 ns after it. The pulse has ended 1.6 ns after CLK falling at the far
cell at slow, 85 C (element bench, extracted element). The SDC also gives
`sel` a minimum output delay of 0 against CLK rising, which the cell's bench
covers.

## 4. Headroom

VBC comes from a diode at about 13 times the cascode's current density, fed
8 uA through a PMOS mirror from a unit-sized mirror on VBN, so the sinks'
drains follow their own Vdsat over process and temperature. The table gives
the worst of the 64 element stacks at codes 64 and 0, as Vds less the PSP
device's own Vdsat (headroom, drawn blocks extracted, CI run of 8f1bcf1). The on switch runs
in triode when hot. That is tolerable because the cascode below it sets the
current, and the inl row holds at every corner.

| Corner | Temperature, supply | Sink (mV) | Cascode (mV) | On switch (mV) | Off switch Vgs (mV) |
|---|---|---|---|---|---|
| tt | -40 C, 1.08 V | 74.6 | 239.7 | 28.9 | -330.4 |
| tt | -40 C, 1.32 V | 86.3 | 450.8 | 48.6 | -525.5 |
| tt | 85 C, 1.08 V | 97.5 | 109.6 | -73.7 | -470.3 |
| tt | 85 C, 1.32 V | 111.9 | 321.1 | -54.6 | -665.8 |
| slow (ss, wcs) | -40 C, 1.08 V | 75.5 | 191.1 | 44.6 | -249.1 |
| slow (ss, wcs) | -40 C, 1.32 V | 88.0 | 401.2 | 64.6 | -439.7 |
| slow (ss, wcs) | 85 C, 1.08 V | 97.1 | 62.7 | -59.6 | -391.4 |
| slow (ss, wcs) | 85 C, 1.32 V | 112.9 | 271.6 | -39.7 | -582.3 |
| fast (ff, bcs) | -40 C, 1.08 V | 73.3 | 288.2 | 15.4 | -410.0 |
| fast (ff, bcs) | -40 C, 1.32 V | 84.2 | 500.3 | 34.6 | -609.5 |
| fast (ff, bcs) | 85 C, 1.08 V | 96.8 | 156.2 | -84.8 | -544.9 |
| fast (ff, bcs) | 85 C, 1.32 V | 110.1 | 370.0 | -66.6 | -745.2 |

The crossings (ss at 1.08 V cold and hot, ff at 1.08 V hot, each with
passives bcs and wcs, and ff at 1.32 V, 85 C with passives wcs) are recorded
in `doc/crossings.rst`, which `make crossings` writes. Every bench met its
row at every crossing there.

## 5. Model

The Python model in `model/` describes each element as
I_k(V) = I_mean (1 + e_k) + g_k (V - V_k), with its current I_k and output
conductance g_k taken from its own drain track in a static deck at code 64
(operating points at a relative tolerance of 1e-6, the load supplies moved
by 20 mV either way). Through the loads it predicts the static curve at all
65 codes, and compares its end-point INL code by code with the transistors'
own curve. That curve comes from a second deck, parsed once, whose transient
steps the thermometer code from 64 down to 0 with one clock pulse a code and
reads each plateau just ahead of the next code (relative tolerance 1e-3).
Every switch pair is checked against its code at every plateau. The model
also drives the elements with a -6 dBFS sine at OSR 128, quantised to 65
levels by a second-order error-feedback shaper (65,536 clocks), and compares
the in-band mismatch error with DWA against fixed thermometer selection. It
splits the `.noise` densities of code 64 among sinks, cascodes, bias and
loads.

The transistor curve runs only in the samples whose rows read it: the three
samples of model_inl and model_discrimination at each corner. The samples
that serve dwa_gain alone (tt, 4 and 5) skip it. The table gives the model
bench's figures (model, CI run of 8f1bcf1, on the extracted blocks).

| Figure | tt, 5 samples | slow, 3 samples | fast, 3 samples |
|---|---|---|---|
| DWA gain (dB) | 51.7 to 60.5 | 55.6 to 59.9 | 55.4 to 60.9 |
| INL gap, model against transistors (LSB) | 0.0010 to 0.0012 | 0.0007 to 0.0009 | 0.0021 to 0.0022 |
| Gap with the unit currents shuffled (LSB) | 0.024 to 0.048 | 0.030 to 0.058 | 0.021 to 0.043 |
| Ratio of the two gaps | 0.024 to 0.042 | 0.016 to 0.025 | 0.051 to 0.100 |
| Transistor INL, largest (LSB) | 0.012 to 0.042 | 0.013 to 0.049 | 0.011 to 0.037 |
| Unit sigma seen by the model (%) | 0.34 to 0.45 | 0.43 to 0.51 | 0.31 to 0.35 |
| Curve run CPU s (`curve_cpu_s`) over the ramp run's at the same corner, CI run of eee0212 | 251 to 256 / 589 (0.43) | 251 to 275 / 544 (0.46 to 0.51) | 245 to 266 / 614 (0.40 to 0.43) |
| Model run CPU s without the curve, CI run of eee0212 | 19.6 to 20.3 | | |

The model's noise split at tt, sample 1, is 2.94 nA for the sinks, 7.85 nA
for the bias, 1.49 nA for the loads and the rest below 0.2 nA, 8.52 nA in
all, beside the noise bench's `.noise` total of 8.51 nA at tt without
mismatch. Each load's noise is split into its
thermal part and its flicker part, and the model scales the flicker power
with the square of that load's current. At code 32, where the shared bias
noise cancels, the model predicts 3.22 nA.

The figure `curve_cpu_s` is the curve run's own CPU time, ngspice's
loading, expansion, parsing and analysis times of that run. In the CI run
of eee0212 it was 251 to 256 CPU s at tt, 251 to 275 at slow and 245 to 266
at fast, against 589 CPU s for the ramp at tt (0.43 at tt), over
the budget of 0.3 that the earlier cell's curve missed too
(`doc/failures.rst`, 5.10).

At 0.4 % mismatch the transistors' INL is a few hundredths of an LSB, so
a model that predicted nothing would also pass the 0.15 LSB row. The gap
with the unit currents shuffled (median of 100 fixed-seed orders) is
therefore printed beside it, and the project's row `model_discrimination`
holds the real gap at a fifth of it or less on three mismatch samples at tt.
The planted fault `model_units_reversed` reads the currents in reversed
order, and the planted circuit fault `switch_outputs_swapped` swaps the two
drains of element 20's switch pair. The latter cannot be seen in the unit
currents, so it shows how far a circuit slip moves the model's gap from the
transistors' curve, and it is aimed at `model_discrimination` (section 2,
planted faults).

`make records` runs what is too long for CI through the model (spectra of
2^20 clocks at three levels, 500 random element sets, and the transistor
curve again at a tenfold tighter tolerance) and writes `doc/records.rst`.

## 6. Logic and flow

The element-select logic `rtl/henna_select.sv` has a self-checking Verilator
testbench (`benches/henna_select_tb.sv`, run by the command bench logic).
The clocked rule of `model/selection.py` writes its vectors: the sequence of
the specification (from element 1, code 32 then 34), pointer wrap, every
code from 0 to 127, FREEZE raised and dropped, reset in the middle of a run,
and 2,000 random cycles with a fixed seed. The testbench compares sel and
ptr after every rising edge, and sel and ptr while reset is low. A reset
test in Icarus Verilog (`benches/henna_select_reset_tb.sv`) counts every
output bit that is unknown during and after reset. The planted fault
`logic_clamp_dropped` leaves out the clamp to 64.

The flow runs the PDK's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) from `flow/henna_select/` through `mk/flow.mk`. The SDC
constrains the select outputs against CLK falling, when the retiming cells
take them (at the cells 5 ns before it and held until 1 ns after it), gives
them a minimum output delay of 0 against CLK rising as well, and derates by
5 % (0.95 early, 1.05 late). The flow times the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners. Its corner report lists the worst path of every
path group sorted by slack, beside the worst slack, and the flow bench fails
when the path it names does not carry the worst slack. The table gives the
results (flow and logic, CI run of 8f1bcf1; the same figures as the CI runs
of cb142c0, a564d1b and e25af69).

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack, 5 % derate (ns) | 91.47 | 92.04 | logic_setup_slack, at least 0, met |
| Worst hold slack, 5 % derate (ns) | 0.405 | 0.186 | logic_hold_slack, at least 0, met |
| Detailed-route violations | 0 | | logic_route, 0, met |
| Standard cells (without fill) | 833 | | |
| Core area (um2) | 26,995 | | |
| Testbench failures (2,150 cycles) | 0 | | logic_bench, 0, met |
| Unknown output bits in the reset test | 0 | | logic_reset, 0, met |

The worst setup path ends at sel[20] at both corners, against CLK falling.
The worst hold path ends at the D pin of the pointer register ptr[5] at
both corners. The routed logic is shown below (`make flow flow-png`).

![henna_select layout](doc/henna_select.png)

## 7. Layout

Four leaf blocks are drawn, each by one Magic Tcl script in `layout/` from
the PDK's Magic device generators (`make layout` writes their GDS to
`build/layout/`). Each is listed in its own configuration, where sign-off
runs DRC and LVS on it and extracts it with capacitance only, and in
`signoff/henna_steer.toml`, so that every row of the whole DAC simulates
its extracted netlist. The table gives each block's size and the wiring
capacitance that its extraction adds (sign-off, CI run of 8f1bcf1).

| Block | Script | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| henna_sinks | layout/henna_sinks.tcl | 131.0 x 190.15 | 24,910 | 2,009 |
| henna_bias | layout/henna_bias.tcl | 192.5 x 127.3 | 24,505 | 2,199 |
| henna_load | layout/henna_load.tcl | 123.14 x 26.97 | 3,321 | 128 |
| henna_element | layout/henna_element.tcl | 11.5 x 11.1 | 127.65 (8,170 for 64) | 22.6 (1,443 for 64) |
| Drawn blocks of the core | | | 60,906 | |

The core's total is the sum of the drawn blocks with 64 elements. The
assembled core (the blocks placed with their ground plan, the write-pulse
driver of kit cells and the wiring between blocks) is not drawn
(`signoff/pending`, core_assembly), so that sum leaves out its routing and
spacing, and the select logic's routed 26,995 um2 (section 6) lies beside
it. The pictures below are generated from the built GDS by
`henna/render_png.py` (`make layout-png`).

**henna_sinks.** The unit-sink array. The 64 units sit in an 8 x 8 grid
inside a ring of 36 dummy units. Each unit is a 7 / 9 um sink with a
6 / 2 um cascode above it. Elements 2k-1 and 2k are point-symmetric about
the centre, and the pairs are ordered so that the frozen thermometer
sequence stays centroid-balanced. VBN and VBC run along every row on Metal 2,
fed from both sides by Metal 3 spines, and each drain leaves on its own
Metal 3 track to a pin on the top edge. VSS is a mesh. Every row boundary
has a 3 um Metal 1 rail strapped by a Metal 2 rail of the same width, each
unit's source drops to it through 24 cuts, and the rails end in 8 um
Metal 3 spines on both sides, each pinned at the top and the bottom.

![henna_sinks layout](doc/henna_sinks.png)

**henna_bias.** The reference is eight levels of 10 units in series on the
seven level nets ref_s1 to ref_s7 that the nodesets name, the same
topology as the schematic (review finding R19). The level map is
point-symmetric, each column and each row holds every level once, so every
level's centroid is the block's. A ring of dummy units surrounds the
reference. The cascode-gate generator with its PMOS mirror and the two
filters (the VBN filter's rppd resistor and four cap_cmim capacitors, the
VBC filter's resistor and one capacitor) sit beside it.

![henna_bias layout](doc/henna_bias.png)

**henna_load.** The two 600 ohm rppd loads are two 11.28 um segments each,
in one row between two shorted dummies (dummy, A1, B1, A2, B2, dummy). Load
B's wiring is load A's turned through 180 degrees, so both have the same
segments, neighbours, links and stubs. The two 1 pF cap_cmim capacitors sit
beside the row.

![henna_load layout](doc/henna_load.png)

**henna_element.** One retiming cell and its switch pair, which tile in
rows of 16, one row for each branch of the write-pulse wire. VDD and VSS
(Metal 1) and P (Metal 3, over VDD) run the full width, so neighbours abut
on them. SEL enters at the top edge, and D, OUTP and OUTN leave at the
bottom edge on Metal 2. The two switch devices sit side by side, and the gp
side of the cell mirrors the gn side about the centre line, so GP and GN
are routed alike (7.50 and 7.90 fF of wiring, cell_timing). The width is
set by the 10 um PMOS diodes that hold the low level. The 3 um top devices
of the two pull-down stacks lie in a band of their own along the bottom
edge, 0.7 um of the 11.1 um height.

![henna_element layout](doc/henna_element.png)

Sign-off cannot judge the array's ground. Its extraction is capacitance
only, and the PDK's Magic resistance extraction makes every p+ tap part of
one substrate node with no resistance, so a rail contacted to its tap strip
reads as a perfect conductor. `make ground` (`henna/ground.py`, run by
`make test` in CI) therefore copies the built array without its tap
contacts, which carry no current at DC, extracts it with resistance in
Magic, and solves its operating point at each corner with the gates from
henna_bias on the 10 uA reference and the drains at the switch common-node
level. It prints the worst sink-source spread and the worst unit deviation
from the mean without mismatch, and fails above the limits in
`signoff/henna_sinks_ground.limits.toml` (0.15 mV and 0.1 %). The item stands
in `signoff/pending` with a reason that starts with 'tool:'. The table gives
its readings (`make ground`, CI run of 8f1bcf1, the same as those of
cb142c0, a564d1b and e25af69) beside one run of the earlier
ladder ground of 3e001b3 through the same check, which shows that the check
sees the metal.

| Corner | Mesh spread (mV) | Mesh worst unit (%) | Ladder spread (mV) | Ladder worst unit (%) |
|---|---|---|---|---|
| tt | 0.0616 | 0.0311 | 1.98 | 1.11 |
| slow | 0.0716 | 0.0445 | 2.27 | 1.57 |
| fast | 0.0513 | 0.0219 | 1.64 | 0.78 |

## 8. Use

The commands below cover the work.

| Command | What it does |
|---|---|
| `make` | Builds the logic library, the stimulus and the four drawn blocks' GDS, then runs every bench of the whole circuit at typical in one `signoff sim` and prints its figures. |
| `make test` | Builds, runs the measurement tests (pytest) and the ground check, runs `signoff run` on each configuration in `signoff/` that is not a limits file, and prints `signoff/pending`, the summed CPU time and its ratio to the ramp runs (about 35 minutes on 8 cores in the CI run of cb142c0, 31 of them in the henna_steer sign-off). |
| `make ground` | Extracts the drawn array's ground with resistance, without its tap contacts, and solves it at every corner (about 10 CPU s); run by `make test`. |
| `make crossings` | Runs the shortest bench of each block once at every crossing, outside CI, and writes `doc/crossings.rst` (39 minutes on 3 cores, beside a CI run, for commit c5b071d). |
| `make layout` | Draws the four leaf blocks from their scripts into `build/layout/` (also part of `make build`). |
| `make layout-png` | Renders `doc/henna_sinks.png`, `doc/henna_bias.png`, `doc/henna_load.png` and `doc/henna_element.png` from the built GDS. |
| `make flow` | Runs the PDK's stock OpenROAD flow on the select logic (`flow/henna_select/`) into `build/flow`; `make flow-png` renders `doc/henna_select.png` from it. |
| `make records` | Runs the model records that are too long for CI from the model runs of a sign-off (`RUN_FOLDER`, default `build/signoff/henna_steer`) and writes `doc/records.rst`, failures included. |
| `make datasheet` | Makes the datasheet's plots in `doc/` from the same sign-off run; `RUN_NAME` names the run on every plot. |

`.ci/run` installs what the tests need and runs `make test`.

The project needs `signoff`, the sign-off command that judges the benches'
figures against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed
is on the pending list (`signoff/pending`), each with its reason. It also
needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its OSDI models,
Magic, KLayout, Verilator, Yosys with `read_slang`, OpenSTA, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Icarus
Verilog, GNU Make, patch, and Python 3 with NumPy, pytest, the klayout
module (for the ground check) and matplotlib (for `make datasheet` only).

## 9. Benches

Every bench is a plain ngspice deck in `benches/`, except power, headroom,
array, model, logic and flow, which are commands that write and run their
own decks or tools. The figures of a deck are read by
`python3 -m henna.post BENCH`. Clock, reset, freeze and code lines come from
`build/stimulus/`, written by `henna/stimulus.py`, and each line has a
100 ohm source resistance and 0.25 ns edges. In the transient benches the
10 uA reference has a 100 fF output capacitance. headroom, array and model
find each element's sink and cascode by their connections in the netlist
that they are given, because the extracted array renames its devices.

The table gives each bench's runs in a sign-off and their CPU time, from the
`cpu_s` figure that every run prints, in the CI run of eee0212 (8 cores,
2026-12-25, 41 minutes), whose `make test` printed the sum: 9,443 CPU s,
5.41 times the three ramp runs (1,747 s). Its decks and circuits are those
of 8f1bcf1, and every row figure was the same.

| Configuration: bench | What it does | Runs | CPU s, all runs |
|---|---|---|---|
| henna_steer: ramp | henna_dac, FREEZE high, codes 0 to 64, one a clock | 3 | 1747 |
| henna_steer: step | henna_dac, 0 to 64 step, settling from CLK falling | 2 | 458 |
| henna_steer: dwa | henna_dac, rotation on, 26 codes after reset | 3 | 682 |
| henna_steer: dwa, planted fault | latch_clock_inverted | 1 | 250 |
| henna_steer: power | henna_dac on a 64-code sine, plus the logic's share | 1 | 523 |
| henna_steer: model | static deck at every sample, curve deck in 3 samples a corner | 11 | 2505 |
| henna_steer: model, planted faults | model_units_reversed, switch_outputs_swapped | 6 | 1452 |
| henna_steer: units | static code 32, 64 element currents, mismatch | 10 | 78 |
| henna_steer: noise | static code 64, `.noise` of V(OUTP, OUTN) | 3 | 40 |
| henna_steer: noise, planted faults | narrow_loads, small_reference, inverted_nodesets | 9 | 149 |
| henna_steer: headroom | codes 64 and 0, element stack margins, 4 conditions a corner | 12 | 185 |
| henna_steer: flow | the stock OpenROAD flow on the select logic | 1 | 256 |
| henna_steer: logic, with its planted fault | Verilator testbench and Icarus reset test | 2 | 17 |
| henna_element: element | one drawn element at the far end of its branch | 11 | 417 |
| henna_element: element, planted faults | pullup_long_settling, pullup_long_crossing | 5 | 162 |
| henna_element: conduction | the drawn element with the other 63 units on OUTP, then on OUTN, 5 conditions a corner | 15 | 436 |
| henna_element: conduction, planted fault | pullup_long_overdrive | 3 | 78 |
| henna_sinks: array | the array alone, 64 drain currents | 3 | 3.1 |
| henna_bias: bias | the drawn bias setting the array's 64 units | 3 | 3.6 |
| henna_load: load | the two loads alone with 512 uA in OUTP | 3 | 0.7 |
| cell_timing, bias_noise | one element; the bias's noise split | by `make` only | |

The ramp at tt was run side by side with 3e001b3 on one machine in two
pairs (a clean clone of 8f1bcf1 and a clean tree of 3e001b3, started
together with `signoff sim ... ramp --corner tt`). The first pair gave
545.2 against 675.9 CPU s (0.807), while the CI run of 8f1bcf1 and make
crossings used the other cores. The second gave 486.0 against 651.5 CPU s
(0.746), beside a third ramp of the tree of cb142c0 (486.9 CPU s) while
the end of that CI run and make records ran, so the 0.75 um switches cost the ramp nothing against the
0.5 um ones. The same ramp on the extracted blocks and on the schematic
blocks, side by side on the tree of f0be699, took 464.8 and 416.7 CPU s, a
ratio of 1.115. One measurement moves by about a tenth.

| Factor | Value | Run |
|---|---|---|
| Ratio of the whole sign-off to its ramp runs | 5.41 | CI run of eee0212 |
| The same ratio of 3e001b3 | 5.61 | CI run of 3e001b3 |
| Ramp at tt, this tree over 3e001b3 | 0.746 and 0.807 | side by side, 8f1bcf1 against 3e001b3, two pairs |
| Whole sign-off against 3e001b3's, (5.41 / 5.61) x the ramp ratio | 0.72 to 0.78, not shown under the 0.75 that held for the earlier cell | |

The earlier cell reckoned to 0.70 to 0.74 over three CI runs (of a564d1b,
4bca2dc and 8b8b581). The conduction bench and its planted fault add 514
CPU s to the sign-off. The CI run of 8f1bcf1 shared the machine with
cell_timing runs, make crossings and the first pair of ramps, and summed
10,787 CPU s, 5.29 times its ramp runs, so its CPU figures are not used
here. A later CI run, of d4d55b4 (the same decks and circuits, with the
same row figures), summed 8,156 CPU s in 27 minutes, 5.27 times its ramp
runs (1,548 s), which reckons to 0.70 to 0.76, and one of d23c3cb summed
7,513 CPU s in 29 minutes, 5.74 times its ramp runs. The ratio thus moved
from 5.27 to 5.74 over three CI runs of the same decks and circuits. The run time stands in `signoff/pending` as unmet (run_time).

`signoff run` runs only the benches that a row uses, so cell_timing and
bias_noise run in `make` (through `signoff sim`) and not in the sign-off.
Every bench takes its LSB as (I(64) - I(0)) / 64 of I(OUTP) - I(OUTN) from
its own run.

## 10. Notes

- The noise figure is a `.noise` estimate of a static code (64) and says so.
  ngspice has no periodic noise analysis, and its devices are silent in a
  transient. The bench's reference current is noiseless. Its own noise
  reaches the output multiplied by 51.2.
- The co-simulation wrapper `rtl/henna_select_cosim.sv` has one input vector
  and three output vectors (the pointer, the select lines of elements 33 to
  64, and those of elements 1 to 32) in place of one output vector, because
  ngspice's `d_cosim` shim misreads ports wider than 32 bits.
- The bridges and the `d_cosim` model add about 0.6 ns from CLK rising to
  the select lines. Silicon does not have this delay. It moves SEL inside its
  97 ns window and cannot hide a race, because the retiming cell is written
  only during the pulse after CLK falling. `cell_timing` moves SEL through a
  kit buffer with no bridge.
- The transient decks set `xtrtol` back to 7 (XSPICE lowers the truncation
  tolerance to 1 in any deck with `A` devices), use KLU, and let the step grow
  to 10 ns between edges. ramp, dwa and power run at a relative tolerance of
  1e-3 (0.03 LSB at full scale).
- The retiming cells hold their state in static benches, so units, noise,
  headroom and the model's static deck take each cell's state from
  nodesets written by `henna/stimulus.py`, and then check every switch pair
  against the code. The nodesets also cover the reference device's inner
  nodes and the write-pulse driver, without which the first Newton pass can
  fail, and the gmin stepping that follows loses the cells' states. The
  decks allow 1,000 iterations for that pass (`itl1`). The transient benches
  start from the nodesets of the reset state, every cell on OUTN.
- The design reviews of the plan, of the first circuit, of the drawn array,
  model and logic, and of the pulsed retiming cell, and where each finding
  is covered, are in `doc/design_review.rst`. Design failures met on the way are in
  `doc/failures.rst`.
