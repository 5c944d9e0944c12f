.. ===========================================================================
.. datasheet.rst   henna-steer 65-level DWA current-steering DAC
.. ===========================================================================

=====================
henna-steer datasheet
=====================

1. Description
==============

henna-steer is a 65-level current-steering DAC with data weighted averaging
(DWA) on IHP SG13G2. It is the feedback and output DAC of an oversampled
audio converter, clocked at 5.12 MHz for an oversampling ratio of 128 over a
20 kHz band. A code from 0 to 64 leaves as a differential current of
-512 uA to +512 uA into two on-chip 600 ohm rppd loads. Sixty-four cascoded
8 uA NMOS sinks make the levels, and the DWA logic rotates the elements that
carry each code, so element mismatch is shaped out of the audio band. Each
element has its own retiming cell, a static latch written only during a
short pulse made at CLK falling, whose cross-coupled output latch drives the
element's NMOS switch pair at reduced swing with a high crossing point, so
both switches are never off together.
The supply range is 1.08 V to 1.32 V and the temperature range -40 C to
85 C. Nothing is trimmed.

The DAC has no feedback amplifier and no self-biased block. Its bias is an
NMOS mirror from a 10 uA reference that the user supplies, so it needs no
start-up circuit and has no loop whose stability must be shown.

2. Block diagram
================

The signal path is shown below. The select logic is synthesisable
SystemVerilog, and every other block is a transistor-level SPICE subcircuit
on sg13_lv devices, rppd and cap_cmim.

::

   CODE[6:0] FREEZE RST_N        SEL1..64
   ----------------> henna_select -------> 64 x henna_element ==> OUTP, OUTN
   CLK ------------> (CLK rising)          (retiming cell and switch pair,
          |                                 write pulse P at CLK falling)
          +--> henna_clock --P (4 branches of 16)--^      ^ D1..64
                                                          |
   IREF 10 uA --> henna_bias --VBN (RC filter), VBC--> henna_sinks (64 x 8 uA)   henna_load (2 x 600 ohm, 2 x 1 pF)

The blocks are listed in the table below. Four are drawn (section 12) and
simulated from their extracted layouts in every row.

=============  ==========================================================
Block          Contents
=============  ==========================================================
henna_bias     reference device (8 levels in series of 10 units of the
               unit sink each), replica cascode, wide-swing VBC generator,
               rppd and cap_cmim filters on VBN and VBC; drawn
henna_sinks    64 cascoded NMOS unit sinks of 8 uA (7 / 9 um sink,
               6 / 2 um cascode) in an 8 x 8 common-centroid grid with a
               ring of dummies; drawn
henna_element  one element's retiming cell (a static latch written during
               the pulse P, then a cross-coupled output latch driving the
               switch gates at reduced swing, 17 devices) and its
               differential NMOS switch pair; drawn, 64 placed
henna_clock    write-pulse driver: CLK buffered, delayed by two kit delay
               gates and combined into a pulse P after CLK falling, one
               kit buffer for the 64 cells
henna_load     two 600 ohm rppd loads, 10 um wide, and 1 pF cap_cmim on
               each side; drawn
henna_select   binary-to-thermometer stage, 64-wide rotator, pointer
               register and rotation freeze (SystemVerilog)
=============  ==========================================================

3. Pins
=======

The pins of the DAC with its logic (henna_dac) are listed in the table
below.

==========  =========  ==================================================
Pin         Direction  Function
==========  =========  ==================================================
VDD         supply     1.08 V to 1.32 V
VSS         supply     ground
VDDLP       supply     load supply of OUTP, tied to VDD in use
VDDLN       supply     load supply of OUTN, tied to VDD in use
IREF        input      10 uA reference current, flowing from VDD into IREF
CLK         input      5.12 MHz clock
RST_N       input      asynchronous reset, active low
FREEZE      input      holds the DWA pointer (static measurements)
CODE0..6    input      binary code, 0 to 64; 65 to 127 act as 64
OUTP        output     positive output, into its 600 ohm load
OUTN        output     negative output, into its 600 ohm load
==========  =========  ==================================================

VDDLP and VDDLN are kept apart from VDD so that a testbench can sense each
side's current with a zero-volt source.

4. Operating conditions
=======================

The DAC is specified over the conditions in the table below.

=====================  ==================================================
Condition              Value
=====================  ==================================================
Supply                 1.08 V to 1.32 V
Temperature            -40 C to 85 C
Clock                  5.12 MHz (OSR 128 for a 20 kHz band)
Reference              10 uA into IREF
Process corners        tt (1.20 V, 27 C); slow: ss, 1.08 V, -40 C,
                       passives wcs; fast: ff, 1.32 V, 85 C, passives bcs
