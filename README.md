# henna-steer

henna-steer is a 65-level current-steering DAC with data weighted averaging
(DWA) on IHP SG13G2. It is the feedback and output DAC of an oversampled audio
converter. A code from 0 to 64 arrives at 5.12 MHz (OSR 128 for a 20 kHz band)
and leaves as a differential current of -512 uA to +512 uA into two on-chip
600 ohm rppd loads. Sixty-four cascoded 8 uA NMOS sinks make the levels. DWA
logic chooses which elements carry each code, so element mismatch is shaped
out of the audio band. Each element has its own retiming cell, which takes its
select line on CLK falling and drives the element's NMOS switch pair at reduced
swing with a high crossing point. The supply range is 1.08 V to 1.32 V and the
temperature range -40 C to 85 C. Nothing is trimmed.

## 1. Block diagram

```
 CODE[6:0] FREEZE RST_N         SEL1..64              GP/GN 1..64
 ----------------> henna_select --------> 64 x henna_latch --------> 64 x henna_switch ==> OUTP, OUTN
 CLK ------------> (CLK rising)   kit      (CLK falling)                 | D1..64          |
                                  buffers                                v                 v
 IREF 10 uA --> henna_bias --VBN (RC filter), VBC--> henna_sinks (64 x 8 uA)    henna_load (2 x 600 ohm, 2 x 1 pF)
```

The blocks are SPICE subcircuits in `spice/`, one a file. The logic is
SystemVerilog in `rtl/` and runs in ngspice through `d_cosim` (Verilator).

| Block | File | Ports |
|---|---|---|
| henna_bias | spice/henna_bias.sp | VDD VSS IREF VBN VBC |
| henna_sinks | spice/henna_sinks.sp | VSS VBN VBC D1 ... D64 |
| henna_switch | spice/henna_switch.sp | D GP GN OUTP OUTN VSS |
| henna_latch | spice/henna_latch.sp | VDD VSS CLK SEL GP GN |
| henna_load | spice/henna_load.sp | VDDLP VDDLN OUTP OUTN VSS |
| henna_steer (analog top) | spice/henna_steer.sp | VDD VSS VDDLP VDDLN IREF CLK SEL1 ... SEL64 OUTP OUTN |
| henna_dac (top with logic) | spice/henna_dac.sp | VDD VSS VDDLP VDDLN IREF CLK RST_N FREEZE CODE0 ... CODE6 OUTP OUTN |
| henna_select | rtl/henna_select.sv | clk rst_n freeze code[6:0] sel[63:0] ptr[5:0] |

VDDLP and VDDLN feed the two loads and are tied to VDD in use. They are kept
apart so that a testbench can sense each side's current.

## 2. Results

The table gives every row of the specification with the figures of the CI
runs of 2026-12-23 (`.ci/run` on a clean clone, which runs `signoff run
signoff/henna_steer.toml`, at commits 634c819 and 4fe542f, which gave the same
figures). Every figure comes from the schematic, with
junction areas and estimated wire loads. No block is drawn or extracted yet,
and the corner runs have no mismatch except unit_mismatch. The corners are tt
(1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V,
85 C, passives bcs).

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| full_scale | 471.04 to 552.96 uA | 509.64 | 508.97 | 512.51 | ramp | met, schematic |
| inl | at most 0.5 LSB | 0.0020 | 0.0017 | 0.0036 | ramp | met, schematic |
| monotonic (smallest step) | at least 0 LSB | 0.9993 | 0.9993 | 0.9987 | ramp | met, schematic |
| unit_mismatch, 10 samples | at most 0.5 % in each | 0.349 to 0.445 | | | units | met, schematic |
| settling | at most 15 ns | | 5.39 (-40 C), 5.75 (85 C) | | step | met, schematic |
| noise, 20 Hz to 20 kHz | at most 20 nA | 8.29 | 8.28 | 8.31 | noise | met, schematic, `.noise` estimate |
| noise_stretch | at most 12 nA | 8.29 | | | noise | met, schematic, `.noise` estimate |
| power, logic included | at most 1.5 mW | 0.708 | | | power | met, schematic |
| function_tt (wrong cycles) | 0 | 0 | | | dwa | met, schematic |
| function (wrong cycles) | 0 | 0 | 0 | 0 | dwa | met, schematic |
| dwa_gain | at least 20 dB | | | | model | not built, pending |
| model_inl | at most 0.15 LSB | | | | model | not built, pending |
| logic_bench, logic_reset | 0 | | | | logic | not built, pending |
| logic_setup_slack, logic_hold_slack, logic_route | 0 ns, 0 ns, 0 | | | | flow | not built, pending |

