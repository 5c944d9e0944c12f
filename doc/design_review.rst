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
     - The retiming cell (henna_latch) is edge-triggered on CLK falling: a
       master latch, transparent while CLK is high, ahead of a cross-coupled
       slave that drives the switches.
     - ``step`` fails its run when the output moves more than 0.5 LSB before
       CLK falling. ``dwa`` counts a wrong cycle for any switch crossing
       outside CLK falling to CLK falling + 5 ns. ``cell_timing`` (run by
       ``make``) prints how far the switch gates move before CLK falling. The planted fault
       ``latch_clock_inverted`` must fail ``function_tt``. The flow's SDC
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
       aimed at ``function_tt``, its cheapest catching row, and its effect
       on the model's gap is recorded in the README.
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
       The model bench prints ``curve_cpu_s``, the transient's own time, and
       the README sets it against the ramp run of the same corner. Both
       budgets are missed: the curve costs about 0.4 of a ramp run (0.3
       asked) and the whole sign-off more than 4.5 times the ramps. The
       attempts are in ``doc/failures.rst`` (5.1, 5.2, 5.9) and the figures
       in the README.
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
