.. ===========================================================================
.. design_review.rst   review findings and where each is covered
.. ===========================================================================

Design review
=============

1. Review of the plan
---------------------

The review of the plan raised the findings in the table below. Each is given
with its failing case, its severity, the fix taken into the design, and the
test or run that covers it. Where the cover comes from a later part of the
work, that part is named and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A single retiming latch transparent on one clock level races the logic
       that launches SEL on CLK rising, and settling measured from CLK falling
       would read about zero.
     - High
     - The retiming cell (henna_latch) is edge-triggered on CLK falling. It
       was first a master latch ahead of a cross-coupled slave, and is now a
       static latch written only during a short pulse that the clock driver
       makes after CLK falling (section 4).
     - ``step`` fails its run when the output moves more than 0.5 LSB before
       CLK falling. ``dwa`` counts a wrong cycle for any switch crossing
       outside CLK falling to CLK falling + 5 ns. ``cell_timing`` (run by
       ``make``) prints how far the switch gates move before CLK falling. The
       planted fault ``latch_clock_inverted`` (the cells' write pulse
       inverted) is aimed at ``function_tt``. The flow's SDC
       constrains ``sel`` against CLK falling with an output delay, and
       ``logic_setup_slack`` and ``logic_hold_slack`` hold its slack at the
       slow and fast corners with a 5 % derate.
   * - F2
     - Noise sensed through the load supply currents misses the loads' own
       noise, so narrow rppd loads would read about half their real noise.
     - High
     - Noise is V(OUTP, OUTN) divided by the load resistance of the same
       operating point. Each load is 10 um wide (at least 4 um).
     - ``noise`` lists both loads as contributors and voids its run when
       either shows less than 90 % of its own thermal noise current. The
       planted fault ``narrow_loads`` (0.5 um at 600 ohm) is not caught. It
       reads 17.65 nA at worst, under the 20 nA row, and stays as a listed
       miss in ``signoff/pending`` (see R4).
   * - F3
     - A reference device of 1.25 units (about 78 um2) has about 18 nA of
       in-band flicker noise at the output, over the budget.
     - High
     - The reference device is 8 in series by 10 fingers of the unit sink
       (5,040 um2, W/L of 1.25 units).
     - ``bias_noise`` (run by ``make``) prints the reference device's
       flicker share. The noise
       row runs at every corner, slow and cold included. The planted fault
       ``small_reference`` (one device of 1.25 units) fails the noise row at
       slow with 22.1 nA.
   * - F4
     - With the cells set only by ``.nodeset``, a failed operating point can
       leave the cells unresolved or VBN still charging, and the noise bench
       would read low.
     - High
     - The cells hold static select levels with CLK low. The bench checks the
       differential current against the full-scale limits, every switch pair
       against half the gate swing with the code's polarity, and VBN against
       the bias level, before any noise figure is computed.
     - ``noise``, ``units`` and ``headroom`` void their run when a check
       fails. The planted fault ``inverted_nodesets`` (cells 33 to 64) voids
       every noise run with 32 unresolved switch pairs. Sign-off counts a
       voided run as an error and not as a caught fault, so the fault
       stands as a listed miss in ``signoff/pending``.
   * - F5
     - The function row judged against an ideal 16 uA LSB fails a DAC whose
       full scale is 8 % high but within its row.
     - Medium
     - One LSB everywhere, (I(64) - I(0)) / 64 of the differential current of
       the bench's own run. ``dwa`` plays codes 0 and 64 after reset and
       judges every cycle against the line through them.
     - ``tests/test_function.py``: a record scaled by 1.08 gives no wrong
       cycle, and one with a swapped element gives exactly one. ``dwa`` runs
       at every corner.
   * - F6
     - model_inl cannot fail, because transistor INL at 0.4 % mismatch is far
       below 0.15 LSB.
     - Medium
     - The model bench takes each unit current from its own drain track at
       code 64 (static operating points at a relative tolerance of 1e-6) and
       the transistor curve from a separate transient in the same deck. It
       also prints the gap that the same comparison gives with the unit
       currents shuffled (median of 100 fixed-seed orders), and their ratio.
     - The project's row ``model_discrimination`` holds the ratio at 0.2 or
       less in three mismatch samples at tt. The planted model fault
       ``model_units_reversed`` must fail that row. ``tests/test_model.py``
       checks the INL and spectrum code on ideal ladders with a +1 and a -1
       LSB step. The planted circuit fault ``switch_outputs_swapped`` is
       aimed at ``model_discrimination`` too, so that a circuit slip moves a
       figure of the model in CI.
   * - F7
     - The locked rows imply about 32 whole-circuit transients, most of the
       CI time.
     - Medium
     - Only ramp, step, dwa and power run the whole circuit in a transient.
       Sampled and planted runs use static operating points or short
       benches.
     - Every bench prints its CPU time (``cpu_s``), and ``make test`` prints
       the sum over the sign-off run. The times per run are in the README.

