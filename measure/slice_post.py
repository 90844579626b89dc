"""Slice-bench figures from slice.dat.

An odd column is also read at the end of its line, after its switch opened, because the
opening switch's charge lands on the floating column. A column that never settles gets
999 us. Any missing vector, garbled row or event that cannot be found fails the script.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.settling import (MeasureError, edges, ideal_v, last_exit, read_wrdata,  # noqa: E402
                              value_at, vector, worst_abs)

T_CLK = 50e-9
T_LINE = 109 * T_CLK    # one line
T_DRIVE = 2.5e-6        # drive and function rows read the far end 2.5 us after closing
TOL = 10e-3             # 10 mV band
GUARD = 1e-9            # read a column this long before its select line moves
T_WAKE = 15e-6          # the wake row's limit, the end of its window
NEVER = 999e-6          # settling or wake time of a column that never settles

FIGURES = ("wake_us", "drive_err_mv", "settle_us", "func_err_mv", "float_step_mv", "buffer_spread_mv")


def read_lines(path):
    """The bench's lines of eight codes, column 1 first; '#' starts a comment."""
    lines = []
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    for n, raw in enumerate(text.splitlines(), start=1):
        body = raw.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) != 8:
            raise MeasureError(f"{path}:{n}: {len(body)} codes, a line has 8")
        try:
            codes = [int(x) for x in body]
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: {e}") from e
        for c in codes:
            ideal_v(c)  # raises on a code out of range
        lines.append(codes)
    if len(lines) < 4:
        raise MeasureError(f"{path}: {len(lines)} lines, the slice bench needs 4")
    return lines


def normalise(data):
    """Vector names without the v( ) wrapper, in lower case."""
    out = {}
    for k, v in data.items():
        name = k.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        out[name] = v
    return out


def column_events(data, lines):
    """Every switch-closing event of each column, with its line, code and window.

    Column 2k-1 is driven through out_a of buffer k (sel line outa<k>), column 2k
    through out_b (outb<k>). The n-th closing of a column belongs to line n.
    """
    t = vector(data, "time")
    events = []
    for col in range(1, 9):
        k = (col + 1) // 2
        sel = vector(data, f"outa{k}" if col % 2 else f"outb{k}")
        hi = float(sel.max())
        if hi <= 0.5:
            raise MeasureError(f"select line of column {col} never goes high")
        ups = edges(t, sel, hi / 2, rising=True)
        downs = edges(t, sel, hi / 2, rising=False)
        if len(ups) < len(lines):
            raise MeasureError(f"column {col}: {len(ups)} switch closings, the lines need {len(lines)}")
        for n in range(len(lines)):
            tc = ups[n]
            nxt = ups[n + 1] if n + 1 < len(ups) else None
            opened = [d for d in downs if d > tc]
            t_open = opened[0] if opened else None
            events.append({"col": col, "line": n + 1, "code": lines[n][col - 1],
                           "prev": lines[n - 1][col - 1] if n else None,
                           "t_close": tc, "t_next": nxt, "t_open": t_open})
    return events


def buffer_prev_level(ev, lines):
    """The code that this column's buffer held just before the event (its other column's
    last code), or None before the first line."""
    col, n = ev["col"], ev["line"]
    if col % 2:      # odd column: the buffer last drove the even column of line n-1
        return lines[n - 2][col] if n >= 2 else None
    return lines[n - 1][col - 2]  # even column: the buffer drove the odd one this line


def measure_event(t, far, ev, lines, t_line_start):
    """Error at 2.5 us, worst error (with the odd column's at line end), settling time,
    floating step and kind of one event."""
    target = ideal_v(ev["code"])
    t_read = ev["t_close"] + T_DRIVE
    err_drive = value_at(t, far, t_read) - target
    errs = [err_drive]

    # window in which the column must stay settled
    t_end = t_line_start + T_LINE
    if ev["t_next"] is not None:
        t_end = min(t_end, ev["t_next"] - GUARD)
    t_end = min(t_end, t[-1])
    if ev["col"] % 2:
        errs.append(value_at(t, far, t_end) - target)

    # settling while driven: an odd column until its switch opens, an even one to line end
    t_driven = t_end
    if ev["col"] % 2 and ev["t_open"] is not None:
        t_driven = min(t_driven, ev["t_open"])
    st = last_exit(t, far, ev["t_close"], t_driven, target, TOL)
    if st is None:
        st = NEVER

    # floating column: from just before its switch opens to just before it closes again
    step = None
    if ev["t_open"] is not None:
        t_float_end = ev["t_next"] - GUARD if ev["t_next"] is not None else t[-1]
        if t_float_end > ev["t_open"]:
            step = value_at(t, far, t_float_end) - value_at(t, far, ev["t_open"] - GUARD)

    prev_col = ev["prev"]
    up = None if prev_col is None else ev["code"] > prev_col
    bprev = buffer_prev_level(ev, lines)
    still = bprev is not None and bprev == ev["code"]
    kind = ("first" if up is None else ("rise" if up else ("fall" if ev["code"] < prev_col else "hold")))
    kind += "/still-buffer" if still else "/moving-buffer"
    return {"drive": err_drive, "err": worst_abs(errs), "settle": st, "step": step, "kind": kind}


