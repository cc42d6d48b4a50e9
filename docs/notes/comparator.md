# Comparator (`cells/comparator.spice`, `sharloop_comparator`): first cut

Ports `INP INN CLKC OUTP OUTN VDD VSS`. CLKC high = compare, low = reset (both outputs low, leakage only).

## Circuit

1. **PMOS-input integrating preamplifier.** Tail switch MPT (4u, gate clkb = not CLKC), pair MP1/MP2
   20u/0.2u, drains ap/an reset to VSS by MR1/MR2 (0.6u). The tail is narrow on purpose: at 0 V common
   mode it saturates and limits the current (about 0.3 mA), which keeps the pair from deep strong
   inversion; at 0.55 V and cold it drops only about 15 mV.
2. **Second gain stage.** NMOS pair MN3/MN4 (gates ap/an) with a shared foot MNF (gate CLKC), nodes
   xp/xn precharged to VDD by MP3/MP4 (gate CLKC). The foot cuts the stage in reset so that xp/xn
   precharge at once.
3. **Latch.** Double-tail latch: supply switch MPL (gate clkb), cross-coupled MP7/MP8, MN7/MN8;
   release devices MH7/MH8 (gates xp/xn) hold lp/ln near VSS until their x node falls.
4. **Outputs.** OUTP = lp AND CLKC (NAND + inverter, 20 fF each side), so the output reset is two
   gate delays after CLKC falls, independent of the internal reset. MA5N/MA6N (0.3u, gate clkb) empty
   the NAND's series nodes in every reset, so no decision leans on the last one (Design failures,
   Comparator, item 11).

## Benches

| bench | deck | prints | run time |
|---|---|---|---|
| comparator | `benches/comparator.sp` | delay_ns, delay_cm055_ns, reset_ns, energy_pj, clkc_energy_pj, kickback_lsb, wrong_decisions | about 10 s |
| noise | `benches/noise.sp` | noise_lsb, noise_cm_v, tint_ns | about 50 s |
| comparator_offset | `benches/comparator_offset.sp` | offset_cm0_mv, offset_cm025_mv, offset_cm05_mv, offset_drift_mv, offset_undecided | about 14 s a sample |
| comparator_history | `benches/comparator_history.sp` | history_wrong, history_min_uv | about 20 s |

`comparator`: 14 transients (common mode 0, 0.1, ... 0.5, 0.55 V; +1 mV and -1 mV). Each time, ideal
switches sample the inputs onto 1.09 pF top-plate loads and open at 0.3 ns. CLKC (40 ps edges) is high
from 0.5 to 3.04 ns.

`comparator_offset`: at common mode 0, 0.25 and 0.5 V, a binary search over the differential input
(15 decisions from reset over +-150 mV, last step 9 uV), each decision as in `comparator` (1.09 pF
sampled top plates, CLKC high 1.5 ns, read 1.4 ns after its rise). The offset is the trip point
INP - INN above which OUTP wins. A mismatch sample keeps its draw across alterparam/reset, so the
bench runs under `--samples N`.

`comparator_history`: decision 1 at +20 mV or -20 mV (CLKC high 1.0 ns), 0.46 ns of reset in which
the P-side plate is stepped through 0.1 pF, decision 2 at +0.6, +0.3, -0.3, -0.6 mV (about: the
plates show 0.24 to 0.65 mV), at common mode 0, 0.25 and 0.5 V; it counts wrong decisions. Run
without samples: with mismatch, the static offset swamps a 0.3 mV step.

`noise`: at each common mode it runs a 1 mV transient, which gives the end of integration (the earlier
of the first x node at VDD/2 and the peak of |ap-an|), vtrip, the gain A and T_int (10-100 % line). It
then measures C1 by an AC current into ap, and runs .noise at the mid-integration point (ap/an held at
vtrip/2 and xp/xn at VDD by 1 H inductors). The figure is v_n^2 = S/(2 T_int) + 2kT/(C1 A^2).

## Figures (schematic with the wire loads in the cell; `signoff sim signoff/dev/comparator.toml BENCH --corner C`)

