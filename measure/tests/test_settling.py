"""Known answers and failure cases of measure/settling.py and measure/slice_post.py."""
import math

import numpy as np
import pytest

from measure import slice_post
from measure.settling import (MeasureError, edges, ideal_v, last_exit, read_wrdata, settle_time,
                              value_at, worst_abs)
from measure.tests import synth


def test_ideal_code_voltages():
    assert ideal_v(0) == pytest.approx(0.3)
    assert ideal_v(1023) == pytest.approx(4.19619, abs=1e-5)
    assert ideal_v(512) == pytest.approx(2.25)
    with pytest.raises(MeasureError):
        ideal_v(1024)


def test_settle_time_exponential_known_answer():
    # 3.9 V step, tau 100 ns: within 10 mV after tau*ln(3.9/0.01) = 596.6 ns
    t = np.linspace(0, 3e-6, 30001)
    v = 4.2 - 3.9 * np.exp(-t / 100e-9)
    st = settle_time(t, v, 0.0, 2.5e-6, 4.2, 0.01)
    assert st == pytest.approx(100e-9 * math.log(390), rel=0.005)


def test_settle_time_falling_and_late_exit():
    # a fall that overshoots and comes back: the last exit of the band counts
    t = np.linspace(0, 2e-6, 20001)
    v = 0.3 + 3.9 * np.exp(-t / 50e-9)
    v = v - 0.05 * ((t > 1.0e-6) & (t < 1.2e-6))
    st = settle_time(t, v, 0.0, 2e-6, 0.3, 0.01)
    assert st == pytest.approx(1.2e-6, abs=2e-9)


def test_settle_time_not_settled_fails():
    t = np.linspace(0, 1e-6, 1001)
    v = 4.2 - 3.9 * np.exp(-t / 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1e-6, 4.2, 0.01)


def test_edges_rising_and_falling_are_not_swapped():
    t = np.array([0, 1, 2, 3, 4, 5], float)
    v = np.array([0, 0, 2, 2, 0, 0], float)
    assert edges(t, v, 1.0, rising=True) == [pytest.approx(1.5)]
    assert edges(t, v, 1.0, rising=False) == [pytest.approx(3.5)]


def test_worst_abs_both_orders():
    assert worst_abs([3.0, -7.0]) == -7.0
    assert worst_abs([-7.0, 3.0]) == -7.0
    assert worst_abs([7.0, -3.0]) == 7.0
    with pytest.raises(MeasureError):
        worst_abs([])
    with pytest.raises(MeasureError):
        worst_abs([1.0, float("nan")])


def test_value_at_outside_record_fails():
    with pytest.raises(MeasureError):
        value_at([0, 1], [0, 1], 2.0)


def _run(tmp_path, data, lines=synth.LINES):
    dat = tmp_path / "slice.dat"
    case = tmp_path / "lines.txt"
    synth.write(dat, data)
    case.write_text("\n".join(" ".join(str(c) for c in ln) for ln in lines) + "\n")
    return slice_post.analyse(read_wrdata(dat), slice_post.read_lines(case))


def test_slice_known_answer(tmp_path):
    tau = 200e-9
    res = _run(tmp_path, synth.record(synth.LINES, tau=tau))
    # worst drive event: a full-scale step (3.896 V), settling to 10 mV
    assert res["settle_us"] == pytest.approx(tau * math.log(3.8962 / 0.01) * 1e6, rel=0.02)
    assert res["drive_err_mv"] < 0.1
    assert res["func_err_mv"] < 0.1
    # wake: column 1's first event (0 -> 4.196 V) settles tau*ln(4.196/0.01) after closing
    t_close = synth.T0 + 0.5 * synth.T
    wake = (t_close + tau * math.log(4.1962 / 0.01) - synth.T_EN) * 1e6
    assert res["wake_us"] == pytest.approx(wake, rel=0.01)


def test_slice_factor_two_in_tau_is_seen(tmp_path):
    a = _run(tmp_path, synth.record(synth.LINES, tau=200e-9))["settle_us"]
    b = _run(tmp_path, synth.record(synth.LINES, tau=400e-9))["settle_us"]
    assert b / a == pytest.approx(2.0, rel=0.02)


