# Sharloop

Sharloop is a 10-bit, 40 MS/s asynchronous SAR ADC channel with dual-loop control, on IHP SG13G2
low-voltage devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C), within 1.0 mW: the sub-ADC of a time-interleaved
receiver. Input 2.0 Vpp differential at 0.5 V common mode (1 LSB = 1.95 mV), reference 1.0 V, track phase 6 ns
of the 25 ns period, offset-binary code D[9:0] with a VALID flag in the sample-clock domain, and a power-down
input EN. Top-plate sampling through bootstrapped switches, monotonic switching of a 512-unit cap_cmim array
a side, a PMOS-input three-stage dynamic comparator, dual-loop asynchronous control (the comparator's reset
runs beside the array's settling, both started by the register's ACK), a dynamic-latch SAR register, and a
retiming block on sg13g2_stdcell.

## Block diagram

```
        CLK   EN
         |    |
   +-----v----v---------------------+  CLKS   +-----------+  TOPP  +----------------+
   | loop  (cells/loop.spice)       |-------->| bootstrap |------->| cdac P         |
   |  RST  = CLK, delayed; or !EN   |    |    +-----------+   |    | 256..1 units + |
   |  CLKS = CLK & EN & RST delayed |    |    +-----------+   |    | dummy, drivers |
   |  RDY  = OUTP | OUTN            |    +--->| bootstrap |-+ |    +-------^--------+
   |  off-path: ACK -> CLKC low     |         +-----------+ | |            | DP[8:0]
   |  on-path:  ACK -> delay(STEP)  |  VINP, VINN ---^      | |  +---------+--------+
   |            -> CLKC high        |                       | +->| comparator       |
   |  start: RST released and the   |<--OUTP,OUTN-----------|--->| PMOS preamp,     |
   |  switch-off replica            |                       +--->| gain stage, latch|
   +--^-------^--------+------------+                 TOPN  |    +------------------+
      |       |        | CLKC, RDY, RST                     |    +----------------+
      | ACK,  |  STEP  v                                   +---->| cdac N         |
      | DONE  +---+--------------------------+  DN[8:0]          +-------^--------+
      +-----------| sarreg: ten set-only      |-------------------------+
                  | latch slices, token, ACK  |
                  +-----------+--------------+
                              | B[9:0], DONE
                  +-----------v--------------+
                  | retime (rtl/retime.sv,   |--> D[9:0], VALID
                  | sg13g2_stdcell, clock    |
                  | gate, EN synchroniser)   |
                  +--------------------------+
```

## Results

Schematic (the comparator's second cut, the loop's redesign, the bootstrap's second cut; the comparator and
the loop are drawn but their extractions are not in the channel benches yet, see signoff/pending, drawn_core),
from CI: `.ci/run` on a clean clone of commit 9dbb5c3, 2026-12-24 (`make test`); rows this run did not print
are marked as such. The extracted column waits for the layout keys. The power figure at fast is the same bench run for R3 (the power row is
judged at tt). **Unmet** rows are on `signoff/pending` with their reasons; the channel is not signed off.

| row (specification) | limit | tt | slow | cold | fast | state |
|---|---|---|---|---|---|---|
| decisions_done: spare after the tenth decision | >= 2 ns | 8.09 | 2.42 | 2.40 | 10.38 | met |
| dc_levels: 32 levels, endpoint fit | <= 2 LSB | 0.59 | 0.59 | 0.59 | 1.04 | met |
| dc_levels_typical | <= 1 LSB at tt | 0.59 | | | | met |
| dc_levels_mismatch: 5 samples at tt | <= 1 LSB | 0.66, 0.64, 0.73, 0.78, 0.73 | | | | met |
| comparator_noise | <= 0.4 LSB rms at slow | | **no figure** (0.99 at 0 V as read) | | | **unmet** |
| wake_first_code | <= 2 LSB | 0 | 0 | 0 | 0 | met |
| wake_valid | <= 75 ns | 50.4 | 50.6 | 50.6 | 50.3 | met |
| sleep_current | <= 5 uA at fast | | | | 2.98 | met |
| power (supply plus reference) | <= 1.0 mW at tt | 0.516 | | | | met |
| sndr, model_agreement (model) | >= 55 dB; <= 1 LSB | not built | | | | **pending** |
| retime_bench, retime_setup, retime_hold, retime_drc | 0; >= 0; >= 0; 0 | not built | | | | **pending** |
| speed_60msps (stretch) | >= 1 ns at tt | 1.76 | | | | stretch, met |
| dnl (stretch, model) | <= 0.5 LSB | not built | | | | stretch |

