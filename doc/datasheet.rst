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
element has its own retiming cell, edge-triggered on CLK falling, whose
cross-coupled output latch drives the element's NMOS switch pair at reduced
swing with a high crossing point, so both switches are never off together.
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

   CODE[6:0] FREEZE RST_N        SEL1..64             GP/GN 1..64
   ----------------> henna_select -------> 64 x henna_latch -------> 64 x henna_switch ==> OUTP, OUTN
   CLK ------------> (CLK rising)          (CLK falling)                 | D1..64          |
                                                                         v                 v
   IREF 10 uA --> henna_bias --VBN (RC filter), VBC--> henna_sinks (64 x 8 uA)   henna_load (2 x 600 ohm, 2 x 1 pF)

The blocks are listed in the table below.

============  ==========================================================
Block         Contents
============  ==========================================================
henna_bias    reference device (8 in series by 10 fingers of the unit
              sink), replica cascode, wide-swing VBC generator, rppd and
              cap_cmim filter on the sink gate line VBN
henna_sinks   64 cascoded NMOS unit sinks of 8 uA (7 / 9 um sink,
              6 / 2 um cascode) in an 8 x 8 common-centroid grid with a
              ring of dummies; drawn and extracted
henna_switch  differential NMOS switch pair, one an element
henna_latch   retiming cell: master latch, then a cross-coupled output
              latch driving the switch gates, one an element
henna_load    two 600 ohm rppd loads, 10 um wide, and 1 pF cap_cmim on
              each side
henna_select  binary-to-thermometer stage, 64-wide rotator, pointer
              register and rotation freeze (SystemVerilog)
============  ==========================================================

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
multiplied by 51.2 (512 uA of full scale over 10 uA).

5. Characteristics
==================

The table gives every row of the specification and the project's own rows,
with the least and greatest figure over the corners and samples, from the
CI run of 3479e90 (``bash .ci/run`` on a clean clone, ``signoff run`` of both
configurations). The unit-sink array is simulated from its drawn layout,
extracted with capacitance only, in every row. The other analog blocks are
schematic, with junction areas and estimated wire loads. Model figures come
from the Python model fed by static decks of the same run.

==============================  ===================  =======  ========  ==========================  ==========================================
Row                             Limit                Least    Greatest  Where                       Source
==============================  ===================  =======  ========  ==========================  ==========================================
full_scale (uA)                 471.04 to 552.96     508.59   514.17    every corner                ramp, extracted array
inl (LSB)                       at most 0.5          0.0006   0.0014    every corner                ramp, extracted array
monotonic, smallest step (LSB)  at least 0           0.9992   0.9996    every corner                ramp, extracted array
unit_mismatch (%)               at most 0.5 each     0.322    0.449     tt, 10 samples              units, extracted array
settling (ns)                   at most 15           5.42     5.78      slow, -40 C and 85 C        step, extracted array
noise (nA rms)                  at most 20           8.39     8.50      every corner                noise, extracted array, .noise estimate
noise_stretch (nA rms)          at most 12, stretch  8.50     8.50      tt                          noise, extracted array, .noise estimate
dwa_gain (dB)                   at least 20 each     51.9     64.7      tt, 5 samples               model, units from the extracted array
model_inl (LSB)                 at most 0.15 each    0.00086  0.00198   every corner, 3 samples     model against transistors, extracted array
model_discrimination            at most 0.2 each     0.024    0.033     tt, 3 samples               model against transistors, extracted array
power (mW)                      at most 1.5          0.731    0.731     tt                          power, extracted array, logic included
function_tt (wrong cycles)      0                    0        0         tt                          dwa, extracted array
function (wrong cycles)         0                    0        0         every corner                dwa, extracted array
array_full_scale (uA)           471.04 to 552.96     508.60   514.18    every corner                array, extracted array alone
headroom_sink (mV)              at least 50          72.0     111.7     every corner, 4 conditions  headroom, extracted array
headroom_cascode (mV)           at least 50          67.1     499.1     every corner, 4 conditions  headroom, extracted array
logic_bench (failures)          0                    0        0         one run                     logic, RTL in Verilator
logic_reset (unknown bits)      0                    0        0         one run                     logic, RTL in Icarus
logic_setup_slack (ns)          at least 0           91.47    92.04     slow and fast, 5 % derate   flow, routed logic
logic_hold_slack (ns)           at least 0           0.186    0.405     slow and fast, 5 % derate   flow, routed logic
logic_route (violations)        0                    0        0         one run                     flow, routed logic
==============================  ===================  =======  ========  ==========================  ==========================================

