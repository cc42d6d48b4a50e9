"""Known-answer tests of code extraction."""
import numpy as np
import pytest

from measure.codes import bits_to_code, codes_at
from measure.waves import crossings


def test_bits_to_code_known_words():
    assert bits_to_code([0] * 10) == 0
    assert bits_to_code([1] * 10) == 1023
    assert bits_to_code([1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 512
    assert bits_to_code([1, 0, 1, 0, 0, 1, 1, 0, 0, 1]) == 665


def bit_waves_for(codes, tper, vdd, n=10):
    """Ten ideal bit waveforms holding each code for one period, with 50 ps edges."""
    t = [0.0]
    waves = [[0.0] for _ in range(n)]
    for k, c in enumerate(codes):
        t0 = k * tper
        t += [t0 + 50e-12, t0 + tper]
        for b in range(n):
            level = vdd if (c >> (n - 1 - b)) & 1 else 0.0
            waves[b] += [level, level]
    return np.array(t), [np.array(w) for w in waves]


def test_codes_at_reads_each_period():
    codes = [0, 1023, 512, 665, 1, 1022]
    t, waves = bit_waves_for(codes, 25e-9, 1.2)
    times = np.arange(len(codes)) * 25e-9 + 12e-9
    assert list(codes_at(t, waves, times, 1.2)) == codes


def test_codes_at_refuses_an_undecided_bit():
    t, waves = bit_waves_for([512], 25e-9, 1.2)
    waves[3][:] = 0.6  # bit 6 sits at mid-supply
    with pytest.raises(ValueError, match="undecided"):
        codes_at(t, waves, [12e-9], 1.2)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.5, +1) == pytest.approx([0.5])
    assert crossings(t, v, 0.5, -1) == pytest.approx([2.5])
