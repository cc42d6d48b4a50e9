# Dual-loop control and SAR register (`cells/loop.spice` `sharloop_loop`, `cells/sarreg.spice` `sharloop_sarreg`)

Issue 6 part 2: the loop's own stages set the decision time (design review L2), with the schematic spare of
V2 and the measured start of V3, and R1 kept. Ports are unchanged; ACK is now active low (below).

## Circuit

**The path of one decision.** The first cut took about fourteen gate stages a decision outside the
comparator: capture, V, a two-node ACK domino, a NAND to ACK, the CLKC node ck, two buffer stages, and on the
way back the RDY inverter, a three-PMOS stack on ck and the same two buffers. Now:

| stage | off-path (comparator output rises, CLKC falls) | on-path (comparator output falls, CLKC rises) |
|---|---|---|
| 1 | slice latch node qpb/qnb falls (register) | rdyb = NOR(OUTP, OUTN) rises (loop) |
| 2 | act = NOT((qpb and qnb) or TO) rises (register) | ckb pulled low by a three-NMOS stack (loop) |
| 3 | ACK, the domino node, falls (register) | CLKC rises (driver) |
| 4 | ckb pulled high by two series PMOS (loop) | |
| 5 | CLKC falls (driver) | |

In parallel with stages 1 and 2 of the off-path, rdyb falls and RDY rises; RDY opens the domino's footer.

**Register.** Each slice's set-only latch pair, mutual exclusion and keepers are as in the first cut. New:
- act, one AOI21 a slice: "this slice has captured and still holds the token". It gates a single NMOS leg on
  the ACK node (two fingers, so a leg adds only its shared inner drain, about 1.5 fF). Two-device legs left
  their middle nodes on ACK (Design failures, section "Channel, loop and register", item 13; the items below
  are of the same section).
- ACK is one domino node of ten legs, precharged by a 2u PMOS while RDY is low and evaluated through a
  shared 6u footer while RDY is high. It leaves the register as it is, active low: the first cut's second
  domino node and its NAND are gone. A small NMOS holds the footer node at VSS in reset, so no node floats
  at the operating point (item 12).
- The token latches fire on the register's own NOR of OUTP and OUTN, one stage after the output, not on
  NOT RDY (three stages): a fast capture otherwise passed the token while the output still stood (item 15).
- f, the stack's shared node, is precharged in reset (MPF, 0.3u), so the stacks of slices not yet armed take
  no charge from their latch nodes at the first output edge (item 17).
- Latch stacks 1.5u (footer 2.5u), output inverters 0.7u/1.4u, V 0.5u (V now serves only the token latch,
  DONE and STEP): the capture node carries less and is pulled harder.

**Loop.** RST, CLKS, the EN gating, the switch turn-off replica and the delay line's long stages are as in the
first cut. New:
- ckb, the CLKC driver's input, is the set/reset node (weak keeper from CLKC). Off-path: ACK low pulls it high
  through 4u and 3u PMOS in series; the second device, gated by rdyb, cuts the off-path as soon as the
  comparator's outputs are reset, because ACK is precharged only one stage after RDY falls. On-path: rdyb,
  then (ackd or fs), then run, three 4.5u NMOS (two fingers). Off-path and on-path never conduct together:
  one needs rdyb low, the other rdyb high.
- run = NOR(DONE, RST or CLK or not EN): low, it holds ckb high (2u PMOS) and cuts the on-path stack.
- ackd, the on-path delay's output: ACK through two minimum inverters (the short tap) and two more stages of
  l = 0.4u (the long tap), selected by STEP in one OAI22. ackd is a window, from ACK falling plus the delay to
  ACK rising plus the delay; the keeper holds ckb after it closes.
- fs = NOR(grep, earlyb) starts the first decision: earlyb = NAND(F, RST released, CLK low), and grep is the
  replica of the switch's gate. The NOR's two series PMOS make it the skewed detector that used to be a
  separate inverter (1u NMOS, two 1.2u PMOS in series, as the old 0.6u PMOS), and it drives the on-path
  stack directly: two stages fewer at the start.