=====================  ==================================================

The output current full scale follows the reference. The reference is
noiseless in every testbench, and its own noise reaches the output
multiplied by 51.2 (512 uA of full scale over 10 uA). Added in band, it adds
to the DAC's own noise in quadrature. The table gives the white noise density
that the reference may carry for a given added output noise from 20 Hz to
20 kHz, i_ref = i_out / (51.2 sqrt(19,980 Hz)). With the DAC's own 8.5 nA,
the 20 nA limit leaves 18.1 nA for the reference, so its density must stay
under 2.5 pA per root Hz. A plain PMOS mirror of about 1.5 pA per root Hz
would add about 10.9 nA.

======================  ==============================
Added output noise      Reference density
(nA rms, in band)       (pA per root Hz)
======================  ==============================
1                       0.14
5                       0.69
10                      1.38
18.1                    2.50
======================  ==============================

5. Characteristics
==================

The table gives every row of the specification and the project's own rows,
with the least and greatest figure over the corners and samples, from the
CI run of 8f1bcf1 (``bash .ci/run`` on a clean clone, ``signoff run`` of
every configuration). The unit-sink array, the bias, the loads and the 64
elements are simulated from their drawn layouts, extracted with capacitance
only, in every row; the write-pulse driver and the wiring between blocks
are schematic with estimated wire loads. Model figures come from the Python
model fed by static decks of the same run.

==============================  ===================  =======  ========  ==========================  ==========================================
Row                             Limit                Least    Greatest  Where                       Source
==============================  ===================  =======  ========  ==========================  ==========================================
full_scale (uA)                 471.04 to 552.96     508.74   514.23    every corner                ramp
inl (LSB)                       at most 0.5          0.0005   0.0015    every corner                ramp
monotonic, smallest step (LSB)  at least 0           0.9991   0.9996    every corner                ramp
unit_mismatch (%)               at most 0.5 each     0.343    0.446     tt, 10 samples              units
settling (ns)                   at most 15           5.61     7.48      slow, -40 C and 85 C        step
noise (nA rms)                  at most 20           8.39     8.51      every corner                noise, .noise estimate
noise_stretch (nA rms)          at most 12, stretch  8.51     8.51      tt                          noise, .noise estimate
dwa_gain (dB)                   at least 20 each     51.7     60.5      tt, 5 samples               model
model_inl (LSB)                 at most 0.15 each    0.00074  0.00218   every corner, 3 samples     model against transistors
model_discrimination            at most 0.2 each     0.024    0.042     tt, 3 samples               model against transistors
power (mW)                      at most 1.5          0.739    0.739     tt                          power, logic included
function_tt (wrong cycles)      0                    0        0         tt                          dwa
function (wrong cycles)         0                    0        0         every corner                dwa
array_full_scale (uA)           471.04 to 552.96     508.62   514.18    every corner                array alone
bias_full_scale (uA)            471.04 to 552.96     508.74   514.24    every corner                drawn bias, 64 units
load_noise (nA rms)             at most 20           1.38     1.60      every corner                the two loads alone
element_settling (ns)           at most 15           5.98     9.71      slow, -40 C and 85 C        element
write_margin                    at least 3           5.04     9.64      every corner                element
write_margin_mismatch           at least 3 each      4.68     9.53      slow and fast, 3 samples    element
crossing_rising (V)             at least 0.85        1.054    1.298     every corner                element
crossing_falling (V)            at least 0.85        1.054    1.298     every corner                element
off_switch_margin (V)           at least 0.1         0.248    0.741     every corner                element
switch_overdrive (V)            at least 0           0.0257   0.0323    every corner                conduction
switch_overdrive_range (V)      at least 0           0.0118   0.0166    every corner, 4 conditions  conduction (worst of each corner)
headroom_sink (mV)              at least 50          73.3     75.5      every corner, 4 conditions  headroom (worst of each corner)
headroom_cascode (mV)           at least 50          62.7     156.2     every corner, 4 conditions  headroom (worst of each corner)
logic_bench (failures)          0                    0        0         one run                     logic, RTL in Verilator
logic_reset (unknown bits)      0                    0        0         one run                     logic, RTL in Icarus
logic_setup_slack (ns)          at least 0           91.47    92.04     slow and fast, 5 % derate   flow, routed logic
logic_hold_slack (ns)           at least 0           0.186    0.405     slow and fast, 5 % derate   flow, routed logic
logic_route (violations)        0                    0        0         one run                     flow, routed logic
==============================  ===================  =======  ========  ==========================  ==========================================

