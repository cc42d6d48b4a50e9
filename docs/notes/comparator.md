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
   gate delays after CLKC falls, independent of the internal reset.

## Benches

| bench | deck | prints | run time |
|---|---|---|---|
| comparator | `benches/comparator.sp` | delay_ns, delay_cm055_ns, reset_ns, energy_pj, clkc_energy_pj, kickback_lsb, wrong_decisions | about 10 s |
| noise | `benches/noise.sp` | noise_lsb, noise_cm_v, tint_ns | about 50 s |

`comparator`: 14 transients (common mode 0, 0.1, ... 0.5, 0.55 V; +1 mV and -1 mV). Each time, ideal
switches sample the inputs onto 1.09 pF top-plate loads and open at 0.3 ns. CLKC (40 ps edges) is high
from 0.5 to 3.04 ns.

`noise`: at each common mode it runs a 1 mV transient, which gives the end of integration (the earlier
of the first x node at VDD/2 and the peak of |ap-an|), vtrip, the gain A and T_int (10-100 % line). It
then measures C1 by an AC current into ap, and runs .noise at the mid-integration point (ap/an held at
vtrip/2 and xp/xn at VDD by 1 H inductors). The figure is v_n^2 = S/(2 T_int) + 2kT/(C1 A^2).

## Figures (schematic with the wire loads in the cell; `signoff sim signoff/dev/comparator.toml BENCH --corner C`)

| figure | budget | tt | slow | cold | fast |
|---|---|---|---|---|---|
| delay_ns (worst over cm 0..0.55, 1 mV) | < 0.5 ns (slow, cold) | 0.392 | **0.713** | **0.988** (at 0.55 V) | 0.246 |
| delay at cm <= 0.3 V (decisions 2..10) | < 0.5 ns | 0.36..0.38 | **0.60..0.64** | **0.68..0.79** | - |
| delay_cm055_ns (decision 1, R6) | < 1.0 ns at cold | 0.392 | 0.713 | 0.988 (met, no margin) | 0.245 |
| reset_ns | < 0.2 ns | 0.108 | 0.168 | 0.163 | 0.079 |
| energy_pj (VDD, one decision + reset) | <= 0.3 pJ at tt | **0.341** | 0.269 | 0.336 | 0.438 |
| clkc_energy_pj (paid by the CLKC driver) | - | 0.011 | 0.009 | 0.010 | 0.012 |
| kickback_lsb (after reset, differential) | < 0.25 LSB | 0.0013 | 0.0019 | 0.0018 | 0.0012 |
| wrong_decisions (+-1 mV, 7 cm) | 0 | 0 | 0 | 0 | 0 |
| noise_lsb (worst cm, at 0 V) | <= 0.3 target, 0.4 limit (slow) | 0.339 | **0.353** | - | - |
| input capacitance in reset, a side | aim 10..12 fF | - | **17.2 fF** | - | 17.8 fF |
| CLKC input capacitance | aim < 25 fF | **28.4 fF** | - | - | 29.0 fF |
| reset (power-down) supply current | small | 1.2 nA | - | - | 73 nA |

Bold = budget not met. The input and CLKC capacitances and the leakage come from small AC/OP decks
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
- Offset drift over common mode (R8) has not been simulated. The pair is l=0.2u, matched, and drawn
  as one quad.

## Design failures met on the way

In the project's failure notes (Design failures, section Comparator).
