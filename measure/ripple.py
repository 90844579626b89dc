"""Rejection of a 100 kHz VDDA ripple at the far end, from the ripple bench's record.

Amplitudes are fitted over whole periods only, with a cubic baseline and the tone's second
and third harmonics beside the tone, so that a slow drift of the held node or a distorted
ripple does not leak into it.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.settling import MeasureError, read_wrdata, vector  # noqa: E402

F_RIPPLE = 100e3
MIN_PERIODS = 2
POINTS_PER_PERIOD = 200
BASELINE_ORDER = 3
HARMONICS = 3


def whole_periods(t, freq, t_start):
    """The window [t_end - N/freq, t_end] of the most whole periods after t_start."""
    t = np.asarray(t, float)
    if freq <= 0 or not math.isfinite(freq):
        raise MeasureError(f"frequency {freq!r} is not positive")
    if not (t[0] <= t_start < t[-1]):
        raise MeasureError(f"start {t_start:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    n = int(math.floor((t[-1] - t_start) * freq + 1e-9))
    if n < MIN_PERIODS:
        raise MeasureError(f"{n} whole periods of {freq:.4g} Hz after {t_start:.4g} s, need {MIN_PERIODS}")
    return t[-1] - n / freq, t[-1], n


def tone(t, v, freq, t_start):
    """Amplitude and phase of the freq component of v over whole periods after t_start.

    Returns (amplitude, phase, periods) with v ~ amplitude * sin(2 pi freq t + phase)
    on top of a cubic baseline and the tone's second and third harmonics, over the last
    `periods` whole periods of the record.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value records differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    # ngspice can repeat a time point at a breakpoint: keep the last value of each
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    t_a, t_b, n = whole_periods(t, freq, t_start)
    inside = (t >= t_a) & (t <= t_b)
    step = np.max(np.diff(t[max(int(np.argmax(inside)) - 1, 0):]))
    if step > 1 / (20 * freq):
        raise MeasureError(f"time step {step:.3g} s is too coarse for {freq:.4g} Hz")
    grid = t_a + np.arange(n * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * freq)
    y = np.interp(grid, t, v)
    x = 2 * (grid - t_a) / (t_b - t_a) - 1
    w = 2 * math.pi * freq * grid
    columns = [np.sin(w), np.cos(w)]
    columns += [x ** k for k in range(BASELINE_ORDER + 1)]
    for h in range(2, HARMONICS + 1):
        columns += [np.sin(h * w), np.cos(h * w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    s, c = coef[0], coef[1]
    return float(math.hypot(s, c)), float(math.atan2(c, s)), n


def rejection_db(supply_amplitude, out_amplitude):
    """20 log10(supply / out). A zero or non-finite amplitude is an error."""
    for name, a in (("supply", supply_amplitude), ("output", out_amplitude)):
        if not math.isfinite(a) or a <= 0:
            raise MeasureError(f"{name} amplitude {a!r} cannot give a rejection")
    return 20 * math.log10(supply_amplitude / out_amplitude)


def analyse(data, freq, t_start):
    data = {k.lower().removeprefix("v(").removesuffix(")"): x for k, x in data.items()}
    t = vector(data, "time")
    a_in, p_in, n = tone(t, vector(data, "vdda"), freq, t_start)
    a_out, p_out, _ = tone(t, vector(data, "far"), freq, t_start)
    phase = math.degrees(math.remainder(p_out - p_in, 2 * math.pi))
    return {
        "ripple_psrr_db": rejection_db(a_in, a_out),
        "ripple_vdda_mv": a_in * 1e3,
        "ripple_far_uv": a_out * 1e6,
        "ripple_phase_deg": phase,
        "ripple_periods": n,
        "window": (t[-1] - n / freq, t[-1]),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ripple.dat"))
    ap.add_argument("--freq", type=float, default=F_RIPPLE)
    ap.add_argument("--start", type=float, required=True, help="end of settling, in seconds")
    a = ap.parse_args(argv)
    try:
        res = analyse(read_wrdata(a.data), a.freq, a.start)
    except MeasureError as e:
        print(f"ripple: error: {e}", file=sys.stderr)
        return 1
    t_a, t_b = res["window"]
    print(f"ripple: {res['ripple_periods']} whole periods of {a.freq/1e3:g} kHz, "
          f"{t_a*1e6:.3f} to {t_b*1e6:.3f} us")
    for name in ("ripple_psrr_db", "ripple_vdda_mv", "ripple_far_uv", "ripple_phase_deg", "ripple_periods"):
        print(f"{name} = {res[name]:.4f}" if name != "ripple_periods" else f"{name} = {res[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
