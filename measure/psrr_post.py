"""Rejection at 100 kHz (psrr_db, psrr_tie_delta_db) from psrr.dat of the psrr benches."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.settling import MeasureError, read_wrdata, vector  # noqa: E402

F_ROW = 100e3


def rejection_db(freq, out, supply, f=F_ROW):
    freq = np.asarray(freq, float)
    if not (freq[0] <= f <= freq[-1]):
        raise MeasureError(f"the record {freq[0]:.3g}..{freq[-1]:.3g} Hz does not span {f:.3g} Hz")
    if np.any(np.asarray(supply) <= 0) or np.any(np.asarray(out) < 0):
        raise MeasureError("magnitudes must be positive")
    if np.any(np.asarray(out) == 0):
        raise MeasureError("an output magnitude of zero: the path is cut, not measured")
    gain_db = 20 * np.log10(np.asarray(out, float) / np.asarray(supply, float))
    g = float(np.interp(math.log10(f), np.log10(freq), gain_db))
    return -g


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "psrr.dat"))
    a = ap.parse_args(argv)
    try:
        d = {k.lower(): v for k, v in read_wrdata(a.data).items()}
        f = vector(d, "frequency")
        p1 = rejection_db(f, vector(d, "out"), vector(d, "vdda"))
        p10 = rejection_db(f, vector(d, "out10g"), vector(d, "vdda"))
    except MeasureError as e:
        print(f"psrr_post: error: {e}", file=sys.stderr)
        return 1
    print(f"psrr_db = {p1:.3f}")
    print(f"psrr_tie_delta_db = {abs(p10 - p1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
