"""The endpoint fit of a converter's DC transfer.

The straight line through the first and the last point (input x, code q) stands for the ideal converter with
the offset and gain the channel has (no trim: they are removed by this fit). Each point's error is its code
less the line's value at its input, in LSB (codes).
"""
import numpy as np


def endpoint_line(x, q):
    """Slope (codes per input unit) and intercept of the line through the first and last points."""
    x = np.asarray(x, dtype=float)
    q = np.asarray(q, dtype=float)
    if len(x) < 2 or x[-1] == x[0]:
        raise ValueError("the endpoint fit needs two points at different inputs")
    slope = (q[-1] - q[0]) / (x[-1] - x[0])
    return slope, q[0] - slope * x[0]


def endpoint_errors(x, q, line=None):
    """Errors q - (slope*x + intercept) in codes, with the endpoint line of (x, q) unless one is given."""
    slope, intercept = endpoint_line(x, q) if line is None else line
    return np.asarray(q, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)


def threshold_input(line, code):
    """Input at which the fitted transfer steps from code-1 to code.

    The endpoint codes are quantized, so the line through them runs about half an LSB below the converter's
    continuous transfer (which crosses code k at the threshold into k); the line reaches code - 0.5 there.
    """
    slope, intercept = line
    return (code - 0.5 - intercept) / slope