The headroom rows are the worst over four runs at each corner (-40 C and
85 C, each at 1.08 V and 1.32 V). The stretch row noise_stretch gates
nothing.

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
(noise bench, CI run of 3479e90).

==================================================  =====  =====  =====
Part (nA rms, 20 Hz to 20 kHz)                      tt     slow   fast
==================================================  =====  =====  =====
Reference device and mirror                         7.53   7.38   7.52
VBN filter resistor                                 1.65   1.86   1.46
Rest of the bias (cascode gate branch, replica)     1.38   1.45   1.16
64 sinks                                            2.94   3.14   2.77
Cascodes                                            0.13   0.15   0.11
Load on OUTP (carries 512 uA at code 64)            1.29   1.23   1.36
Load on OUTN                                        0.74   0.63   0.85
Switches, retiming cells, wires                     0.11   0.12   0.10
Total                                               8.50   8.48   8.39
==================================================  =====  =====  =====

The model predicts 3.30 nA at code 32, where the shared bias noise
cancels between the two outputs (model, tt, mismatch sample 1). The output
noise density at code 64 is plotted below by part.

.. image:: noise.png

7. Headroom
===========

VBC comes from a diode at about 13 times the cascode's current density, fed
through a PMOS mirror, so the sink drains follow their own Vdsat over
process and temperature. The table gives the worst of the 64 element
stacks at codes 64 and 0, as Vds less the device's own Vdsat (headroom
bench, CI run of 3479e90). The on switch runs in triode when hot, which is tolerable
because the cascode below it sets the current.

======  ==================  ========  ========  ==========  ==============
Corner  Temperature, VDD    Sink      Cascode   On switch   Off switch Vgs
                            (mV)      (mV)      (mV)        (mV)
======  ==================  ========  ========  ==========  ==============
tt      -40 C, 1.08 V       73.2      237.0     39.4        -326.7
tt      -40 C, 1.32 V       85.1      447.9     59.1        -522.3
tt      85 C, 1.08 V        96.1      115.8     -67.7       -476.1
tt      85 C, 1.32 V        110.7     326.4     -48.4       -671.6
slow    -40 C, 1.08 V       74.0      187.0     57.0        -243.8
slow    -40 C, 1.32 V       86.8      397.0     76.9        -434.9
slow    85 C, 1.08 V        95.6      67.1      -51.3       -395.0
slow    85 C, 1.32 V        111.7     275.1     -31.3       -585.9
fast    -40 C, 1.08 V       72.0      287.2     24.0        -408.4
fast    -40 C, 1.32 V       83.2      499.1     43.3        -608.2
fast    85 C, 1.08 V        95.6      164.2     -80.5       -552.8
fast    85 C, 1.32 V        109.1     377.2     -62.2       -753.2
======  ==================  ========  ========  ==========  ==============

8. Timing
=========

The code is registered on CLK rising, and each retiming cell takes its
select line on the following CLK falling edge, about 97 ns later. The
output changes once a cycle, just after CLK falls, and settles to 0.5 LSB of
a 0 to 64 step within the time given in section 5. RST_N clears the pointer
and the selection at once (every element steered to OUTN, code 0), and must
be released clear of CLK rising, because the logic has no reset
synchroniser.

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
falling. The table gives the flow's results (flow bench, CI run of 3479e90).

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
gives the model's figures (model bench, CI run of 3479e90).

=========================================  ==============  ===============  ================
Figure                                     tt, 5 samples   slow, 3 samples  fast, 3 samples
=========================================  ==============  ===============  ================
DWA gain (dB)                              51.9 to 64.7    52.1 to 64.7     51.8 to 64.8
INL gap, model against transistors (LSB)   0.0011          0.0009           0.0019 to 0.0020
Gap with the unit currents shuffled (LSB)  0.026 to 0.046  0.040 to 0.056   0.028 to 0.039
Ratio of the two gaps                      0.024 to 0.041  0.016 to 0.022   0.050 to 0.068
Transistor INL, largest (LSB)              0.013 to 0.038  0.031 to 0.046   0.021 to 0.032
Unit sigma seen by the model (%)           0.36 to 0.45    0.44 to 0.55     0.31 to 0.39
Output conductance, mean (nS)              3.7             2.9              6.9
=========================================  ==============  ===============  ================

