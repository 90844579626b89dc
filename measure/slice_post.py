"""Slice-bench figures (wake_us, drive_err_mv, settle_us, func_err_mv) from slice.dat.

An odd column is also read at the end of its line, after its switch opened, because the
opening switch's charge lands on the floating column. Any missing vector, garbled row or
event that cannot be found fails the script.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.settling import (MeasureError, edges, ideal_v, read_wrdata, settle_time,  # noqa: E402
                              value_at, vector, worst_abs)

T_CLK = 50e-9
T_LINE = 109 * T_CLK    # one line
T_DRIVE = 2.5e-6        # drive and function rows read the far end 2.5 us after closing
TOL = 10e-3             # 10 mV band
GUARD = 1e-9            # read a floating column this long before its switch closes again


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


def buffer_prev_level(events, ev, lines):
    """The code that this column's buffer held just before the event (its other column's
    last code), or None before the first line."""
    col, n = ev["col"], ev["line"]
    if col % 2:      # odd column: the buffer last drove the even column of line n-1
        return lines[n - 2][col] if n >= 2 else None
    return lines[n - 1][col - 2]  # even column: the buffer drove the odd one this line


def measure_event(t, far, ev, lines, t_line_start):
    """Error at 2.5 us, the odd column's error at line end, settling time, kind."""
    target = ideal_v(ev["code"])
    t_read = ev["t_close"] + T_DRIVE
    err = value_at(t, far, t_read) - target
    errs = [err]
    # end of the window in which the column must stay settled
    t_end = t_line_start + T_LINE
    if ev["t_next"] is not None:
        t_end = min(t_end, ev["t_next"] - GUARD)
    t_end = min(t_end, t[-1])
    if ev["col"] % 2:
        errs.append(value_at(t, far, t_end) - target)
    try:
        st = settle_time(t, far, ev["t_close"], t_read, target, TOL)
    except MeasureError:
        st = t_read - ev["t_close"] + T_CLK  # not settled by 2.5 us: past the row's time
    prev_col = ev["prev"]
    up = None if prev_col is None else ev["code"] > prev_col
    bprev = buffer_prev_level(None, ev, lines)
    still = bprev is not None and bprev == ev["code"]
    kind = ("first" if up is None else ("rise" if up else ("fall" if ev["code"] < prev_col else "hold")))
    kind += "/still-buffer" if still else "/moving-buffer"
    return worst_abs(errs), st, kind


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
        err, st, kind = measure_event(t, far, ev, lines, starts[ev["line"]])
        results.append((ev, err, st, kind))
    drive = [r for r in results if r[0]["line"] in (2, 3)]
    func = [r for r in results if r[0]["line"] == 4]
    if len(drive) != 16 or len(func) != 8:
        raise MeasureError(f"found {len(drive)} drive and {len(func)} function events, need 16 and 8")
    first = [r for r in results if r[0]["col"] == 1 and r[0]["line"] == 1][0]
    t_wake_done = first[0]["t_close"] + first[2]
    return {
        "events": results,
        "wake_us": (t_wake_done - t_en) * 1e6,
        "drive_err_mv": abs(worst_abs([r[1] for r in drive])) * 1e3,
        "settle_us": max(r[2] for r in drive) * 1e6,
        "func_err_mv": abs(worst_abs([r[1] for r in func])) * 1e3,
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
    for ev, err, st, kind in res["events"]:
        print(f"event: line {ev['line']} column {ev['col']} code {ev['code']} {kind}: "
              f"error {err*1e3:+.2f} mV, settled in {st*1e6:.3f} us")
    for name in ("wake_us", "drive_err_mv", "settle_us", "func_err_mv"):
        print(f"{name} = {res[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
