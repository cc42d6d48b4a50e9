# Sharloop

Sharloop is a 10-bit, 40 MS/s asynchronous SAR ADC channel with dual-loop control, on IHP SG13G2 low-voltage
devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C), within 1.0 mW at the typical corner: the sub-ADC of a
time-interleaved receiver. Input 2.0 Vpp differential at 0.5 V common mode (1 LSB = 1.95 mV), reference 1.0 V,
track phase 6 ns of the 25 ns period, offset-binary code D[9:0] with a VALID flag in the sample-clock domain, and
a power-down input EN. Top-plate sampling through bootstrapped switches, monotonic switching of a 512-unit
cap_cmim array a side, a PMOS-input three-stage dynamic comparator, dual-loop asynchronous control (the
comparator's reset runs beside the array's settling, both started by the register's ACK), a dynamic-latch SAR
register, and a retiming block on sg13g2_stdcell.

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

Two runs of the whole sign-off (`make test`, from `.ci/run` on a clean clone): **schematic**, CI of commit
9dbb5c3 (the comparator's second cut, every block on its schematic); **drawn core**, CI of commit 9ce5525 (the
comparator's second drawn cut, in two tiers with its latch against its wire, and the loop's drawn cut; both drawn
by `layout/core.py` and simulated from their capacitance-only extractions in every channel bench, the other
blocks on their schematics). Each cell gives tt / slow / cold / fast where the row runs there; "-" is a run that
gave no figure (the reason is in `signoff/pending`). **Unmet** rows are on `signoff/pending`; the channel is not
signed off. On the drawn core a decision takes about 2.0 ns at slow (the comparator 0.86 to 0.99 ns at 1 mV
against its 0.45 ns budget, the loop and register 1.2 ns against 1.0), so nine of ten decisions are done at slow
and cold when the next track phase starts: that is where most of the misses below come from. The first drawn cut
(CI of commit fa002df) read decisions_done -5.32 and -4.58 ns at slow and cold (Design failures, Drawn core).

| row (specification) | limit | schematic (9dbb5c3) tt / slow / cold / fast | drawn core (9ce5525) tt / slow / cold / fast | state |
|---|---|---|---|---|
| decisions_done: spare after the tenth decision | >= 2 ns | 8.09 / 2.42 / 2.40 / 10.38 | 6.08 / **-1.69** / **-1.96** / 9.67 (slow and cold extrapolated from nine decisions at their mean period: the tenth never comes before the next track phase) | **unmet** |
| dc_levels: 32 levels, endpoint fit | <= 2 LSB | 0.59 / 0.59 / 0.59 / 1.04 | 0.53 / 1.20 / 1.52 / 0.84 (slow and cold: nine-decision codes, not flagged VALID) | met |
| dc_levels_typical | <= 1 LSB at tt | 0.59 | 0.53 | met |
| dc_levels_mismatch: 5 samples at tt | <= 1 LSB | 0.66, 0.64, 0.73, 0.78, 0.73 | **-**, 0.50, 0.65, 0.37, 0.37 (sample 1 stopped: "timestep too small") | **unmet** |
| comparator_noise | <= 0.4 LSB rms at slow | no figure (bench's gain read at the wrong instant) | **-** (stage 1's gain under the bench's floor) | **unmet** |
| wake_first_code | <= 2 LSB | 0 / 0 / 0 / 0 | 0 / **-** / **-** / 0 | **unmet** |
| wake_valid | <= 75 ns | 50.4 / 50.6 / 50.6 / 50.3 | 50.4 / **never** / **never** / 50.3 (at slow and cold VALID never rises: no conversion completes) | **unmet** |
| sleep_current | <= 5 uA at fast | 2.98 | 3.14 | met |
| power (supply plus reference) | <= 1.0 mW at tt | 0.516 | 0.902 | met |
| sndr, model_agreement (model) | >= 55 dB; <= 1 LSB | not built | not built | **pending** |
| retime_bench, retime_setup, retime_hold, retime_drc | 0; >= 0; >= 0; 0 | not built | not built | **pending** |
| speed_60msps (stretch) | >= 1 ns at tt | 1.76 | **-0.30** | stretch, missed |
| dnl (stretch, model) | <= 0.5 LSB | not built | not built | stretch |

| project row (signoff/sharloop.toml) | limit | schematic (9dbb5c3) | drawn core (9ce5525) | state |
|---|---|---|---|---|
| carry_levels (carry bench since fa002df) | <= 2 LSB; 1 at tt | 0.63 / 0.88 / 0.88 / 0.97 | 0.36 / 1.00 / **2.00024** / 0.63 | **unmet** (cold) |
| carry_decisions_done (new with the carry bench) | >= 2 ns | in decisions_done | 6.09 / **-1.62** / **-1.49** / 9.67 (slow and cold extrapolated, as decisions_done) | **unmet** |
| wake_valid_cleared (R4) | 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | met |
| top_plate_stress: VDD less the highest top plate | >= 0 V | 0.239 / 0.122 / 0.118 / 0.364 | 0.241 / 0.123 / 0.119 / 0.366 | met |
| retime_capture: D against B, VALID (R3) | 0 errors | 0 (tt, fast) | 0 (tt, fast) | met |
| r1_pairs, r1_captures, r1_monotonic, r1_hold_margin (R1) | 0, 10, 0, >= 30 ps | tt 0, 10, 0, 303 ps; cold 0, 10, 0, 496; fast 0, 10, 0, 202 | tt 0, 10, 0, 398 ps; cold **38**, **9**, 0, 658; fast 0, 10, 0, 268 ps (by hand, see below) | **unmet** |
| comparator_decision1 (R6), 1 mV at 0.55 V | <= 1.0 ns | 0.521 / - / 0.876 / - | 0.547 / - / 0.987 / - | met |
| comparator_history | 0 wrong | 0 / 0 / 0 | 0 / **4** / **9** | **unmet** |
| comparator_offset_drift (R8), 10 samples | <= 0.49 mV | 0.018 to **0.558** | 0 to 0.348 | met |
| bootstrap_stress (L5) | <= 1.65 V | 1.533 / 1.524 / 1.574 / 1.557 | 1.533 / 1.524 / 1.574 / 1.557 | met |

r1 at fast in that CI gave no figure: the drawn comparator's mid-scale threshold lay below the bench's coarse
sweep (-0.45 LSB); the sweep now starts at -1.35 LSB (Design failures, CI time, item 6), and r1 at fast then
reads 0 pair errors, 10 captures, 0 monotonic errors and 268 ps of hold margin (`signoff sim
signoff/sharloop.toml r1 --corner fast --samples 0 -j 1` on main at commit 594ddc4; the threshold at -0.675 LSB).

The drawn core alone (`signoff run signoff/core.toml`, in the same CI): DRC, LVS and extraction clean for both
cells; comparator_decision1_drawn 0.547 ns at tt and 0.987 at cold (limit 1.0, met); loop_spare_drawn 2.72 ns
at slow and 2.68 at cold (limit 2.5), met on its figure but held open by signoff because the loop's bench takes
the register's schematic. A first drawn register (branch reg, not merged) leaves 0.084 ns at slow on that bench
(Design failures, Drawn core, item 17). Verdict SIGNOFF OPEN. CI of commit 700b4b1 (r1's wider sweep) read the
same figures, r1 at fast 0, 10, 0 and 268 ps and r1 at cold 44 pair errors, and so did CI of commit 97e3f14 for r1
and the unmet rows; both verdicts SIGNOFF OPEN in each. CPU: 556.2 CPU-minutes and 90 min 39 s of wall time for
both sign-offs in CI of commit 97e3f14, on a slower host (review table, R7, with the ledger by bench), against a
budget of 200 and 45.

Layouts (generated by `make pictures`, layout/png.py): [comparator](docs/layout_comparator.png),
[loop](docs/layout_loop.png).

## Commands

Set up and run the main job, the whole channel (drawn core extracted) converting its 32 DC levels and the
fine sweeps about the end levels at the typical corner (about 18 CPU-minutes), printing its codes and errors
(`make sim` draws the core first):

    make sim

Run the tests, as CI does: the drawn core's GDS (`make layout`), the measurement tests (pytest), the
sign-off of every row of the channel at its corners and mismatch samples (`signoff/sharloop.toml`), then the
drawn core's own sign-off (`signoff/core.toml`); 60 to 90 minutes for both on 8 cores (review table, R7):

    make test

`.ci/run` installs what these use (Python packages into a venv of the checkout; make and venv from Debian if
missing), runs `make test`, prints `signoff/pending`, its CPU time and the CPU ledger by bench, and fails on
SIGNOFF FAIL or ERROR or a missing verdict. `make netlists`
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
| benches/ | plain ngspice decks: levels, carry, speed60, r1 (generated by measure/), wake, sleep, power, noise, comparator and the block benches |
| measure/ | code extraction, endpoint fit, the benches' post scripts, the CPU ledger by bench, and their tests |
| signoff/ | the locked limits, the sign-off configuration, the pending list |
| layout/core.py, layout/png.py | the drawn core: the comparator and the loop drawn with the kit's PCells (`make layout`, GDS under build/, never committed); their pictures in docs/ (`make pictures`) |
| signoff/core.toml | the drawn core's own sign-off: DRC, LVS, extraction and one row on each block's bench |
| docs/ | the review table, the design failures, the blocks' design notes, the layout pictures |
