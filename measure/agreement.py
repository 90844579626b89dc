"""Agreement of the model with the transistor chain: reading both sides and comparing.

Used by bench/agree.py. Every reader fails on a missing file, an unparsed line, a value
that is not finite, or a missing or repeated point, so a broken run never gives a figure.
"""
import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_chain(path, times, column=1):
    """Far end at each read time from the chain's wrdata file (time, far end, hold node,
    DAC output); column 2 gives the hold node and 3 the DAC output instead."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as err:
        raise MeasureError(f"unparsed line in {path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasureError(f"{path}: expected time, far end, hold node and DAC output columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if column not in (1, 2, 3):
        raise MeasureError(f"no column {column} in the chain's file")
    t, far = data[:, 0], data[:, column]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    out = []
    for at in times:
        if not math.isfinite(at) or not t[0] <= at <= t[-1]:
            raise MeasureError(f"{path} does not cover {at:.3e} s")
        out.append(float(np.interp(at, t, far)))
    return out


def differences_mv(model, chain):
    """model - chain of each point in mV, and the largest magnitude of them."""
    if len(model) != len(chain) or not model:
        raise MeasureError(f"{len(model)} model values against {len(chain)} chain values")
    for side, values in (("model", model), ("chain", chain)):
        for k, v in enumerate(values):
            if not math.isfinite(v):
                raise MeasureError(f"{side} value {k} is {v!r}")
    diffs = [1e3 * (m - c) for m, c in zip(model, chain)]
    return diffs, max(abs(d) for d in diffs)


def worst_by_kind(diffs, kinds, expected):
    """Largest |difference| among the points of each kind; expected[kind] is the count of
    points that kind must have, and a kind outside it is an error."""
    if len(diffs) != len(kinds):
        raise MeasureError(f"{len(diffs)} differences against {len(kinds)} kinds")
    out = {}
    for kind, count in expected.items():
        here = [d for d, k in zip(diffs, kinds) if k == kind]
        if count < 1 or len(here) != count:
            raise MeasureError(f"{len(here)} {kind} points, expected {count}")
        if not all(math.isfinite(d) for d in here):
            raise MeasureError(f"a {kind} difference is not finite")
        out[kind] = max(abs(d) for d in here)
    stray = set(kinds) - set(expected)
    if stray:
        raise MeasureError(f"points of unknown kind {sorted(stray)}")
    return out


def read_model(path, codes):
    """Far end at each point from the model's result file, one 'point code volts' line
    a point; codes[k] is the code that point k must carry."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    found = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            try:
                point, code, volts = int(fields[0]), int(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: unparsed line") from None
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: unparsed line")
            if not math.isfinite(volts):
                raise MeasureError(f"{path}:{number}: {volts!r} is not a voltage")
            if point in found:
                raise MeasureError(f"{path}:{number}: point {point} repeated")
            if not 0 <= point < len(codes):
                raise MeasureError(f"{path}:{number}: no point {point}")
            if code != codes[point]:
                raise MeasureError(f"{path}:{number}: point {point} is code {code}, expected {codes[point]}")
            found[point] = volts
    if len(found) != len(codes):
        missing = sorted(set(range(len(codes))) - set(found))
        raise MeasureError(f"{path}: points {missing} missing")
    return [found[k] for k in range(len(codes))]
