# cdac: capacitor array and bottom-plate drivers (one side), design notes

Cell `sharloop_cdac` in `cells/cdac.spice`, written whole by `cells/gen_cdac.py` (sizes and reasons live in
the script). Block bench `benches/cdac.sp`, bench `cdac` in the development configuration of the block.
Ports: `TOP D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDD VSS`.

## Circuit

- 512 separate unit cap_cmim instances, 1.14 x 1.14 um (2.13 fF at typical): 256 on net b8, 128 on b7, ...
  1 on b0, one dummy with its bottom plate on VREF. No `m`. The fixed-seed mismatch run varies each unit on
  its own (carray 1.0913 to 1.0919 pF over two samples at tt).
- One inverter between VREF and VSS per bit. PMOS source and well at VREF. D high = bottom plate at VSS.
- D8..D5 have a buffer of two VDD inverters ahead of the final stage, so each D input stays under 10 fF. D4..D0
  drive the final stage directly.
- Final stage sizes (NMOS / PMOS, um): D8 12/36, D7 8/24, D6 4/12, D5 2/6.5, D4 1/2.5, D3 0.5/1.2,
  D2 0.3/0.6, D1 0.15/0.3, D0 0.15/0.15. Each is scaled to its bit's series load C_k (1 - C_k/C_T) plus
  wire. The PMOS is about 3x the NMOS because it does two jobs: it resets the plate in time, and it holds the
  plates of bits not yet switched, and that holding impedance is in series with the NMOS that is stepping.
