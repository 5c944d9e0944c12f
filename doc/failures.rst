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

1.7 Sink margin lost when hot
   What failed: at code 64 the sink kept only 1.7 mV over its Vdsat at ss,
   1.08 V, 85 C with passives bcs, and 22 to 39 mV at the other hot cases
   (headroom, schematic).
   Cause: the cascode gate sat a fixed IR drop (10 uA in 21.7 kohm of rppd)
   above the reference gate. The drop follows the resistor corner, while
   the sink's Vdsat rises from 0.19 V cold to 0.28 V hot.
   Fix: VBC is now the gate voltage of a diode at about 13 times the
   cascode's current density, fed 8 uA through a PMOS mirror from a
   unit-sized mirror on VBN. Of the diode widths tried at 4 um length,
   0.8 um left the cascode 47 mV and 1.0 um left the sink 55 mV, and 0.9 um
   holds both at 67 mV or more over every corner and crossing.

1.8 PMOS mirror at the edge of saturation
   What failed: with an 8 / 4 um PMOS pair, the mirror output kept only
   13 mV over its Vdsat at ss, 1.08 V, 85 C, where VBC is highest.
   Cause: the PMOS overdrive at 8 uA, hot and slow, left too little of the
   0.32 V between the supply and VBC.
   Fix: the PMOS pair was widened, and is now 32 / 8 um (see 1.9), which
   keeps 67 mV there.

1.9 Flicker noise of the cascode gate branch
   What failed: the new cascode gate branch added 2.3 nA in band at code 64
   (noise at tt, extracted array), and the rest of the bias rose from 0.72
   to 2.31 nA.
   Cause: the 0.9 / 4 um diode (3.6 um2) and the PMOS pair (64 um2 each)
   made flicker noise on VBC, and the cascodes, only about 70 mV clear of
   the sinks' saturation, pass part of it on.
   Fix: the diode is two parallel strings of two 0.9 / 4 um devices, and
   the PMOS pair is 32 / 8 um, each four times the area at the same W/L.
   The rest of the bias fell to 1.38 nA and the total to 8.50 nA at tt.
   The margins moved by less than 2 mV.

1.10 Cells lost their state in the static operating points
   What failed: headroom at code 0 found every cell steering to OUTP at
   tt, -40 C (1.08 V and 1.32 V) and at the fast corner at 85 C, 1.32 V,
   and units voided its run at ff, 1.32 V, 85 C, passives wcs (crossings).
   Cause: the first Newton pass from the nodesets did not converge, and
   the gmin stepping that follows releases the cells to fall either way.
   The seven inner nodes of the series reference device had no nodeset
   (199 iterations at tt, -40 C, against 28 with them), and the cells' high
   nodesets were fixed at 1.1 V whatever the supply. A larger first-pass
   iteration limit alone (itl1 = 500) moved the failures to other
   conditions, and was taken out again.
   Fix: the static benches set the reference device's inner nodes, the
   PMOS mirror gate and VBC near their operating point, and every high
   node at the supply. Every headroom operating point now converges on the
   first pass, in 65 iterations or fewer.

2. Benches and measurements
---------------------------

2.1 Kit cells missing from the power bench
   What failed: ngspice stopped on an unknown subcircuit ``sg13g2_buf_1``
   in the power bench.
   Cause: the sign-off tool adds the kit's standard cells to decks only, and
   power is a command bench that writes its own deck.
   Fix: the power bench copies the kit cells that the two tops instantiate
   from the kit's cell netlist into its run folder. The headroom bench met
   the same failure and now takes the cells from the same function.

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

2.8 Noise split lost the sinks on the extracted array
   What failed: with the array simulated from its layout, noise put the
   sinks and cascodes under 'other' (2.94 nA at tt).
   Cause: the split grouped sources by instance name, and the extracted
   array names its devices x0 to x199.
   Fix: the noise and headroom benches find each element's sink and
   cascode by their connections in the simulated netlist (henna/netlist.py).

2.9 Extracted sinks with drain and source swapped
   What failed: the first matcher found no sink under any cascode in the
   extracted array.
   Cause: extraction lists every sink with VSS first and its mid node as
   the source.
   Fix: a sink's two diffusions are matched as a pair, in either order.
   PSP reports vds in the forward direction, so the margins are unchanged.

