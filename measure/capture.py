"""Retiming capture check of the power bench (benches/power.sp), design review R3.

At each rising CLK from the third on (the first two conversions start before the enable is synchronised), D
read 3 ns after the edge must equal B read 1 ns before it, and VALID must be high. Printed:

  retime_errors    edges where D differs from B or VALID is low
  retime_edges     edges checked
"""
import os
import sys

from .codes import codes_at
from .deck import main
from .waves import crossings, read_wrdata, value_at

SKIP_EDGES = 2


def post(run_dir, vdd):
    w = read_wrdata(os.path.join(run_dir, "power_capture.txt"))
    t = w["time"]
    half = vdd / 2
    edges = [e for e in crossings(t, w["v(clk)"], half, +1) if e + 3e-9 <= t[-1]][SKIP_EDGES:]
    if not edges:
        raise ValueError("no rising CLK edge to check")
    bbits = [w[f"v(b{j})"] for j in range(9, -1, -1)]
    dbits = [w[f"v(d{j})"] for j in range(9, -1, -1)]
    errors = 0
    for e in edges:
        qb = int(codes_at(t, bbits, [e - 1e-9], vdd)[0])
        qd = int(codes_at(t, dbits, [e + 3e-9], vdd)[0])
        valid = value_at(t, w["v(valid)"], e + 3e-9)[0] > half
        ok = qb == qd and valid
        errors += 0 if ok else 1
        print(f"capture: edge {e * 1e9:.2f} ns: B {qb}, D {qd}, VALID {int(valid)}" + ("" if ok else "  (error)"))
    print(f"retime_errors = {errors}")
    print(f"retime_edges = {len(edges)}")


if __name__ == "__main__":
    main(sys.argv[1:], "capture", post)