| project row (signoff/sharloop.toml) | limit | tt | slow | cold | fast | state |
|---|---|---|---|---|---|---|
| carry_levels (carries at -3, -0.5, +0.5 LSB of the real 1/8-scale thresholds) | <= 2 LSB; 1 at tt | 0.63 | 0.88 | 0.88 | 0.97 | met |
| wake_valid_cleared (R4) | 0 | 0 | 0 | 0 | 0 | met |
| top_plate_stress: VDD less the highest top plate (issue case 2) | >= 0 V | 0.239 | 0.122 | 0.118 | 0.364 | met |
| retime_capture: D against B, VALID (R3) | 0 errors | 0 | | | 0 | met |
| r1_pairs, r1_captures, r1_monotonic, r1_hold_margin (R1) | 0, 10, 0, >= 30 ps | 0, 10, 0, 303 ps | | 0, 10, 0, 496 ps | 0, 10, 0, 202 ps | met |
| comparator_decision1 (R6), 1 mV at 0.55 V | <= 1.0 ns | 0.521 | | 0.876 | | met |
| comparator_history (no lean on the last decision) | 0 wrong | 0 | 0 | 0 | | met |
| comparator_offset_drift (R8), 10 samples | <= 0.49 mV | 0.018 to **0.558** | | | | **unmet** |
| bootstrap_stress (L5): largest voltage between two terminals | <= 1.65 V | 1.533 | 1.524 | 1.574 | 1.557 | met |

Other figures of the same runs: code slope 1.026 at tt (top-plate parasitic 2.6% of the array; 2.9% at
fast), range 0.97 of full scale at every corner (R2), first RDY 1.24 ns after CLK falls at tt and 2.07 /
2.95 ns at slow / cold (R6), first CLKC 0.38 ns after RST release and the switch gates are off at tt, 0.25
ns at fast, 0.63 ns at cold (R3), every step's driver edge to the next CLKC at least 0.16 ns longer than
its settling time from the array bench (R5). One levels run at slow took 11.3 CPU-minutes alone (`signoff sim ...
levels --corner slow`, before the last loop changes); in the sign-off run, eight at once on 8 cores, each
levels run took 14 to 18 minutes of wall time, from its deck written to its last waveform (R7, in the local
sign-off run of commit e2eb67e, which gave the same figures as CI).


## Commands

Set up and run the main job, the whole channel converting 32 DC levels, the range points and the carry
inputs at the typical corner (about 13 CPU-minutes), printing its codes and errors:

    make sim

Run the tests, as CI does: the measurement tests (pytest), then the sign-off of every row at its corners
and mismatch samples (about 25 minutes on 8 cores):

    make test

`.ci/run` installs what these use (Python packages into a venv of the checkout; make and venv from Debian if
missing), runs `make test`, prints `signoff/pending` and fails on SIGNOFF FAIL or ERROR. `make netlists`
rebuilds the two generated netlists (the array, the retiming gates) and `make benches` the generated decks.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace (on PATH), with ngspice 45, Yosys with
read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/sharloop.toml` judges every row of
the specification (signoff/sharloop.limits.toml, a locked copy) and the project's own rows
(signoff/sharloop.toml). Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, `signoff/pending`, each with its reason; that list also
holds the parts of the specification not built yet. This channel is not signed off.

## Files

| path | what |
|---|---|
| cells/bootstrap.spice | `sharloop_bootstrap`: bootstrapped top-plate sampling switch |
| cells/cdac.spice | `sharloop_cdac`: 512 separate 1.14 um cap_cmim units and their drivers, one side (generated by cells/gen_cdac.py) |
| cells/comparator.spice | `sharloop_comparator`: PMOS-input dynamic preamplifier, NMOS gain stage, double-tail latch |
| cells/loop.spice | `sharloop_loop`: RST, CLKS, ready detection, off-path and on-path of CLKC, start on RST release and switch-off replica |
| cells/sarreg.spice | `sharloop_sarreg`: ten set-only latch slices, token chain, ACK domino, DONE, STEP |
| cells/channel.spice | `sharloop_core` (the converter) and `sharloop_channel` (core and retiming): the top, included by the decks |
| cells/retime_gates.spice | the retiming block as sg13g2_stdcell instances (generated by rtl/gates2spice.py from Yosys) |
| rtl/retime.sv, rtl/synth.ys | `sharloop_retime`: D capture, EN synchroniser, clock gate, VALID |
| benches/ | plain ngspice decks: levels, speed60, r1 (generated by measure/), wake, sleep, power, noise, comparator and the block benches |
| measure/ | code extraction, endpoint fit, the benches' post scripts, and their tests |
| signoff/ | the locked limits, the sign-off configuration, the pending list |
| docs/ | the review table, the design failures, the blocks' design notes |