2.10 A deck run by hand reads differently
   What failed: a static deck copied from a run folder and run by hand
   reported every nested nodeset as on a non-existent node, then stopped
   on a nodeset syntax error.
   Cause: the sign-off tool runs ngspice with its own init file (the kit's
   OSDI models and the number format), which a hand run does not read.
   Fix: hand runs set SPICE_USERINIT_DIR to the sign-off run's spice
   folder. The earlier reading was discarded.

2.11 Crossing runs took the rows' own conditions
   What failed: the first crossing runs of step went to -40 C and 85 C at
   every crossing.
   Cause: signoff sim applies a row's own at sweep (settling's temperatures,
   the headroom rows' temperatures and supplies) on top of the corner.
   Fix: the crossings runner sets the supply and temperature of each
   crossing explicitly.

2.12 Crossing figures cut short
   What failed: the crossings record missed figures of benches that print
   many.
   Cause: the summary line of signoff sim stops after 30 figures and five
   cell names.
   Fix: the runner reads the figures from each run's own logs and the
   netlists that the run wrote.

2.13 Sign-off failed on the inverted-nodeset fault
   What failed: the first whole sign-off with the noise faults ended SIGNOFF
   FAIL on its faults check.
   Cause: with the nodesets of cells 33 to 64 inverted, the noise bench
   voids every run, and sign-off counts a voided run as an error and not
   as a row that went from pass to fail.
   Fix: none in the design or the bench, which must void a wrong operating
   point rather than read low. The fault stands as a listed miss in
   ``signoff/pending``.

2.14 Crossings runner started the longest bench last
   What failed: step, the longest crossing run, started after every other.
   Cause: the runner ordered runs by time-out, and step's 20-minute time-out
   is below the 30-minute default.
   Fix: benches that set a time-out start first.

2.15 Planted fault no longer applied
   What failed: ``small_reference.patch`` failed ``patch --dry-run`` after
   the comments above the reference device were brought up to date.
   Cause: the patch carries those comment lines as context.
   Fix: the patch was regenerated against the current file. Every patch is
   dry-run after an edit to a file it touches.

2.16 Crossings record judged its own limits
   What failed: the crossings runner read the limits files and compared
   each figure with them, repeating a judgement that signoff sim already
   prints for every row.
   Cause: the runner was written to mark misses before signoff's own row
   lines were used.
   Fix: each run's status is signoff sim's verdict line for every row that
   judges the bench. A row with no verdict fails the run. The runner reads
   the configuration only to name the rows and show their limits.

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

4. Layout
---------

4.1 Metal 2 area at the supply via stacks
   What failed: 22 DRC errors (M2.d) where each VSS rail meets its spine.
   Cause: the 0.32 um landing pads were 0.10 um2, under the 0.144 um2
   minimum.
   Fix: 0.4 um pads.

4.2 Metal 2 notches at the drain jumpers
   What failed: 16 DRC errors (M2.b) at the drain jumpers.
   Cause: a 0.3 um jumper between two 0.32 um via pads left 0.01 um steps
   facing each other across 0.19 um.
   Fix: the jumpers and the Metal 3 tracks are as wide as the pads (0.4 um).

4.3 Gate contact against the shared middle bar
   What failed: at full poly coverage the generator's gate contact metal
   sat 0.08 um from the diffusion contacts, too close for the Metal 1 bar
   that joins sink and cascode.
   Cause: the generator's default gate contact position.
   Fix: gate contacts at poly coverage 90 on the sink and 70 on the
   cascode.

5. Model, logic and flow
------------------------

5.1 Transfer curve by a DC sweep of the clock
   What failed: a DC sweep that stepped CLK and SEL through each code did
   not converge at the clock steps. ngspice fell back on gmin stepping at
   every point, every output latch came out metastable, and seven points
   took 140 CPU seconds.
   Cause: a DC sweep continues from the last point only while each point
   converges. A clock step moves all 64 cells at once, and a latch's flip
   has no nearby solution to continue to.
   Fix: the curve is one transient, a clock pulse a code, read at the end
   of each plateau.

5.2 Cell flip lost at a loose step control
   What failed: with the truncation-error tolerance at 50 times the
   default, one cell in three of five mismatch samples at tt did not take
   its code (code 44), and the model bench failed its run.
   Cause: a 0.43 ns step accepted across the output latch's flip let the
   solver settle on the old state again.
   Fix: a tolerance of 20 times the default. At 7, the curve costs 1.5
   times as much.

