"""Known answers and failure cases of measure/linearity.py."""
import numpy as np
import pytest

from measure import linearity
from measure.settling import MeasureError

LSB = 3.9 / 1024


def _ideal():
    return 0.3 + LSB * np.arange(1024)


def _write(path, volts, codes=None):
    codes = range(len(volts)) if codes is None else codes
    with open(path, "w") as f:
        for c, v in zip(codes, volts):
            f.write(f"{c} {v:.9e}\n")


def test_ideal_is_zero():
    f = linearity.figures(_ideal())
    assert f["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["min_step_lsb"] == pytest.approx(1, abs=1e-9)


def test_raised_code_known_answer():
    # code 300 half an LSB high: INL +0.5 there, steps 1.5 into it and 0.5 out of it
    v = _ideal()
    v[300] += 0.5 * LSB
    i = linearity.inl(v)
    assert i[300] == pytest.approx(0.5, abs=1e-9)
    assert np.max(np.abs(np.delete(i, 300))) == pytest.approx(0, abs=1e-9)
    f = linearity.figures(v)
    assert f["inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert f["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert f["min_step_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_lowered_code_has_its_sign():
    # the same code 0.7 LSB low: INL -0.7, steps 0.3 into it and 1.7 out of it
    v = _ideal()
    v[300] -= 0.7 * LSB
    assert linearity.inl(v)[300] == pytest.approx(-0.7, abs=1e-9)
    s = linearity.steps(v)
    assert s[299] == pytest.approx(0.3, abs=1e-9)
    assert s[300] == pytest.approx(1.7, abs=1e-9)
    f = linearity.figures(v)
    assert f["inl_lsb"] == pytest.approx(0.7, abs=1e-9)
    assert f["min_step_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert f["dnl_lsb"] == pytest.approx(0.7, abs=1e-9)


def test_bow_against_endpoint_line():
    # a parabola of 0.8 LSB at mid-scale, ends untouched
    c = np.arange(1024)
    v = _ideal() + 0.8 * LSB * 4 * c * (1023 - c) / 1023**2
    assert linearity.figures(v)["inl_lsb"] == pytest.approx(0.8, abs=2e-3)


def test_endpoint_lsb_not_nominal():
    # gain and offset errors leave the endpoint figures unchanged
    v = _ideal()
    v[300] += 0.5 * LSB
    g = linearity.figures(1.02 * v + 0.004)
    assert g["inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert g["min_step_lsb"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.4, -0.6), (-0.6, 0.4)])
def test_worst_in_both_orders(first, second):
    v = _ideal()
    v[100] += first * LSB
    v[800] += second * LSB
    f = linearity.figures(v)
    assert f["inl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert f["min_step_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert f["dnl_lsb"] == pytest.approx(0.6, abs=1e-9)


def test_non_monotonic_step_is_negative():
    v = _ideal()
    v[512] -= 1.5 * LSB
    assert linearity.figures(v)["min_step_lsb"] == pytest.approx(-0.5, abs=1e-9)


def test_segment_sigma_known_answer():
    # alternating +1% and -1% segments: sample sigma sqrt(64/63) %
    seg = 3.9 / 64 * (1 + 0.01 * np.where(np.arange(64) % 2, 1, -1))
    taps = 0.3 + np.concatenate([[0], np.cumsum(seg)])
    assert linearity.segment_sigma_pct(taps) == pytest.approx(np.sqrt(64 / 63), rel=1e-9)
    double = 3.9 / 64 * (1 + 0.02 * np.where(np.arange(64) % 2, 1, -1))
    taps2 = 0.3 + np.concatenate([[0], np.cumsum(double)])
    assert linearity.segment_sigma_pct(taps2) == pytest.approx(2 * np.sqrt(64 / 63), rel=1e-9)


def test_main_prints_figures(tmp_path, capsys):
    v = _ideal()
    v[300] += 0.5 * LSB
    _write(tmp_path / "transfer.txt", v)
    with open(tmp_path / "params.txt", "w") as f:
        for k in range(65):
            f.write(f"tap {k} {0.3 + 3.9 * k / 64 * (1 + 0.001 * (k % 2))}\n")
        f.write("ratio 0 0\n")
    assert linearity.main([str(tmp_path / "transfer.txt"), "--params", str(tmp_path / "params.txt")]) == 0
    out = capsys.readouterr().out
    assert "inl_lsb = 0.500000" in out
    assert "min_step_lsb = 0.500000" in out
    assert "dnl_lsb = 0.500000" in out
    assert "seg_sigma_pct = " in out


def _fails(argv, capsys):
    assert linearity.main(argv) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    _fails([str(tmp_path / "none.txt")], capsys)


def test_short_table_fails(tmp_path, capsys):
    _write(tmp_path / "t.txt", _ideal()[:1023])
    _fails([str(tmp_path / "t.txt")], capsys)


def test_long_table_fails(tmp_path, capsys):
    _write(tmp_path / "t.txt", np.append(_ideal(), 4.2), codes=range(1025))
    _fails([str(tmp_path / "t.txt")], capsys)


def test_garbled_line_fails(tmp_path, capsys):
    _write(tmp_path / "t.txt", _ideal())
    lines = open(tmp_path / "t.txt").read().splitlines()
    lines[517] = "517 2.27x"
    open(tmp_path / "t.txt", "w").write("\n".join(lines) + "\n")
    _fails([str(tmp_path / "t.txt")], capsys)


def test_codes_out_of_order_fail(tmp_path, capsys):
    codes = list(range(1024))
    codes[10], codes[11] = 11, 10
    _write(tmp_path / "t.txt", _ideal(), codes=codes)
    _fails([str(tmp_path / "t.txt")], capsys)


def test_nan_fails(tmp_path, capsys):
    v = _ideal()
    v[40] = np.nan
    _write(tmp_path / "t.txt", v)
    _fails([str(tmp_path / "t.txt")], capsys)


def test_falling_transfer_fails():
    with pytest.raises(MeasureError):
        linearity.figures(_ideal()[::-1])


def test_params_without_all_taps_fail(tmp_path, capsys):
    _write(tmp_path / "t.txt", _ideal())
    with open(tmp_path / "p.txt", "w") as f:
        for k in range(64):
            f.write(f"tap {k} {0.3 + 3.9 * k / 64}\n")
    _fails([str(tmp_path / "t.txt"), "--params", str(tmp_path / "p.txt")], capsys)
