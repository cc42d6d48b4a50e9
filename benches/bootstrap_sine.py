"""Post-processing of bootstrap_sine: sampled differential values against the ideal input.

Reads $SIGNOFF_DIR/sine.txt (time, V(topp) - V(topn)) written by the deck. For k = 2 .. 65 the held value is
taken at t_k + 1 ns, where t_k = 6.0 ns + k * 25 ns is CLKS falling (the sampling instant). The samples are
fitted by least squares to a*sin(w t_k) + b*cos(w t_k) + c: gain and delay (a, b), which an endpoint fit or the
sample clock take up, and offset (c). Definitions:
  sample_sndr_db   = 10 log10( (a^2 + b^2)/2 / mean(residual^2) )
  sample_error_lsb = max |residual| / (2.0 V / 1024)
"""
import os
import sys

import numpy as np

F_IN = 31 / 64 * 40e6
T_S = 25e-9
LSB = 2.0 / 1024


def samples(path):
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
    k = np.arange(2, 66)
    tk = 6.0e-9 + k * T_S
    return tk, np.interp(tk + 1e-9, t, v)


def fit(tk, y):
    w = 2 * np.pi * F_IN
    basis = np.column_stack([np.sin(w * tk), np.cos(w * tk), np.ones_like(tk)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coef, y - basis @ coef


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine.txt")
    if not os.path.exists(path):
        print("bootstrap_sine.py: no sine.txt", file=sys.stderr)
        return 1
    tk, y = samples(path)
    coef, res = fit(tk, y)
    signal = (coef[0] ** 2 + coef[1] ** 2) / 2
    sndr = 10 * np.log10(signal / np.mean(res ** 2))
    print(f"sample_amplitude_v = {np.hypot(coef[0], coef[1]):.6f}")
    print(f"sample_sndr_db = {sndr:.3f}")
    print(f"sample_error_lsb = {np.max(np.abs(res)) / LSB:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