- The ready detection's pull-up is two series pairs in opposite order, so OUTP and OUTN carry the same load.

**Interface change.** ACK is active low (its falling edge is the capture). Only the loop, the register and
the r1 bench's post script read it; channel.spice only wires it, and the levels bench saves it without using
it.

## Benches

| bench | what | figures | CPU time |
|---|---|---|---|
| r1 (`benches/r1.sp`, `measure/r1.py`) | comparator, loop and register with an ideal array, two passes (below), 37 conversions | pair_errors, captures_min, monotonic_errors, hold_margin_ps (rows r1_*), clkc_after_done, and the timing split below | 14 to 18 CPU-minutes a corner (the one-pass deck of the first cut: 7 at slow, 9 at tt) |

r1, changed: pass 1 holds two settling conversions, the mid-scale sweep (0.02 LSB steps, -0.1 to +0.1 LSB
about 0 V) and a coarse sweep (0.1 LSB steps, -0.7 to +0.3 LSB about -0.5 V); the deck finds from pass 1's
bits where the code reaches 256 and pass 2 sweeps in 0.02 LSB steps over +/-0.1 LSB about the midpoint of
that coarse step (item 16). The ideal array switches a unit when its driver input passes VDD/2 (item 17),
and its hold switch is 1e10 ohm open (item 12). The post script prints the per-stage split: RDY based
(the architecture's names) and output based (the comparator's first output through VDD/2 in place of RDY),
because the CLKC node now sees rdyb, one stage before RDY: "RDY falling to CLKC rising" can be negative.

Scratch decks of the development configuration, not committed (build/ only): the converter core (real
switches, arrays, comparator, loop, register) over five conversions (inputs +0.9 V, +0.5 LSB, -0.95 V,
-0.5 LSB, +0.5 V + 0.5 LSB) at reltol 1e-4, which prints the levels bench's timing figures (spare, first RDY,
R3 start margin, R5 settling) and the split; a five-conversion copy of r1; the loop and register on their
own supply for power and power-down current; EN dropped and raised at awkward phases.

## Figures

All figures are the schematic with the wire loads in the cells, and the old comparator (the new one is
being made by another designer). "r1" is `signoff sim signoff/sharloop.toml r1 --corner C -j 1` on the
committed cells and deck, no mismatch samples. "core" is the scratch deck of the converter core over five
conversions (development configuration, same corners, reltol 1e-4), one run a corner, no samples.

### R1 (r1, each corner)

| figure | need | tt | fast | cold | slow |
|---|---|---|---|---|---|
| pair_errors | 0 | 0 | 0 | 0 | 0 |
| captures_min | 10 | 10 | 10 | 10 | 10 |
| monotonic_errors | 0 | 0 | 0 | 0 | 0 |
| hold_margin_ps | >= 30 | 319.3 | 212.4 | 524.6 | 515.5 |
| clkc_after_done | 0 | 0 | 0 | 0 | 0 |
| mid-scale: 511 to 512 between (LSB) | | 0.00, +0.02 | 0.00, +0.02 | 0.00, +0.02 | -0.02, 0.00 |
| quarter-scale: 255 to 256 between (LSB) | | -0.01, +0.01 | -0.01, +0.01 | -0.01, +0.01 | -0.01, +0.01 |

The first cut held 365 ps at tt on the one-pass deck.

### Per-stage split

Worst over every decision of every conversion of the run, each edge at VDD/2. "Output" is the first of the
comparator's OUTP/OUTN through VDD/2. The loop's own part of a decision is output rising to CLKC falling plus
output falling to CLKC rising; the comparator's part is CLKC rising to output rising plus CLKC falling to
output falling.