5.3 Track currents constant over the load-supply sweep
   What failed: every element's output conductance read exactly zero.
   Cause: 'let' of a device quantity (the drain track's current) reads its
   value at the last point of a sweep unless the quantity is saved.
   Fix: the 64 track currents are saved before the sweep, and the bench
   fails when no element current moves with its output.

5.4 Noise sources missing after a restricted save
   What failed: the per-device noise vectors of the model deck were
   missing, and the run failed.
   Cause: a save list that names only some vectors also drops the noise
   analysis's per-source vectors.
   Fix: the static deck saves all vectors and the track currents.

5.5 DWA gain of 4 dB
   What failed: the model's first DWA gains on random element sets were
   -4 to 20 dB instead of the 50 dB or more expected.
   Cause: element errors that did not average to zero put a gain error,
   a copy of the signal, into both error spectra.
   Fix: the mismatch error is taken about the elements' own mean.

5.6 Router time at the clock pin
   What failed: detailed routing of the select logic took about 6 minutes
   on one spacing violation beside the clock pin.
   Cause: the pin was placed on the right edge, within about 0.3 um of the
   power ring's via stacks.
   Fix: pins are kept off the left and right edges.

5.7 Router time on the clock nets
   What failed: the clock nets' wider spacing rule kept the router in
   several minutes of repeated iterations.
   Cause: the clock tree was built with a non-default spacing rule.
   Fix: the tree is built with ``-apply_ndr none``. The flow takes under 4
   minutes.

5.8 Reset test on the older Icarus
   What failed: the first reset testbench did not compile in the Icarus
   Verilog 12 that also lies on the machine.
   Cause: array assignment patterns, which Icarus 12 does not take.
   Fix: the testbench is written without them and runs in both versions.

5.9 Curve factored by the default solver
   What failed: with the static part and the curve in one deck, the curve
   took over 20 CPU minutes at the slow corner, against under 6 at tt.
   Cause: a deck that runs .noise keeps the default solver (KLU breaks
   .noise), and at the slow corner its factoring took nine tenths of the
   run, 290 ms an iteration against 17 ms with KLU at tt.
   Fix: the curve runs in a deck of its own with KLU, at the cost of a
   second parse.

5.10 Curve over its run-time budget
   What failed: the transistor curve costs about 0.4 of a ramp run of the
   same corner, against 0.3 allowed, and the whole sign-off more than 4.5
   times the ramp runs.
   Cause: every code needs one clock pulse, and each clock edge moves the
   clock stages of all 64 retiming cells. At the loosest safe step control
   a code takes about 210 Newton iterations, about half a ramp cycle's.
   Attempts: a DC sweep of the clock (5.1), a looser step control (5.2),
   and 65 operating points, which cost 4 s each after a parse of 9 s and
   need a parse for each set of nodesets.
   Fix: none found. The figures are in the README.

5.11 Curve run voided by a solver warning
   What failed: in the CI run of 3479e90 the model run of fast, mismatch
   sample 3, failed, so model_inl had no value there.
   Cause: the curve's first operating point printed 'Warning: singular
   matrix' and recovered by gmin stepping, and the bench counted every
   line naming a singular matrix as an error.
   Fix: the curve deck does not count that warning, because every switch
   pair is checked against its code at every plateau.

6. Retiming cell, ground and repairs
------------------------------------

6.1 Master-slave cell over its run-time budget
   What failed: a 20-device master-slave cell (transmission-gate master with
   a keeper, slave written through stacks, output latch) cost 0.72 of the
   38-device cell's ramp at tt, 424.7 against 588.4 CPU s side by side
   (ramp, schematic array).
   Cause: the device evaluations per solver iteration fell to 0.61, as the
   device count says, but the iterations rose by 17 %. Its three clock
   wires E, M and MB were kept apart by feedback from the far end of each
   wire, so every clock edge became two events some 0.4 ns apart in all 64
   cells, each with its own cluster of time steps.
   Attempts: a driver that skews the wires by fixed stages instead of
   feedback cut the extra iterations to 6 %, still about 0.69 of the old
   ramp in a 2.5 us probe. Larger wire drivers (buf_16) added iterations.
   Fix: a pulsed static latch (17 devices, one of them clocked by a single
   pulse wire that moves only after CLK falling), about 0.5 of the old ramp
   in the same probe.

6.2 Low level leaked away at the fast corner
   What failed: without a bleed, the low switch gate fell to 0.025 V one
   cycle after a transition at ff, 1.32 V, 85 C (cell_timing, schematic), so
   the reduced swing was lost there.
   Cause: the long NMOS that holds the low output is a diode with nothing
   feeding it, and it leaks the node down in subthreshold.
   Fix: a long PMOS feeds the low output a fraction of a microamp, first one
   between GP and GN, then a diode from VDD on each output (6.6).

6.3 Crossing point lower than the earlier cell's
   What failed: the first output latch crossed at 0.90 V at the slow corner
   (1.08 V), against 0.98 V for the 38-device cell, and the common node
   dipped by 41 mV.
   Cause: the falling output's 0.5 um stack fell fast enough to pass the
   rising one early, because nothing cuts the rising output's own
   pull-down during the transition.
   Fix: 0.3 um stack devices. The crossing is 0.94 V at slow, 1.01 V at tt
   and 1.11 V at fast, and the dip 35 mV at slow.

6.4 Cell lost its state in the model's static deck
   What failed: during the redesign, the model's static deck voided tt
   samples 1, 3 and 5 with every switch pair at code 0 (signoff sim of the
   model bench).
   Cause: the static nodesets still named the old cell's nodes and none of
   the clock wires, so the operating point needed gmin stepping, which
   released the cells.
   Fix: the nodesets name the new cell's latch nodes and the pulse wire.

6.5 Ramp INL from a settling cascode bias
   What failed: a ramp at tt read 0.050 LSB of INL where earlier runs read
   0.001 LSB. The first twenty codes stepped by 0.28, 0.19, 0.14 uA and so
   on above 16 uA, and VBC fell from 0.707 V to 0.685 V over the first
   microseconds.
   Cause: the cell's clocked write devices sat on the latch nodes sp and
   sn, so each write pulse kicked both nodes in all 64 cells, and the kicks
   reached VBC through the switch gates and common nodes. Nodesets of the
   reset state, tried first, changed nothing. Short probes with the
   clocked device at a shared foot read the earlier steps, with either
   stack width.
   Fix: one clocked device at the foot of both write stacks. The ramp at
   tt reads 0.0007 LSB. The transient benches still start from nodesets
   of the reset state (every cell on OUTN), so their first operating point
   needs no gmin stepping.

6.6 Static operating points left every cell half way
   What failed: with the pulsed cell, units, noise and headroom at -40 C
   voided their runs with every switch pair unresolved (GP and GN equal at
   0.78 V, tt). Nodesets that started the low outputs at 0.4 V mended
   those runs, but in the CI run of bec6f4f the model's static deck at
   fast, mismatch sample 1, and headroom at fast, 85 C, 1.32 V, code 0,
   voided theirs in the same way.
   Cause: the cell then held its low level with one long PMOS between the
   two outputs, a near-constant current into the long NMOS diode. From a
   start far from the solution, the first Newton pass stepped across the
   diode's exponential turn-on and did not converge in 1,000 iterations,
   and the gmin stepping that followed settled every latch at its
   midpoint. Each nodeset level served some corners and failed others.
   Fix: each output has its own diode-connected long PMOS to VDD, as in the
   38-device cell, whose current falls as the low output rises. With the
   nodesets at 0 V the first pass converges at codes 0 and 64 at tt, at ss
   and ff cold, at ss hot and at ff hot at 1.08 V and 1.32 V. The model's
   static deck at fast with mismatch still needed more than the default
   100 iterations (sample 1 converged in 676), so the decks allow 1,000
   (itl1 and itl2), which changes no converged figure.

6.7 Planted clock fault voided by a nodeset
   What failed: in the same CI run, latch_clock_inverted voided function_tt
   with a '.nodeset syntax error' instead of moving its figure.
   Cause: the nodesets named an inner node of the kit buffer that drives
   the write pulse, and the fault puts a kit inverter there, which has no
   such node.
   Fix: the nodesets name no node inside a kit cell.

6.8 Testbench slips on the way
   What failed: cell_timing stopped on an empty PWL source, written by a
   faulty edit, and later on a measurement of the slave node that does not
   fall in that transition.
   Fix: the PWL lists every SEL edge, and the bench measures sp or sn by
   the direction of the transition.

6.9 Array extraction without taps shorted the drains
   What failed: the first tap-free copy of the array extracted with every
   sink drain shorted into VSS and two drain tracks merged (ground check).
   Cause: flattening kept the device generator's terminal labels, which
   joined every device's terminals by name.
   Fix: labels inside child cells are dropped before flattening.

6.10 Ground check read the wrong kit
   What failed: the ground check's ngspice run found no models.
   Cause: the environment had another PDK named in PDK, and the kit's
   .spiceinit finds its models through PDK_ROOT and PDK.
   Fix: the check sets PDK from the kit named in the limits file.

6.11 Floating substrate network
   What failed: with every device bulk moved to its own sink's source, the
   extracted substrate resistors were left floating.
   Fix: resistors on nets that no device terminal or port uses are dropped.

6.12 Flow path group not reachable
   What failed: the corner report's first version asked OpenROAD for each
   path's group, which it cannot give ("Invalid method").
   Fix: the report gives slack and endpoint, sorted by slack, and the
   worst slack from its own command beside them.

6.13 Model testbench slips
   What failed: a scratch deck gave zeros for a vector named lt, and the
   rppd flicker vector was not found by its bare name. Two mutations of
   the model bench (curve sampled 50 ns early, median of the shuffled gaps
   taken as their maximum) survived the first synthetic curve.
   Cause: lt is a comparison operator in ngspice, the rppd flicker vector
   name holds spaces, and the first synthetic plateaus settled too early.
   Fix: the vector is renamed, the flicker vector is quoted, and the
   synthetic plateaus now settle late in each period with a positive bump.

6.14 Records run lost its ngspice set-up
   What failed: make records stopped on '.nodeset syntax error' in the
   transistor curve that it reruns at a tighter tolerance.
   Cause: it named the sign-off's ngspice start-up folder by a path
   relative to the project root, while ngspice ran in the records folder,
   so the kit's models and the expression settings were never loaded.
   Fix: the sign-off folder is made absolute before the run.

6.15 Cell bench overloaded the write pulse
   What failed: a reading of the change found that cell_timing loaded each
   branch of the write-pulse wire with 12.8 um of gate (16 x 0.8 um), while
   the 16 cells of a branch present 16 write-foot devices of 0.5 um, 8 um.
   The cell's figures in the README and beside its devices came from that
   heavier load.
   Cause: the lumped load was not resized with the cell.
   Fix: the lump is 8 um in 16 fingers (7.5 um in 15 on the cell's own
   branch), and the cell's figures and the crossings record are rerun.

7. Drawn element, loads and bias
--------------------------------

7.1 Nodesets of the switch gates alone left the cells unresolved
   What failed: with nodesets on each element's GP and GN only (a first
   try at names that survive extraction), units at fast voided six of
   nine mismatch samples with 37 to 60 pairs unresolved after gmin
   stepping. With the slave nodes sp and sn added, slow passed and fast
   still did not.
   Cause: every latch node of the cell must start near its state, as 1.1
   and 6.6 found, and a cell nested in the element as its own subcircuit
   would have its nodes renamed by extraction (xlat.sp becomes xlat_sp),
   which a nodeset file cannot follow.
   Fix: henna_element holds the cell's and the switch pair's devices flat,
   so every nodeset names a net of the element itself, the same in the
   schematic and in the extracted element.