- Wire loads until the array is drawn (cparasitic, so they follow the kit's cap_cpara corner):
  - TOP: 5 fF to VSS (4.5 fF at bcs, 5.5 fF at wcs).
  - Each bottom net: 0.2 fF a unit plus 1 fF (52 fF on b8).

## Bench

TOP is sampled to vcm through an ideal switch, which then opens. D edges are ideal (10 ps) and at VDD level.
The bench runs three phases, 57 ns in all, about 6 s a corner:
1. Each bit steps alone, with no other bit switched, then reset with TOP floating. The D8 run is also the
   P side of code 512.
2. Code 512, N side: D7..D0 in turn, then reset.
3. All nine bits in turn, so each step is taken with every higher bit already switched, then reset.

What the bench measures:
- Settling: from the D edge (50%) until TOP stays within 0.49 mV of its value 1.55 ns after the edge. The
  bench checks that this value is no longer moving.
- Reset: from the D fall until every bottom plate stays within 10 mV (1%) of VREF (`reset_ns`). The 0.49 mV
  version is `reset_fine_ns`, which also needs TOP within 0.49 mV.
- Capacitance, from an ac analysis at 1 MHz: `carray_pf` is the current returned through VREF, so the
  512 units alone; `ctop_pf` is everything on TOP.
- Energy: VREF plus VDD energy over the code-512 cycles, averaged over the P and N sides.
- Leakage: the power-down operating point (all D low). The cell has no latch.
- Every printed figure: settle_ns_8..0, settle_worst_margin_ns, reset_ns, reset_fine_ns, carray_pf,
  ctop_pf, energy_pj, energy_vref_pj, energy_vdd_pj, cin_max_ff, leak_ua, leak_vdd_ua, leak_vref_ua,
  bench_checks_failed.

## Figures (bench cdac)

Settling in ns, worst case over the three phases. The allowance tapers from 0.9 ns (D8) to 0.35 ns (D0).

| step | allowance | slow | cold | tt | fast |
|---|---|---|---|---|---|
| D8 | 0.900 | 0.497 | 0.438 | 0.289 | 0.258 |
| D7 | 0.831 | 0.553 | 0.527 | 0.358 | 0.259 |
| D6 | 0.763 | 0.522 | 0.502 | 0.335 | 0.235 |
| D5 | 0.694 | 0.466 | 0.461 | 0.304 | 0.200 |
| D4 | 0.625 | 0.231 | 0.223 | 0.164 | 0.079 |
| D3 | 0.556 | 0.251 | 0.245 | 0.130 | 0.084 |
| D2 | 0.488 | 0.196 | 0.194 | 0.097 | 0.058 |
| D1 | 0.419 | 0.113 | 0.111 | 0.055 | 0.030 |
| D0 | 0.350 | 0.036 | 0.038 | 0.060 | 0.040 |
| settle_worst_margin_ns | | 0.228 (D5) | 0.233 | 0.290 | 0.310 |

For D8..D6 the worst case is "no other bit switched": the held plates of the higher bits are on PMOS. For
D4..D0 it is "higher bits switched". At slow, D7 takes 0.553 ns with no bit switched and 0.519 ns with D8
switched.

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| reset_ns (1%) | 0.336 | 0.482 | 0.462 | 0.248 |
| reset_fine_ns (0.25 LSB) | 0.481 | 0.687 | 0.640 | 0.353 |
| carray_pf | 1.0915 | 1.1916 (wcs) | 1.1910 (wcs) | 0.9919 (bcs) |
| ctop_pf | 1.0965 | 1.1971 | 1.1965 | 0.9964 |
| energy_pj (per side, code 512) | 0.620 | 0.616 | 0.617 | 0.633 |
| energy_vref_pj / energy_vdd_pj | 0.440 / 0.180 | 0.473 / 0.143 | 0.474 / 0.143 | 0.407 / 0.225 |
| cin_max_ff (D4, unbuffered) | 6.38 | 6.32 | 6.32 | 6.47 |
| leak_ua (VDD + VREF) | 0.0026 | 0.0023 | 0.0002 | 0.1205 (0.068 + 0.052) |

D input charge over VDD at slow, in fF:

| D8 | D7 | D6 | D5 | D4 | D3 | D2 | D1 | D0 |
|---|---|---|---|---|---|---|---|---|
| 5.3 | 3.7 | 2.3 | 1.7 | 6.3 | 3.1 | 1.6 | 0.8 | 0.55 |

A sensitivity run at slow, not part of the bench, used 60 ps D edges instead of 10 ps. Every step got about
15 ps slower and the margin fell to 0.214 ns.

## Budget check

- **Settling, each step to 0.25 LSB within its allowance, slow and cold: met.** The smallest margin is 0.228 ns
  (D5, slow).
- **Reset within about 0.5 ns at slow: met with the 1% criterion** (0.482 ns, on the D8-alone reset). Settling
  to 0.25 LSB takes 0.687 ns, so it is not met by 0.5 ns; the sampling instant is 5 ns later.
- **Array switching and reset, 50 uW, and drivers' own charge, 30 uW (tt, 40 MS/s, both sides): met.**
  - Measured: 0.620 pJ a side, so 1.24 pJ a conversion and 49.6 uW for both budget lines together.
  - The ideal monotonic array energy of code 512 is 149 Cu VREF^2 a side: 128 on the P side, 170 on the N
    side. With a floating-TOP reset, the return to VREF draws no net charge. That is 0.318 pJ, or 25.4 uW for
    both sides.
  - The rest, 0.30 pJ a side or 24 uW, is the drivers' own charge: gates and buffer crowbar from VDD (0.18 pJ)
    plus junctions and bottom-net wire from VREF (0.12 pJ).
- **Power-down current at fast: 0.12 uA a side, 0.24 uA for both sides.**
  - From VREF: the off NMOS of the final stages, 28 um at 1.88 nA/um.
  - From VDD: mainly the off PMOS of the second buffer inverters, 16.9 um at 4.25 nA/um.
  - Longer L on those PMOS would cut it if the channel needs it.
- **D inputs under 10 fF: met** (largest 6.5 fF, D4, at fast).
- **C_p (R2):** TOP wiring assumed 5 fF (4.5 fF at bcs). At fast the array is 0.992 pF, so 3% is 29.8 fF, and
  25.3 fF is left for the comparator input and the switch junction.

## Device data used (lv, l = 0.13 um, from an op at each corner)

| | tt | ss 85 C | ss -40 C | ff 85 C |
|---|---|---|---|---|
| NMOS triode (Vgs = VDD), ohm*um | 733 | 1061 | 924 | 712 |
| PMOS triode (Vsg = 1.0, well at source), ohm*um | 2588 | 3258 | 2977 | 2087 |
| NMOS Idsat, uA/um | 389 | 219 | 228 | 550 |
| PMOS Idsat, uA/um | 121 | 93 | 94 | 163 |

Off leakage at ff, 1.32 V, 85 C: 1.88 nA/um (NMOS) and 4.25 nA/um (PMOS), which agrees with the brief.

## Failures met on the way

In the project's failure notes (Design failures, section Capacitor array).