The headroom rows and switch_overdrive_range are the worst over four runs
at each corner (-40 C and 85 C, each at 1.08 V and 1.32 V). The conduction
bench runs one element with the other 63 units' current on OUTP and then
on OUTN, as the top level has it at codes 63 and 64 and at 0 and 1. The
stretch row noise_stretch gates nothing.

The static INL through the logic, rotation frozen, is plotted below at the
three corners.

.. image:: inl.png

The settling step at the slow corner, cold and hot, is plotted below.

.. image:: step.png

6. Noise
========

The noise at code 64 is a ``.noise`` estimate of a static code, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. It is V(OUTP, OUTN) divided by the load resistance of the same
operating point. The table gives the split among the parts of the DAC
(noise bench, CI run of 8f1bcf1, drawn blocks extracted).

==================================================  =====  =====  =====
Part (nA rms, 20 Hz to 20 kHz)                      tt     slow   fast
==================================================  =====  =====  =====
Reference device and mirror                         7.54   7.38   7.52
VBN filter resistor                                 1.65   1.86   1.46
Rest of the bias (cascode gate branch, replica)     1.39   1.46   1.17
64 sinks                                            2.94   3.14   2.77
Cascodes                                            0.13   0.14   0.11
Load on OUTP (carries 512 uA at code 64)            1.29   1.22   1.36
Load on OUTN                                        0.74   0.63   0.85
Switches, retiming cells, wires                     0.10   0.11   0.09
Total                                               8.51   8.48   8.39
==================================================  =====  =====  =====

The model predicted 3.22 nA at code 32, where the shared bias noise
cancels between the two outputs (model, tt, mismatch sample 1, CI run of
8f1bcf1 on the drawn blocks). It splits
each load's noise into its thermal part and its flicker part and scales the
flicker power with the square of that load's current. The output
noise density at code 64 is plotted below by part.

.. image:: noise.png

7. Headroom
===========

VBC comes from a diode at about 13 times the cascode's current density, fed
through a PMOS mirror, so the sink drains follow their own Vdsat over
process and temperature. The table gives the worst of the 64 element
stacks at codes 64 and 0, as Vds less the device's own Vdsat (headroom
bench, CI run of 8f1bcf1, drawn blocks extracted). The on switch runs in triode when hot, which is tolerable
because the cascode below it sets the current.

======  ==================  ========  ========  ==========  ==============
Corner  Temperature, VDD    Sink      Cascode   On switch   Off switch Vgs
                            (mV)      (mV)      (mV)        (mV)
======  ==================  ========  ========  ==========  ==============
tt      -40 C, 1.08 V       74.6      239.7     28.9        -330.4
tt      -40 C, 1.32 V       86.3      450.8     48.6        -525.5
tt      85 C, 1.08 V        97.5      109.6     -73.7       -470.3
tt      85 C, 1.32 V        111.9     321.1     -54.6       -665.8
slow    -40 C, 1.08 V       75.5      191.1     44.6        -249.1
slow    -40 C, 1.32 V       88.0      401.2     64.6        -439.7
slow    85 C, 1.08 V        97.1      62.7      -59.6       -391.4
slow    85 C, 1.32 V        112.9     271.6     -39.7       -582.3
fast    -40 C, 1.08 V       73.3      288.2     15.4        -410.0
fast    -40 C, 1.32 V       84.2      500.3     34.6        -609.5
fast    85 C, 1.08 V        96.8      156.2     -84.8       -544.9
fast    85 C, 1.32 V        110.1     370.0     -66.6       -745.2
======  ==================  ========  ========  ==========  ==============

8. Timing
=========

The code is registered on CLK rising. The clock driver makes a write pulse P
of 0.61 to 0.93 ns at the far cell that starts 0.21 to 0.45 ns after CLK
falls (cell_timing, extracted element, tree of 8f1bcf1), and each
retiming cell takes its select line during that pulse, about 97 ns after the
logic launched it. No write path of the cell is open near CLK rising. The
output changes once a cycle, just after CLK falls, and settles to 0.5 LSB of
a 0 to 64 step within the time given in section 5. The cell was shown with
clock edges of 0.1 ns, 3 ns and 10 ns, which give the same pulse, because the
driver buffers CLK before it forms the pulse. RST_N clears the pointer and
the select register at once. The elements take the cleared selection at the
next CLK falling edge, so the output holds its last code while the clock is
stopped. RST_N must be released clear of CLK rising, because the logic has
no reset synchroniser.

9. Element-select logic
=======================