Sample 3 of the fast corner comes from a ``signoff sim`` run of the model
bench at fast on the working tree of the next commit, because its run in the
CI run of 3479e90 was voided (``doc/failures.rst``, 5.11). Samples 1 and 2
of that run gave the same figures to every digit. The unit sigma at the slow
corner is not a row (unit_mismatch is judged at typical). The model's noise
split at tt sample 1 is 2.94 nA for the sinks, 0.13 nA for the cascodes,
7.84 nA for the bias, 1.49 nA for the loads and 0.10 nA for the rest, against
a ``.noise`` total of 8.51 nA.

The model's INL is plotted against the transistors' below.

.. image:: model_inl.png

The mismatch error of a -6 dBFS sine, quantised to 65 levels by a
second-order noise shaper, is plotted below with fixed thermometer
selection and with DWA. DWA shapes the mismatch error with a first-order
high-pass, so its in-band part falls by the DWA gain in section 5.

.. image:: spectrum.png

Records too long for the sign-off (spectra of 2^20 clocks at three levels,
500 random element sets, and the curve's tolerance check) are in
``doc/records.rst``, written by ``make records``. At -6 dBFS every
sample keeps more than 50 dB. At -40 dBFS the DWA gain of tt sample 3 falls
to 17.7 dB, which the record lists as a failure, although the row is stated
at -6 dBFS. Tightening the curve's tolerance tenfold moved its INL by
1.1e-05 LSB.

11. Crossings
=============

Each block's shortest bench ran once outside CI at the crossings that the
ranges allow (ss at 1.08 V cold and hot, ff at 1.08 V hot, each with
passives bcs and wcs, and ff at 1.32 V, 85 C with passives wcs). Every bench
met every row there. The record is ``doc/crossings.rst`` (``make
crossings``, commit 04e0393).

12. Layout
==========

The unit-sink array is drawn by ``layout/henna_sinks.tcl`` from the PDK's
Magic device generators. The 64 units sit in an 8 x 8 grid inside a ring of
36 dummy units, elements 2k-1 and 2k point-symmetric about the centre. VBN
and VBC run along every row from both sides, and each drain leaves on its
own track to a pin on the top edge. The cell is 117.0 um by 170.0 um
(19,894 um2), DRC clean and LVS matched.

.. image:: henna_sinks.png

13. Verification status
=======================

The sign-off's verdicts of the CI run of 3479e90 are given below.

The last lines of the two sign-offs were these.

- ``SIGNOFF PASS henna_sinks: 6 passed; not applicable: lef, rebuilt, goals``
- ``SIGNOFF FAIL henna_steer (not signed off): 1 passed; failed: spec; open:
  faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals``

The henna_steer run failed only because of the voided model run of fast,
sample 3. Every other row was met.

Every item that is not met stands in ``signoff/pending`` with its reason,
which CI prints. They are listed in the table below.

=================================  ==================================================
Item                               Reason
=================================  ==================================================
faults: narrow_loads               listed miss; loads 0.5 um wide read 17.65 nA at
                                   worst, under the 20 nA noise row
faults: inverted_nodesets          listed miss; every noise run is voided, which
                                   sign-off does not count as a catch
=================================  ==================================================

Two budgets of the project are missed and are not sign-off items. The
model's transistor curve costs 0.42 to 0.51 of a ramp run at the same
corner, against 0.3, and the whole sign-off took about 5.4 times the three
ramp runs' CPU time, against 4.5 (``doc/failures.rst``, 5.10).

The planted faults are listed in the table below with their results.

======================  ==========================================  ====================  ==========
Fault                   Slip                                        Row aimed at          Result
======================  ==========================================  ====================  ==========
latch_clock_inverted    retiming cell's local clock inverted        function_tt           caught
switch_outputs_swapped  element 20's switch drains swapped          function_tt           caught
small_reference         reference device of 1.25 units              noise                 caught
narrow_loads            loads 0.5 um wide at 600 ohm                noise                 not caught
inverted_nodesets       nodesets of cells 33 to 64 inverted         noise                 not caught
model_units_reversed    model reads the unit currents reversed      model_discrimination  caught
logic_clamp_dropped     select logic without the clamp to 64        logic_bench           caught
cascode_gate_on_vbn     one cascode gate strapped to VBN (layout)   lvs (henna_sinks)     caught
======================  ==========================================  ====================  ==========
