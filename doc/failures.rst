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

1.3 Flicker noise of one device listed twice
   What failed: the first reading of the reference device's flicker share
   in ``bias_noise`` was wrong.
   Cause: the PSP model lists a flicker source twice for each device, the
   first always zero.
   Fix: the bench reads the source by its full name, which finds the
   second entry.

1.4 Whole-circuit transients too slow for CI
   What failed: the first ``dwa`` run had not finished after 15 minutes of
   CPU time for 5.7 us of simulated time.
   Cause: XSPICE lowers the truncation-error tolerance to 1 in a deck with
   ``A`` devices, the deck held the step to 0.2 ns, and the default sparse
   solver took about half the time on 10,000 equations. Each Newton
   iteration evaluates about 2,700 PSP devices (28 ms).
   Fix: the transient decks set ``xtrtol`` back to 7, use KLU and let the
   step grow to 10 ns between edges. ramp, dwa and power run at a relative
   tolerance of 1e-3 (0.03 LSB at full scale), which moved the settled
   currents of a 1.6 us dwa run by less than 0.2 nA. ``dwa`` now takes
   about 7 minutes.

1.5 Clock kick on the output before CLK falling
   What failed: ``step`` at -40 C (typical process) voided its run because
   the output moved 0.66 LSB before CLK falling. The kick came at every
   clock edge, with no change of code, and grew the current of whichever
   side was on.
   Cause: the set inputs of the output latch followed the clock for every
   element that holds its state (sn = NAND(mb, ckb) toggled on each edge),
   and the set PMOS coupled each edge into the gate of the on switch.
   Fix: each set input also takes the opposite output, so it fires only
   when its output must change and ends itself when the other output has
   fallen. The early move fell to 0.10 LSB at -40 C and 0.05 LSB at 85 C
   (typical process), and to 0.11 and 0.06 LSB at the slow corner.

1.6 Transient stopped at the 25th rising edge
   What failed: ``ramp``, and ``dwa`` with the planted fault, stopped at
   4.785 us with 'timestep too small' and a step of 1e-20 s, each time on a
   different node.
   Cause: the stop came at a rising edge of the PULSE bench clock in decks
   with different circuits, so it lay with the clock source and not with
   the circuit. The exact mechanism inside ngspice was not traced. A
   100 fF capacitance on the reference input, tried first because the
   first stop named that node, did not help. It stays in the transient
   benches as the output capacitance of the reference source.
   Fix: the bench clock is a PWL source that lists every edge.

2. Benches and measurements
---------------------------

2.1 Kit cells missing from the power bench
   What failed: ngspice stopped on an unknown subcircuit ``sg13g2_buf_1``
   in the power bench.
   Cause: the sign-off tool adds the kit's standard cells to decks only, and
   power is a command bench that writes its own deck.
   Fix: the power bench copies the kit cells that the two tops instantiate
   from the kit's cell netlist into its run folder.

2.2 ``.noise`` with no input
   What failed: ngspice refused the noise analysis.
   Cause: the input source of ``.noise`` needs an AC value.
   Fix: the supply source carries ``ac 1``. The output noise does not
   depend on it.

2.3 Element current read as a vector index
   What failed: ``@r.xdut.rwd1[i]`` was read as element ``i`` of a vector.
   Cause: the control language parses a trailing bracket as an index.
   Fix: the name is built in a variable and the ``[i]`` added from a second
   variable.

2.4 One-row operating-point file
   What failed: the reader rejected the operating-point file of the static
   benches.
   Cause: ``wrdata`` of an operating point writes one row, and without
   ``wr_singlescale`` it repeats a scale column per vector.
   Fix: the static benches set ``wr_singlescale`` and ``wr_vecnames``, and
   the reader takes a file of one row or more.

2.5 Noise source names with trailing spaces
   What failed: grouping of the ``.noise`` contributions lost sources.
   Cause: ``print all`` pads the source names.
   Fix: names are stripped before they are grouped, and the grouped sources
   must add up to the total output noise within 1 % or the run fails.

2.6 Noise operating point without nodesets
   What failed: the operating point of the first noise bench did not
   converge directly.
   Cause: VBN settles through about 100 pF from a 10 uA branch, and a
   failed operating point falls back to another one without an error.
   Fix: the noise benches start from nodesets near the bias point, and the
   noise bench checks VBN, the differential current and every switch pair
   before it integrates.

2.7 CPU-time sum failed on the planted fault's log
   What failed: the first whole CI run ended with an error after its
   sign-off, in ``python3 -m henna.cputime``.
   Cause: the sign-off tool keeps its own ``run.log`` for a planted fault,
   which holds no ``cpu_s`` figure, and the sum took every ``run.log`` for
   a bench run.
   Fix: only folders spec/BENCH/RUN count as bench runs, and a planted
   fault's runs are listed under their own name.

3. Logic and co-simulation
--------------------------

3.1 Wide ports of the co-simulation shim
   What failed: an output vector of 70 bits, and then of 64, came out
   scrambled in ngspice.
   Cause: the ``d_cosim`` shim handles ports of at most 32 bits.
   Fix: the wrapper carries one input vector and three output vectors (the
   pointer, the select lines of elements 33 to 64, and those of elements 1
   to 32).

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
   What failed: closing the activity dump added a transition to an unknown
   value on every net.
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