| stage (ns) | slow (core) | cold (core) | tt (core) | fast (core) | slow (r1) | cold (r1) | tt (r1) | fast (r1) |
|---|---|---|---|---|---|---|---|---|
| CLK falling to first CLKC (start) | 0.889 | 0.885 | 0.561 | 0.400 | 0.929 | 0.924 | 0.584 | 0.415 |
| CLK falling to first RDY | 1.701 | 1.788 | 1.045 | 0.723 | 2.375 | 3.540 | 1.333 | 0.823 |
| CLKC rising to RDY rising (comparator, ready detection) | 0.906 | 1.225 | 0.519 | 0.359 | 1.447 | 2.616 | 0.749 | 0.408 |
| RDY rising to ACK falling | 0.132 | 0.134 | 0.082 | 0.057 | 0.132 | 0.135 | 0.082 | 0.058 |
| ACK falling to CLKC falling | 0.229 | 0.230 | 0.143 | 0.101 | 0.226 | 0.227 | 0.145 | 0.097 |
| CLKC falling to RDY falling | 0.474 | 0.472 | 0.301 | 0.215 | 0.472 | 0.470 | 0.300 | 0.215 |
| RDY falling to CLKC rising, short tap | -0.022 | -0.024 | -0.012 | -0.008 | -0.025 | -0.027 | -0.014 | -0.009 |
| RDY falling to CLKC rising, long tap | 0.080 | 0.010 | 0.060 | 0.083 | 0.085 | 0.014 | 0.061 | 0.084 |
| output rising to ACK falling | 0.288 | 0.292 | 0.182 | 0.128 | 0.288 | 0.293 | 0.182 | 0.128 |
| CLKC falling to output falling (comparator reset) | 0.195 | 0.193 | 0.126 | 0.091 | 0.194 | 0.191 | 0.125 | 0.091 |
| output falling to CLKC rising, short tap | 0.256 | 0.255 | 0.163 | 0.116 | 0.253 | 0.253 | 0.161 | 0.115 |
| output falling to CLKC rising, long tap | 0.340 | 0.282 | 0.221 | 0.197 | 0.344 | 0.285 | 0.222 | 0.198 |
| decision (RDY to RDY, decisions 2 to 10) | 1.695 | 2.020 | 1.014 | 0.708 | 2.043 | 2.564 | 1.189 | 0.816 |
| spare (DONE to next rising CLK) | 4.233 | 3.806 | 9.758 | 12.43 | 3.869 | 2.605 | 9.612 | 12.46 |

The worst comparator times are near-metastable decisions: the core run holds inputs 0.5 LSB from the
mid-scale threshold; r1 holds inputs 0.01 LSB from it (its spare at cold, 2.6 ns, is a 2.5 ns decision 1 at
0.55 V common mode and 20 uV), so the core run is the one that resembles the levels bench.

RDY falls after CLKC rises on the short tap: the CLKC node takes the ready detection's first stage, rdyb,
and RDY, one inverter later and skewed for its rising edge, serves only the register's domino and the
first-decision flag. The figures the architecture names are therefore also given at the outputs.

The same split on the same r1 bench (pass 1, decisions 1 to 9), first cut against now, at slow:

| ns | first cut | now |
|---|---|---|
| CLK falling to first CLKC | 1.195 | 0.928 |
| output rising to ACK | 0.430 to 0.487 | 0.262 to 0.272 |
| ACK to CLKC falling | 0.196 to 0.203 | 0.219 to 0.226 |
| CLKC falling to output falling (comparator) | 0.150 to 0.157 | 0.182 to 0.194 |
| output falling to CLKC rising, short tap | 0.489 to 0.506 | 0.250 to 0.253 |
| output falling to CLKC rising, long tap | 0.748 to 0.768 | 0.296 to 0.344 |
| loop's own part without the comparator's reset, short / long tap | 1.13 / 1.42 | 0.74 / 0.83 |

