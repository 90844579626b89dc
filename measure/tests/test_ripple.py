"""Known answers and failure cases of measure/ripple.py."""
import math

import numpy as np
import pytest

from measure import ripple
from measure.settling import MeasureError

F = 100e3
W = 2 * math.pi * F


def _record(t_end=40e-6, step=10e-9):
    return np.arange(0, t_end + step / 2, step)


def test_known_amplitude_and_phase():
    t = _record()
    v = 2.25 + 1e-3 * np.sin(W * t + 0.3)
    a, p, n = ripple.tone(t, v, F, 10e-6)
    assert a == pytest.approx(1e-3, rel=1e-4)
    assert p == pytest.approx(0.3, abs=1e-3)
    assert n == 3


def test_factor_two_is_six_db():
    t = _record()
    supply = 5.5 + 50e-3 * np.sin(W * t)
    a_in, _, _ = ripple.tone(t, supply, F, 10e-6)
    a1, _, _ = ripple.tone(t, 2.25 + 1e-3 * np.sin(W * t), F, 10e-6)
    a2, _, _ = ripple.tone(t, 2.25 + 2e-3 * np.sin(W * t), F, 10e-6)
    assert a2 / a1 == pytest.approx(2.0, rel=1e-4)
    assert ripple.rejection_db(a_in, a1) == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert ripple.rejection_db(a_in, a1) - ripple.rejection_db(a_in, a2) == pytest.approx(6.0206, abs=1e-3)


def test_swapped_sign_moves_phase_not_amplitude():
    t = _record()
    a_p, p_p, _ = ripple.tone(t, 1e-3 * np.sin(W * t), F, 10e-6)
    a_m, p_m, _ = ripple.tone(t, -1e-3 * np.sin(W * t), F, 10e-6)
    assert a_p == pytest.approx(a_m, rel=1e-6)
    assert abs(math.remainder(p_m - p_p, 2 * math.pi)) == pytest.approx(math.pi, abs=1e-3)


def test_quarter_period_lag_is_minus_90_degrees():
    t = _record()
    data = {"time": t, "v(vdda)": 5.5 + 0.05 * np.sin(W * t), "v(far)": 2.25 + 1e-4 * np.sin(W * t - math.pi / 2)}
    res = ripple.analyse(data, F, 10e-6)
    assert res["ripple_phase_deg"] == pytest.approx(-90.0, abs=0.1)
    assert res["ripple_psrr_db"] == pytest.approx(20 * math.log10(500), abs=1e-3)


def test_whole_periods_only():
    # 37 us of record after 0: 3.7 periods from 0, so 3 whole periods ending at 37 us
    t = _record(t_end=37e-6)
    t_a, t_b, n = ripple.whole_periods(t, F, 0.0)
    assert n == 3
    assert t_b == pytest.approx(37e-6)
    assert t_a == pytest.approx(7e-6)


def test_drift_and_harmonic_do_not_leak():
    t = _record()
    drift = 2.25 - 30.0 * t + 5e-3 * np.exp(-t / 16e-6)
    v = drift + 1e-4 * np.sin(W * t + 1.0) + 1e-3 * np.sin(2 * W * t)
    a, p, _ = ripple.tone(t, v, F, 10e-6)
    assert a == pytest.approx(1e-4, rel=0.02)
    assert p == pytest.approx(1.0, abs=0.02)


def test_uneven_time_steps():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(2e-9, 20e-9, 4000))
    v = 3e-3 * np.cos(W * t)
    a, p, _ = ripple.tone(t, v, F, 5e-6)
    assert a == pytest.approx(3e-3, rel=1e-3)
    assert p == pytest.approx(math.pi / 2, abs=2e-3)


def test_repeated_time_point():
    t = _record()
    t = np.insert(t, 2000, t[2000])
    v = 1e-3 * np.sin(W * t)
    a, _, _ = ripple.tone(t, v, F, 10e-6)
    assert a == pytest.approx(1e-3, rel=1e-4)


def test_time_running_backwards_fails():
    t = _record()
    t[2000], t[2001] = t[2001], t[2000]
    with pytest.raises(MeasureError):
        ripple.tone(t, np.sin(W * t), F, 10e-6)


def test_short_record_fails():
    t = _record(t_end=25e-6)
    with pytest.raises(MeasureError):
        ripple.tone(t, np.sin(W * t), F, 10e-6)


def test_coarse_step_fails():
    t = _record(step=1e-6)
    with pytest.raises(MeasureError):
        ripple.tone(t, np.sin(W * t), F, 10e-6)


def test_not_finite_fails():
    t = _record()
    v = np.sin(W * t)
    v[1234] = np.nan
    with pytest.raises(MeasureError):
        ripple.tone(t, v, F, 10e-6)


def test_zero_output_fails():
    with pytest.raises(MeasureError):
        ripple.rejection_db(0.05, 0.0)


def _write(path, t, vdda, far, header="time v(vdda) v(far)"):
    with open(path, "w") as fh:
        fh.write(header + "\n")
        for row in zip(t, vdda, far):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_main_prints_figures(tmp_path, capsys):
    t = _record()
    _write(tmp_path / "ripple.dat", t, 5.5 + 0.05 * np.sin(W * t), 2.25 + 5e-4 * np.sin(W * t))
    assert ripple.main(["--data", str(tmp_path / "ripple.dat"), "--start", "10e-6"]) == 0
    out = capsys.readouterr().out
    assert "ripple_psrr_db = 40.0000" in out
    assert "ripple_periods = 3" in out
    assert "3 whole periods" in out


def test_main_missing_vector_fails(tmp_path):
    t = _record()
    _write(tmp_path / "ripple.dat", t, 5.5 + 0.05 * np.sin(W * t), 2.25 + 0 * t, header="time v(vdda) v(out)")
    assert ripple.main(["--data", str(tmp_path / "ripple.dat"), "--start", "10e-6"]) == 1


def test_main_garbled_row_fails(tmp_path):
    t = _record()
    _write(tmp_path / "ripple.dat", t, 5.5 + 0.05 * np.sin(W * t), 2.25 + 5e-4 * np.sin(W * t))
    with open(tmp_path / "ripple.dat", "a") as fh:
        fh.write("4.0e-05 5.5 two\n")
    assert ripple.main(["--data", str(tmp_path / "ripple.dat"), "--start", "10e-6"]) == 1


def test_main_missing_file_fails(tmp_path):
    assert ripple.main(["--data", str(tmp_path / "none.dat"), "--start", "10e-6"]) == 1