7.2 Loads' series length refused by LVS
   What failed: LVS of the drawn loads, two 11.28 um segments a load
   against the schematic's one 22.84 um device.
   Cause: LVS merges series resistors and compares their summed length
   (22.56 um against 22.84 um). Each segment carries its own heads and
   contacts, so two segments reach 600 ohm with less body.
   Fix: the schematic lists the two segments of each load (599.9 ohm at
   typical).

7.3 No resistor in LVS of the drawn loads and bias
   What failed: LVS found no rppd in either layout.
   Cause: Magic writes rppd without its EXTBlock layer (111/0), and the
   bias's first mask hint, given in Magic's default units, wrote none.
   Fix: an EXTBlock mask hint over each resistor body, set in internal
   units (5 nm).

7.4 Load bench lost its noise results
   What failed: the load bench's first figures were unreadable after its
   second operating point.
   Cause: each analysis makes a new plot, and the noise results were read
   after a later op.
   Fix: the figures are kept in control variables as soon as each
   analysis ends.

7.5 Noise split by instance names read nothing on the drawn bias
   What failed: with the bias extracted, the noise bench read 0 nA for the
   reference and the filter and put their noise in the rest of the bias.
   Cause: the split found each part by the schematic's instance names,
   which extraction renames.
   Fix: one split by connections serves the noise bench, bias_noise and
   the model: the reference is the NMOS with its gate on IREF, the filter
   the resistor from IREF to VBN and the capacitors on VBN, and a load
   device belongs to the output that its segments reach.

