"""Known answers and failure cases of measure/settling.py and measure/slice_post.py."""
import math

import numpy as np
import pytest

from measure import slice_post
from measure.settling import (MeasureError, edges, ideal_v, read_wrdata, settle_time,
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
    worst = max(res["events"], key=lambda r: abs(r[1]) if r[0]["line"] in (2, 3) else 0)
    assert worst[0]["col"] == 3 and worst[0]["line"] == 3
    assert worst[3].startswith("rise")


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