def test_slice_only_rising_slew_column_misses(tmp_path):
    # line 3 (P): only column 3, rising 0 -> 1023, is slow
    data = synth.record(synth.LINES, tau=150e-9, taus={(3, 3): 700e-9})
    res = _run(tmp_path, data)
    assert res["drive_err_mv"] > 10
    worst = max(res["records"], key=lambda r: abs(r["err"]) if r["ev"]["line"] in (2, 3) else 0)
    assert worst["ev"]["col"] == 3 and worst["ev"]["line"] == 3
    assert worst["kind"].startswith("rise")
    # still 106 mV off when its switch opens, so it never settles and settle fails
    assert res["settle_us"] == pytest.approx(999.0)


def test_slice_worst_error_both_orders(tmp_path):
    r1 = _run(tmp_path, synth.record(synth.LINES, offsets={(3, 2): 0.005, (6, 3): -0.008}))
    r2 = _run(tmp_path, synth.record(synth.LINES, offsets={(3, 2): -0.008, (6, 3): 0.005}))
    assert r1["drive_err_mv"] == pytest.approx(8.0, abs=0.1)
    assert r2["drive_err_mv"] == pytest.approx(8.0, abs=0.1)


def test_slice_odd_column_pedestal_after_opening_counts(tmp_path):
    # 12 mV step on column 5 when its switch opens in line 2
    res = _run(tmp_path, synth.record(synth.LINES, pedestals={(5, 2): 0.012}))
    assert res["drive_err_mv"] == pytest.approx(12.0, abs=0.2)


def test_slice_function_uses_line_four_only(tmp_path):
    res = _run(tmp_path, synth.record(synth.LINES, offsets={(7, 4): -0.006}))
    assert res["func_err_mv"] == pytest.approx(6.0, abs=0.1)
    assert res["drive_err_mv"] < 0.1


def test_slice_missing_vector_fails(tmp_path):
    data = synth.record(synth.LINES)
    del data["v(far5)"]
    with pytest.raises(MeasureError):
        _run(tmp_path, data)


def test_slice_garbled_row_fails(tmp_path):
    dat = tmp_path / "slice.dat"
    synth.write(dat, synth.record(synth.LINES))
    text = dat.read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    dat.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        read_wrdata(dat)


def test_slice_main_exit_code_on_missing_file(tmp_path, capsys):
    assert slice_post.main(["--data", str(tmp_path / "none.dat")]) == 1
    assert "error" in capsys.readouterr().err


def test_slice_too_few_lines_fails(tmp_path):
    case = tmp_path / "lines.txt"
    case.write_text("1023 0 1023 0 1023 0 1023 0\n")
    with pytest.raises(MeasureError):
        slice_post.read_lines(case)


def test_committed_case_file_reads():
    lines = slice_post.read_lines("tests/cases/slice_lines.txt")
    assert lines[0] == synth.P and lines[1] == synth.PB and lines[2] == synth.P
    assert len(set(lines[3])) == 8


def test_slice_settling_past_the_read_is_not_capped(tmp_path):
    # column 4 is driven 55.5 T to line end; with tau 450 ns it settles 2.68 us after
    # closing, past the 2.5 us read
    res = _run(tmp_path, synth.record(synth.LINES, tau=150e-9, taus={(4, 2): 450e-9}))
    assert res["settle_us"] == pytest.approx(0.45 * math.log(3.8962 / 0.01), rel=0.01)


def test_slice_unsettled_event_fails_settle(tmp_path):
    res = _run(tmp_path, synth.record(synth.LINES, offsets={(4, 2): 0.02}))
    assert res["settle_us"] == pytest.approx(999.0)


def test_wake_first_line_50mv_off_fails(tmp_path):
    res = _run(tmp_path, synth.record(synth.LINES, offsets={(1, 1): 0.05}))
    assert res["wake_us"] == pytest.approx(999.0)
    assert res["wake_us"] > 15


