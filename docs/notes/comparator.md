# Comparator (`cells/comparator.spice`, `sharloop_comparator`): second cut (issue 6, part 1: L1, L3, L4), third cut of its sizes

The sections from "Circuit" to "Still unmet" describe the second cut with its schematic wire loads; the
current state (third cut: the noise bench at 0 V common mode and the offset drift, without wire loads) is
the section "Third cut" at the end.

Ports `INP INN CLKC OUTP OUTN VDD VSS` (unchanged). CLKC high = compare, low = reset (both outputs low,
leakage only). No static bias, so no bias-enable port is needed.

The first cut's figures and levers are in this file's history (commit 479d442 and before). The design
review's L1 gives the cause of its common-mode dependent offset: a switch tail, a preamplifier that
leaves saturation at 0 V common mode before stage 2 responds, and a latch released from a ratioed
mid-rail state.

## Circuit (each size's reason is beside the device in the cell)

1. **Stage 1, PMOS-input integrating preamplifier with a current-defined tail.** Pair 2 x 8u/0.2u a
   side (four devices for the common-centroid quad), integrating nodes ap/an reset to VSS. Tail MPT
   16u/0.3u, a current source mirrored from a replica (MPD 4u/0.3u diode, MNB 0.2u/1u with gate CLKC)
   that conducts only in compare and is cut once either x node falls; 42 uA a side at tt and 0 V, 36 at
   0.5 V, 24 at slow (DC, scratch capm). The
   mirror gate g is held at VDD in reset and kicked to its working value by clkb through CK (35 fF MIM).
   The pair's n-well is returned to VDD in every reset and kicked about 0.4 V down by clkb through CNW
   (41 fF): forward body bias where the tail sits near VDD (0.55 V common mode, cold). CKT (26 fF,
   driven by clkd) cancels the charge that the well kick pulls out of the tail through the source
   junctions. ap/an are released two gates after the start (clkd2, MR1/MR2 1u); MR3/MR4 (0.6u, clkb)
   start their reset one gate after CLKC falls.
2. **Stage 2, NMOS pair on a kicked foot.** MN3/MN4 2 x 2u/0.5u a side, gates ap/an, discharging xp/xn
   (precharged to VDD by 1u PMOS on CLKC). Their common source fs is held at VSS in reset and kicked
   about 0.2 V below VSS by clkd2 through CKF (15 fF) onto CPF (60 fF), so stage 2 responds at ap/an of
   0.2 to 0.35 V while the pair is still saturated at 0 V common mode.
3. **Stage 3, double-tail latch** as in the first cut (MPL 4u on clkb, cross-coupled 3u PMOS / 1.5u
   NMOS), with release devices MH7/MH8 grown from 0.7u to 2u so that the latch is held until the x
   nodes fall well below VDD. Matched pairs now have even finger counts.
4. **Outputs** unchanged: OUTP = lp AND CLKC (NAND + inverter), na1/na3 emptied in every reset.

## Benches

| bench | deck | prints | run time (one sample) |
|---|---|---|---|
| comparator | `benches/comparator.sp` | delay_ns, delay_cm055_ns, reset_ns, energy_pj, clkc_energy_pj, kickback_lsb, wrong_decisions | about 15 s |
| noise | `benches/noise.sp` | noise_lsb, noise_cm_v, tint_ns, noise_stage2_lsb | about 60 s (70 s at slow since the third cut's perturbation runs, 33 s before: scratch, timed) |
| comparator_offset | `benches/comparator_offset.sp` | offset_cm0/cm025/cm05_mv, offset_drift_mv, offset_undecided, offset_seq_cm0/cm025/cm05_mv, offset_drift_seq_mv | about 60 s |
| comparator_history | `benches/comparator_history.sp` | history_wrong, history_min_uv | about 25 s |

Changed in this issue:
- `comparator_offset` keeps its search (every step from the operating point, 0.5 ns of reset, then the
  decision: the figures the row reads) and repeats it with each step preceded by a decision at +10 mV and
  0.46 ns of reset, in which the plates are sampled again onto the searched value (`offset_*seq*`). In
  the channel every decision follows a decision or the track phase; the two searches differ when a node
  keeps memory across the reset (Design failures, Comparator, item 16). It doubles the bench's time.
- `noise` (design review L4) now holds stage 2 inside the figure: stage 1 as before (.noise at its
  mid-integration point, S1/(2 T1), plus 2kT/C1 referred through A1); stage 2 by .noise of a second copy
  at its own mid-integration point with ap/an driven from ideal sources (S2 referred to ap/an), over its
  window T2 (x mean 5 % down to the latch's decision, |lp-ln| = 0.1 V), referred through the
  preamplifier gain at the middle of that window, plus the kT/C of the x nodes referred through the gain
  from the input to the x nodes at the latch's decision. The node names it reaches (ap an xp xn lp ln
  fs g nw) are the cell's.

## Figures (schematic with the wire loads in the cell)

Runs: `signoff sim signoff/sharloop.toml BENCH --corner C` on the cell of the commit that adds these
notes; offset with `--samples 10 -j 2` (fixed seeds 1 to 10). Rows marked (scratch) come from decks under
`build/dev` (not committed): `capin` (AC at the reset operating point), `seq` (the comparator bench's
transient repeated with a first decision and 0.46 ns of reset), `energy` (supply split by group).

| figure | target / limit | tt | slow | cold | fast |
|---|---|---|---|---|---|
| delay_ns (worst over cm 0..0.55, 1 mV, from reset) | 0.45 ns at cm <= 0.3, slow | 0.553 | **0.851** | 0.964 | 0.388 |
| delay at cm 0 / 0.3 (from reset) | as above | 0.535 / 0.539 | **0.806 / 0.815** | 0.829 / 0.861 | - |
| delay at cm 0 / 0.3 / 0.55 after a decision and 0.46 ns reset (scratch seq) | - | 0.470 / 0.479 / 0.531 | **0.777 / 0.854 / 1.023** | 0.773 / 0.906 / **1.106** | - |
| delay_cm055_ns (decision 1) | 0.85 target, row 1.0 (tt, cold) | 0.553 | 0.851 | **0.964** (row met) | 0.387 |
| reset_ns | < 0.2 ns | 0.110 | 0.171 | 0.165 | 0.080 |
| energy_pj (one decision, CLKC high 2.5 ns) | about 0.5 pJ at tt | **0.645** | 0.512 | 0.553 | 0.839 |
| kickback_lsb | < 0.25 LSB | 0.0017 | 0.0020 | 0.0014 | 0.0015 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| history_wrong | 0 (tt, slow, cold) | 0 | 0 | 0 | - |
| noise_lsb (worst cm) | 0.3 target, 0.4 limit at slow | 0.319 (0 V) | **0.341** (0 V) | - | - |
| offset_drift_mv, worst of 10 samples | 0.49 mV (row, tt) | 0.467 (sample 7; sigma 0.141) | 0.439 (sample 7) | - | - |
| offset_drift_seq_mv, worst of 10 samples | (0.49 mV) | **1.895** (sample 8; sigma 0.59) | **2.857** (sample 2) | - | - |
| offset_undecided (both searches) | 0 | 0 | **0 to 2** | - | - |
| input capacitance in reset, a side (scratch capin, cm 0 / 0.5) | 10 to 17 fF | 15.9 / 15.6 | - | - | 16.1 / 15.7 |
| CLKC input capacitance (scratch capin) | aim < 25 fF | **32.7** | - | - | **33.4** |
| reset supply current (scratch capin, op) | < 0.3 uA at fast | 3.8 nA | - | - | 0.20 uA |

Bold = target not met. Energy split at tt (scratch energy, cm 0.3, fJ): clock drivers and kicks 201,
latch supply 181 (hold against MH7/MH8 while stage 1 integrates), tail 100, x precharge 71, outputs 70,
replica 11.

### Offset over the 10 samples (mV; cm 0 / 0.25 / 0.5, drift; then the same after a decision)

| sample | tt, from reset | drift | tt, after a decision | drift | slow, from reset | drift | slow, after a decision | drift |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.149 / 0.993 / 0.929 | 0.220 | 0.554 / 0.508 / 0.801 | 0.293 | 0.243 / 0.169 / 0.179 | 0.073 | -0.499 / -0.316 / -1.030 | 0.714 |
| 2 | 0.444 / 0.426 / 0.380 | 0.064 | 2.055 / 1.598 / 0.764 | 1.291 | 0.618 / 0.536 / 0.398 | 0.220 | 1.323 / 0.114 / -1.534 | 2.856 |
| 3 | 0.343 / 0.417 / 0.444 | 0.101 | -0.224 / 0.023 / 0.307 | 0.531 | 0.060 / 0.124 / 0.151 | 0.092 | -0.078 / 0.325 / -0.206 | 0.531 |
| 4 | 0.307 / 0.279 / 0.307 | 0.027 | -0.664 / -0.453 / 0.096 | 0.760 | -0.060 / -0.032 / 0.060 | 0.119 | -0.691 / -0.188 / -0.682 | 0.504 |
| 5 | -2.028 / -1.909 / -1.781 | 0.247 | -3.905 / -3.264 / -2.211 | 1.694 | -1.863 / -1.717 / -1.524 | 0.339 | -2.943 / -2.037 / -2.184 | 0.906 |
| 6 | -1.442 / -1.323 / -1.213 | 0.229 | -2.385 / -1.955 / -1.396 | 0.989 | -0.810 / -0.719 / -0.591 | 0.220 | -1.012 / -0.545 / -0.993 | 0.467 |
| 7 | -2.083 / -1.762 / -1.616 | 0.467 | -3.099 / -2.303 / -1.781 | 1.318 | -2.605 / -2.303 / -2.165 | 0.439 | -3.017 / -2.211 / -2.550 | 0.806 |
| 8 | 0.105 / -0.014 / -0.105 | 0.211 | 2.229 / 1.424 / 0.334 | 1.895 | -0.124 / -0.243 / -0.371 | 0.247 | 0.700 / -0.554 / -2.110 | 2.811 |
| 9 | -0.545 / -0.563 / -0.572 | 0.027 | 0.014 / -0.179 / -0.471 | 0.485 | -0.902 / -0.883 / -0.874 | 0.027 | -0.627 / -0.810 / -1.662 | 1.035 |
| 10 | 1.350 / 1.323 / 1.323 | 0.027 | 1.039 / 1.076 / 1.250 | 0.211 | 1.488 / 1.451 / 1.451 | 0.037 | 1.405 / 1.506 / 0.874 | 0.632 |

Without mismatch every offset is under 0.01 mV. From reset, the offset shrinks by about 10 to 15 % from
0 V to 0.5 V in every sample: the gain that stage 2 and the latch see is that much lower at 0 V, where
the pair's drains come close to the point at which it leaves saturation (ap/an near 0.45 V at tt).

### Noise split and the gain ahead of the latch (noise bench)

| | tt, cm 0 / 0.2 / 0.5 | slow, cm 0 / 0.2 / 0.5 |
|---|---|---|
| stage 1, integration (LSB) | 0.226 / 0.191 / 0.190 | 0.245 / 0.214 / 0.214 |
| stage 1, kT/C on ap/an (LSB) | 0.093 / 0.059 / 0.053 | 0.101 / 0.066 / 0.059 |
| stage 2, integration (LSB) | 0.075 / 0.069 / 0.067 | 0.085 / 0.079 / 0.078 |
| stage 2, kT/C on xp/xn (LSB) | 0.191 / 0.081 / 0.070 | 0.198 / 0.097 / 0.094 |
| total (LSB rms) | 0.319 / 0.226 / 0.220 | 0.341 / 0.256 / 0.253 |
| A1 at the end of stage 1's window | 3.1 / 4.9 / 5.5 | 3.2 / 4.9 / 5.6 |
| gain from the input to xp-xn at the latch's decision | **2.3 / 5.5 / 6.4** | **2.4 / 4.9 / 5.2** |
| T1 / T2 (ps) | 201 / 168, 284 / 167, 298 / 171 | 310 / 231, 414 / 230, 450 / 241 |

The 0.25 V common mode lies between the 0.2 and 0.3 V columns of the bench (tt: 5.5 and 5.9; slow: 4.9
and 5.2 for the gain to the x nodes). The gain ahead of the latch is far from the 30 the issue asks for,
and it is lowest at 0 V: stage 1's window ends early there (the pair leaves saturation, peak |ap-an| at
about 200 ps at tt against 300 ps at 0.5 V).

