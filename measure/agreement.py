"""Agreement of the model with the transistor chain: reading both sides and comparing.

Used by bench/agree.py. Every reader fails on a missing file, an unparsed line or a
missing code, so a broken run never gives a figure.
"""
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_chain(path, times):
    """Far end at each read time from the chain's wrdata file (time, far end, hold node,
    DAC output)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as err:
        raise MeasureError(f"unparsed line in {path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasureError(f"{path}: expected time, far end, hold node and DAC output columns")
    t, far = data[:, 0], data[:, 1]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    out = []
    for at in times:
        if not t[0] <= at <= t[-1]:
            raise MeasureError(f"{path} does not cover {at:.3e} s")
        out.append(float(np.interp(at, t, far)))
    return out


def differences_mv(model, chain):
    """model - chain of each code in mV, and the largest magnitude of them."""
    if len(model) != len(chain) or not model:
        raise MeasureError(f"{len(model)} model values against {len(chain)} chain values")
    diffs = [1e3 * (m - c) for m, c in zip(model, chain)]
    return diffs, max(abs(d) for d in diffs)


def read_model(path, codes):
    """Far end of each code from the model's result file (code, volts)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    found = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            try:
                code, volts = int(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: unparsed line") from None
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: unparsed line")
            found[code] = volts
    if sorted(found) != sorted(codes):
        raise MeasureError(f"{path}: codes {sorted(found)}, expected {sorted(codes)}")
    return [found[c] for c in codes]
