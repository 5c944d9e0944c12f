.. ===========================================================================
.. failures.rst   design failures met and how each was fixed
.. ===========================================================================

Design failures
===============

Each entry gives what failed, its cause and the fix. The runs are schematic
runs at typical unless an entry says otherwise.

1. Circuit and operating point
------------------------------

1.1 Cells lost their state in the static benches
   What failed: in ``units`` 28 of the 32 cells that should steer to OUTP
   came up steering to OUTN, and the run was voided by its own check.
   Cause: the ``.nodeset`` named only the master nodes, so the first Newton
   pass failed and the gmin stepping that followed let the cross-coupled
   outputs fall either way.
   Fix: every node of the cell that holds state (m, mb, sp, sn, ck, ckb, GP,
   GN) and the bias nodes get a nodeset, and the operating point now
   converges directly (about 9 s of CPU time).

1.2 Sign of the element current
   What failed: the element currents in ``units`` came out negative.
   Cause: the wire resistor between the switch pair and its sink was written
   with its nodes in the order opposite to the flow of the sink current.
   Fix: the resistor runs from the switch side to the sink, so its current
   is the element current.

1.3 Flicker noise of one device looked up twice
   What failed: the reference device's flicker share in ``bias_noise`` was
   read as zero.
   Cause: the PSP model lists a flicker source twice for each device, the
   first always zero.
   Fix: the bench reads the source by its full name, which finds the
   second entry.

1.4 Whole-circuit transients too slow for CI
   What failed: transient runs of the whole DAC ran at about 0.4 us of
   simulated time per CPU minute, so ``dwa`` alone would take most of the
   CI time.
   Cause: XSPICE forces the truncation-error tolerance to 1 when a deck
   holds ``A`` devices, and every deck held a 0.2 ns maximum step, so
   about 2,700 PSP devices were solved at every 0.2 ns through the quiet
   part of each clock cycle.
   Fix: the transient decks set ``xtrtol`` to the usual value of 7 and let
   the step grow to 2 ns between edges. Edges and settling are still
   resolved by the error control.

2. Benches and measurements
---------------------------

2.1 ``.noise`` with no input
   What failed: ngspice refused the noise analysis.
   Cause: the input source of ``.noise`` needs an AC value.
   Fix: the supply source carries ``ac 1``. The output noise does not
   depend on it.

2.2 Element current read as a vector index
   What failed: ``@r.xdut.rwd1[i]`` was read as element ``i`` of a vector.
   Cause: the control language parses a trailing bracket as an index.
   Fix: the name is built in a variable and the ``[i]`` added from a second
   variable.

2.3 One-row operating-point file
   What failed: the reader rejected the operating-point file of the static
   benches.
   Cause: ``wrdata`` of an operating point writes one row, and without
   ``wr_singlescale`` it repeats a scale column per vector.
   Fix: the static benches set ``wr_singlescale`` and ``wr_vecnames``, and
   the reader takes a file of one row or more.

2.4 Noise source names with trailing spaces
   What failed: grouping of the ``.noise`` contributions lost sources.
   Cause: ``print all`` pads the source names.
   Fix: names are stripped before they are grouped, and the grouped sources
   must add up to the total output noise within 1 % or the run fails.

2.5 Noise at a point that had not converged
   What failed: an early noise bench linearised about a transient initial
   point in which VBN was still rising.
   Cause: a failed operating point falls back to a transient one without
   an error.
   Fix: the noise bench checks VBN, the differential current and every
   switch pair before it integrates.

3. Logic and co-simulation
--------------------------

3.1 Wide ports of the co-simulation shim
   What failed: an output vector of 70 bits, and then of 64, came out
   scrambled in ngspice.
   Cause: the ``d_cosim`` shim handles ports of at most 32 bits.
   Fix: the wrapper carries three output vectors (pointer, select bits 32
   to 1, select bits 64 to 33) and one input vector.

3.2 Library name for vlnggen
   What failed: ``ngspice vlnggen`` built nothing from a ``.sv`` file.
   Cause: the script takes its top module from a ``.v`` file name.
   Fix: the build passes the wrapper through a link with a ``.v`` name in
   build/.

3.3 Kit cell models in Icarus
   What failed: the gate-level run for the logic's activity did not compile,
   and then left the flip-flops unknown.
   Cause: Icarus cannot read the specify blocks of the kit's cell models,
   and the flip-flops take their data through nets that only the specify
   block drives.
   Fix: the power bench strips the specify blocks from a copy and ties each
   of those nets to its pin.

3.4 Unknowns counted as activity
   What failed: the logic's switching activity was too high.
   Cause: closing the dump with ``$dumpoff`` writes unknown values, which
   OpenSTA counts as transitions.
   Fix: the dump is left open at the end of the coded cycles.

3.5 Benches sharing a run folder
   What failed: two logic runs started together overwrote each other.
   Cause: both wrote into the same folder.
   Fix: every run has its own folder.

3.6 Default goal of the Makefile
   What failed: ``make`` with no target built only the logic library.
   Cause: the included logic makefile defined the first target.
   Fix: the included file keeps ``.DEFAULT_GOAL`` as it was.
