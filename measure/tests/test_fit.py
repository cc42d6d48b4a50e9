"""Known-answer tests of the endpoint fit."""
import numpy as np
import pytest

from measure.fit import endpoint_errors, endpoint_line, threshold_input


def test_line_through_ends():
    slope, intercept = endpoint_line([-1.0, 0.0, 1.0], [10.0, 60.0, 110.0])
    assert slope == pytest.approx(50.0)
    assert intercept == pytest.approx(60.0)


def test_errors_of_a_bowed_transfer():
    x = np.linspace(-1, 1, 5)
    q = 100 * x + 3 * (1 - x ** 2)  # 3 codes of bow at the middle, none at the ends
    assert endpoint_errors(x, q) == pytest.approx([0, 2.25, 3, 2.25, 0])


def test_gain_and_offset_are_removed():
    x = np.linspace(-0.95, 0.95, 32)
    q = 0.97 * 512 * x + 7.0
    assert np.abs(endpoint_errors(x, q)).max() == pytest.approx(0.0, abs=1e-9)


def test_ideal_quantizer_stays_within_one_code():
    # An ideal quantizer with a gain error: floor(g*x + o) after the endpoint fit errs by less than 1 code.
    x = np.linspace(-0.95, 0.95, 32)
    q = np.floor(0.97 * 512 * (x + 1))
    assert np.abs(endpoint_errors(x, q)).max() < 1.0


def test_threshold_of_an_ideal_quantizer():
    # q = floor(512*(x+1)) steps into code k at x = k/512 - 1; the inputs sit at code centres.
    codes = np.array([25, 998])
    x = (codes + 0.5) / 512 - 1
    line = endpoint_line(x, codes)
    assert threshold_input(line, 768) == pytest.approx(768 / 512 - 1)