2. Review of the first circuit
------------------------------

The first circuit, with every block as schematic transistors at every
corner, was reviewed against its netlists, decks and waveforms. The table
below lists its findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sink kept 1.7 mV over its Vdsat at ss, 1.08 V, 85 C with passives
       bcs, because the cascode gate sat a fixed IR drop above the reference
       gate while the sink's Vdsat rises from 0.19 V cold to 0.28 V hot.
     - High
     - VBC is the gate voltage of a diode at about 13 times the cascode's
       current density, fed 8 uA through a PMOS mirror from a unit-sized
       mirror on VBN, so the sinks' drains follow their own Vdsat.
     - ``headroom`` prints the worst sink, cascode and switch margins of the
       64 elements at codes 64 and 0. The project's rows ``headroom_sink``
       and ``headroom_cascode`` hold both at 50 mV or more at every corner,
       each at -40 C and 85 C and at 1.08 V and 1.32 V. The crossings record
       (``doc/crossings.rst``) gives the same figures at the crossings.
   * - R2
     - The on switch runs in triode at code 64 at most corners.
     - Low
     - None needed, because the cascode below it sets the current.
     - ``headroom`` prints the on switch's margin and the off switch's
       gate-source voltage, and the README's headroom table states them.
       ``inl`` runs at every corner.
   * - R3
     - The model's transistor curve and the added faults would take CI past
       its time budget.
     - High
     - The whole sign-off is budgeted as a multiple of the three ramp runs'
       CPU time, at most 3 before the model and 4.5 with it. Faults aim at
       the shortest bench that catches them.
     - ``make test`` prints the CPU table and the ratio to the ramp runs.
       With the 38-device cell both budgets were missed: the curve cost
       about 0.4 of a ramp run (0.3 asked) and the whole sign-off 5.61 times
       the ramps (``doc/failures.rst``, 5.1, 5.2, 5.10). With the pulsed
       cell the CI run of e25af69 took 4.16 times the ramps, within 4.5,
       and the CI run of 81f4bd0, same circuits on another machine, 5.06
       times, above it. The plan has replaced the 4.5 budget by a reckoning
       against 3e001b3 (R14), which both runs meet.
       The curve is not timed alone, because ``curve_cpu_s`` is ngspice's
       elapsed analysis time; the whole model run with its curve costs 0.32
       to 0.45 of the ramp run at its corner (README, section 5).
   * - R4
     - The three planned noise faults were not written, although the noise
       bench had landed.
     - Medium
     - ``narrow_loads``, ``small_reference`` and ``inverted_nodesets`` are
       written as patches and aimed at the noise row.
     - The sign-off's faults check. ``small_reference`` is caught (22.1 nA
       at slow). ``narrow_loads`` reads 17.65 nA and is not caught, because
       the OUTP load gives 15.5 nA and not the 22 nA first estimated.
       ``inverted_nodesets`` voids every noise run, which sign-off counts
       as an error and not as a catch. Both stay in as listed misses, and
       the design is not changed to catch them.
   * - R5
     - A relative tolerance of 1e-3 would hide the model's discrimination,
       and unit currents taken from the transistor curve would make the
       model predict itself.
     - Medium
     - The model's operating points run at 1e-6 and each unit current comes
       from its own drain track at code 64, never from the curve. The curve's
       transient runs at 1e-3.
     - ``make records`` runs the curve again at a tolerance ten times
       tighter and records how far its INL moves (``doc/records.rst``,
       under 0.002 LSB allowed). ``model_discrimination`` and the planted
       model fault ``model_units_reversed`` guard the discrimination.
   * - R6
     - The array's own row cannot see a layout slip such as one cascode gate
       on VBN, which moves the total by only 3 uA.
     - Medium
     - LVS is the check for such a slip. The array bench also prints the
       worst unit's deviation from the mean and the worst sink margin.
     - The planted layout fault ``cascode_gate_on_vbn`` of henna_sinks is
       caught by ``lvs``. ``array`` prints ``deviation_pct`` and
       ``sink_margin_mv`` at every corner.