henna_select clamps the code to 64, turns it into a 64-wide thermometer
word and rotates it left by the pointer. The pointer then advances by the
clamped code modulo 64, unless FREEZE is high. Element 1 is bit 0 of
``sel``. From reset, code 32 selects elements 1 to 32 and leaves the pointer
at element 33, and a following 34 selects elements 33 to 64 and 1 to 2 and
leaves it at element 3. The registers are listed in the table below.

========  =====  ===================================================
Register  Width  Function
========  =====  ===================================================
sel       64     selected elements, one bit an element, to the cells
ptr       6      first element of the next run, from 0
========  =====  ===================================================

The logic is checked by a self-checking Verilator testbench against the
model's selection rule (2,150 cycles: the sequence above, pointer
wrap, every code from 0 to 127, FREEZE raised and dropped, reset in the
middle of a run, and random codes), and by a reset test in Icarus Verilog
that counts every unknown output bit. It is laid out by the PDK's stock
OpenROAD flow (``make flow``) with the select outputs constrained against CLK
falling, when the cells take them, and against CLK rising. The table gives
the flow's results (flow bench, CI run of 8f1bcf1, the same figures as
the CI runs of cb142c0, a564d1b, af159cb and e25af69). The worst setup path
ends at sel[20] and the worst hold path at the pointer register ptr[5], at
both corners.

========================================  ==========  ==========  =========
Figure                                    slow        fast        Row
========================================  ==========  ==========  =========
Worst setup slack, 5 % derate (ns)        91.47       92.04       at least 0
Worst hold slack, 5 % derate (ns)         0.405       0.186       at least 0
Detailed-route violations                 0                       0
Standard cells (without fill)             833
Core area (um2)                           26,995
Testbench failures (2,150 cycles)         0                       0
Unknown output bits in the reset test     0                       0
========================================  ==========  ==========  =========

The routed logic is shown below (``make flow flow-png``).

.. image:: henna_select.png

10. Model
=========

The Python model in ``model/`` takes each element's current and output
conductance from its own drain track in a static deck at code 64 (relative
tolerance 1e-6), and the transistors' own static curve from a transient of
the same deck that steps the code from 64 down to 0, a clock pulse a code.
It predicts the curve as I_k = I_mean (1 + e_k) + g_k (V - V_k) through the
loads, and compares the INL code by code. The gap with the unit currents
shuffled is printed beside it, because the INL at 0.4 % mismatch is small
enough that a model predicting nothing would also pass 0.15 LSB. The table
gives the model's figures (model bench, CI run of 8f1bcf1, drawn blocks
extracted). The transistor
curve runs only in the samples whose rows read it (tt samples 1 to 3, slow
and fast).

=========================================  ================  ================  ================
Figure                                     tt, 5 samples     slow, 3 samples   fast, 3 samples
=========================================  ================  ================  ================
DWA gain (dB)                              51.7 to 60.5      55.6 to 59.9      55.4 to 60.9
INL gap, model against transistors (LSB)   0.0010 to 0.0012  0.0007 to 0.0009  0.0021 to 0.0022
Gap with the unit currents shuffled (LSB)  0.024 to 0.048    0.030 to 0.058    0.021 to 0.043
Ratio of the two gaps                      0.024 to 0.042    0.016 to 0.025    0.051 to 0.100
Transistor INL, largest (LSB)              0.012 to 0.042    0.013 to 0.049    0.011 to 0.037
Unit sigma seen by the model (%)           0.34 to 0.45      0.43 to 0.51      0.31 to 0.35
Output conductance, mean (nS)              4.0               2.7               7.7
=========================================  ================  ================  ================

The unit sigma is larger when cold, where gm/Id is higher, and reaches
0.51 % in one of the three samples at the slow corner, although
unit_mismatch, judged at typical as the specification states, is at most
0.446 % there. Sink area is the lever for the cold figure. The model's
noise split at tt sample 1 is 2.94 nA for the sinks, 7.85 nA for the bias,
1.49 nA for the loads and under 0.2 nA for the rest, 8.52 nA in all,
against the noise bench's ``.noise`` total of 8.51 nA at tt without
mismatch.

The model's INL is plotted against the transistors' below.

.. image:: model_inl.png

The mismatch error of a -6 dBFS sine, quantised to 65 levels by a
second-order noise shaper, is plotted below with fixed thermometer
selection and with DWA. DWA shapes the mismatch error with a first-order
high-pass, so its in-band part falls by the DWA gain in section 5.

.. image:: spectrum.png

