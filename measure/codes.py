"""Code extraction from simulated bit waveforms.

Codes are offset binary, as the channel gives them: bit 9 is the first decision (weight 512), bit 0 the last
(weight 1); 0 is the most negative differential input, 1023 the most positive.
"""
import numpy as np

from .waves import value_at


def bits_to_code(bits):
    """Integer code from a sequence of bits, most significant (bit 9) first."""
    code = 0
    for b in bits:
        code = 2 * code + int(bool(b))
    return code


def codes_at(t, bit_waves, times, vdd, margin=0.2):
    """Codes read from bit waveforms at the given times.

    bit_waves: list of arrays, most significant first. A bit is 1 above vdd/2 and 0 below. A bit within
    margin*vdd of vdd/2 at a reading time is undecided, which is an error (never read as 0 or 1).
    Returns an integer array, one code a time.
    """
    times = np.atleast_1d(times)
    lo, hi = vdd * (0.5 - margin), vdd * (0.5 + margin)
    levels = np.array([value_at(t, w, times) for w in bit_waves])  # bits x times
    undecided = (levels > lo) & (levels < hi)
    if undecided.any():
        k, j = np.argwhere(undecided)[0]
        raise ValueError(f"bit {len(bit_waves) - 1 - k} undecided ({levels[k, j]:.3f} V) at t = {times[j]:.4e} s")
    bits = levels > vdd / 2
    weights = 2 ** np.arange(len(bit_waves) - 1, -1, -1)
    return (weights[:, None] * bits).sum(axis=0).astype(int)
