# Comparator (`cells/comparator.spice`, `sharloop_comparator`): second cut (issue 6, part 1: L1, L3, L4)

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
| noise | `benches/noise.sp` | noise_lsb, noise_cm_v, tint_ns, noise_stage2_lsb | about 60 s |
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

## Design failures met on the way

In the project's failure notes (Design failures, section Comparator).