| figure | budget | tt | slow | cold | fast |
|---|---|---|---|---|---|
| delay_ns (worst over cm 0..0.55, 1 mV) | < 0.5 ns (slow, cold) | 0.393 | **0.714** | **0.989** (at 0.55 V) | 0.246 |
| delay at cm <= 0.3 V (decisions 2..10) | < 0.5 ns | 0.36..0.38 | **0.60..0.64** | **0.68..0.79** | - |
| delay_cm055_ns (decision 1, R6) | < 1.0 ns at cold | 0.393 | 0.714 | 0.989 (met, no margin) | 0.245 |
| reset_ns | < 0.2 ns | 0.116 | 0.181 | 0.176 | 0.079 |
| energy_pj (VDD, one decision + reset) | <= 0.3 pJ at tt | **0.347** | 0.273 | 0.340 | 0.438 |
| clkc_energy_pj (paid by the CLKC driver) | - | 0.011 | 0.009 | 0.010 | 0.012 |
| kickback_lsb (after reset, differential) | < 0.25 LSB | 0.0013 | 0.0019 | 0.0018 | 0.0012 |
| wrong_decisions (+-1 mV, 7 cm) | 0 | 0 | 0 | 0 | 0 |
| noise_lsb (worst cm, at 0 V) | <= 0.3 target, 0.4 limit (slow) | 0.339 | **0.353** | - | - |
| offset at cm 0 V, 10 samples (mean / sigma / worst) | well under 20 mV every sample | **-9.3 / 23.5 / -54.9 mV** | - | - | - |
| offset at cm 0.25 V | as above | **-4.4 / 10.8 / -22.5 mV** | - | - | - |
| offset at cm 0.5 V | as above | -2.7 / 6.6 / -12.6 mV | - | - | - |
| offset drift over cm 0..0.5 V, 10 samples (rms) | < 0.25 LSB = 0.49 mV rms | **17.6 mV** (worst 42.3) | - | - | - |
| offset without mismatch (all three cm) | - | < 0.01 mV | - | - | - |
| history_wrong (+-20 mV, then +-0.3/+-0.6 mV) | 0 | 0 | - | - | - |
| input capacitance in reset, a side | aim 10..12 fF | - | **17.2 fF** | - | 17.8 fF |
| CLKC input capacitance | aim < 25 fF | **28.4 fF** | - | - | 29.0 fF |
| reset (power-down) supply current | small | 1.2 nA | - | - | 73 nA |

Bold = budget not met. delay, reset and energy at tt, slow and cold re-run on the present cell
(MA5N/MA6N included); the figures before were 8 to 13 ps lower in reset and 4 to 6 fJ lower in
energy. The offset rows come from `signoff sim signoff/dev/cmp.toml cmpoff --corner tt --samples 10`
(fixed seeds 1 to 10). The input and CLKC capacitances and the leakage come from small AC/OP decks
at the reset operating point (scratch, not in `benches/`).

Noise by common mode at slow (integration, reset-kT/C parts, LSB rms): 0 V 0.334/0.114 -> 0.353;
0.3 V 0.31/0.09; 0.55 V 0.25/0.07. The worst case is always 0 V: there the pair is in strong inversion
and the preamplifier gain peaks at A = 3.5, at about 0.43 V of output swing, when the pair leaves
saturation.

**What the noise figure leaves out.** The second stage is not included. A rough estimate: its pair
integrates on about 5 fF with a gain of about 5, which gives about 0.9 mV at its input; referred
through A = 3.5, that is about 0.13 LSB. Added in quadrature, 0.353 becomes about 0.38 LSB at slow,
0 V. That is inside the 0.4 limit, with little margin. The model should take noise from this bench
plus this share until a transient-noise check exists.

## Open points (first cut)

- **Decision time at slow, 0.60 to 0.71 ns against 0.5 ns.** After release, the latch goes through
  mid-rail with a time constant of 50 to 70 ps at ss/1.08 V/85 C: both device types are near threshold
  at VDD/2. The gain before the latch is only 10 to 20 at 1 mV, so regeneration takes about 3 time
  constants, and the output NAND and inverter add about 100 ps. Levers not tried yet: more gain in
  stage 2 (a longer, current-limited integration there) and a delayed latch supply.
- **Energy at tt, 0.34 pJ against 0.3 pJ.** Split by supply branch at tt, 0.3 V: clkb inverter 39 fJ,
  preamplifier 108 fJ (C1 and the tail node go to full swing every cycle), stage 2 20 fJ, latch 81 fJ
  (69 fJ of it is the hold current while stage 1 integrates), outputs 67 fJ. Levers: stop the
  preamplifier tail once the latch has decided, and start the latch supply later than clkb.
- Input capacitance of 17 to 18 fF a side uses up most of the top-plate C_p budget of about 30 fF. The
  12u pair (11 fF) gave 0.46 LSB of noise at slow, over the locked limit, so the pair grew.
- CLKC input capacitance is about 29 fF, over the 25 fF aim. The clkb inverter (4u/6u) and the
  CLKC-gated NAND PMOS (2u each side) can shrink at some cost in delay and reset.