def test_wake_late_first_line_known_answer(tmp_path):
    # column 1 settles tau ln(4.1962 / 0.01) after closing; a wake past en + 15 us is
    # never inside the window
    tau = 0.4e-6
    t0 = 12.5e-6
    res = _run(tmp_path, synth.record(synth.LINES, t0=t0, taus={(1, 1): tau}))
    wake = (t0 + 0.5 * synth.T + tau * math.log(4.1962 / 0.01) - synth.T_EN) * 1e6
    assert res["wake_us"] == pytest.approx(wake, rel=0.002)
    assert 14.5 < res["wake_us"] < 15
    late = _run(tmp_path, synth.record(synth.LINES, t0=12.8e-6, taus={(1, 1): tau}))
    assert late["wake_us"] == pytest.approx(999.0)


def test_wake_record_too_short_fails(tmp_path):
    data = synth.record(synth.LINES[:1] * 4)
    keep = data["time"] <= synth.T0 + 3e-6
    short = {k: v[keep] for k, v in data.items()}
    with pytest.raises(MeasureError):
        _run(tmp_path, short)


def test_float_step_known_answer_both_orders(tmp_path):
    r1 = _run(tmp_path, synth.record(synth.LINES, pedestals={(3, 2): 0.0008, (6, 3): -0.0012}))
    r2 = _run(tmp_path, synth.record(synth.LINES, pedestals={(3, 2): -0.0012, (6, 3): 0.0008}))
    assert r1["float_step_mv"] == pytest.approx(1.2, abs=0.01)
    assert r2["float_step_mv"] == pytest.approx(1.2, abs=0.01)
    small = _run(tmp_path, synth.record(synth.LINES, pedestals={(2, 2): 0.0003}))
    assert small["float_step_mv"] == pytest.approx(0.3, abs=0.01)


def test_float_step_counts_lines_two_and_three_only(tmp_path):
    res = _run(tmp_path, synth.record(synth.LINES, pedestals={(5, 1): 0.004, (5, 4): 0.004}))
    assert res["float_step_mv"] < 0.01
    clean = _run(tmp_path, synth.record(synth.LINES))
    assert clean["float_step_mv"] < 0.01


def test_buffer_spread_known_answer_both_orders(tmp_path):
    errors = [-0.00167, -0.00005, 0.00255, 0.00444]
    for order in (errors, errors[::-1]):
        offsets = {(col, 2): e for col, e in zip((2, 4, 6, 8), order)}
        offsets.update({(col, 3): 0.001 * k for k, col in enumerate((1, 3, 5, 7))})
        res = _run(tmp_path, synth.record(synth.LINES, offsets=offsets))
        assert res["buffer_spread_mv"] == pytest.approx(6.11, abs=0.02)


def test_buffer_spread_keeps_the_sign(tmp_path):
    res = _run(tmp_path, synth.record(synth.LINES, offsets={(3, 3): 0.003, (7, 3): -0.003}))
    assert res["buffer_spread_mv"] == pytest.approx(6.0, abs=0.02)


def test_buffer_spread_needs_equal_codes(tmp_path):
    lines = [synth.P, [1023, 0, 1023, 0, 1000, 1023, 0, 1023], synth.P, synth.DISTINCT]
    with pytest.raises(MeasureError):
        _run(tmp_path, synth.record(lines), lines=lines)


def test_slice_main_prints_every_figure(tmp_path, capsys):
    dat = tmp_path / "slice.dat"
    case = tmp_path / "lines.txt"
    synth.write(dat, synth.record(synth.LINES))
    case.write_text("\n".join(" ".join(str(c) for c in ln) for ln in synth.LINES) + "\n")
    assert slice_post.main(["--data", str(dat), "--case", str(case)]) == 0
    out = capsys.readouterr().out
    for name in slice_post.FIGURES:
        assert f"\n{name} = " in out


def test_last_exit_known_answer_and_unsettled():
    t = np.linspace(0, 3e-6, 30001)
    v = 4.2 - 3.9 * np.exp(-t / 100e-9)
    assert last_exit(t, v, 0.0, 2.5e-6, 4.2, 0.01) == pytest.approx(100e-9 * math.log(390), rel=0.005)
    # 20 mV off at the window's end: never settled, an answer rather than an error
    assert last_exit(t, v - 0.02, 0.0, 2.5e-6, 4.2, 0.01) is None
    with pytest.raises(MeasureError):
        last_exit(t, v, 0.0, 3.5e-6, 4.2, 0.01)
