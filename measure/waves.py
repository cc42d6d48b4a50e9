"""Reading ngspice waveforms written by `wrdata` with `wr_singlescale` and `wr_vecnames` set."""
import numpy as np


def read_wrdata(path):
    """Return {name: array} from an ngspice wrdata file with one time column and a header line.

    The header names each column as ngspice does (time, v(clk), ...); names are kept as written, lower case.
    A file with no data rows, or rows of another width than the header, is an error.
    """
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] == 0:
        raise ValueError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns, header names {len(header)}")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def crossings(t, v, level, direction):
    """Times at which v crosses level, by linear interpolation between samples.

    direction is +1 for rising, -1 for falling crossings. A sample exactly at the level counts once, on the
    side it leaves towards.
    """
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for k in idx:
        rising = above[k + 1]
        if (direction > 0) != bool(rising):
            continue
        v0, v1 = v[k], v[k + 1]
        frac = 0.0 if v1 == v0 else (level - v0) / (v1 - v0)
        out.append(t[k] + frac * (t[k + 1] - t[k]))
    return np.array(out)


def value_at(t, v, when):
    """v at time(s) when, by linear interpolation; a time outside the record is an error."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.min() < t[0] or when.max() > t[-1]:
        raise ValueError(f"time {when.min()}..{when.max()} outside the record {t[0]}..{t[-1]}")
    return np.interp(when, t, v)