- **Offset and its drift over common mode (R8): neither budget met, no fix yet.** Over 10 fixed-seed
  samples at tt the offset has sigma 23.5 mV at 0 V, 10.8 mV at 0.25 V and 6.6 mV at 0.5 V (worst
  -54.9 mV at 0 V, sample 6); the drift is 17.6 mV rms against 0.49 mV. Contributions, from runs with
  the kit's mismatch switched off (mm_ok=0) in every device but one group (sigma at 0 / 0.25 / 0.5 V):
  latch PMOS MP7/MP8 14.8 / 7.4 / 4.3 mV; release devices MH7/MH8 9.9 / 4.9 / 2.9; stage-2 pair
  MN3/MN4 6.8 / 2.7 / 1.6; input pair MP1/MP2 2.7 / 2.0 / 1.5; latch NMOS MN7/MN8 0.6 / 0.3 / 0.1;
  all other devices together 1.8 / 0.9 / 0.5. So the offset comes from the latch PMOS and the release
  devices, referred to the input through a small gain. Why the gain is small, and why it falls toward
  0 V: at 0 V common mode the pair leaves saturation when ap/an reach about |Vtp| (~0.4 V), about
  where MN3/MN4 begin to conduct; the preamplifier differential peaks at 3.2 mV (1 mV in, tt) and has
  fallen to 0.4 mV by the time xp/xn cross; xp/xn carry at most 5 mV of difference and both fall to VSS
  within 50 ps, so lp/ln are released almost together and rise side by side to about 0.6 V, where the
  latch decides on its own mismatch (lp - ln is 10 mV at 700 ps). At 0.55 V and cold the same chain
  carries 11 mV at ap/an and 60 mV at xp/xn. Even the input pair alone drifts by 1.45 mV rms (its own
  offset grows from 1.5 to 2.7 mV sigma toward 0 V), three times the R8 budget.
  Levers tried (all on the 10 samples at tt; delay at cold is delay_cm055_ns):
  | change | sigma at 0 / 0.25 / 0.5 V (mV) | cost |
  |---|---|---|
  | MN3/MN4 4u/0.13u | 16.2 / 8.5 / 6.0 | cold 1.031 ns (limit 1.0), energy up |
  | MN3/MN4 6u/0.2u | 12.6 / 7.8 / 6.1 | cold 1.031 ns, energy at cold 0.40 pJ |
  | MN3/MN4 6u/0.2u, foot MNF 0.5u (current-limited stage 2) | 13.9 / 6.0 / 4.1 | cold 1.077 ns |
  | MN3/MN4 4u/0.13u, foot MNF 0.5u | 19.9 / 7.5 / 4.3 | cold 1.070 ns |
  | MN3/MN4 gates level-shifted (below) | 16.6 / 9.1 / 6.7 | tt 0.379, slow 0.662, cold 0.854 ns; energy tt +3 fJ |
  | the same, reset switches 1u (history fixed) | 17.9 / 8.8 / 6.0 | tt 0.391, slow 0.692, cold 0.946 ns; energy tt +12 fJ |
  | level shift, MP7/MP8 4.5u/0.2u, MH7/MH8 1u/0.2u | 19.3 / 8.1 / 5.5 | tt 0.477, slow 0.788 ns |
  | level shift, MP7/MP8 6u/0.26u, MH7/MH8 1.4u/0.26u | - | cold 1.108 ns |
  | level shift, latch x2 area and MN3/MN4 3u/0.2u | 12.4 / 5.8 / 4.0 | tt 0.470, slow 0.771 ns, energy tt 0.394 pJ |
  | latch supply from xp/xn (two PMOS in parallel, gates xp/xn) in place of MPL | - | no decision: lp/ln rise together and lose the sign |
  Level shift: MN3/MN4 gates driven from ap/an through 14 fF MIM capacitors, reset to VSS by NMOS
  switches (gate clkb) and lifted by up to 0.2 V through about 4 fF from a second clock inverter, so stage
  2 trips at a lower ap. It is a delay lever (it takes 50 ps at slow and 100 to 135 ps at cold), not an
  offset fix; with 0.3u reset switches its gates kept a residue of the last decision, and 4 of 24
  history decisions at 0 V went against it (Design failures, Comparator). No sizing found here lowers
  the offset without breaking delay at slow (latch PMOS longer) or at cold (stage-2 pair wider), and
  the energy at tt rises with each. What is left: more gain
  ahead of the latch at low common mode (the stage-2 trip must come before the pair leaves
  saturation), or a latch that is not released from a balanced mid-rail state; both are topology work.
  The cell is unchanged.

## Design failures met on the way

In the project's failure notes (Design failures, section Comparator).