At cold the first cut read 0.433 to 0.485, 0.195 to 0.202, 0.147 to 0.154, 0.477 to 0.490 and 0.611 to 0.634;
now 0.266 to 0.279, 0.223 to 0.227, 0.179 to 0.191, 0.250 to 0.253 and 0.262 to 0.285. The comparator's
reset is 30 to 40 ps slower than with the first cut's loop: the CLKC driver is 3u/6u where it was 5u/8u,
which halves the load on ckb. A 4u/6u and a 4u/5u driver were tried: CLKC falling came 7 to 17 ps sooner,
CLKC rising as much later, and the core's spare at slow moved from 4.233 to 4.230 and 4.177 ns.

### Against the budget (architecture, "Timing budget"; slow, schematic)

| item | budget | now (slow) |
|---|---|---|
| first CLKC after CLK falls | about 1.1 ns (1.15 at cold) | 0.889 (0.885 at cold) |
| RDY, capture and the off-path to CLKC falling | 0.35 | 0.36 from RDY; 0.52 from the comparator's output |
| comparator output reset to RDY falling (comparator 0.2 of it) | 0.25 | 0.19 + 0.12 to rdyb (0.47 to RDY, not on the path) |
| RDY falling to CLKC rising, short tap | 0.25 | 0.14 from rdyb rising; 0.26 from the output falling |
| loop's own part, short tap (the three rows together, from the output) | 0.85 plus 0.06 ready detection | 0.97 (0.77 without the comparator's reset) |
| decision with a 0.45 ns comparator | 1.45 | about 1.42 (short tap), 1.50 (long tap) |
| spare at slow / cold | >= 3.5 | 4.23 / 3.81 (core, old comparator) |

The loop's own stages are about 0.06 ns a decision over the budget's split at slow (short tap); the spare is met
with the old comparator, whose decisions are 0.5 to 0.9 ns where the budget gives 0.45.

### R3, R5 (core)

| figure | slow | cold | tt | fast |
|---|---|---|---|---|
| first CLKC after the later of RST released at slice 0 and both switch gates off (R3) | 0.367 | 0.368 | 0.223 | 0.145 |
| the first cut (README) | 0.62 | 0.63 | 0.38 | 0.25 |
| CLK falling to RST released at slice 0 / to both gates off | 0.386 / 0.534 | 0.381 / 0.516 | 0.245 / 0.338 | 0.174 / 0.255 |
| driver edge to next CLKC less settling, slow figures at every corner (R5, as levels) | 0.256 | 0.217 | -0.038 | -0.156 |
| the same with the array's own figure at the corner | 0.256 | 0.243 | 0.157 | 0.138 |

The start is faster than the budget's 1.1 ns because the replica's detector and the start gate are now one
NOR driving the CLKC node's stack (two stages fewer); the replica itself is as it was, so it still turns off
after the real switch at every corner, and the sampled differential at the first CLKC is the one at the
D8 edge within 0.04 mV at every corner. The R5 figure the levels bench prints uses the slow corner's
settling times at every corner (measure/levels.py, SETTLE_SLOW_NS); with the faster loop it reads negative
at tt and fast although the array settles there with 0.16 and 0.14 ns to spare (its block bench's figures
at those corners). The long tap could only meet the slow figures at fast by being about 0.3 ns longer at
slow. The review's R5 test is at slow and cold, where it holds.

### Power, power-down, EN

| figure | first cut | now | run |
|---|---|---|---|
| loop and register at tt, 40 MS/s (VDD over four converting periods; DP/DN loads, CLKS and the comparator's CLKC input included) | 245 uW (loop 153, register 92) | 232 uW (loop 118, register 114) | scratch deck, loop and register on their own supplies, tt |
| loop and register in power-down at fast, CLK running | 0.82 uA | 0.94 uA | the same deck, fast |
| EN falling to CLKC held low, at fast | | 0.35 ns (a CLKC rise already under way 57 ps after EN completes) | scratch EN deck, fast |

The channel's power-down current was 2.78 uA at fast, so it should read about 2.90 uA. In the EN deck
(EN dropped in the middle of a conversion, raised 50 ps before a track edge, dropped 0.3 ns after a rising
CLK and raised in the middle of a track phase, at fast and cold) every conversion that starts with EN high
gives the right code, RST stays high and CLKS low while EN is low.

## Still open

- The loop's own stages are about 0.06 ns a decision over the budget's split at slow (table above); the
  whole-channel spare is the lead's levels run to judge (the core deck says 4.23 / 3.81 ns at slow / cold
  with the old comparator).