def wake_time(t, far1, t_en, first):
    """From en rising to column 1's last exit of the 10 mV band of its first code, up to
    en + 15 us or its second closing; NEVER when it is outside the band there."""
    t_stop = t_en + T_WAKE
    if first["t_next"] is not None:
        t_stop = min(t_stop, first["t_next"] - GUARD)
    elif t_stop > t[-1]:
        raise MeasureError(f"the record ends {(t[-1] - t_en)*1e6:.2f} us after en, "
                           f"before the wake window and before column 1 closes again")
    if first["t_close"] >= t_stop:
        return NEVER
    st = last_exit(t, far1, t_en, t_stop, ideal_v(first["code"]), TOL)
    return NEVER if st is None else st


def buffer_spread(results):
    """Largest spread (max - min) of the 2.5 us error over the four buffers, among the
    groups of one parity in one line of lines 2 and 3."""
    spreads = []
    for line in (2, 3):
        for parity in (1, 0):
            group = [r for r in results if r["ev"]["line"] == line and r["ev"]["col"] % 2 == parity]
            if len(group) != 4:
                raise MeasureError(f"line {line}: {len(group)} columns of one parity, need 4")
            if len({(r["ev"]["code"], r["ev"]["prev"]) for r in group}) != 1:
                raise MeasureError(f"line {line}: the four columns of one parity step between "
                                   f"different codes, so their buffers cannot be compared")
            errs = [r["drive"] for r in group]
            spreads.append(max(errs) - min(errs))
    return max(spreads)


def analyse(data, lines):
    data = normalise(data)
    t = vector(data, "time")
    en = vector(data, "en")
    ups = edges(t, en, float(en.max()) / 2, rising=True)
    if float(en.max()) <= 0.5 or not ups:
        raise MeasureError("en never rises")
    t_en = ups[0]
    events = column_events(data, lines)
    # line n starts 0.5 T before column 1's n-th closing (slot a_1)
    starts = {ev["line"]: ev["t_close"] - 0.5 * T_CLK for ev in events if ev["col"] == 1}
    results = []
    for ev in events:
        far = vector(data, f"far{ev['col']}")
        r = measure_event(t, far, ev, lines, starts[ev["line"]])
        r["ev"] = ev
        results.append(r)
    drive = [r for r in results if r["ev"]["line"] in (2, 3)]
    func = [r for r in results if r["ev"]["line"] == 4]
    if len(drive) != 16 or len(func) != 8:
        raise MeasureError(f"found {len(drive)} drive and {len(func)} function events, need 16 and 8")
    steps = [r["step"] for r in drive]
    if any(x is None for x in steps):
        raise MeasureError("a column of lines 2 and 3 never opens or never floats")
    first = [r["ev"] for r in results if r["ev"]["col"] == 1 and r["ev"]["line"] == 1][0]
    return {
        "events": [(r["ev"], r["err"], r["settle"], r["kind"]) for r in results],
        "records": results,
        "wake_us": wake_time(t, vector(data, "far1"), t_en, first) * 1e6,
        "drive_err_mv": abs(worst_abs([r["err"] for r in drive])) * 1e3,
        "settle_us": max(r["settle"] for r in drive) * 1e6,
        "func_err_mv": abs(worst_abs([r["err"] for r in func])) * 1e3,
        "float_step_mv": abs(worst_abs(steps)) * 1e3,
        "buffer_spread_mv": buffer_spread(results) * 1e3,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "slice.dat"))
    ap.add_argument("--case", default="tests/cases/slice_lines.txt")
    a = ap.parse_args(argv)
    try:
        res = analyse(read_wrdata(a.data), read_lines(a.case))
    except MeasureError as e:
        print(f"slice_post: error: {e}", file=sys.stderr)
        return 1
    for r in res["records"]:
        ev = r["ev"]
        step = "" if r["step"] is None else f", floating step {r['step']*1e3:+.3f} mV"
        settled = "never settled" if r["settle"] >= NEVER else f"settled in {r['settle']*1e6:.3f} us"
        print(f"event: line {ev['line']} column {ev['col']} code {ev['code']} {r['kind']}: "
              f"error {r['err']*1e3:+.2f} mV, {settled}{step}")
    for name in FIGURES:
        print(f"{name} = {res[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