## Still unmet, best figures and attempts

1. **Offset drift in the channel's sequence of decisions (design review L1, R8).** The row (every step
   from reset) is met with 0.467 mV worst against 0.49, but a decision that follows a decision and 0.46 ns
   of reset drifts by up to 1.9 mV at tt and 2.9 mV at slow (sigma 0.6 and 0.9 mV), 20 times better than
   the first cut's 42 mV but four times the budget. The tail node is the only node of stage 1 that no
   reset returns to a fixed level; the pair pulls it down to about CM + |Vtp| minus a decay that depends
   on the reset's length and on the kicks, so the second decision starts stage 1 from a common-mode
   dependent state (tail 0.37 V at 0 V, 0.46 V at 0.3 V after a decision at cold, against its working
   points near 0.6 and 0.9 V). The row's margin is thin as well: the same cell with the latch pairs at
   one finger and stage 2 at l = 0.4u gave 0.430, with two fingers 0.522 (sigma 0.15 both times).
   Attempts (Design failures, Comparator, items 12 to 22): switch tail replaced by a CLKC-gated
   current source; stage-2 lengths 0.13/0.2/0.3/0.4/0.5u and a foot kicked below VSS; the release
   devices grown; a latch fed through PMOS inputs (flipped StrongARM: lower offset referral, 300 ps of
   mid-rail regeneration at slow); a latch supply enabled from the x nodes (lost the sign); a
   cross-coupled PMOS load on x (energy, no speed); a timed integration window with a tail kick-down
   stop (no decision at cold at 0.4 V and above); a tail kick from clkd (fast on these benches, undone
   in every reset: item 16). What is left: a tail that each reset returns to a defined state without
   static current, or a stage 1 whose integration stops at a fixed output level, so that the state
   stage 1 starts from no longer matters.
2. **Decision time at slow, 0.45 ns for cm 0 to 0.3 V:** best 0.81 ns (0.85 for the committed cell;
   0.78 to 0.85 after a decision). The tail current is held to about 40 uA a side at tt: with more, the
   latch decides after the pair has left saturation at 0 V and the drift row fails (0.65 to 1.1 mV worst
   with the mirror gate kicked lower); the replica gives 0.57 of the tt current at slow. The tail kick that made
   0.71 ns at slow on these benches is item 16.
3. **Decision 1 at cold, 0.85 ns target:** 0.964 ns (row 1.0 met, with 4 % left for the drawn layout;
   L3 is not closed). Stage 1 carries about 10 uA a side at Vsg 0.5 V at cold; the forward body bias of
   CNW took it from 1.18 to 0.96 ns. 0.72 ns came only with the tail kick of item 16.
4. **Gain ahead of the latch about 30:** 2.3 to 6.4 (table above).
5. **Energy 0.5 pJ at tt:** 0.645 pJ with CLKC high for 2.5 ns (the MIM kicks cost about 120 fJ, the
   latch hold about 180 fJ).
6. **Noise 0.3 LSB design target:** 0.341 LSB at slow (0.4 limit met), half of it the kT/C of the x
   nodes referred through the low gain at 0 V.
7. **CLKC capacitance** 33 fF against the 25 fF aim (the 4u/6u clock inverter and the NAND PMOS).

For the loop and the lead: the comparator needs no bias enable. The drawn core will add wire load on
ap/an, the tail and the kicked nodes; decision 1 at cold has 4 % of room under the row, and the channel's
decisions_done at slow will not gain from this cut (0.78 to 0.85 ns a decision against 0.6 to 0.7 for
the first cut in the same bench).

## Third cut: the noise figure at 0 V common mode and the offset drift (issue 6, part 1)