- The R5 figure of the levels bench reads negative at tt and fast, as above: its slow-corner settling times
  are used at every corner.
- Power of loop and register 232 uW at tt against about 200 uW.
- The r1 bench costs 14 to 18 CPU-minutes a corner (two passes, 37 conversions), against 7 to 9 for the
  first cut's one pass.

## Attempts

On the five-conversion copy of r1 at slow (spare there includes near-metastable decisions; first cut, -0.26
ns on levels):

| change | spare (ns) |
|---|---|
| ACK one domino node, active low, setting ckb; on-path from rdyb; start NOR (two-device legs) | 2.71 |
| legs on act (one device), ACK precharge and footer on OUTP/OUTN | op failed (item 12), then ACK stuck at 0.59 V (item 14) |
| legs on act, footer and precharge on RDY (4u, 2u) | 2.91 |
| footer 6u, legs 2.5u, off-path PMOS 4u/5u | 2.97 |
| instead: latch stacks 1.5u, footer 2.5u, lighter DP/DN inverters, wider act pull-up | 3.28 |
| both, and the register's own NOR for the token (item 15) | 3.38 |
| footer on OUTP/OUTN, precharge on RDY | 3.11 (fight at the start of each evaluation) |
| ready-detection NMOS 2u, RDY inverter skewed 0.7u/3u, off-path PMOS 4u/3u | 3.40 |
| two fingers on every device of 2u and more on the path | 3.94 |
| ready-detection pull-up as two pairs in opposite order | 3.87 |
| off-path PMOS 6u/6u, CLKC driver 4u/6u | 3.77 |
| ready-detection pull-ups 2u, RDY inverter 0.5u/2u | 4.08 |
| on-path stack 4.5u | 4.17 |
| both (kept) | 4.36 |
| f precharged in reset (item 17) | core: 4.28 to 4.23 at slow |

## Drawn cell

