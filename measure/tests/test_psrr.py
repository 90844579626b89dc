"""Known answers and failure cases of measure/psrr_post.py."""
import numpy as np
import pytest

from measure import psrr_post
from measure.settling import MeasureError


def _pole(f, dc, fp):
    return dc / np.sqrt(1 + (f / fp) ** 2)


def test_flat_one_percent_is_40_db():
    f = np.logspace(3, 7, 41)
    assert psrr_post.rejection_db(f, 0.01 * np.ones_like(f), np.ones_like(f)) == pytest.approx(40.0)


def test_factor_two_is_six_db():
    f = np.logspace(3, 7, 41)
    a = psrr_post.rejection_db(f, 0.01 * np.ones_like(f), np.ones_like(f))
    b = psrr_post.rejection_db(f, 0.02 * np.ones_like(f), np.ones_like(f))
    assert a - b == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_read_at_100k_between_points():
    # a zero at 10 kHz: |H| = 0.001 sqrt(1 + (f/10k)^2); at 100 kHz, 20.04 dB above DC
    f = np.logspace(3, 7, 9)
    out = 0.001 * np.sqrt(1 + (f / 1e4) ** 2)
    p = psrr_post.rejection_db(f, out, np.ones_like(f))
    assert p == pytest.approx(60 - 20 * np.log10(np.sqrt(101)), abs=0.3)


def test_gain_above_one_is_negative():
    f = np.logspace(3, 7, 9)
    assert psrr_post.rejection_db(f, 2 * np.ones_like(f), np.ones_like(f)) < 0


def test_record_not_spanning_100k_fails():
    f = np.logspace(5.5, 7, 9)
    with pytest.raises(MeasureError):
        psrr_post.rejection_db(f, 0.01 * np.ones_like(f), np.ones_like(f))


def test_cut_path_fails():
    f = np.logspace(3, 7, 9)
    with pytest.raises(MeasureError):
        psrr_post.rejection_db(f, np.zeros_like(f), np.ones_like(f))


def _write(path, f, out, out10, vdda):
    with open(path, "w") as fh:
        fh.write("frequency out out10g vdda\n")
        for row in zip(f, out, out10, vdda):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_main_prints_both_figures(tmp_path, capsys):
    f = np.logspace(3, 7, 41)
    _write(tmp_path / "psrr.dat", f, 0.01 * np.ones_like(f), 0.0101 * np.ones_like(f), np.ones_like(f))
    assert psrr_post.main(["--data", str(tmp_path / "psrr.dat")]) == 0
    out = capsys.readouterr().out
    assert "psrr_db = 40.000" in out
    assert "psrr_tie_delta_db = 0.08" in out


def test_main_missing_column_fails(tmp_path, capsys):
    f = np.logspace(3, 7, 5)
    with open(tmp_path / "psrr.dat", "w") as fh:
        fh.write("frequency out vdda\n")
        for x in f:
            fh.write(f"{x} 0.01 1\n")
    assert psrr_post.main(["--data", str(tmp_path / "psrr.dat")]) == 1