Starting point: the second cut without its schematic wire loads (commit 9dbb5c3, main's head 314fba3).
Runs named `build/sim/NAME` are `signoff sim signoff/sharloop.toml BENCH --corner C -j 1 --out
build/sim/NAME` from the worktree's root (offset: `--samples 10 -j 2`, fixed seeds 1 to 10). Runs marked
(scratch) are decks under `build/dev` (not committed), built on the corner headers that signoff writes
(same model sections, temperature and supply): `wave`/`w2` (one decision, nodes printed every 50 ps),
`pert` (the perturbation described below), `sens` (offset referral of each device by perturbation),
`offq` (the from-reset search of the comparator_offset deck, one sample's header) and `cmpq`/`histq`
(the comparator and comparator_history decks on a scratch copy of the cell).

### 1. Why the noise bench gave no figure at slow: it read the latch's kickback, not stage 2's gain

At 0 V common mode, slow, 1 mV (scratch wave, second cut): |ap-an| peaks at 3.0 mV at 0.95 ns; xp-xn
goes from +2.6 mV (the CLKC edge, input-independent, see 4.) to -8.7 mV at 1.0 ns, then back through
zero to +55 mV at 1.2 ns while lp rises from 0.2 to 0.9 V. The bench took the gain to the x nodes at
tlat, where |lp-ln| reaches 0.1 V (1.06 ns here): by then lp's rise, coupled into xp through MH7's
gate-drain capacitance, is pulling the winner's x node back up, so xp-xn was passing through zero and
read 0.515 mV per mV. At 0.1 to 0.55 V the same crossing falls later, which is why those read 3.6 to 4.8.
Neither the foot fs (-0.17 V, as designed), nor ap/an at 0 V (stage 2 had taken its input at 0.34 V,
inside the pair's saturation), nor the x nodes' reset (1.15 to 1.18 V, above VDD from the CLKC edge,
the same at every common mode) was at fault: the measurement was.

Fix (bench, not circuit): Ax, the gain from the input to the x nodes as the latch takes them, is found by
perturbation. Two more transients a common mode: -1 mV, and 0 V input with a differential charge of
about 1 mV put on xp/xn 20 ps after CLKC has opened their precharge (as their reset noise is). At tlat,
Ax = (latch response to 1 mV of input) / (latch response to 1 mV on the x nodes), each less the mean of
the +1 and -1 mV runs, which removes the input-independent kicks. The rest of the figure is unchanged
(a .noise estimate over each window, stage 2 referred through stage 1's gain inside it, design review
L4). Scratch pert, second cut, slow: the ratio settles at 12.2 (0 V) and 13.3 (0.3 V) once |lp-ln| is
50 to 100 mV (8.8 / 11.3 / 12.2 / 12.2 at 5 / 20 / 50 / 100 mV, 0 V). The same perturbation on ap/an
gives 3.9 at 0 V against the bench's A1 of 3.0, so the bench keeps its A1 (the larger kT/C term).

| noise_lsb at slow (worst common mode) | second cut | third cut |
|---|---|---|
| old bench | no figure (0.995 at 0 V as read; 0.27 elsewhere; CI on 9dbb5c3, and build/sim/noise_slow_base) | - |
| this bench | 0.306 at 0 V (scratch, noise deck on the second cut's cell) | **0.266** at 0 V (build/sim/noise_slow_c3); tt 0.236 (build/sim/noise_tt_c3) |

Third cut at slow, by part at 0 V / 0.3 V / 0.55 V (LSB): stage 1 integration 0.217 / 0.214 / 0.216, its
reset 0.097 / 0.069 / 0.062, stage 2 integration 0.100 / 0.095 / 0.097, x-node reset 0.066 / 0.064 /
0.064; Ax 8.2 / 8.6 / 8.7; A1 3.1 / 4.4 / 5.0; T1 406 / 418 / 457 ps (build/sim/noise_slow_c3). Every
common mode passes the bench's floors; 0.266 is under the 0.3 design target.

### 2. What sets the offset drift: Pelgrom area by device

Kit mismatch (the model library's mismatch section, per instance): threshold 3.9 mV um (lv NMOS) and
2.2 mV um (lv PMOS) over sqrt(W L), current factor 0.5 % um / 0.33 % um, and W and L each with 4 nm
and 2 nm per instance, not scaled by area. Fingers of one instance share one draw; the A/B halves are
separate draws. Scratch sens: a 1 mV gate offset on one device (or on both halves of one side), the
input-referred shift read by perturbation at tt, from reset, at 0 / 0.25 / 0.5 V; drift sigma = (shift
at 0 V - shift at 0.5 V) x the pair's difference sigma. Second cut, tt, from reset:

| pair | difference sigma (mV) | referral at 0 V / 0.5 V (mV per mV) | drift sigma (mV) |
|---|---|---|---|
| stage 1 MP1/MP2 (2 x 8u/0.2u) | 1.74 | 1.000 / 0.999 | 0.002 |
| stage 2 MN3/MN4 (2 x 2u/0.5u) | 3.90 | 0.259 / 0.219 | **0.157** |
| release MH7/MH8 (2u/0.13u) | 10.8 | 0.083 / 0.073 | 0.106 |
| latch PMOS MP7/MP8 (3u/0.13u) | 4.98 | 0.112 / 0.099 | 0.067 |
| ap/an hold MR1/MR2 (1u/0.13u) | 15.3 | 0.020 / 0.016 | 0.062 |
| latch NMOS, MR3/MR4, MP3/MP4, output NAND | - | under 0.006 | under 0.005 each |
| all (threshold only) | | | 0.21 |

Stage 2's referral is 1/A1 at its decision, and A1 is lower at 0 V (the pair nears triode as ap/an rise
towards its tail, 0.49 V at slow). The 10-sample row's worst, sample 7 (0.558 mV, build/sim/off_tt_base),
is a stage-2 draw: MN3A/B -5.05/-2.90 mV, MN4A/B +9.53/+4.90 mV, a side difference of 11.2 mV (2.9 sigma),
worth 0.45 mV of drift alone. The draws keep their normalised values when a device is resized (same
instances, same order), so the sizes below were judged on all ten samples (scratch offq with each
sample's header reproduces the bench: 0.558 for sample 7).

### 3. Third cut: sizes (each reason is beside its device in the cell)

- Stage 2 MN3/MN4: 2 x 2u/0.5u -> 2 x 3u/0.5u a side (Pelgrom area x 1.5). Drift sigma from this pair
  0.157 -> 0.09 mV. Its gate capacitance on ap/an (C1 23 -> 28 fF) costs stage 1 about 25 ps at cold.
- Release MH7/MH8: 2u -> 1.25u. With the larger stage 2, the latch can be released earlier without
  deciding on its own PMOS (referral 0.23 mV per mV, 1.2 mV of static sigma): 20 ps at cold.
- Output NAND: MA1N/MA2N (MA3N/MA4N) 1.5u -> 3u, two fingers; MA2P/MA4P 2u -> 3u so the reset keeps its
  speed. 15 ps at slow, reset 0.173 -> 0.156 ns. CLKC gains about 2 fF of gate a side (CLKC energy
  11.1 -> 12.3 fJ at tt).
- Stage 1, x precharge, hold devices, latch pairs and every device of the dynamic bias unchanged.

| figure | limit / budget | second cut, no wire loads | third cut | run (third cut) |
|---|---|---|---|---|
| noise_lsb, slow (worst cm) | 0.4 (target 0.3) | no figure (bench) | **0.266** (0 V) | build/sim/noise_slow_c3, and build/sim/noise_slow_c3b with runs B and C cut at tlat (same figures) |
| noise_lsb, tt | - | - | 0.236 (0 V) | build/sim/noise_tt_c3 |
| offset_drift_mv, tt, worst of 10 | 0.49 | 0.558 (sample 7) | **0.403** (sample 5; sigma 0.113) | build/sim/off_tt_c3 |
| offset_drift_seq_mv, tt, worst of 10 | (0.49) | 1.877 (sample 8) | **2.307** (sample 5; sigma 0.654) | build/sim/off_tt_c3 |
| offset_undecided | 0 | 0 | 0 | build/sim/off_tt_c3 |
| offset_drift_mv, slow, worst of 10 (not a row) | (0.49) | - | 0.458 (sample 5; sigma 0.137); after a decision 3.26 (sample 2); undecided 1 (sample 3) | build/sim/off_slow_c3 |
| delay_ns, slow (worst, cm 0.55) | - | 0.800 | 0.774 | build/sim/cmp_slow_c3 |
| delay at slow, cm 0 / 0.3 (+1 mV) | 0.45 | 0.766 / 0.772 | 0.742 / 0.750 | build/sim/cmp_slow_c3 |
| delay_cm055_ns (decision 1), cold | 1.0 (target 0.85) | 0.876 | 0.865 | build/sim/cmp_cold_c3 |
| delay_cm055_ns, tt | 1.0 | 0.521 | 0.509 | build/sim/cmp_tt_c3 |
| reset_ns, slow / cold / tt | 0.2 | 0.173 / 0.168 / 0.111 | 0.156 / 0.150 / 0.100 | cmp_slow_c3, cmp_cold_c3, cmp_tt_c3 |
| energy_pj, tt / slow / cold | about 0.6 at tt | 0.617 / 0.489 / 0.520 | 0.629 / 0.498 / 0.532 | as above |
| delay_ns / reset_ns / energy_pj, fast | - | 0.372 / 0.081 / 0.808 | 0.353 / 0.074 / 0.835 | build/sim/cmp_fast_c3 |
| kickback_lsb, slow | 0.25 | 0.0017 | 0.0017 | build/sim/cmp_slow_c3 |
| wrong_decisions, tt / slow / cold | 0 | 0 | 0 | as above |
| history_wrong, tt / slow / cold | 0 | 0 | 0 | build/sim/hist_tt_c3, hist_slow_c3, hist_cold_c3 |
| supply current in reset, fast (CLKC low, 10 ns of a transient, scratch leak) | leakage only | 0.199 uA | 0.259 uA (the wider stage 2 and NAND) | scratch |

Second-cut figures: build/sim/cmp_slow_base, build/sim/off_tt_base, build/sim/noise_slow_base; tt and
cold from the comparator deck on the second cut's cell (scratch cmpq). The static offset sigma rose
from about 1.2 to 1.9 mV (latch and release referral); the endpoint fit removes it and it is two orders
under the range margin of the architecture (Architecture, Conversion, R2).

Offsets by sample, third cut (build/sim/off_tt_c3; mV at 0 / 0.25 / 0.5 V, drift; after a decision, drift):

| sample | from reset | drift | after a decision | drift |
|---|---|---|---|---|
| 1 | 2.138 / 1.973 / 1.891 | 0.247 | 1.479 / 1.543 / 1.836 | 0.357 |
| 2 | 0.883 / 0.838 / 0.764 | 0.119 | 2.577 / 1.973 / 0.938 | 1.639 |
| 3 | -1.195 / -1.057 / -0.993 | 0.201 | -1.900 / -1.515 / -1.076 | 0.824 |
| 4 | 0.023 / 0.032 / 0.078 | 0.055 | -1.021 / -0.664 / 0.005 | 1.025 |
| 5 | -4.024 / -3.813 / -3.621 | 0.403 | -6.129 / -5.205 / -3.822 | 2.307 |
| 6 | -2.696 / -2.531 / -2.385 | 0.311 | -3.767 / -3.200 / -2.477 | 1.291 |
| 7 | -1.561 / -1.369 / -1.268 | 0.293 | -2.367 / -1.790 / -1.314 | 1.053 |
| 8 | 0.105 / 0.014 / -0.078 | 0.183 | 2.275 / 1.378 / 0.114 | 2.161 |
| 9 | 1.140 / 1.039 / 0.984 | 0.156 | 1.900 / 1.488 / 1.012 | 0.888 |
| 10 | 0.517 / 0.545 / 0.572 | 0.055 | 0.041 / 0.243 / 0.536 | 0.494 |

### 4. Attempts on the way (scratch; offq = the row's from-reset search, cmpq = the comparator deck)

| # | change (on the second cut unless named) | drift, tt (mV) | delay (ns) | verdict |
|---|---|---|---|---|
| a | stage 2 2 x 4u/0.5u | 0.348 (sample 7) | slow 0.877 | too slow |
| b | stage 2 2 x 4u/1u | 0.229 (sample 7) | slow 1.153 | too slow |
| c | stage 2 2 x 4u/0.25u (same area, shorter) | 0.549 (sample 7) | slow 0.799 | no gain: area, not W/L, sets it |
| d | stage 2 2 x 3u/0.5u; 2 x 6u/0.33u | 0.412; 0.375 (sample 7) | slow 0.835; 0.907 | cost to buy back |
| e | d (3u) + MH7/MH8 1.5u + NAND 3u | worst 0.330 of 10 (sample 7) | slow 0.790, cold 0.886, tt 0.521 | cold 10 ps over the second cut |
| f | e + MH7/MH8 1u | worst 0.577 of 10 (sample 5) | cold 0.842 | latch decides on its own PMOS (0.42 mV per mV) |
| g | e + x precharge MP3/MP4 0.6u | - | cold 0.875 | history_wrong 9 (slow), 11 (cold): x not back at VDD in 0.46 ns |
| h | e + output inverter PMOS 5u | - | cold 0.883 | little |
| i | e + MH7/MH8 1.25u (the third cut) | worst 0.403 of 10 (sample 5) | slow 0.774, cold 0.865, tt 0.509 | kept |
| j | i + stage 2 2 x 3.5u | - | cold 0.895 | too slow |
| k | i + MH7/MH8 2.5u/0.26u; 1.9u/0.2u (Pelgrom area x 4, x 2.3) | - | cold 1.046; 0.962 | too slow: the longer release holds the latch longer |
| l | i + latch PMOS MP7/MP8 4u | 0.494 (sample 5) | cold 0.850 | latch escapes earlier: drift up |

### 5. Still unmet: the offset after a decision (offset_drift_seq_mv), analysis and attempts

The row (each decision from reset) is met. After a decision and 0.46 ns of reset the drift reaches
2.3 mV (sigma 0.65, build/sim/off_tt_c3); the channel's decisions all follow a decision or the track.
Scratch sens after a +10 mV decision (tt) puts almost all of it on the ap/an hold devices: MR1/MR2
refer at 0.094 mV per mV at 0 V against 0.022 at 0.5 V, a drift sigma of 1.09 mV of 1.14 (third cut;
from reset 0.019 / 0.016). Cause: after a decision at 0 V common mode the tail is left at 0.46 V (0.14 V
after a long reset, scratch seqw, tt), so when CLKC rises the pair dumps the tail's charge into ap/an
while MR1/MR2 still hold them; at the release (clkd2) ap/an sit at 0.17 V (0.03 V from reset) and a
current flows through the hold devices. A threshold difference between MR1 and MR2 moves their
turn-off instant on clkd2's edge, and that current, integrated over the difference, is the offset. It
does not scale with the devices' width (below), as a resistive share would.

| attempt (on the third cut) | after-a-decision drift sigma, scratch sens (mV) | decision 1, cold (ns) | verdict |
|---|---|---|---|
| none (third cut) | 1.14 (MR1/MR2 1.09) | 0.865 | - |
| H1: MR1/MR2 3u/0.13u | 0.67 (MR 0.59; referral 0.087 mV per mV: area helps, width does not) | 0.952 | too slow (C1 and clkd2's load) |
| H2: MR1/MR2 2u/0.26u | 0.59 (MR 0.52) | 0.941 | too slow |
| H3: MR1/MR2 on clkb with MR3/MR4 (no hold) | 0.40 (MR 0.03); from reset 0.145. Whole offset deck over the ten samples (scratch): worst 0.320 from reset, **1.29 after a decision** (2.31 in the third cut) | 0.944 (slow 0.809) | too slow: released on the edge of the well kick, the free ap/an follow it down through the pair's drain junctions (and the clkb edge through the reset devices): mean -0.125 V at 0.6 ns against -0.02 V with the hold (scratch dip, cold, 0.55 V); with the foot kick moved to clkb as well, 0.948 |

What is left is outside this block's devices: a tail (dynamic bias) that each reset returns to the same
state, or a sharper clkd2 edge at the release, so that no current, or the same current, crosses the hold
at its release whatever the previous decision was. With that, H3 is the lever on this side.

### 6. For the lead and the dynamic bias

- The replica's cut devices MNBS/MNBS2 (gates xp and xn, stacked) load the x nodes unequally: an
  input-independent x difference of +1.6 to +2.6 mV at the CLKC edge, about 0.2 mV of systematic offset
  and 20 ps between +1 and -1 mV delays at every corner. Tied off in a scratch copy they also give back
  25 ps at slow (less x capacitance). Not changed here (dynamic bias).
- The second cut's wire loads that went with the drawn cell included 20 fF on nw, an estimate of the
  n-well's junction to the substrate, which the MOS models do not hold; whether the capacitance-only
  extraction holds it decides how far the well kick reaches (Design failures, Drawn core, item 2).
- The third cut adds about 5 fF on ap/an (stage 2 gates) and 2 fF of CLKC gate a side; the drawn plan's
  device rows for MN3/MN4 and the NAND grow (same names, A/B halves, even fingers).
- The r1 rows (comparator, loop and register, 14 to 18 CPU-minutes a corner) were not rerun: the outputs
  now fall 7 ps sooner after CLKC at fast (reset 0.081 -> 0.074 ns) and 17 ps at slow, against an R1 hold
  margin of 202 ps at fast on the last run.

## Drawn cell (issue 6, part 4: the extraction does not decide)

The drawn comparator (`layout/core.py`, plan CMP) of commit 9dbb5c3 was DRC and LVS clean but its extraction
found no decision within the 2.5 ns compare phase at slow or cold at any common mode (Design failures, Drawn
core, item 2). This section is the first cut that decides on its extraction. Runs: `signoff sim
signoff/core.toml comparator --corner C -j 1` (extraction, capacitance only) or with `--schematic`, at the
commit named; the channel's rows on the extraction from a scratch copy of `signoff/sharloop.toml` that gives
the comparator cell `layout = "build/layout/sharloop_comparator.gds"` and `parasitics = "c"` (not committed;
paths are taken from the project's root). Scratch decks (build/x, not kept) take the extracted netlist,
scale a device or drop a net's wire capacitance, and print node voltages at fixed times ("probe").

### Where the time went (scratch probes, slow and cold, 1 mV, on the extraction of 9dbb5c3 and of the re-plans)

- **The dynamic bias** (the known cause): g at 0.86 V and nw at 0.81 V 0.1 ns into compare at slow (0.53 and
  0.43 V on the schematic): the kicks XCK (35 fF) and XCNW (41 fF) against 35 and 37 fF of extracted wire, g's
  9.5 fF to CLKC kicking the other way. XCK x 2.5 and XCNW x 2 (area) with clkb's driver x 2 put g and nw
  back on the schematic's values; the delay did not follow (1.6 to 2.0 ns from CLKC), because:
- **The clock chain**: clkb, clkd and clkd2 carry 49, 25 and 28 fF of wire beside their MIMs; clkd2 fell
  0.25 ns later than on the schematic (ap/an released late, the fs kick late).
- **The foot fs**: the x nodes' extracted charge (13 fF of wire each) lifted fs to 0.3 V, where stage 2
  stops and the x nodes stall at 0.3 V, which holds the latch (MH7/MH8 still conduct); CPF x 2.7 keeps fs
  near 0.1 V as on the schematic.
- **The latch** (the largest item once the bias was right): lp, ln and lt each carried 27 fF of wire (the
  latch's halves 60 um apart on either side of the quad; lp-ln 8.7 fF of Miller coupling). Dropping the
  wire of lp, ln and lt from the extracted netlist took 0.55 ns off at slow (1.61 to 1.06 ns) and 0.57 ns at
  cold 0.55 V; dropping that of xp and xn 0.19 ns; dropping the stage-1 and bias nets' wire gave nothing once
  the kicks were resized.
- **Stage 1**: ap/an carry 22 fF of wire, most of it inside the quad (ap to tail 7.3 fF, to INN 5.0 fF:
  the band tracks and the device straps), three times the device load early in integration. At cold 0.55 V
  ap reaches 0.2 V 0.22 ns after clkd2 (on the schematic before it); stage 1's peak ap-an falls from 2.9 to
  about 1.3 mV at 0 V (1 mV in): the gain ahead of the latch halves.
- **The outputs**: from lp-ln = 0.3 V to OUTP at VDD/2 0.37 ns on the extraction against 0.16 ns.

### What changed (each size's reason is beside its device in the cell)

| device | before | now | why |
|---|---|---|---|
| XCK (g kick) | 4.8u, 35 fF | 7.6u, 88 fF | g's extracted total; g at about 0.5 V 0.1 ns into compare at slow |
| XCNW (well kick) | 5.2u, 41 fF | 9u, 123 fF | nw's 43 fF of wire; the forward body bias sets decision 1 at cold |
| XCKT (tail) | 4.1u, 26 fF | 5.8u, 51 fF | cancels the larger well kick on the tail |
| XCKF (foot kick) | 3.1u, 15 fF | 6.2u, 59 fF | fs's 38 fF of wire |
| XCPF (foot store) | 6.25u, 60 fF | 10.3u, 161 fF | the x nodes' extracted charge (fs ends near 0.1 V, not 0.3 V) |
| MCKN/MCKP | 4u/6u | 8u/12u | clkb: 210 fF of MIM and 60 fF of wire |
| MCDN/MCDP | 2u/4u | 6u/12u | clkd: XCKT and 33 fF of wire |
| MCEN/MCEP | 1u/2u | 4u/8u | clkd2: XCKF and 36 fF of wire |

No device of the pairs, the latch or the outputs changed size. The plan (CMP) changed: the latch (MN7, MH7,
MP7, MPL and mirrors) and the output gates next to the axis, stage 2 and the resets outside them, the clock
inverters and the bias devices at the row ends; tracks chosen by the side of their terminals (plan keys
`low` and `high`); a VSS shield between lp and ln as well as outside them (`shield_mid`), and shields as long
right of the axis as left; MP7/MP8 drawn with source and drain exchanged (lp's riser beside lt's, not ln's);
the quad's n-well track on both edges of its band and a body lane on each side; a gap either side of MNB;
each MIM terminal of the row under the VSS rail takes the side of the axis it lies on (Design failures,
Drawn core, item 3). Shared drawing code changed only behind options that the loop does not use; the loop's
GDS is identical to main's (KLayout XOR of build/layout/sharloop_loop.gds, 0 differences).

### Figures (commit af89cb8; extraction unless marked)

| figure | target / limit | tt | slow | cold |
|---|---|---|---|---|
| delay_cm055_ns, extraction (row comparator_decision1_drawn) | 1.0 (tt, cold) | **0.827** (met) | 1.406 | **1.513** |
| delay_ns, worst over cm 0..0.55, extraction | 0.45 at cm <= 0.3, slow | 0.827 | **1.406** | 1.554 |
| delay at cm 0 / 0.1 / 0.2 / 0.3 / 0.4 / 0.5 / 0.55, +1 mV (ns) | | 0.821 / 0.820 / 0.819 / 0.820 / 0.821 / 0.824 / 0.827 | 1.392 / 1.389 / 1.389 / 1.390 / 1.392 / 1.399 / 1.406 | 1.554 / 1.546 / 1.539 / 1.532 / 1.525 / 1.516 / 1.513 |
| the same, -1 mV (ns) | | 0.798 / 0.795 / 0.794 / 0.794 / 0.794 / 0.796 / 0.798 | 1.322 / 1.319 / 1.317 / 1.316 / 1.316 / 1.319 / 1.323 | 1.289 / 1.287 / 1.286 / 1.286 / 1.288 / 1.297 / 1.312 |
| reset_ns | < 0.2 | 0.178 | **0.282** | **0.275** |
| energy_pj (CLKC high 2.5 ns) | about 0.5 at tt | **1.375** | 1.094 | 1.115 |
| kickback_lsb | < 0.25 | 0.022 | 0.022 | 0.022 |
| wrong_decisions | 0 | 0 | 0 | 0 |
| comparator_history (history_wrong), extraction | 0 | **9** (af89cb8) | **12** (a38dde2) | **12** (a38dde2) |
| comparator_offset_drift, extraction, worst of 10 | 0.49 mV (tt) | 0.458 (sample 10; offsets -4.0 to +0.6 mV; one undecided search step in samples 1 and 2) | - | - |
| comparator_offset_drift, schematic, worst of 10 (before: 0.558 in CI) | 0.49 mV (tt) | **2.344** (sample 5; offsets up to 12 mV) | - | - |
| comparator_noise, extraction | 0.4 LSB (slow) | - | **no figure** (a38dde2: stage 2's gain to x 0.17 at 0.5 V, under the bench's floor; 0.35 LSB at 0 V) | - |
| schematic: delay_ns / delay_cm055_ns | | 0.425 / 0.401 | 0.718 / 0.664 | 0.824 / 0.710 |
| schematic before this cut (314fba3) | | - | 0.800 / 0.800 | 0.876 / 0.876 |
| schematic: energy_pj (before) | | 0.872 | 0.692 (0.489) | 0.669 (0.520) |
| schematic: history_wrong (before: 0) | 0 | **12** | **3** | **7** |
| schematic: noise_lsb at slow (before) | 0.4 | - | **0.804** at 0 V (no figure: 0.99 at 0 V under the gain floor, 0.27 to 0.29 at 0.1 to 0.55 V) | - |

Runs: extraction fin_tt, fin_slow, fin_cold (comparator), fin_x_hist_tt, a3x_hist_slow, a3x_hist_cold
(comparator_history, scratch configuration), fin_x_offset_tt (comparator_offset, 10 samples, -j 2),
a3x_noise_slow (noise); schematic a3s_tt, a1s_slow, fs_cold, sch_slow and sch_cold (314fba3), fin_s_offset_tt,
a1s_hist_tt, a3s_hist_slow, a3s_hist_cold, a3s_noise_slow, main_noise_slow (314fba3's cell). The schematic
runs are of the cell of af89cb8 (the cell's sizes did not change after cf9084c).

The kicks sized for the drawn cell overdrive the schematic, which has no wire: at tt g falls to 0.43 V and
nw to 0.25 V (0.63 and 0.49 V with the old kicks), ap/an rise within 0.1 ns and the x nodes fall to VSS in
50 ps, so stage 1's difference (1.8 mV peak at 1 mV in) is taken while the pair leaves saturation; the latch
then decides on residues: the schematic's history check fails (12 of 24 at tt) and its offsets grow to
12 mV, its drift to 2.34 mV (0.558 before). It decides faster (0.72 ns against 0.80 at slow) and its noise
figure is lower at 0 V and higher at 0.1 to 0.55 V. **The channel simulates the comparator's schematic
until the layout key is given, so these cell sizes must not reach the channel on the schematic.**

### Mirrored nets (extracted wire capacitance, total to every other net, fF; af89cb8)

| pair | P side | N side | difference |
|---|---|---|---|
| ap / an | 23.16 | 22.55 | +0.61 |
| xp / xn | 13.57 | 13.63 | -0.06 |
| lp / ln | 22.62 | 22.95 | -0.33 |
| outpb / outnb | 17.79 | 17.85 | -0.06 |
| na1 / na3 | 8.12 | 8.17 | -0.05 |
| OUTP / OUTN | 7.46 | 7.47 | -0.01 |
| INP / INN | 10.41 | 10.76 | -0.35 |

9dbb5c3 had ap/an +0.44, lp/ln -0.19, INN larger than INP by 1.2 (the quad's n-well track beside INN's only: 3.6 fF to INN
against 2.7 to INP, which the well kick turns into 0.5 mV on the plates). ap/an keep 0.44 fF of the quad's own
(ap to INN 4.98 fF, an to INP 4.54). Other nets (fF): g 27, nw 44, tail 49, fs 38, clkb 63, clkd 33,
clkd2 36, CLKC 49, lt 17. Without mismatch the extraction's offset at tt is 0.14 / 0.16 / 0.18 mV at
0 / 0.25 / 0.5 V (a3x_off0_tt, a38dde2), yet its delays at cold differ by 0.26 ns between +1 and -1 mV.

### Attempts (extraction; the decision row at cold is the one that stays unmet)

1. **Kicks and drivers against the extracted loads, latch at the axis** (commit cf9084c): tt 0.80, slow
   1.34, cold 1.41 (1.37 at 0.55 V) (a1_tt, a1_slow, a1_cold); drift 0.96 mV (a1x_offset_tt); history 9
   wrong at tt (a1x_hist_tt); mirrored nets up to 1.2 fF apart.
2. **The latch twice as wide** (MP7/MP8, MN7/MN8, MPL; the other designer's devices, not committed): slow
   1.13, cold 1.18 (1.14 at 0.55 V) (a2_slow, a2_cold); drift 1.36 mV on the extraction (a2x_offset_tt,
   offsets up to 14 mV). The latch's regeneration is set by its 23 fF of wire; three times as wide gave 1.05 ns
   in a scratch probe. Not kept: the row is still missed, the drift gets worse and the devices are not mine.
3. **Mirrored nets matched** (a38dde2, af89cb8): tt 0.83, slow 1.41, cold 1.51 at 0.55 V; pairs above.
4. **Milder kicks for the schematic's sake** (XCKT, XCKF, XCPF back to their old sizes; not committed): the
   schematic's history is right again (0 of 24 at tt, slow and cold), but its noise stays above the old
   figure at 0.1 to 0.55 V (0.34 to 0.73 LSB), and the extraction loses: tt 1.05 (the row fails at tt too),
   slow 1.71, cold 1.80 at 0.55 V (b_tt, b_slow, b_cold), history 12 wrong.
5. **A replica four times as strong** (MPD 16u, MNB 0.8u, same tail current; scratch, schematic of af89cb8):
   g is back at 0.53 V 0.1 ns into compare at tt on the schematic (0.43 V without), but the schematic's
   history still fails, 12 of 24 at tt, and so it does with XCKT, or XCKF and XCPF, at their old sizes as
   well (scratch history decks, build/x): the well's overdrive (nw at 0.25 V at tt) is not the replica's to
   correct. A clamp on the well kick was not tried.
   Scratch steps on the way: track pitch 0.6 um (lp unchanged at 22.9 fF); a shield between lp and ln (lp-ln
   7.3 to 2.4 fF, cold 0.55 V -0.14 ns); output gates twice as wide (-0.02 ns); deeper foot kick (XCKF
   x 6: nothing); tail source x 1.3 to 1.75 (nothing at cold, where the tail is at VDD).

### Still unmet, and what is left

- **comparator_decision1_drawn at cold: 1.51 ns** (best 1.37 ns in attempt 1, 1.14 ns with the latch
  doubled) against 1.0. What is left is spread (attempt 1 at cold 0.55 V against the schematic of the same
  sizes, 0.69 ns): 0.1 ns in the clock chain (clkd2), 0.22 ns in stage 1 (ap's wire inside the quad), 0.15 ns in
  stage 2, 0.2 ns in the outputs after the latch (lp's and outpb's wire). A drawn quad with short drain straps,
  or the latch's cross-coupled pair drawn in one place (it spans the quad today), is the next layout step;
  a wider latch is the next circuit step, but it moves the offset.
- **Slow, cm 0 to 0.3 V: 1.32 to 1.39 ns** against the 0.45 ns budget (the schematic itself is at 0.72).
- **History on the extraction** (9 to 12 of 24 wrong): ap/an, the x nodes and fs are not back at their reset
  values after 0.46 ns (their resets MR1 to MR4, MP3/MP4 and MNF are sized for the schematic's loads): at the
  start of the second decision xp-xn is 6 to 9 mV and fs 0.16 V. In a scratch netlist MR1 to MR4 and MP3/MP4
  twice as wide and MNF three times left 3 of 24 wrong at tt, the rest the extraction's own offset and
  0.15 mV of kickback left on the plates. These are the other designer's devices.
- **Noise on the extraction** (no figure) and its offsets (-4.0 to +0.6 mV over the 10 samples, about
  2 mV on the old schematic): stage 1's gain at the latch's decision halves (ap/an's wire), so stage 2's and
  the latch's offsets and noise refer to the input doubled. The drift row holds on the extraction (0.458 mV),
  with an undecided search step in two samples; on attempt 1's layout it read 0.961 mV.
- **The schematic with these kicks** fails its history check and its noise figure grows: a kick sized
  against one capacitance cannot serve both. A bias that does not rest on the kick's ratio (a replica strong
  enough to settle g within the first 0.1 ns, and a clamp on the well kick) is the fix that serves both;
  not tried for lack of time.
- **Energy** 1.375 pJ at tt on the extraction (0.87 on the schematic): the kick MIMs alone are about 320 fF
  swung over VDD each decision.

### With the comparator's third cut (main at 4e4d1c9)

main has merged the other designer's third cut (stage 2 3u, MH7/MH8 1.25u, the NAND 3u) since this branch
left it. A scratch copy with the two cells merged (git merge-file: no conflict) and this plan: DRC and LVS
clean, mirrored nets within 0.61 fF; extraction tt 0.778 ns, slow 1.33 (1.31 at 0.55 V), cold 1.47 (1.42 at
0.55 V), reset 0.147 / 0.233 / 0.225 ns, history 12 of 24 wrong at tt; schematic at cold 0.834 (0.722 at
0.55 V). Runs m_tt, m_slow, m_cold, m_s_cold, m_x_hist_tt (scratch, build/merge, not kept).

For the lead: keep the comparator's schematic in the channel's configuration (no layout key) until the
decision row and history hold on the extraction, and do not let this branch's kick and driver sizes reach
the channel while it simulates the schematic (drift 2.34 mV, history and noise fail there): merge the plan,
hold the cell's sizes, or give the layout key at the same time.

## Drawn cell, second cut (issue 6, parts 1 and 4: the speed on the extraction)

Starting point: main at 9c41ae8 (the drawn cell of the section above, the cell of the third cut). Runs named
`build/sim/NAME` are `signoff sim signoff/core.toml comparator --corner C -j 1 --out build/sim/NAME` (the
extraction, capacitance only; `--schematic` where marked) or `signoff sim signoff/sharloop.toml BENCH --corner C
-j 1 --out build/sim/NAME` for comparator_history, comparator_offset (`--samples 10 -j 2`, seeds 1 to 10) and
noise, from the worktree's root. Scratch runs (build/x, not kept): `probe`, one decision of the comparator deck on
an extracted netlist at slow or cold with inner nodes read at their edges (VDD/2, or 0.2 V for ap/an); `hprobe`,
one run of the comparator_history deck with the inner nodes read at the second CLKC rise; `rerun`, a signoff run
deck again with an edited netlist (device widths scaled, a gate moved or a capacitor added).

### What changed, and why

1. **Two tiers** (`layout/core.py`, CMP_T0 and CMP_T1). The first drawn cell was one tier 80 um wide: the PMOS row
   was as tall as the quad, so every small PMOS device hung from the VDD rail with risers of about 30 um, and the
   latch's halves sat either side of the quad. Tier 0 now holds the preamplifier, stage 2, the ap/an resets, the
   clock inverters, the dynamic bias and the MIM row (as before, minus the latch and outputs); tier 1, drawn
   upside down above it, holds the x precharge, the release devices, the cross-coupled pair, MPL and the output
   gates, next to the axis. Both tiers share one axis (`draw_block(..., common_axis=True)`). The quad's n-well
   island may not come within 1.8 um of tier 1's n-well, so the tiers do not share their VDD rail
   (`vdd_gap=2.2`: the rails joined by Metal1 straps every 5 um, the n-well filled between them but round the
   island). xp/xn, CLKC and clkb join the tiers on Metal5 lanes: xp's where its terminals are and xn's its
   mirror image; CLKC and clkb one lane a side, mirror images, clear of the MIM row's Metal4 lanes
   (`cmp_lanes`). Extracted wire (fF, main -> now): lp 22.6 -> 13.2, lt 17.1 -> 6.6, outpb 17.9 -> 8.3,
   xp 13.7 -> 10.0, clkb 62.5 -> 51.1, CLKC 48.1 -> 41.0, fs 38.3 -> 29.6, g 27.5 -> 21.3, ap 23.6 -> 19.3.
2. **The latch against its wire**: MP7/MP8 3u -> 6u, MN7/MN8 1.5u -> 3u, MPL 4u -> 8u, and the release devices
   MH7/MH8 1.25u -> 2.5u (the same ratio to MP7, so the latch is released by the same fall of the x nodes and
   decides on them, not on its own PMOS). Without MH7/MH8 grown the -1 mV run at slow gave no decision (probe).
3. **The x precharge** MP3/MP4 2u -> 4u: with MH7/MH8's gates doubled, the x nodes were 6.5 mV apart at the start
   of the second decision of the history bench at slow (hprobe), the same sign as the first decision; 4u leaves
   15 uV.
4. `mirror_plan` now puts the middle devices (the quad, MNB) on the axis: each placed device is followed by
   GAP, so the old axis lay GAP/2 = 0.125 um right of the quad's centre and the right half was GAP nearer
   the axis than the mirror of the left. Only the comparator uses it.
5. Shared code changed only behind options whose defaults draw as before (`draw_block`'s `common_axis`,
   `vdd_gap` and lanes given as a function or as a tuple of x a net; `free_lanes`' `keep_out` and `near`);
   build/layout/sharloop_loop.gds is identical to main's (KLayout XOR, 0 differences).

The kick MIMs and the bias were not resized: 0.1 ns into compare at slow g is at 0.52 V and nw at 0.50 V on the
new extraction (probe, cm 0.3, +1 mV), the values the first drawn cut sized them for.

### Where the time goes now (probe, slow, cm 0.3 V, times from CLKC at VDD/2)

| step | 1 mV, extraction | 20 mV, extraction | 1 mV, main's extraction | 1 mV, main's schematic |
|---|---|---|---|---|
| clkb falls | 68 ps | 68 | 71 | 43 |
| clkd2 falls (ap/an released) | 254 | 254 | 278 | 170 |
| ap at 0.2 V | 388 | 364 | 470 | 174 |
| x nodes at VDD/2 | 552 | 509 (xp) | 650 | 263 |
| lp - ln = 0.1 V / 0.6 V | 647 / 802 | 453 / 525 | 940 / 1287 | 435 / 578 |
| OUTP at VDD/2 | 880 | 655 | 1335 | 613 |

At 1 mV stage 1's gain is about 2 to 3 when stage 2 takes its input (ap - an 2.5 to 3 mV at 1 mV in); the gain to
the x nodes at the latch's release is about 6 (noise bench, below). The time is the latency of the clock chain
and the bias (0.25 ns before ap/an are released), stage 1 and 2 (0.3 ns) and the latch (0.25 ns); at 20 mV the
outputs take 0.13 ns after the latch.

### Figures (commit c631cde; the cell's sizes are those of 92b4faa, its extraction identical: run c10_slow)

| figure | limit / target | tt | slow | cold | run |
|---|---|---|---|---|---|
| delay_cm055_ns, extraction (row comparator_decision1_drawn) | 1.0 (tt, cold) | **0.547** | 0.905 | **0.987** | c6_tt, c6_slow, c6_cold |
| decision at 1 mV, cm 0 / 0.1 / 0.2 / 0.3 V, +1 mV | 0.45 budget, 0.7 at most (slow) | 0.535 / 0.535 / 0.536 / 0.537 | 0.875 / 0.876 / 0.877 / 0.880 | 0.972 / 0.971 / 0.970 / 0.970 | as above |
| the same, -1 mV | | 0.537 / 0.536 / 0.536 / 0.537 | 0.865 / 0.864 / 0.864 / 0.865 | 0.845 / 0.845 / 0.846 / 0.849 | as above |
| decision at 20 mV, cm 0 / 0.3 / 0.55 V (either sign within 1 ps) | - | - | 0.649 / 0.655 / 0.688 | 0.639 / 0.655 / 0.722 | probe on the extraction of c6_slow |
| main's extraction at 20 mV, cm 0.3 V | - | - | 0.863 | - | probe on the extraction of base_slow |
| reset_ns | < 0.2 | 0.113 | 0.179 | 0.172 | as the delays |
| energy_pj (CLKC high 2.5 ns) | 0.5 at tt (architecture) | **1.505** | 1.217 | 1.250 | as the delays |
| kickback_lsb | < 0.25 | 0.019 | 0.016 | 0.016 | as the delays |
| wrong_decisions | 0 | 0 | 0 | 0 | as the delays |
| comparator_history, history_wrong | 0 | 0 | **4** | **9** | c6_hist_tt, t6_hist_slow, t6_hist_cold |
| comparator_offset_drift, worst of 10 | 0.49 mV (tt) | 0.348 (sample 1; sigma 0.13; offsets -4.5 to +1.6 mV; undecided 0) | - | - | c6_off_tt |
| offset_drift_seq_mv (after a decision), worst of 10 | - | 1.48 (sigma 0.54) | - | - | c6_off_tt |
| comparator_noise | 0.4 LSB (slow) | - | **no figure**: 0.404 / 0.385 / 0.375 / 0.367 / 0.331 / 0.320 / 0.314 LSB at cm 0 to 0.55 V as read; A1 at stage 2's middle 0.64 to 0.90 at cm 0 to 0.4 V, under the bench's floor of 1 | - | c6_noise_slow |
| schematic: delay_ns / delay_cm055_ns | - | - | 0.612 / 0.602 | 0.674 / 0.616 | c6s_slow, c6s_cold |
| schematic: reset_ns / energy_pj | - | - | 0.156 / 0.883 | 0.151 / 0.868 | c6s_slow, c6s_cold |
| schematic: history_wrong | 0 | 8 | 4 | - | c6s_hist_tt, c6s_hist_slow |
| main's extraction: delay_ns / delay_cm055_ns / reset_ns / energy_pj | - | - | 1.349 / 1.349 / 0.232 / 1.175 | 1.526 / 1.470 / 0.224 / 1.184 | base_slow, base_cold |
| main's schematic | - | - | 0.714 / 0.676 / 0.157 / 0.769 | - | base_s_slow |

Extracted devices: 113 MOS and 5 MIM (main: 107 and 5); the extraction splits each finger into a device, and the
latch's and MPL's fingers went from 2 to 4.

### Mirrored nets (extracted wire capacitance, total to every other net, fF; c6_slow)

| pair | P side | N side | difference |
|---|---|---|---|
| ap / an | 19.29 | 18.74 | +0.56 |
| xp / xn | 10.01 | 10.17 | -0.16 |
| lp / ln | 13.16 | 13.43 | -0.28 |
| outpb / outnb | 8.26 | 8.32 | -0.06 |
| na1 / na3 | 5.99 | 6.00 | -0.01 |
| OUTP / OUTN | 3.17 | 3.16 | +0.00 |
| INP / INN | 10.36 | 10.68 | -0.32 |

ap/an's difference is inside the quad: ap-INN 5.11 fF against an-INP 4.63, ap-tail 7.67 against an-tail 7.52;
every coupling outside it is within 0.03 fF.

### Attempts (each on the extraction; runs as named)

| # | what | result | run | verdict |
|---|---|---|---|---|
| 1 | two tiers, one lane each for CLKC and clkb | -1 mV 0.69 ns at slow, +1 mV no decision: xp-CLKC 1.34 fF against xn-CLKC 0.58, xp-clkb 0.91 against xn-clkb 1.78, +47 mV on the x nodes at their fall | t2_slow, probe | Design failures, Drawn core, item 12 |
| 2 | two tiers, mirrored lanes | slow 0.98 / 1.30 ns (+1 / -1 mV, cm 0 to 0.55 V: worst 1.302), cold 1.138 (1.127 at 0.55 V), reset 0.180 / 0.172 | t3_slow, t3_cold | kept |
| 3 | 2 with the latch, MPL and MH7/MH8 twice as wide | slow 0.86 to 0.90, cold 0.98 at 0.55 V; the latch alone twice as wide (MH7/MH8 kept) gave no decision at -1 mV | t4_slow, t4_cold; probe | kept |
| 4 | 3 with the quad's right half drawn mirrored | ap/an +0.59 fF, INP/INN -0.49; slow 0.888, cold 0.972 | t5_slow, t5_cold | not kept (no better matched) |
| 5 | 3 with MP3/MP4 4u | history at slow 9 -> 4 wrong, at cold 7 -> 9; tt 0 | t4_hist_*, t6_hist_slow, t6_hist_cold, c6_hist_tt | kept |
| 6 | 5 with stage 2 at 5u/0.3u (same area) and the clkd/clkd2 drivers 1.5 and 2 times as wide | slow 0.817 to 0.832 at cm 0 to 0.3 V (0.850 at 0.55), cold 0.963; offsets -5.2 to +5.8 mV (sigma 3.0), drift 0.439 (sample 2) | c7_slow, c7_cold, c7_off_tt | not kept: drift margin |
| 7 | 6 with stage 2 back at 3u/0.5u (drivers kept) | drift **0.641** (sample 6, 2 of 10 over), offsets -7.5 to +7.6 mV (sigma 5.0) | c9_off_tt | not kept; see below |
| 8 | 6 with the quad's far sub-row turned by half a turn (Metal2 risers on both sides of the band) | ap/an +0.59, INP/INN -0.58; slow 0.873 (846 / 803 ps at +1 / -1 mV) | c8_slow, c8_cold | not kept |
| 9 | release of ap/an on clkb (MR1/MR2 with MR3/MR4) | +1 mV -46 ps, -1 mV +37 ps (slow, cm 0.3): a systematic offset, no gain | probe | no |
| 10 | output inverters twice as wide; NAND 1.5 times | nothing; -20 ps at 20 mV, -14 ps at 1 mV | probe | not taken |
| 11 | tail source 1.3 times (more current); XCK 1.3 times (g lower, on attempt 6's stage 2) | nothing; -19 / -10 ps | probe | no |
| 12 | the latch three times as wide (with MH7/MH8, MPL) | -36 / -57 ps against twice | probe | not taken (energy, offset) |
| 13 | MNBS/MNBS2 off the x nodes | -8 / +3 ps | probe | no |
| 14 | a capacitor on an (balance of ap/an) | history 0 wrong at slow with 0.3 and 0.35 fF, 1 with 0.4; at cold 3, 2, 0 with 0.3, 0.35, 0.4 fF: a window of about 0.02 fF | rerun on c7's extraction | not drawn: too narrow to hold |
| 15 | the quad's exit lanes all started at the band's first track (A's tracks lie nearer the first sub-row, so A's lanes were longer and ran beside INN's lane; the band's order swapped moved ap/an from +0.56 to -0.69 fF, run q1_slow) | ap/an -0.04 fF, INP/INN +0.29, xp/xn -0.20, lp/ln -0.28: every mirrored pair within 0.3 fF; but the offset turns negative: slow +1 / -1 mV 0.83 / 1.04 ns at cm 0, history 7 wrong at slow and 3 at cold | q2_slow, q2_hist_slow, q2_hist_cold | not kept: with ap/an matched, the latch's nested tracks (lp/ln, and xp's and xn's couplings to them) set the offset the other way |
| 16 | 15 without MNBS/MNBS2 (the replica not cut; its stack loads xp and xn unequally) | the offset more negative: -1 mV undecided at cm 0 at slow; cold 0.846 / 0.981 ns at +1 / -1 mV | q3_slow, q3_cold | no |

Attempt 7 shows how the drift row reads on the extraction: the extraction makes one device a finger, and a
sample's draws follow the device order, so a layout change that adds fingers (the drivers of attempt 6) deals the
ten samples new draws. The same sizes gave sigma 0.13 and 0.23 mV of drift with two different deals; the row
takes the worst of ten, so its margin on the extraction is not a sizing margin.

### Still unmet, best figures

- **Decision at 1 mV, slow, cm 0 to 0.3 V: 0.864 to 0.880 ns** (best 0.817 to 0.832 in attempt 6, not kept)
  against the 0.45 budget and the 0.7 ns the brief asks; main's extraction 1.32 to 1.39. At 20 mV 0.65 ns (main
  0.86). What is left is latency: 0.25 ns of clock chain before ap/an are released, 0.3 ns of stage 1 and 2,
  0.25 ns of latch, 0.08 to 0.13 ns of outputs.
- **comparator_decision1_drawn** is met with little room: 0.987 ns at cold (0.547 at tt); the +1 mV run is 0.12 ns
  slower than the -1 mV run at cold (systematic offset, below).
- **History: 4 wrong at slow, 9 at cold** (0 at tt; main 0 at tt, 12 at slow and cold). No node keeps memory of
  the first decision any more (hprobe: ap-an, xp-xn, lp-ln under 30 uV at the second CLKC rise); every wrong
  run is a second decision of +0.3 or +0.6 mV taken for N: the extraction's systematic offset is about +0.5 to
  +0.7 mV at cold (+0.2 to +0.45 at slow), and the first decision leaves 0.12 to 0.13 mV of its sign on the plates
  (plates 0.17 and 0.42 mV for 0.3 mV). The offset is ap/an's 0.56 fF inside the quad (stage 1's common-mode
  rise, 0.2 to 0.4 V in 0.2 ns, turns 3 % of capacitance into 2 to 3 mV on ap - an), partly cancelled by the
  x nodes', and the two do not cancel alike at slow and cold (attempt 14).
- **Noise: no figure at slow** (0.31 to 0.40 LSB as read; A1 at stage 2's middle under 1 at cm 0 to 0.4 V):
  stage 1's gain on the extraction is 1.2 to 1.4 at the end of its window (C1 36 fF, of which 19 fF wire), and
  the gain to the x nodes about 6: design review L1's 30 is not met on the extraction.
- **Energy 1.505 pJ at tt** (main 1.47): the latch and MPL doubled; the kick MIMs are unchanged.
- Mirrored nets: ap/an 0.56 fF apart in the committed cell. Attempt 15 found the cause (the quad's exit lanes)
  and matches every pair within 0.3 fF, but then the latch's own imbalance (lp/ln's nested tracks across the
  axis, -0.28 fF, and xp's and xn's couplings to them) sets an offset of the other sign, larger on this bench;
  it is worth drawing together with a latch whose cross-coupling is drawn as mirror images (lp and ln
  exchanging tracks at the axis), which did not fit in this issue.

### For the lead

- The channel's configuration gives the comparator its layout key: every channel bench simulates this extraction.
  decisions_done will gain about 0.5 ns a decision at slow (0.87 against 1.35 ns at 1 mV, 0.65 against 0.86 at
  20 mV), not the 0.65 to 0.8 ns that +2 ns needs.
- A comparator that meets 0.7 ns at slow on the extraction needs a preamplifier whose gain does not rest on the
  common-mode rise of ap/an in the first 0.2 ns (its 0.25 ns of bias and release latency comes first), and a quad
  whose drains are wired as mirror images; neither fits inside this issue's time.

## Design failures met on the way

In the project's failure notes (Design failures, section Comparator).
