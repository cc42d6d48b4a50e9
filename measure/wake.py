"""Figures of the wake bench (benches/wake.sp), from the waveforms it writes.

Architecture, "Wake and power-down"; design review R4. The deck raises EN three times (just before a track
edge, mid-track, mid-conversion) and drops it twice, once just before a capture edge and once just after a
rising CLK edge. Printed:

  first_error_lsb  largest difference between the first code flagged valid after each wake and the settled
                   code of the same constant input (D after the capture edge at 110 ns, three conversions
                   after wake 1)
  valid_ns         longest time from an EN rise to the next VALID rise (a wake that flags no word before EN
                   falls again counts its whole window, a lower bound, and leaves first_error_lsb unprinted)
  valid_off_max_v  highest VALID while EN is low (after the first 1 ns); VALID must stay cleared (R4)
  stale_valid      captures while EN is low, or before a wake's first complete conversion, that show VALID high
  bottom_plate_lsb the bottom plates at the first sampling instant after wake 1 (EN 30 ps before the track
                   edge, design review R9): the top-plate error their distance from VREF would leave, the sum
                   over the bits of (V(b_k) - VREF) * units_k / 512, in LSB (2.0 V / 1024) at the input, the
                   worse side
  top_headroom_v   VDD less the highest top plate, either side, from one period after the first wake to the
                   end of the run
                   (issue case on the late bottom-plate return: no device across the top plate sees more
                   than VDD)
"""
import os
import sys

import numpy as np

from .codes import codes_at
from .deck import main
from .waves import crossings, read_wrdata, value_at

PERIOD = 25e-9
FIRST_EDGE = 10e-9
STEADY_EDGE = 110e-9  # the capture edge whose code is the settled one
WAKES = 3


def post(run_dir, vdd):
    w = read_wrdata(os.path.join(run_dir, "wake.txt"))
    t = w["time"]
    v = lambda n: w[f"v({n})"]
    half = vdd / 2
    en_up = crossings(t, v("en"), half, +1)
    en_dn = crossings(t, v("en"), half, -1)
    valid_up = crossings(t, v("valid"), half, +1)
    if len(en_up) != WAKES or len(en_dn) != WAKES - 1:
        raise ValueError(f"EN rises {len(en_up)} and falls {len(en_dn)} times; the deck plans {WAKES} and {WAKES - 1}")
    dbits = [v(f"d{j}") for j in range(9, -1, -1)]
    steady = int(codes_at(t, dbits, [STEADY_EDGE + 3e-9], vdd)[0])
    lines = [f"wake: settled code {steady} (D after the capture edge at {STEADY_EDGE * 1e9:.0f} ns)"]

    first_err = []
    valid_ns = []
    unflagged = 0
    for k, tu in enumerate(en_up):
        end = en_dn[k] if k < len(en_dn) else t[-1]
        vu = valid_up[(valid_up > tu) & (valid_up < end)]
        if len(vu) == 0:
            # no word flagged while EN stayed high: valid_ns is at least the whole window (printed so), and
            # there is no first code to judge
            unflagged += 1
            valid_ns.append((end - tu) * 1e9)
            lines.append(f"wake: wake {k + 1}: VALID never rose in the {valid_ns[-1]:.2f} ns from EN rising at "
                         f"{tu * 1e9:.2f} ns; valid_ns counts that window, a lower bound")
            continue
        q = int(codes_at(t, dbits, [vu[0] + 2e-9], vdd)[0])
        first_err.append(abs(q - steady))
        valid_ns.append((vu[0] - tu) * 1e9)
        lines.append(f"wake: wake {k + 1}: EN up {tu * 1e9:.2f} ns, VALID up {vu[0] * 1e9:.2f} ns "
                     f"({valid_ns[-1]:.2f} ns), first flagged code {q} ({q - steady:+d} LSB)")

    # VALID while EN is low: from 1 ns (after the operating point) to each EN rise, and after each EN fall
    off = np.zeros_like(t, dtype=bool)
    edges = [(1e-9, en_up[0])] + [(en_dn[k], en_up[k + 1]) for k in range(len(en_dn))]
    for a, b in edges:
        off |= (t >= a + 1e-9) & (t <= b)
    valid_off_max = float(v("valid")[off].max())

    # captures that must not be flagged: every rising CLK edge while EN is low and the first edge after each
    # wake (its conversion began before EN rose, or EN had not yet been synchronised)
    stale = 0
    clk_up = crossings(t, v("clk"), half, +1)
    for tc in clk_up:
        if tc + 2e-9 > t[-1]:
            continue
        was_on = [tu for tu in en_up if tu < tc]
        low_now = any(a <= tc <= b for a, b in edges)
        just_woke = was_on and (tc - max(was_on)) < PERIOD
        if low_now or just_woke:
            if value_at(t, v("valid"), tc + 2e-9)[0] > half:
                stale += 1
                lines.append(f"wake: VALID high after the edge at {tc * 1e9:.2f} ns, which must not be flagged")

    # R9: the bottom plates at the sampling instant that ends wake 1's first track phase (CLK falling)
    clk_dn = crossings(t, v("clk"), half, -1)
    t_smp = clk_dn[clk_dn > en_up[0]][0]
    vref = value_at(t, v("vref"), t_smp)[0]
    bp = []
    for side in ("p", "n"):
        err = sum((value_at(t, v(f"xch.xcore.xa{side}.b{k}"), t_smp)[0] - vref) * 2 ** k / 512 for k in range(9))
        bp.append(abs(err) / (2.0 / 1024))
    lines.append(f"wake: bottom plates at the first sampling instant after wake 1 ({t_smp * 1e9:.2f} ns): top-plate "
                 f"error {bp[0]:.4f} LSB (P side), {bp[1]:.4f} LSB (N side)")

    # from one period after the first wake (after its first track phase): before that, the held plates sit where
    # the operating point left a node that only leakage defines (1.23 V at the slow corner, above VDD, which
    # no node of the channel can drive: a solver artefact, not a stress), until the first track replaces it
    after = t >= en_up[0] + PERIOD
    topp, topn = v("xch.xcore.topp")[after], v("xch.xcore.topn")[after]
    top_max = max(float(topp.max()), float(topn.max()))
    lines.append(f"wake: highest top plate {top_max:.4f} V, lowest {min(topp.min(), topn.min()):.4f} V")
    for s in lines:
        print(s)
    if unflagged:
        print(f"wake: {unflagged} of {WAKES} wakes flagged no word: first_error_lsb is not measured")
    else:
        print(f"first_error_lsb = {max(first_err)}")
    print(f"valid_ns = {max(valid_ns):.6g}")
    print(f"valid_off_max_v = {valid_off_max:.6g}")
    print(f"stale_valid = {stale}")
    print(f"bottom_plate_lsb = {max(bp):.6g}")
    print(f"top_headroom_v = {vdd - top_max:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:], "wake", post)