7.6 Array bench replica half resolved
   What failed: the array bench's operating point needed 262 iterations
   and gmin stepping at tt, which left the replica element's low switch
   gate at 0.54 V.
   Cause: the deck had nodesets for the replica's cell but none for the
   bias.
   Fix: the array and bias benches share one deck with the bias nodesets
   (28 iterations, low gate at 0.26 V). The total moved by under 0.1 uA.

7.7 Small reference split into fingers moved full scale
   What failed: the planted small reference drawn as two 4.375 / 9 um
   fingers put full scale at 554.4 uA at tt, outside its row, so the noise
   bench voided the fault's run.
   Cause: narrower fingers have a higher threshold than the schematic's one
   8.75 um device.
   Fix: the planted device is one 8.75 um finger, which reaches over a cut
   rail of the reference array.

7.8 Narrow loads under the resistor's minimum length
   What failed: the planted narrow loads as two 0.5 um wide segments a load
   need about 0.315 um each for 600 ohm, and Magic's generator drew 0.50 um
   (the minimum, rule Rppd.e) with only a warning in its log.
   Cause: each segment carries its own heads and contacts.
   Fix: one 0.91 um segment a load with the second segment shorted, and the
   layout build now stops on the generator's length warning. The planted
   0.5 um dummies also needed Metal2 out to the ring (rule M2.d).

