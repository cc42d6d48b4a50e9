"""Figures of the loop's block bench (benches/loop.sp), from the waveforms it writes.

Architecture, "Timing budget"; design review L2, V2, V3. The loop and the register convert three inputs with an
ideal comparator whose decision takes 0.45 ns and whose reset takes 0.15 ns (the budget's), so every other
delay of a decision is the loop's or the register's. Printed, worst over the three conversions:

  spare_ns         least time from DONE (the tenth capture) to the next rising CLK (negative where DONE comes
                   after it)
  first_clkc_ns    CLK falling to the first CLKC rise (the start: RST released, the switch-off replica)
  rdy_ns           a comparator output rising (VDD/2) to RDY rising
  capture_ns       RDY rising to ACK falling (the register's capture and its ACK domino; ACK is active low)
  offpath_ns       ACK falling to CLKC falling (the off-path: the comparator's reset starts)
  onpath_short_ns  RDY falling to the next CLKC rise, on the short tap (STEP high, steps of 16 units and less)
  onpath_long_ns   ACK falling to the next CLKC rise, on the long tap (STEP low, steps of 256 to 32 units)
  decision_ns      longest time between two CLKC rises of a conversion
  code_errors      conversions whose code is not the ideal one (the ideal comparator makes none)
"""
import os
import sys

import numpy as np

from .codes import codes_at
from .deck import main
from .waves import crossings, read_wrdata, value_at

PERIOD = 25e-9
TRACK = 6e-9
T_FIRST = 10e-9
INPUTS = [0.0, 0.3, -0.3, 0.0001]   # one settling conversion, then the three judged ones
SETTLE = 1
VREF = 1.0


def ideal_code(vin):
    """Code of an exact 10-bit converter with the bench's ideal array: the last code whose threshold is met."""
    return int(min(1023, max(0, np.floor((vin + VREF) / (2 * VREF / 1024)))))


def post(run_dir, vdd):
    w = read_wrdata(os.path.join(run_dir, "loop.txt"))
    t = w["time"]
    v = lambda n: w[f"v({n})"]
    half = vdd / 2
    ed = {n: (crossings(t, v(n), half, +1), crossings(t, v(n), half, -1))
          for n in ("clk", "clkc", "rdy", "ack", "done", "outp", "outn")}
    out_up = np.sort(np.concatenate([ed["outp"][0], ed["outn"][0]]))
    bbits = [v(f"b{j}") for j in range(9, -1, -1)]
    fig = {k: [] for k in ("spare", "first", "rdy", "cap", "off", "on_s", "on_l", "dec")}
    code_errors = 0
    lines = []
    for i in range(SETTLE, len(INPUTS)):
        t_trk = T_FIRST + i * PERIOD
        t_smp, t_next = t_trk + TRACK, t_trk + PERIOD
        # a conversion may run past the next rising CLK (a negative spare): its events are looked for up to
        # 5 ns beyond it, and only its own ten decisions are taken
        win = lambda e: e[(e > t_smp - 0.3e-9) & (e < t_next + 5e-9)]
        cu, cd = win(ed["clkc"][0])[:10], win(ed["clkc"][1])
        ru, rd = win(ed["rdy"][0]), win(ed["rdy"][1])
        au = win(ed["ack"][1])    # the capture: ACK falls
        du = win(ed["done"][0])
        ou = win(out_up)
        clk_dn = ed["clk"][1][(ed["clk"][1] > t_trk) & (ed["clk"][1] < t_next)]
        if len(du) == 0 or len(cu) != 10 or len(clk_dn) == 0:
            raise ValueError(f"conversion {i}: {len(cu)} CLKC rises, DONE {'seen' if len(du) else 'not seen'}")
        fig["spare"].append((t_next - du[0]) * 1e9)
        fig["first"].append((cu[0] - clk_dn[0]) * 1e9)
        fig["dec"].append(np.diff(cu).max() * 1e9)
        for k in range(10):
            # the k-th decision: output up, RDY up, ACK up, CLKC down, RDY down, next CLKC up
            o = ou[ou > cu[k]][0]
            r = ru[ru > o][0]
            fig["rdy"].append((r - o) * 1e9)
            a = au[au > r - 0.05e-9][0]
            fig["cap"].append((a - r) * 1e9)
            if k == 9:
                continue
            c_dn = cd[cd > a][0]
            fig["off"].append((c_dn - a) * 1e9)
            r_dn = rd[rd > c_dn][0]
            step_hi = value_at(t, v("step"), a + 0.05e-9)[0] > half
            if step_hi:
                fig["on_s"].append((cu[k + 1] - r_dn) * 1e9)
            else:
                fig["on_l"].append((cu[k + 1] - a) * 1e9)
        q = int(codes_at(t, bbits, [t_next - 50e-12], vdd)[0])
        want = ideal_code(INPUTS[i])
        if q != want:
            code_errors += 1
        lines.append(f"loop: conversion {i}: input {INPUTS[i]:+.4f} V, code {q} (ideal {want}), DONE "
                     f"{(du[0] - clk_dn[0]) * 1e9:.3f} ns after CLK falls, spare {fig['spare'][-1]:.3f} ns")
    for s in lines:
        print(s)
    names = {"spare": ("spare_ns", min), "first": ("first_clkc_ns", max), "rdy": ("rdy_ns", max),
             "cap": ("capture_ns", max), "off": ("offpath_ns", max), "on_s": ("onpath_short_ns", max),
             "on_l": ("onpath_long_ns", max), "dec": ("decision_ns", max)}
    for k, (name, pick) in names.items():
        if not fig[k]:
            raise ValueError(f"{name}: no event measured")
        print(f"{name} = {pick(fig[k]):.6g}")
    print(f"code_errors = {code_errors}")


if __name__ == "__main__":
    main(sys.argv[1:], "loop", post)
