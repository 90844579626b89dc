"""Gray-level linearity (inl_lsb, min_step_lsb, dnl_lsb) of a 1024-code transfer.

The transfer file has one `code volts` line for each code 0..1023, in order. One LSB is
the endpoint line's step, (V(1023) - V(0)) / 1023. With --params, the model's parameter
file also gives the main string's segment sigma (seg_sigma_pct).
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.settling import MeasureError  # noqa: E402

CODES = 1024
SEGMENTS = 64


def read_transfer(path):
    """Volts of codes 0..1023 from a `code volts` file, or MeasureError."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if len(lines) != CODES:
        raise MeasureError(f"{path}: {len(lines)} codes, {CODES} expected")
    volts = np.empty(CODES)
    for n, ln in enumerate(lines):
        parts = ln.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{n + 1}: expected 'code volts'")
        try:
            code, v = int(parts[0]), float(parts[1])
        except ValueError as e:
            raise MeasureError(f"{path}:{n + 1}: not a number ({e})") from e
        if code != n:
            raise MeasureError(f"{path}:{n + 1}: code {code} where {n} belongs")
        if not math.isfinite(v):
            raise MeasureError(f"{path}:{n + 1}: value is not finite")
        volts[n] = v
    return volts


def lsb_of(volts):
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb > 0:
        raise MeasureError("the transfer falls from code 0 to the last code")
    return lsb


def inl(volts):
    """INL of each code against the endpoint line, in LSB."""
    volts = np.asarray(volts, float)
    lsb = lsb_of(volts)
    return (volts - volts[0]) / lsb - np.arange(len(volts))


def steps(volts):
    """Each step between adjacent codes, in LSB of the endpoint line (DNL is step - 1)."""
    volts = np.asarray(volts, float)
    return np.diff(volts) / lsb_of(volts)


def figures(volts):
    i = inl(volts)
    s = steps(volts)
    return {
        "inl_lsb": float(np.max(np.abs(i))),
        "min_step_lsb": float(np.min(s)),
        "dnl_lsb": float(np.max(np.abs(s - 1))),
    }


def read_taps(path):
    """The 65 main-string taps of a model parameter file (`tap k volts` lines)."""
    taps = {}
    try:
        with open(path) as f:
            text = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    for n, ln in enumerate(text, start=1):
        parts = ln.split()
        if not parts or parts[0] != "tap":
            continue
        if len(parts) != 3:
            raise MeasureError(f"{path}:{n}: expected 'tap index volts'")
        try:
            k, v = int(parts[1]), float(parts[2])
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: not a number ({e})") from e
        if not (0 <= k <= SEGMENTS) or k in taps or not math.isfinite(v):
            raise MeasureError(f"{path}:{n}: tap {parts[1]} out of range, repeated or not finite")
        taps[k] = v
    if len(taps) != SEGMENTS + 1:
        raise MeasureError(f"{path}: {len(taps)} taps, {SEGMENTS + 1} expected")
    return np.array([taps[k] for k in range(SEGMENTS + 1)])


def segment_sigma_pct(taps):
    """Sample standard deviation of the segments relative to their mean, in %."""
    seg = np.diff(np.asarray(taps, float))
    if np.any(seg <= 0):
        raise MeasureError("a main-string segment is not positive")
    return float(100 * np.std(seg / seg.mean(), ddof=1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("transfer", help="file of 1024 'code volts' lines")
    ap.add_argument("--params", help="model parameter file, for seg_sigma_pct")
    a = ap.parse_args(argv)
    try:
        out = figures(read_transfer(a.transfer))
        if a.params:
            out["seg_sigma_pct"] = segment_sigma_pct(read_taps(a.params))
    except MeasureError as e:
        print(f"linearity: error: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