7.9 Write margin under three times at slow
   What failed: with one delay gate in the write-pulse driver, the pulse at
   the far cell was 0.466 ns wide at ss, 1.08 V, -40 C, and the slave was
   written 0.158 ns into it, 2.96 times (cell_timing, schematic cell;
   review finding R16).
   Cause: one kit delay gate sets the width, and the drawn cell's wiring on
   sp, sn and the write foot lengthens the write (0.167 ns, element,
   extracted).
   Fix: a second delay gate in henna_clock doubles the pulse (1.00 ns at
   slow, 0.64 ns at fast), and the flow's SDC holds sel until 2.5 ns after
   CLK falling, where the pulse ends 1.6 ns after it at slow, 85 C.

7.10 Element settling short with a growing time step
   What failed: the element bench's first cut ran at a 20 ps step
   throughout, 160 CPU s a run, which with its 16 runs in a sign-off would
   have cost more than the three ramp runs together. With the step allowed
   to grow to 0.2 ns or 1 ns, the settling time at tt came out 3.36 and
   2.92 ns in place of 3.505 ns, and tighter tolerances (reltol 1e-5, or
   trtol 1) left it at 3.29 to 3.40 ns.
   Cause: the output current's tail depends on the first nanoseconds after
   CLK falling, where the cell switches, and a step that the truncation
   error allows to grow there moves the whole tail by up to 20 %.
   Fix: sources without a voltage whose edges, every 20 ps for 7.2 ns from
   each measured CLK falling edge, hold the step there, with up to 1 ns
   elsewhere: 3.505 ns at 24 CPU s. A second pair of transitions, which
   repeated the first to 5 ps, was dropped as well.

7.11 Ground check stopped on the shared array deck
   What failed: the CI run of 5b10131 stopped in ``make ground`` with a
   KeyError on 'blocks'.
   Cause: the array and bias benches' shared deck gained the blocks it
   includes and the bias nodesets as fields, and the ground check, which
   formats the same deck, was not given them. No test built the ground
   check's deck without running Magic and ngspice.
   Fix: the ground check gives the same blocks and nodesets, through one
   function that a test formats; its figures are unchanged (0.0716 mV and
   0.0445 % at slow).

