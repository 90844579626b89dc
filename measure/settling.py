"""Settling and level measurements on sampled bench waveforms."""
import math

import numpy as np

LSB_V = 3.9 / 1024  # one LSB: (VREFH - VREFL) / 1024, 3.81 mV
VREFL = 0.3


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


def ideal_v(code):
    """Ideal DAC voltage of a 10-bit code: VREFL + code * LSB."""
    if not (0 <= int(code) <= 1023) or int(code) != code:
        raise MeasureError(f"code {code!r} is not a 10-bit code")
    return VREFL + LSB_V * code


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array}; the first column is the scale (time or frequency). Any row
    that does not hold one number per name raises MeasureError.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: not a number ({e})") from e
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    out = {name: data[:, i] for i, name in enumerate(names)}
    if len(out) != len(names):
        raise MeasureError(f"{path}: a vector name repeats")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return out


def vector(data, name):
    """The vector `name` of a read record, or MeasureError naming what is there."""
    if name not in data:
        raise MeasureError(f"no vector {name!r}; have {sorted(data)}")
    return data[name]


def edges(t, v, level, rising=True):
    """Times at which v crosses `level` upwards (rising) or downwards, interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    out = []
    for i in idx:
        v0, v1 = v[i], v[i + 1]
        frac = (level - v0) / (v1 - v0)
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return out


def value_at(t, v, t_at):
    """v at time t_at by linear interpolation; t_at must lie inside the record."""
    t = np.asarray(t, float)
    if not (t[0] <= t_at <= t[-1]):
        raise MeasureError(f"time {t_at:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return float(np.interp(t_at, t, v))


def settle_time(t, v, t0, t1, target, tol):
    """Time from t0 until v enters and stays within target +/- tol, up to t1.

    Returns the settling time in seconds (0 if v is inside the band all through
    [t0, t1]). Raises MeasureError if v is outside the band at t1 (never settled in the
    window) or the window is outside the record.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is outside the record")
    if abs(value_at(t, v, t1) - target) > tol:
        raise MeasureError(f"not within {tol*1e3:.3g} mV of {target:.4f} V by {t1:.4g} s")
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    out = np.abs(vs - target) > tol
    if not np.any(out):
        return 0.0
    i = int(np.nonzero(out)[0][-1])
    # interpolate the last exit of the band between sample i (outside) and i+1 (inside)
    if i + 1 >= len(ts):
        return t1 - t0
    e0 = abs(vs[i] - target) - tol
    e1 = abs(vs[i + 1] - target) - tol
    frac = e0 / (e0 - e1) if e0 != e1 else 1.0
    return float(ts[i] + frac * (ts[i + 1] - ts[i]) - t0)


def last_exit(t, v, t0, t1, target, tol):
    """Time from t0 at which v last leaves target +/- tol before t1, or None when v is
    outside the band at t1 (never settled in the window).

    Unlike settle_time, an unsettled window is an answer here, so that a caller can give a
    failing figure for it; a window outside the record still raises MeasureError.
    """
    t = np.asarray(t, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is outside the record")
    if abs(value_at(t, v, t1) - target) > tol:
        return None
    return settle_time(t, v, t0, t1, target, tol)


def worst_abs(values):
    """The value of largest magnitude, sign kept; MeasureError on an empty list."""
    vals = list(values)
    if not vals:
        raise MeasureError("no values to take the worst of")
    for x in vals:
        if not math.isfinite(x):
            raise MeasureError(f"value {x!r} is not finite")
    return max(vals, key=abs)
