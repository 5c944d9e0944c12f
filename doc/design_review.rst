.. ===========================================================================
.. design_review.rst   review findings and where each is covered
.. ===========================================================================

Design review
=============

1. Findings
-----------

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
       constraint of ``sel`` against CLK falling comes with the logic flow.
   * - F2
     - Noise sensed through the load supply currents misses the loads' own
       noise, so narrow rppd loads would read about half their real noise.
     - High
     - Noise is V(OUTP, OUTN) divided by the load resistance of the same
       operating point. Each load is 10 um wide (at least 4 um).
     - ``noise`` lists both loads as contributors and voids its run when
       either shows less than 90 % of its own thermal noise current. The
       planted fault that narrows the loads to 0.5 um is pending.
   * - F3
     - A reference device of 1.25 units (about 78 um2) has about 18 nA of
       in-band flicker noise at the output, over the budget.
     - High
     - The reference device is 8 in series by 10 fingers of the unit sink
       (5,040 um2, W/L of 1.25 units).
     - ``bias_noise`` (run by ``make``) prints the reference device's
       flicker share. The noise
       row runs at every corner, slow and cold included. The planted fault
       that reverts the reference device to 1.25 units is pending.
   * - F4
     - With the cells set only by ``.nodeset``, a failed operating point can
       leave the cells unresolved or VBN still charging, and the noise bench
       would read low.
     - High
     - The cells hold static select levels with CLK low. The bench checks the
       differential current against the full-scale limits, every switch pair
       against half the gate swing with the code's polarity, and VBN against
       the bias level, before any noise figure is computed.
     - ``noise`` and ``units`` void their run when a check fails. The planted
       fault that inverts the nodeset of 32 cells is pending.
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
     - The model bench takes unit currents from a separate static deck and
       also prints the gap with the units shuffled.
     - Comes with the model. The model rows and the planted model fault are
       pending.
   * - F7
     - The locked rows imply about 32 whole-circuit transients, most of the
       CI time.
     - Medium
     - Only ramp, step, dwa and power run the whole circuit in a transient.
       Sampled and planted runs use static operating points or short
       benches.
     - Every bench prints its CPU time (``cpu_s``), and ``make test`` prints
       the sum over the sign-off run. The times per run are in the README.