The sign-off run ended SIGNOFF OPEN. Every item that failed is a row whose
bench is not built yet, and each stands in `signoff/pending`. The planted fault
`latch_clock_inverted` (the retiming cell's local clock inverted) failed
function_tt with 25 wrong cycles, as it must.

The noise at typical splits as follows (noise at tt, schematic). The bias
reference device dominates, as planned.

| Source | nA rms |
|---|---|
| Reference device and mirror | 7.40 |
| VBN filter resistor | 1.59 |
| Rest of the bias | 0.72 |
| 64 sinks | 2.92 |
| Cascodes | 0.17 |
| Load on OUTP (carries 512 uA) | 1.29 |
| Load on OUTN | 0.74 |
| Switches, retiming cells, wires | 0.10 |
| Total | 8.29 |

Power at typical is 0.667 mW in the transistors (bias, array, retiming cells,
clock driver and select buffers) and 0.041 mW in the logic (power at tt, a
-6 dBFS sine of 64 codes with rotation on).

## 3. Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | Builds the logic library and the stimulus, then runs every bench of the whole circuit at typical in one `signoff sim` and prints its figures (19 minutes on 8 cores). |
| `make test` | Builds, runs the measurement tests (pytest), runs `signoff run` on each configuration in `signoff/` that is not a limits file, and prints `signoff/pending` and the summed CPU time (26 minutes on 8 cores). |

`.ci/run` installs what the tests need and runs `make test`.

The project needs `signoff`, the sign-off command that judges the benches'
figures against the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed
is on the pending list (`signoff/pending`), each with its reason. It also
needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its OSDI models,
Verilator, Yosys with `read_slang`, OpenSTA, Icarus Verilog, GNU Make, patch,
and Python 3 with NumPy and pytest.

## 4. Benches

Every bench is a plain ngspice deck in `benches/`, except power, which is a
command that simulates the circuit itself and adds the logic's share. The
figures are read by `python3 -m henna.post BENCH`. Clock, reset, freeze and
code lines come from `build/stimulus/`, written by `henna/stimulus.py`, and
each line has a 100 ohm source resistance and 0.25 ns edges. In the
transient benches the 10 uA reference has a 100 fF output capacitance.

The table gives each bench's runs in a sign-off and their CPU time, from the
`cpu_s` figure that every run prints. The times are those of the last whole
`.ci/run` on a clean clone (commit 4fe542f, 8 cores, 25.8 minutes, 7,103 CPU
seconds in all), as `make test` prints them.

| Bench | What it does | Runs | CPU s, all runs | CPU s, longest run |
|---|---|---|---|---|
| ramp | henna_dac, FREEZE high, codes 0 to 64, one a clock | 3 | 3045 | 1076 |
| step | henna_dac, 0 to 64 step, settling from CLK falling | 2 | 756 | 385 |
| dwa | henna_dac, rotation on, 26 codes after reset | 3 | 1294 | 447 |
| dwa, planted fault | the same with the fault patched in | 1 | 378 | 378 |
| power | henna_dac on a 64-code sine, plus the logic's share from Yosys and OpenSTA | 1 | 1032 | 1032 |
| units | static code 32, 64 element currents, mismatch | 10 | 291 | 32 |
| noise | static code 64, `.noise` of V(OUTP, OUTN) | 3 | 308 | 141 |
| cell_timing | one retiming cell and switch pair | by `make` only | 48 | 48 |
| bias_noise | the bias with one unit, noise split | by `make` only | 2 | 2 |

`signoff run` runs only the benches that a row uses, so cell_timing and
bias_noise run in `make` (through `signoff sim`) and not in the sign-off.
Their times are from `signoff sim signoff/henna_steer.toml cell_timing
bias_noise --corner tt`. Every bench takes its LSB as (I(64) - I(0)) / 64 of
I(OUTP) - I(OUTN) from its own run.

## 5. Notes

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
  97 ns window and cannot hide a race, because the retiming cell is
  edge-triggered.
- The transient decks set `xtrtol` back to 7 (XSPICE lowers the truncation
  tolerance to 1 in any deck with `A` devices), use KLU, and let the step grow
  to 10 ns between edges. ramp, dwa and power run at a relative tolerance of
  1e-3 (0.03 LSB at full scale).
- The design review of the plan and where each finding is covered are in
  `doc/design_review.rst`. Design failures met on the way are in
  `doc/failures.rst`.