7.12 Operating point by gmin stepping after the second delay gate
   What failed: a ramp at tt cost 1.31 times one of e25af69 run beside it
   (628 against 479 CPU s), where the drawn blocks add about 5 % a time
   point; 105 CPU s of it went to the operating point, 2,365 iterations of
   gmin stepping in place of 20. The element and cell benches stepped gmin
   too (2,119 iterations).
   Cause: the second delay gate of the write-pulse driver added the net
   clkd1, which no nodeset named, and the first Newton pass failed on the
   driver's chain.
   Fix: the nodesets name clkd1 with the driver's other nets, and the
   element and cell benches set the driver's nets for CLK high at the
   start: 20 and 23 iterations.

7.13 Function bench does not finish at tt and slow on the drawn blocks
   What failed: in the CI run of af159cb the dwa bench at tt and at slow
   had not finished after 30 minutes, so function_tt and function have no
   value there; at fast it finished in 205 CPU s.
   Cause: the dwa deck's transient step of 0.2 ns, where the ramp's is
   1 ns. On the drawn blocks the small step left each time point needing
   about 27 Newton iterations from the start: the CI's deck cut to 200 ns
   took 269 CPU s and 21,226 iterations at tt, and 7 s and 469 iterations
   with a 1 ns step. (Decks cut to 20 ns misled at first, because their
   short span limits the step by itself, and the ramp's looked as stiff.)
   Fix: the dwa deck steps at 1 ns, as the ramp does. Run by ``signoff
   sim`` outside CI on the tree of 7187fb4 with that change: 0 wrong
   cycles at tt, slow and fast (191, 192 and 216 CPU s), and the planted
   inverted clock gives 26 wrong cycles at tt. The CI run of a564d1b gave
   the same (607 CPU s for the three corners, 205 for the planted fault).

7.14 Write-pulse feed lost its estimate with the drawn rails
   What failed: with the element drawn, the P wire's 50 fF a branch was
   removed from the analog top and from the cell and element benches,
   though the 16 elements' rails hold only 28.5 fF of it; the feed from
   the driver to each row's first element lies in no drawn block, so
   every row ran with it unloaded.
   Cause: the branch estimate lumped the rails and the feed in one
   capacitor, and it was removed whole.
   Fix: the feed keeps the rest of the estimate, 21.5 fF a branch, in the
   analog top and in both benches, and ``tests/test_wiring.py`` holds the
   benches' copies to the analog top's. Element in the CI run of a564d1b:
   write time at slow 0.197 ns in place of 0.165 ns, pulse over write
   5.02 in place of 6.04 (4.76 on the worst of three mismatch samples),
   settling 4.50 ns at 85 C in place of 4.42 ns.

7.15 Both switches under threshold at every transition
   What failed: one switch was meant to stay on through each transition,
   but with the PSP model's own Vgs - Vth read for every switch finger
   (element bench, extracted, ``signoff sim`` of the tree of 98907ce with
   the new row), the larger of the two fell to -113 mV at tt, -66 mV at
   slow and -123 mV at fast, and both were under threshold for 181 to
   205 ps. The crossing rows passed, as they judge the crossing against VSS.
   Cause: the falling gate's pull-down stack is gated by the rising gate
   and starts once that gate passes an NMOS threshold. Through its 0.3 /
   0.13 um top device the falling gate fell as fast as the other rose, so
   they crossed at 1.01 V at tt, where each switch needs its gate within
   50 to 70 mV of VDD. Attempts, schematic element at slow unless named: a 0.15 / 1 um top
   device left -6 mV at tt, 27 C and -18 mV at tt, -40 C; 0.15 / 2 um met the row
   (+18 mV at tt and slow) but let the planted long pull-up settle in
   9.36 ns at 85 C against 12.02 ns for the old cell, a listed miss
   worsened by more than a tenth, and 0.15 / 2.2 um with the bottom device
   0.5 or 0.3 um wide gave 8.90 and 9.07 ns, so both were left out.
   Fix: the top device of each stack is 0.15 / 3 um (schematic: +26 mV at
   tt and slow, +40 mV at fast, +11 mV at ff, 1.32 V, -40 C, and the fault
   11.45 ns), drawn in a band of its own along the cell's bottom edge,
   which makes the cell 11.5 x 11.1 um. The project row switch_overdrive
   holds the figure at 0 V or more; the element bench finds the switch
   fingers by their connections, and its post script prints
   overdrive_min_v and both_off_ps. In the CI run of cb142c0 (element,
   extracted) the row reads +23.5 mV at tt, +26.5 mV at slow and +37.8 mV
   at fast, with no time under threshold. The element settles later, in
   9.14 ns at slow, 85 C, where it took 4.50 ns, so the bench's 20 ps
   window is 14.4 ns long. The planted long pull-up settles in 14.23 ns
   there (listed 14.32 ns), and its crossing stays above 0.85 V (0.93 V at
   slow), so pullup_long_crossing is a listed miss, and
   pullup_long_overdrive aims the slip at switch_overdrive, which catches
   it at tt and fast.

7.16 Switch probes lost with the case of the command
   What failed: the first element run with the conduction row gave no
   figure; its post script found no switch column in switches.dat.
   Cause: the deck set its probe list with ``set`` from a backquoted
   command, and ngspice lowered the command's case, so PYTHONPATH reached
   Python as pythonpath and the probe command found no henna package.
   Fix: the deck uses ``setcs``, which keeps the case; a missing column
   still fails the run.

7.17 Lock check failed on a new locked file
   What failed: ``signoff run signoff/henna_element.toml`` failed its lock
   check on the tree of 98907ce: one of six locked files was missing.
   Cause: the lock had gained ``signoff/henna_core.limits.toml`` (the drawn
   core's limits), and the project's copy was older.
   Fix: the lock copied again with ``rsync -rl --exclude pending``; the
   core is not drawn, so its row core_settling stands in
   ``signoff/pending`` as not built.

7.18 Both switches under threshold under the top level's loads when cold
   What failed: the element bench loads each output with the other 63
   elements' 504 uA, so both switch drains sat at the full-scale level and
   switch_overdrive read +23.5 mV or more. With the other 63 units on one
   side, as in the top level at codes 0 and 1 or 63 and 64 (conduction
   bench, extracted, ``signoff sim`` of the tree of 8f07fcd with the new
   bench), the figure was +3.0 mV at tt, +11.4 mV at slow and +5.4 mV at
   fast, and at 1.32 V, -40 C it fell to -6.2 mV at tt, -1.3 mV at ss and
   -6.3 mV at ff, with both switches under threshold for 17 to 68 ps.
   Cause: the gates cross 22 to 25 mV under VDD at the three corners
   (element, extracted, CI run of cb142c0), while the common node holds
   the level that the leaving switch set. The on switch ran at only
   49 mV of Vgs - Vth when cold, and the worst case is the element joining
   the loaded side, its leaving switch's drain near VDD.
   Fix: the switches are 4 / 0.75 um, drawn with the pair 0.22 um further
   apart on each side and the gpx risers moved out to clear it. The on
   switch runs at 67 mV or more when cold. On the schematic at tt and ff,
   1.32 V, -40 C, 0.75 um gave +15 and +14 mV, 1 um gave +30 and +29 mV
   but left 57.4 mV of cascode headroom at ss, 85 C, 1.08 V (67.2 mV with
   0.5 um, 64.4 mV with 0.75 um), 3 um wide gave +13 mV, and a 1.2 um
   pull-up PMOS gave +3 and +2 mV. The bench conduction runs the element
   with the other units on OUTP and then on OUTN. switch_overdrive reads
   it at the three corners, and the new row switch_overdrive_range at
   -40 C and 85 C, each at 1.08 V and 1.32 V. In the CI run of 8f1bcf1
   they read +25.7, +27.5 and +32.3 mV and +11.8 mV at worst (ff, 1.32 V,
   -40 C). The element settles in 9.71 ns at slow, 85 C (9.14 ns before),
   and the planted long pull-up in 15.23 ns, so element_settling now
   catches it.

7.19 Crossings record without the conduction bench's judged figure
   What failed: the first ``make crossings`` with the conduction bench
   (commit 8f1bcf1) wrote its table with an empty Limit line, because the
   bench's column list named the two runs' figures and not
   overdrive_min_v, the figure that the rows judge.
   Cause: ``henna/crossings.py`` shows only the listed columns of a bench
   that has a list.
   Fix: overdrive_min_v leads the conduction bench's columns, and the
   record was written again from commit eee0212.

7.20 Stray lines in the re-based fault patch
   What failed: the pull-up fault patch re-based in 8f1bcf1 carried two
   ``Only in b/...: henna_element....orig`` lines after its hunks. patch
   skipped them and the fault acted, so CI did not see it.
   Cause: the patch was cut with ``diff -ru`` from a copy in which patch
   had left ``.orig`` files.
   Fix: the two lines removed; the patch applies with no offset.