3. Review of the drawn array, the model and the logic
-----------------------------------------------------

The drawn unit array, the model, the logic's benches and flow, and the
datasheet were reviewed as netlists, layout script, decks, model code and
tests, with a repeated CI run. The table below lists the findings and the
changes to the plan that came with them (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The array's VSS was a ladder of 0.26 um Metal1 rails with one pin,
       which spread the 64 sink sources by about 2 mV, a systematic unit
       error as large as the random one. Capacitance-only extraction hides
       it, and Magic's resistance extraction joins every p+ tap into one
       substrate node, so a tapped rail reads as a perfect conductor.
     - High
     - VSS is a mesh: 3 um Metal1 rails strapped on Metal2 along every row
       boundary, 24 cuts beside each unit's source drop, 8 um Metal3 spines
       on both sides, each pinned at the top and the bottom.
     - ``make ground`` (``henna/ground.py``), run by ``make test``: the built
       array is copied without its tap contacts, extracted with resistance
       and solved at every corner. The ladder layout of 3e001b3 read 1.98,
       2.27 and 1.64 mV of spread (tt, slow, fast), which shows that the
       check sees the metal. The mesh reads at most 0.072 mV and 0.045 %
       against 0.15 mV and 0.1 %. ``tests/test_ground.py`` holds a
       two-unit case with an exact answer and the failing inputs. The item
       stands in ``signoff/pending`` with a reason that starts with
       'tool:', because sign-off cannot judge it.
   * - R8
     - The reference device and the VBN capacitors return to the bias
       block's VSS and the sinks to the array's, and each millivolt between
       the two moves full scale by about 1 %.
     - Medium
     - When the core is assembled, the reference's source and the VBN
       capacitors return to the array's mesh at its centre on their own
       line, and the digital return is kept apart.
     - Not yet covered. The assembled core and its extracted full-scale row
       are later work, and stand in ``signoff/pending`` as
       ``core_assembly``.
   * - R9
     - The measurement tests could not see a factor of 2 in the model: a
       DWA gain computed with 20 log10 passed every test, and nothing read
       the model bench's own readers.
     - High
     - A known-answer DWA gain, exact by construction, and synthetic static,
       noise and curve files with known conductance, load resistance and
       INL, each also missing and garbled.
     - ``tests/test_model.py`` (pulse pairs whose gain is exactly
       20 log10 of a cotangent), ``tests/test_model_bench.py`` and the
       noise-split sum tests. A copy of the tree with 20 log10 in place of
       10 log10 failed four of these tests. Sixteen further mutations of
       the model bench (conductance halved or negated, units reversed,
       curve sampled early or late, flicker scaled linearly and others)
       were each caught.
   * - R10
     - The flow's corner report named the first path of the asynchronous
       group, so the README gave the reset pins as the worst endpoints.
     - Medium
     - The report lists every group's worst path sorted by slack, beside
       the worst slack, and the flow bench fails when the named path's
       slack differs from it.
     - ``tests/test_flow.py``, with a report that lists the asynchronous
       group first and one whose only path is not the worst. The README
       gives the endpoints of the CI run.
   * - R11
     - model/records.py held its own copies of limits and passed a miss,
       and henna/post.py held the full-scale limits.
     - Medium
     - The records and the noise bench's operating-point check read their
       limits from the limits file. The records list every miss and exit
       non-zero after writing the record. The operating-point check takes
       the supply as an argument.
     - ``tests/test_records.py`` (a missing row, every miss listed, a
       non-zero exit, and limits between the records' own gains, so that a
       limit halved or doubled or a comparison turned round lists other
       rows) and ``tests/test_post.py`` (the full-scale check follows a
       changed row). The first form of the records' tests judged only
       limits far from every gain, and a copy with the limit halved passed
       them; with the split cases, copies with the limit halved or
       doubled, or either comparison turned round, each failed them. The curve-tolerance bound of the records
       (0.002 LSB) has no row in a limits file and stays a named constant
       in ``model/records.py``.
   * - R12
     - The model kept each load's flicker noise fixed at every code, so its
       noise at code 32 read 3.30 nA where about 3.21 nA is right.
     - Low
     - Each load's noise is split into thermal and flicker parts, and the
       flicker power follows the square of the load's current.
     - ``tests/test_model.py`` at codes 0, 32 and 64 in both orders. The
       model bench gave 3.21 nA at code 32 at tt.
   * - R13
     - Planted patches claimed catches that sign-off did not make, and the
       circuit fault aimed at a transistor row never showed a model figure
       move in CI.
     - Medium
     - Each patch states its slip and the row it is aimed at, and nothing
       more. ``switch_outputs_swapped`` is aimed at
       ``model_discrimination``, and ``latch_clock_inverted`` is rewritten
       for the new cell.
     - The sign-off's faults check in the CI run of e25af69:
       ``switch_outputs_swapped`` moved the gap ratio from 0.030 to 0.038
       up to 0.99 to 1.00 and failed ``model_discrimination``, and
       ``latch_clock_inverted`` gave 26 wrong cycles in ``function_tt``.
       ``narrow_loads`` and ``inverted_nodesets`` stay listed misses.
   * - R14
     - The 38-device retiming cell, 12 devices gated by the clock, made up
       about 80 % of the DAC's transistors and most of CI's time, and it
       kept a window at CLK rising in which its master was open while its
       set was enabled.
     - Medium
     - The cell is a pulsed static latch of 17 devices, one of them gated
       by a write pulse that the clock driver makes after CLK falling
       (section 4). The model's transistor curve runs only in the samples
       whose rows need it.
     - A ramp at tt side by side with 3e001b3: 0.587 of its CPU time at
       e25af69. The CI runs of e25af69 and 81f4bd0 took 4.16 and 5.06
       times their ramp runs, so the whole sign-off costs 0.435 and 0.529
       of 3e001b3's, against 0.75 allowed (README, section 9).
       ``cell_timing`` biases the cell from henna_bias through one cascoded
       unit of the drawn array. ``tests/test_model_bench.py`` covers the
       choice of curve samples, and the CI run's model skipped the curve in
       tt samples 4 and 5.
   * - R15
     - The bench's reference is noiseless, though the DAC multiplies its
       noise by 51.2, and the unit sigma is larger when cold than at the
       typical corner where its row is judged.
     - Low
     - The datasheet states the reference noise density allowed for a
       given added output noise, and the unit sigma at the slow corner.
     - The datasheet, section 4 (reference noise density for 1 to 18.1 nA
       of added output noise) and section 10 (unit sigma of 0.49 % to
       0.50 % at the slow corner in the model's samples).
   * - P1
     - With a complementary clock pair, the master could open before the
       set is disabled at CLK rising, a window that the bridges' delay in
       simulation hides.
     - High
     - No write path of the cell is enabled near CLK rising: the write
       pulse starts at CLK falling. The flow's SDC gives sel a minimum
       output delay against CLK rising as well as its delays against CLK
       falling.
     - ``cell_timing`` moves SEL through a kit buffer 0.08 to 0.65 ns after
       CLK rising, with no bridge, at tt, slow and fast. Neither switch gate
       moves by more than 6.2 mV from CLK rising to CLK falling (the high
       one by less than 0.9 mV), against 50 mV allowed.
   * - P2
     - A ratio to the ramp runs cannot show a cell that makes the ramp
       itself cheaper.
     - High
     - The whole sign-off is reckoned against 3e001b3 as its ratio to its
       ramp runs over 5.61, times the side-by-side ramp ratio.
     - The README's CPU table gives both factors with their runs: 5.06 over
       5.61, times 0.587, is 0.529 in the CI run of 81f4bd0 (0.435 with the
       4.16 of the CI run of e25af69).
   * - P3
     - A 24-device cell could not reach 0.65 of the old ramp by count.
     - Medium
     - At most 20 devices and 6 gated by a clock. The cell has 17 and 1.
     - The side-by-side ramp at tt, 0.587.
   * - P4
     - The two ground rows contradicted each other: a 0.2 mV spread gives
       0.134 % at the slow corner.
     - Medium
     - The 0.1 % row binds, the spread row is 0.15 mV, and the spines are at
       least 5 um wide (8 um drawn).
     - ``make ground`` holds both at every corner.
   * - P5
     - Resistance extraction splits nets into pieces, so a bench that
       matches net names exactly would fail, and a spread over every VSS
       piece would read the pins too.
     - Medium
     - Moot for sign-off, which keeps capacitance-only extraction. The
       ground check matches a net by its name less the piece suffix and
       takes each sink's source from its own piece.
     - ``tests/test_ground.py`` (sources found by connections, a source on
       the pin node fails). The ladder read 1.98 mV at tt, not the 5.1 mV
       that a spread over every piece would give.

4. Review of the pulsed retiming cell
-------------------------------------

The change from the planned master-slave cell to a pulsed latch (a
20-device master-slave cell was built first and cost 0.72 of the old ramp,
``doc/failures.rst`` 6.1) was reviewed by reading and arithmetic from the
specification, the plan and a description of the change. The description
was of an earlier form of the cell, with the clocked write devices on the
latch nodes and one PMOS between the outputs to hold the low level, both
changed later (``doc/failures.rst`` 6.5 and 6.6). The table below lists the
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - No DC analysis can write the cell, because the pulse is off with
       CLK held either way, so a static bench takes the cell's state from
       its nodesets and a quasi-static DC sweep of the code would leave
       every cell where it started.
     - High
     - None in the cell. The static benches take each cell's state from
       nodesets and check every switch pair against the code before any
       figure is printed, as they did with the earlier cell, whose master
       was closed with CLK held. The model's transistor curve is a
       transient with one real clock edge a code, not a DC sweep.
     - ``units``, ``noise`` and ``headroom`` void their run on any pair
       that does not match the code. The model's curve checks every pair
       against its code at every plateau.
   * - C2
     - The pulse shrinks on a slow clock edge, because the delay gate and
       the NOR switch at different thresholds of the same edge.
     - Medium
     - The CLK pin is buffered by a kit buffer before it splits. The
       datasheet states the clock edge that the cell was shown with.
     - ``cell_timing`` prints the pulse width and the write time at every
       corner. A copy of its deck with 3 ns and 10 ns clock edges, run once
       outside CI on d556770, gave pulses of 0.47 and 0.48 ns at slow and
       0.32 and 0.33 ns at fast, against writes of 0.17 and 0.05 ns, the
       same as with 0.1 ns edges.
   * - C3
     - The run-time claim rested on a short probe.
     - Low
     - The full ramp at tt is run side by side with 3e001b3.
     - README, section 9: 0.587.
   * - C4
     - Both switches fell under threshold together at every transition,
       -113 mV at tt.
     - Medium
     - A 0.15 / 3 um top device in each pull-down stack
       (``doc/failures.rst`` 7.15).
     - The project row switch_overdrive and the fault
       pullup_long_overdrive (CI run of cb142c0).
   * - C5
     - With the other 63 units on one side, both switches still fell
       under threshold at 1.32 V, -40 C (-6.3 mV).
     - Medium
     - Switches 4 / 0.75 um (``doc/failures.rst`` 7.18).
     - Rows switch_overdrive and switch_overdrive_range, bench conduction
       (CI run of 8f1bcf1).

5. Review of the pulsed cell and of the drawn-block plan
--------------------------------------------------------

The pulsed retiming cell as built (commit 824d100) and the plan to draw the
element, the loads and the bias were reviewed from the netlists, benches,
records and the plan. The review changed the plan in four places (the
element block, the element bench, the pulse width and the bias topology).
The table below lists the findings. Figures named "element" come from the
element bench (``benches/element.sp``) in the CI run of a564d1b, with the
drawn element extracted, unless another run is named; figures named
"cell_timing" from ``signoff sim`` of the tree of a564d1b at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The write pulse was 2.96 times the write at slow (0.466 ns against
       0.158 ns), drawn wiring could only lengthen the write, no bench in
       sign-off read either figure, and the SDC's pulse end (1.0 ns after
       CLK falling) lay close to the pulse's (0.92 ns).
     - High
     - A second delay gate in henna_clock (``doc/failures.rst`` 7.9); the
       SDC holds sel until 2.5 ns after CLK falling, where the pulse ends
       1.6 ns after it at slow, 85 C (element).
     - The element bench prints pulse_ns, write_ns and their ratio, and the
       project rows write_margin (every corner) and write_margin_mismatch
       (three samples at slow and at fast) hold the ratio at 3 or more in
       ``signoff run signoff/henna_element.toml``. Element, CI run of
       a564d1b: 7.06 (tt), 5.02 (slow), 9.57 (fast); on the samples 4.76
       to 5.19 at slow and 9.14 to 9.78 at fast. The crossings record
       lists both figures of the element bench and of cell_timing at every
       crossing. The flow bench's hold and setup slacks are judged with the
       new SDC.
   * - R17
     - With the latch and the switch listed apart, the GP and GN wires, the
       P rail and the tiling would lie in a parent that no check extracts,
       while their estimated loads were removed.
     - High
     - henna_element (retiming cell and switch pair with their wiring) is
       the listed leaf, drawn by ``layout/henna_element.tcl`` and placed 64
       times in henna_steer. Its devices are flat (``doc/failures.rst``
       7.1). Of the P wire's 50 fF a branch, the 16 elements' rails hold
       28.5 fF (1.78 fF each, extracted), so henna_steer, cell_timing and
       element keep only the rest, 21.5 fF, for the feed from the driver
       to each row, which lies in no drawn block; the P wire's and the
       drain tracks' resistances and the select and drain track
       capacitances between blocks stay.
     - LVS and DRC of henna_element in ``signoff run
       signoff/henna_element.toml``. cell_timing on the extracted element
       against its schematic (``signoff sim`` of a564d1b), crossing level
       (V), rising then falling: tt 1.0057 against 1.0114 and 1.0001
       against 0.9998; slow 0.9368 against 0.9376 and 0.9324 against
       0.9319; fast 1.1073 against 1.0988 and 1.1001 against 1.1027, so
       at most 8.6 mV apart.
       cell_timing prints gp_wiring_ff and gn_wiring_ff side by side
       (6.88 and 7.25 fF). ``tests/test_wiring.py`` holds the reader, and
       holds the branch resistance and the feed estimate of the cell and
       element benches to the analog top's.
   * - R18
     - The locked row judged settling to 0.5 LSB against the element's own
       final value, with one element into the loads, so a cell about 30
       times slower, or one with a static split, would pass.
     - High
     - element_settling takes the element to within 1/128 of its own step,
       with the other 63 units' current on both outputs as in cell_timing;
       the project rows final_current_low and final_current_high hold its
       settled current against the unit's, crossing_rising and
       crossing_falling its crossing level and off_switch_margin the off
       switch's gate.
     - Element, extracted, CI run of a564d1b: 3.74 ns cold and 4.50 ns
       hot at slow. The schematic element gives 3.15 and 3.77 ns
       (``signoff sim`` of a564d1b); it has no wiring on GP and GN, where
       the cell of 824d100 carried a 5 fF estimate on each. With that
       estimate added, in a copy run once outside CI before the write-pulse
       feed had its estimate back (``doc/failures.rst`` 7.14), it gave 3.32
       and 4.02 ns against cell_timing's 3.37 and 4.07 ns of 824d100. The
       planted drive slip ``tests/faults/element_pullup_long.patch`` (the
       gp pull-up 1.3 um long) settles in 14.3 ns at slow, 85 C, under the
       15 ns of the locked row, so it stays a listed miss
       (``signoff/pending``); the project row crossing_rising caught it at
       every corner (0.74 V at slow against 0.85 V).
   * - R19
     - A reference drawn as ten strings of eight would no longer match the
       schematic, and matching it by changing the schematic would remove
       the level nets that every stimulus names in its nodesets.
     - Medium
     - ``layout/henna_bias.tcl`` draws the shared-level topology: eight
       levels of 10 units on the seven level nets that the nodesets name,
       each level's units spread so that its centroid is the block's.
     - LVS of henna_bias in ``signoff run signoff/henna_bias.toml``, and
       the planted level-map typo that LVS catches (CI run of a564d1b:
       23 devices and 5 ports match, and the typo is caught). In the
       same run, units on the ten samples at tt and noise at every
       corner ran on the extracted bias with no unresolved pair and no
       gmin stepping (19 operating-point iterations for units, 32 to 56
       for noise). Until 14e7d09 the net between the write-pulse driver's two
       delay gates had no nodeset, and a ramp's first Newton pass failed
       and took 2,365 iterations of gmin stepping (``doc/failures.rst``
       7.12).