Records too long for the sign-off (spectra of 2^20 clocks at three levels,
500 random element sets, and the curve's tolerance check) are in
``doc/records.rst``, written by ``make records`` from the CI run of
8f1bcf1. Over the five samples at tt the DWA gain is 51.4 to 60.7 dB at
-6 dBFS, 44.3 to 55.8 dB at -20 dBFS and 18.8 to 35.4 dB at -40 dBFS. The
row of 20 dB is stated at -6 dBFS; the records hold every level to it, and
three samples at -40 dBFS fall under it (18.8, 19.3 and 19.6 dB), which
``signoff/pending`` lists (model_records). The records of the CI run of
e25af69 had read 23.8 dB or more there. Tightening the curve's tolerance
tenfold moved its INL by 4.1e-06 LSB.

11. Crossings
=============

Each block's shortest bench ran once outside CI at the crossings that the
ranges allow (ss at 1.08 V cold and hot, ff at 1.08 V hot, each with
passives bcs and wcs, and ff at 1.32 V, 85 C with passives wcs), on the
extracted blocks. Every bench met every row there. The retiming cell
crossed at 1.053 V or higher (cell_timing) and held its low level at
0.336 V or lower. The write pulse at the far cell was 0.61 ns or wider
(cell_timing) and at least 5.0 times the write, the element settled to
1/128 of its step within 9.71 ns (element), and the larger switch
Vgs - Vth stayed 27 mV or more above zero through every transition with
the other 63 units on either side (conduction). The record is
``doc/crossings.rst`` (``make crossings``, commit eee0212). The switch
drive at 1.32 V and -40 C, where it is least, is judged in every sign-off
by switch_overdrive_range (section 5).

12. Layout
==========

Four leaf blocks are drawn, each by one Magic Tcl script in ``layout/`` from
the PDK's Magic device generators, each DRC clean and LVS matched in its own
sign-off, and simulated from its extraction (capacitance only) in every
row. The table gives their sizes. The assembled core (the blocks placed
with their ground plan, the write-pulse driver and the wiring between
blocks) is not drawn yet, so the total is the sum of the blocks' areas, to
which the core's routing and spacing will add.

=============  ===============  ==========  ===============================
Block          Size (um)        Area (um2)  Arrangement
=============  ===============  ==========  ===============================
henna_sinks    131.0 x 190.15   24,910      8 x 8 units in a ring of 36
                                            dummies, VSS mesh
henna_bias     192.5 x 127.3    24,505      reference of 8 levels of 10
                                            units, every level's centroid
                                            at the block's, dummy ring
henna_load     123.14 x 26.97   3,321       two rppd loads of two
                                            interleaved segments between
                                            dummies, two cap_cmim
henna_element  11.5 x 11.1      127.65      tiles in rows of 16 on VDD,
                                            VSS and P rails; 8,170 for 64
Total                           60,906      without the core's routing
=============  ===============  ==========  ===============================

The ground check (``make ground``) extracts the array with resistance and
without its tap contacts, and puts the 64 sink sources within 0.072 mV of
each other and every unit within 0.045 % of the mean at every corner
(limits 0.15 mV and 0.1 %), where the earlier ladder ground read up to
2.27 mV and 1.57 %.

.. image:: henna_sinks.png

.. image:: henna_bias.png

.. image:: henna_load.png

.. image:: henna_element.png

13. Verification status
=======================

The sign-off's verdicts of the CI run of 8f1bcf1 are given below. The run
passed (``.ci/run`` exited 0), and only SIGNOFF PASS is signed off.

- ``SIGNOFF PASS henna_bias``, ``SIGNOFF PASS henna_load`` and ``SIGNOFF
  PASS henna_sinks``: DRC clean, LVS matched, every row met, each planted
  layout fault caught by LVS.
- ``SIGNOFF OPEN henna_element``: DRC clean, LVS matched, every row met;
  open only on the listed miss pullup_long_crossing (the planted long
  pull-up crosses at 0.93 V or higher), a slip that element_settling and
  the project row switch_overdrive catch.
- ``SIGNOFF OPEN henna_steer``: all 19 rows met at every corner; 5 of the
  7 planted faults caught; open only on the listed misses narrow_loads
  and inverted_nodesets.

Every item that is not met stands in ``signoff/pending`` with its reason,
which CI prints: the listed misses narrow_loads, inverted_nodesets and
pullup_long_crossing; the ground check as a 'tool:' item (judged by
``make ground``, which passed); the assembled core, which is not drawn,
with its locked row core_settling; the run time; and the model records'
DWA gain at -40 dBFS.

The planted faults and their results are listed in the README, section 2.