Issue 6 part 4: the drawn loop (`layout/core.py`, plans LOOP_T0, LOOP_T1, LOOP_LANES) leaves the spare the
architecture's timing budget asks of it (design review V2): at least 2.5 ns at slow and cold on the loop's
block bench (row loop_spare_drawn of signoff/core.toml, an ideal comparator of the budget's delays, the
register's schematic as load) with the loop extracted (capacitance only). The first drawn loop read 0.236 ns
at slow (Design failures, Drawn core, item 1).

### Plan

Two tiers of 80 um (the first cut: 90 and 45 um, tier 0 holding 39 of the 59 NMOS), each planned gate by
gate (`gate_plan`): a gate's NMOS and PMOS start at the same x and face each other across the channel, and
each gate sits beside the gates it drives. The nets that switch in every decision or in the start are a
few um long; the nets that stand still while the channel converts (eni, enbd, run, rstdel, clkdel, sell,
STEP) take the long tracks.

- Tier 1, the decisions: the EN input and its delay at the left (static), then the on-path delay line in
  order (XL1 to XL4) into its tap gate, whose long-tap devices face XL4; the CLKC node, its driver, the
  ready detection and RDY. OUTP, OUTN, ACK, CLKC and RDY are all within 25 um.
- Tier 0, the start: RST's delay, RST's gate and driver, rstsb beside RST (rstsb, not RST, carries the
  start's RST branch to its gates), the CLK delay, the CLK input, clki, CLKS's gate and driver, the
  replica's inverter, the replica with its MIM drawn in line (`caps_at`: grep was 18 fF of wire with the MIM
  at the tier's end, now 7 fF), the start detector fs under the CLKC node, earlyb, the reset gate rsta and
  run, and the first-decision flag under RDY.
- Five Metal5 lanes join the tiers (fs, RDY, run, eni, enbd), each at the mean of its net's terminals,
  clear of the PMOS risers (`free_lanes`).
- Each port is pinned at its own track's end (`"pins": "ends"`), as the comparator's tier does, instead of a
  track run to the cell's edge; the channel's top level, not drawn, reaches it from above.
- Two fingers on every device of 2u and more (four on the 6u CLKS and CLKC pull-ups): the PMOS row was
  7 um deep for MS10's one 6u finger, and every riser of the row was as long; now the rows are 3.0 um (PMOS) and 3.3 um (NMOS) deep.

Result: 31.6 um high (39.3 before), 262 fF of wiring in all (325 before). Extracted capacitance of the
nets that set the time (fF, capacitance-only extraction, `signoff extract signoff/core.toml sharloop_loop`):

| net | first drawn loop | now | | net | first drawn loop | now |
|---|---|---|---|---|---|---|
| rdyb | 12.6 | 10.2 | | fs | 13.1 | 7.8 |
| ckb | 10.0 | 9.9 | | earlyb | 12.6 | 8.4 |
| CLKC | 9.2 | 5.8 | | rstsb | 12.7 | 12.6 |
| ackd | 12.7 | 8.4 | | RST | 20.1 | 18.4 |
| tsb | 7.1 | 6.8 | | rsta | 16.8 | 7.8 |
| a1 / a3 / tlb | 3.8 / 3.7 / 5.8 | 3.3 / 3.1 / 4.6 | | run | 8.3 | 10.8 |
| c4 / c5 | 7.3 / 7.1 | 5.3 / 6.5 | | clkb / clki | 19.7 / 16.3 | 14.0 / 11.1 |
| RDY | 11.1 | 6.6 | | clksb / CLKS | 10.0 / 11.3 | 8.8 / 4.6 |
| ACK | 7.0 | 6.1 | | grb / grep | 5.9 / 17.7 | 3.7 / 7.1 |

Placement alone took about a third of the wiring off the fast nets, and the floor is the gates' own: a
minimum device's poly bar, contact, Metal1 column, pads and riser are 2 to 3 fF a net, as much as the gate
it drives. So the drivers of the start's branches and of the long tap were sized for their drawn loads
(each size's reason is beside the device in the cell):

- rstsb's inverter 0.8/2u (was 0.3/0.6u), earlyb's NAND3 1u stack and 0.8u pull-ups (0.6/0.5u), the start
  detector fs 1.5 times (1.5u; two 1.8u in series; 0.75u), which keeps its ratio and so its threshold on
  grep; rsta's stack 1.2u (0.6u), run's pull-ups 3u (2u); RST's pull-down 3u (2u).
- RDY's pull-up 3u (2u): RDY rising frees the register's ACK domino in every decision.
- XL1 and XL2 of the on-path delay line twice minimum; the long tap's two stages at l = 0.3u (0.4u).

### The long tap and R5

With l = 0.4u the drawn long tap took 1.27 ns from ACK to the next CLKC rise at slow (schematic 0.73 ns):
each stage of the line and its tap gate took about twice its schematic time (inner nodes of the slow run
rerun with them saved: a1 0.108 ns after ACK (0.057 on the schematic), tsb +0.17 (0.075), a3 +0.29 (0.17),
tlb +0.25 (0.145), ackd +0.20 (0.105)). The long tap is an R5 delay, so what it must keep is its lead on the
array's settling; the drawn line leads by more than the schematic did. At l = 0.3u the r1 bench's R5 figure
(settle_margin_ns: driver edge to next CLKC rise less the slow settling time) reads, at cold:

| r1 at cold | settle_margin_ns | settle_margin_corner_ns | run |
|---|---|---|---|
| schematic, this cell (l = 0.3u) | 0.144 | 0.170 | r1_cold |
| drawn loop extracted, this cell | 0.379 | 0.405 | r1x_cold |

The schematic keeps less of a lead than before (0.217 ns at cold in the core deck above); the drawn loop,
which the channel is to simulate, keeps more.

### Figures (loop bench, `signoff sim signoff/core.toml loop --corner C -j 1`, no samples)

Runs are named by their output folder under build/sim of the worktree (not kept): "ext" on the drawn loop's
extraction of this commit, "sch" with `--schematic` (the same cell without wiring).

| figure (ns; the bench's names) | ext slow | ext cold | ext tt | ext fast | sch slow | sch cold | first drawn loop, slow | schematic of 314fba3, slow |
|---|---|---|---|---|---|---|---|---|
| spare_ns (row loop_spare_drawn: at least 2.5) | **2.719** | **2.683** | 6.377 | 8.201 | 4.821 | 4.622 | 0.236 | 4.431 |
| first_clkc_ns (start: CLK falling to the first CLKC) | 1.142 | 1.147 | 0.707 | 0.497 | 0.770 | 0.767 | 1.783 | 0.853 |
| rdy_ns (output rising to RDY rising) | 0.187 | 0.197 | 0.129 | 0.094 | 0.147 | 0.155 | 0.220 | 0.154 |
| capture_ns (RDY rising to ACK falling) | 0.116 | 0.117 | 0.075 | 0.054 | 0.141 | 0.144 | 0.096 | 0.134 |
| offpath_ns (ACK falling to CLKC falling) | 0.254 | 0.260 | 0.160 | 0.111 | 0.206 | 0.209 | 0.257 | 0.208 |
| onpath_short_ns (RDY falling to CLKC rising) | -0.036 | -0.037 | -0.025 | -0.020 | -0.025 | -0.026 | -0.063 | -0.012 |
| onpath_long_ns (ACK falling to CLKC rising) | 0.928 | 0.868 | 0.584 | 0.449 | 0.647 | 0.652 | 1.312 | 0.734 |
| decision_ns (longest CLKC rise to CLKC rise) | 1.691 | 1.651 | 1.262 | 1.084 | 1.413 | 1.433 | 2.100 | 1.491 |
| code_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Runs: ext slow a3_slow, ext cold a3_cold, ext fast a3_fast, sch slow sch3_slow, sch cold sch3_cold (this
commit's cell); ext tt pw_ext_tt, a scratch copy of the loop bench that also measures the supply current
(the same deck otherwise, build/pw, not kept); first drawn loop base_slow and the schematic of commit 314fba3
sch_slow (`--schematic`). Every conversion of the extracted runs at slow, cold and fast has ten CLKC rises and none
after DONE (read from the runs' waveforms).

Where the drawn loop still loses its time against the schematic of the same cell, at slow: the start 0.37
ns (the RST branch, rstsb, rsta and run, carries 8 to 13 fF drawn on each net), the long tap 0.28 ns in each
of four decisions (spread over the line, its tap gate and the CLKC node), and 0.05 to 0.1 ns in each
other decision (RDY and the off-path). The spare at slow and cold is 0.18 to 0.22 ns over the row.

### Attempts (loop bench on the extraction, slow and cold)

| attempt | what | spare slow / cold (ns) | start (ns) | long tap (ns) | runs |
|---|---|---|---|---|---|
| first drawn loop (commit 314fba3) | two tiers of 90 and 45 um, devices listed by function, MIM at the tier's end, ports run to the edge | 0.236 / 0.415 | 1.78 | 1.31 | base_slow; item 1 |
| 1 | gates planned by net (NMOS and PMOS facing), the replica's MIM in line, ports at their tracks' ends, two fingers on tall devices, fs's and RDY's gates under the CLKC node and RDY | 0.884 / 1.108 | 1.60 | 1.27 | a1_slow, a1_cold |
| 2 (commit 34d17f5) | rstsb beside RST and sized; earlyb's NAND3 and fs's NOR sized (Design failures, Drawn core, item 7); XL2 twice minimum; rsta and run beside the flag | 1.605 / 1.779 | 1.28 | 1.18 | a2_slow, a2_cold |
| 3 (commit 6647f34, kept) | the long tap's stages at l = 0.3u, XL1 twice minimum, the tap gate's long-tap devices facing XL4 (item 9); rsta, run and RST drivers sized (item 8); RDY's pull-up 3u | **2.719 / 2.683** | 1.14 | 0.93 | a3_slow, a3_cold |

Each attempt's inner nodes (the start's and the long tap's edges) came from its slow or cold run rerun with
them saved (a scratch copy of the deck, not kept): they pointed at the next attempt's change.

### R1 and the other duties of the schematic (this cell)

| r1 (`signoff sim signoff/sharloop.toml r1 --corner C -j 1`) | tt | fast | cold | cold, drawn loop extracted | cold, loop of 314fba3 |
|---|---|---|---|---|---|
| pair_errors (0) | 0 | 0 | 0 | 0 | 0 |
| captures_min (10) | 10 | 10 | 10 | 10 | 10 |
| monotonic_errors (0) | 0 | 0 | **1** | 0 | 0 |
| hold_margin_ps (at least 30) | 300.8 | 201.0 | 491.7 | 561.6 | 496.4 |
| clkc_after_done (0) | 0 | 0 | 0 | 0 | 0 |
| settle_margin_ns / _corner_ns (R5) | -0.108 / 0.087 | -0.230 / 0.064 | 0.144 / 0.170 | 0.379 / 0.405 | 0.185 / 0.211 |
| run | r1_tt | r1_fast | r1_cold | r1x_cold | r1_old_cold |

The extracted run used a scratch copy of signoff/sharloop.toml (build/, not committed) whose loop cell has
`layout = "build/layout/sharloop_loop.gds"` and `parasitics = "c"` (paths are the project root's; the run's
netlist is Magic's extraction). The loop of 314fba3 is the same copy with that commit's cells/loop.spice.
The cold run on the schematic is not monotonic at one step of the mid-scale sweep (Design failures, Drawn
core, item 10): open. R5 on the schematic (settle_margin_corner_ns, the array's own figure at each corner)
keeps 0.06 to 0.17 ns with the l = 0.3u stages, down from 0.14 to 0.24; the drawn loop, which the channel
is to simulate, keeps 0.41 ns at cold.

Power and power-down, on scratch copies of the loop bench (build/pw, not kept; loop and register on VDD,
the ideal comparator of the loop bench, CLKC's 28 fF, no DP/DN loads, so below the 232 uW of the figures
above, which were taken on another deck):

| figure | loop of 314fba3 (schematic) | this cell, schematic | this cell, extracted | runs |
|---|---|---|---|---|
| loop and register at tt, three conversions (uW) | 216.1 | 219.3 | 260.6 | pw_old_tt2, pw_sch_tt, pw_ext_tt |
| loop and register at fast, EN low, CLK running (uA) | 0.868 | 0.899 | 0.895 | sl_old_fast, sl_new_fast, sl_ext_fast |

On the schematic the sized gates cost 3 uW at tt; the drawn wiring costs 41 uW more (260.6 uW on this
deck, over the architecture's 200 uW for loop and register once the DP/DN loads are added; the lead's power
run judges the channel's 1 mW). The power-down current rises by 0.03 uA (the wider start gates; no device of a new kind, no shorter
channel below 0.3u): the channel's 2.78 uA at fast would read about 2.81 uA.

### Still open

- r1 at cold on the schematic: one mid-scale step out of order (Design failures, Drawn core, item 10).
- The spare on the extraction is 0.18 ns (slow) and 0.22 ns (cold) over the row; the comparator's own
  extraction is not in this bench.
- Loop and register power on the extraction 261 uW at tt on the scratch deck (schematic 219 uW), against
  about 200 uW in the power budget.
- The levels bench (R5 on the real array, R3 against the real switch) on the drawn loop is the lead's
  whole-channel run.
- The ports are pinned at their tracks' ends inside the cell: the channel's top level (not drawn) must
  reach them from above.
