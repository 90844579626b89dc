"""Synthetic slice records: the line schedule with exponentially settling far ends."""
import numpy as np

from measure.settling import ideal_v

T = 50e-9
LINE = 109 * T
T_EN = 0.1e-6
T0 = 1.0e-6   # start of line 1
OPEN_DELAY = 8e-9


def schedule(nlines, t0=T0):
    """(col, line, t_close, t_open) for every column event."""
    ev = []
    for n in range(nlines):
        s = t0 + n * LINE
        for k in range(1, 5):
            ta = s + (0.5 + 2 * (k - 1)) * T
            ev.append((2 * k - 1, n + 1, ta, ta + 50.5 * T))
            tb = s + (51.5 + 2 * (k - 1)) * T
            tb_open = s + LINE + (0.5 + 2 * (k - 1)) * T - 0.5 * T
            ev.append((2 * k, n + 1, tb, tb_open))
    return ev


def record(lines, tau=200e-9, taus=None, offsets=None, pedestals=None, dt=5e-9, t0=T0):
    """A dict of vectors like slice.dat. taus[(col, line)] overrides tau; offsets adds a
    settled error (V) to an event; pedestals adds a step (V) when an event's switch opens;
    t0 is the start of line 1."""
    taus = taus or {}
    offsets = offsets or {}
    pedestals = pedestals or {}
    nl = len(lines)
    t_end = t0 + nl * LINE + 0.2e-6
    t = np.arange(0, t_end, dt)
    data = {"time": t, "v(en)": np.where(t >= T_EN, 1.8, 0.0)}
    ev = schedule(nl, t0)
    for k in range(1, 5):
        for name, col in ((f"v(outa{k})", 2 * k - 1), (f"v(outb{k})", 2 * k)):
            sel = np.zeros_like(t)
            for c, n, tc, to in ev:
                if c == col:
                    sel[(t >= tc) & (t < to)] = 1.8
            data[name] = sel
    for col in range(1, 9):
        far = np.zeros_like(t)
        v = 0.0
        evs = [e for e in ev if e[0] == col]
        for i, (c, n, tc, to) in enumerate(evs):
            target = ideal_v(lines[n - 1][col - 1]) + offsets.get((col, n), 0.0)
            tau_e = taus.get((col, n), tau)
            t_next = evs[i + 1][2] if i + 1 < len(evs) else t_end + 1
            on = (t >= tc) & (t < to)
            far[on] = target + (v - target) * np.exp(-(t[on] - tc) / tau_e)
            v_open = target + (v - target) * np.exp(-(to - tc) / tau_e)
            hold = (t >= to) & (t < t_next)
            far[hold] = v_open
            # the switch itself opens a shifter's delay after its select line
            far[hold & (t >= to + OPEN_DELAY)] += pedestals.get((col, n), 0.0)
            v = v_open + pedestals.get((col, n), 0.0)
        first = evs[0][2]
        far[t < first] = 0.0
        data[f"v(far{col})"] = far
    return data


def write(path, data):
    names = list(data)
    arr = np.column_stack([data[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in arr:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


P = [1023, 0] * 4
PB = [0, 1023] * 4
DISTINCT = [15, 1008, 255, 767, 512, 16, 1023, 0]
LINES = [P, PB, P, DISTINCT]
