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

RESULTS_TABLE

## 3. Use

Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | Builds the logic library and the stimulus, then runs every bench of the whole circuit at typical and prints its figures. |
| `make test` | Builds, runs the measurement tests (pytest), runs `signoff run` on each configuration in `signoff/` that is not a limits file, and prints `signoff/pending` and the summed CPU time. |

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
each line has a 100 ohm source resistance and 0.25 ns edges. The bench's
10 uA reference has a 100 fF output capacitance.

BENCH_TABLE

## 5. Notes

- The noise figure is a `.noise` estimate of a static code (64) and says so.
  ngspice has no periodic noise analysis, and its devices are silent in a
  transient. The bench's reference current is noiseless. Its own noise
  reaches the output multiplied by 51.2.
- The co-simulation wrapper `rtl/henna_select_cosim.sv` has one input vector
  and three output vectors (pointer, select bits 1 to 32, select bits 33 to
  64), in place of one output vector. ngspice's `d_cosim` shim misreads ports
  wider than 32 bits.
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
