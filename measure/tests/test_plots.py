"""Known answers and failure cases of the datasheet's scripts, doc/plots.py and doc/ds_tables.py."""
import importlib.util
import json
import math
import os

import numpy as np
import pytest

from measure.settling import MeasureError
from measure.tests import synth

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def _load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "doc", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = _load("plots")
tables = _load("ds_tables")

EXTRACTED = "* The cells of bench x\n* rinda_buf, extracted by Magic\n.subckt rinda_buf a b\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* rinda_buf\n.subckt rinda_buf a b\n.ends\n"


# gray-level linearity

def test_one_wide_step_known_answer():
    # a half-LSB gap at code 512: the endpoint LSB grows by 1023.5/1023
    codes = np.arange(1024)
    volts = 0.3 + 0.004 * (codes + 0.5 * (codes >= 512))
    inl, dnl = plots.linearity(volts)
    assert int(np.argmax(dnl)) == 511
    assert dnl[511] == pytest.approx(1.5 * 1023 / 1023.5 - 1, abs=1e-6)
    assert inl[511] == pytest.approx(511 * (1023 / 1023.5 - 1), abs=1e-6)
    assert inl[512] == pytest.approx(512.5 * 1023 / 1023.5 - 512, abs=1e-6)
    assert inl[0] == pytest.approx(0) and inl[1023] == pytest.approx(0)


def test_bow_sign_and_size():
    codes = np.arange(1024)
    for amplitude in (0.7, -0.35):
        volts = 0.3 + 0.0038 * (codes + amplitude * np.sin(np.pi * codes / 1023))
        inl, dnl = plots.linearity(volts)
        peak = inl[np.argmax(np.abs(inl))]
        assert peak == pytest.approx(amplitude, abs=1e-3)
        assert len(dnl) == 1023


def test_falling_transfer_fails():
    with pytest.raises(MeasureError):
        plots.linearity(np.linspace(4.2, 0.3, 1024))


def test_worst_sample_both_orders():
    small = (np.array([0.0, 0.3, -0.2, 0.0]), None)
    large = (np.array([0.0, -0.8, 0.5, 0.0]), None)
    assert plots.worst_sample([small, large]) == 1
    assert plots.worst_sample([large, small]) == 0
    with pytest.raises(MeasureError):
        plots.worst_sample([])


def _transfer(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _good_lines():
    return [f"{c} {0.3 + c * 3.9 / 1024:.9f}" for c in range(1024)]


def test_read_transfer_known_file(tmp_path):
    volts = plots.read_transfer(_transfer(tmp_path / "transfer.txt", _good_lines()))
    assert len(volts) == 1024
    assert volts[512] == pytest.approx(2.25)


@pytest.mark.parametrize("edit", ["short", "garbled", "three", "order", "nan"])
def test_read_transfer_bad_file_fails(tmp_path, edit):
    lines = _good_lines()
    if edit == "short":
        lines = lines[:-1]
    elif edit == "garbled":
        lines[300] = "300 1.2x"
    elif edit == "three":
        lines[300] += " 0"
    elif edit == "order":
        lines[300], lines[301] = lines[301], lines[300]
    else:
        lines[300] = "300 nan"
    with pytest.raises(MeasureError):
        plots.read_transfer(_transfer(tmp_path / "transfer.txt", lines))


def test_read_transfer_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_transfer(tmp_path / "transfer.txt")


def test_gray_files_tt_samples_in_number_order(tmp_path):
    gray = tmp_path / "spec" / "gray"
    for name in ("tt_sample_10", "tt_sample_2", "ss_cold_sample_1"):
        _transfer(gray / name / "transfer.txt", _good_lines())
    found = plots.gray_files(str(tmp_path))
    assert [s for s, _ in found] == [2, 10]
    (gray / "tt_sample_3").mkdir()
    with pytest.raises(MeasureError):
        plots.gray_files(str(tmp_path))


def test_gray_files_without_tt_fails(tmp_path):
    _transfer(tmp_path / "spec" / "gray" / "ff_hot_sample_1" / "transfer.txt", _good_lines())
    with pytest.raises(MeasureError):
        plots.gray_files(str(tmp_path))
    with pytest.raises(MeasureError):
        plots.gray_files(str(tmp_path / "none"))


# run folders and netlists

def test_buffer_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.buffer_netlist(str(tmp_path)) == "extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.buffer_netlist(str(tmp_path)) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench x\n")
    with pytest.raises(MeasureError):
        plots.buffer_netlist(str(tmp_path))
    with pytest.raises(MeasureError):
        plots.buffer_netlist(str(tmp_path / "none"))


def test_corner_files_present_corners_and_missing_file(tmp_path):
    psrr = tmp_path / "spec" / "psrr"
    for corner in ("tt", "ff_hot"):
        (psrr / corner).mkdir(parents=True)
        (psrr / corner / "psrr.dat").write_text("x\n")
    (psrr / "ff_hot_vdd_4.5").mkdir()
    assert sorted(plots.corner_files(str(tmp_path), "psrr", "psrr.dat")) == ["ff_hot", "tt"]
    (psrr / "ss_cold").mkdir()
    with pytest.raises(MeasureError):
        plots.corner_files(str(tmp_path), "psrr", "psrr.dat")
    with pytest.raises(MeasureError):
        plots.corner_files(str(tmp_path), "slice", "slice.dat")


def test_read_psrr_flat_one_percent(tmp_path):
    path = tmp_path / "psrr.dat"
    f = np.logspace(3, 7, 41)
    with open(path, "w") as fh:
        fh.write("frequency out out10g vdda\n")
        for x in f:
            fh.write(f"{x:.9e} 1.0e-02 1.0e-02 1.0\n")
    freq, rejection, at_row = plots.read_psrr(path)
    assert at_row == pytest.approx(40.0)
    assert np.allclose(rejection, 40.0)
    path.write_text("frequency out vdda\n1e3 0.01 1\n1e7 0.01 1\n".replace("out ", "outx "))
    with pytest.raises(MeasureError):
        plots.read_psrr(path)


# settling curves

def _slice_data(taus):
    from measure import slice_post
    return slice_post.normalise(synth.record(synth.LINES, taus=taus))


def test_worst_steps_pick_the_slowest_rise_and_fall():
    # line 2 (P-bar): odd columns fall, even columns rise; line 3 (P) the other way
    first = {(4, 2): 280e-9, (3, 3): 240e-9, (1, 2): 300e-9, (8, 3): 250e-9}
    second = {(4, 2): 240e-9, (3, 3): 280e-9, (1, 2): 250e-9, (8, 3): 300e-9}
    picked, _ = plots.worst_steps(_slice_data(first), synth.LINES)
    assert (picked["rise"][0]["col"], picked["rise"][0]["line"]) == (4, 2)
    assert (picked["fall"][0]["col"], picked["fall"][0]["line"]) == (1, 2)
    assert picked["fall"][1] == pytest.approx(300e-9 * math.log(3.8962 / 0.01), rel=0.01)
    picked, _ = plots.worst_steps(_slice_data(second), synth.LINES)
    assert (picked["rise"][0]["col"], picked["rise"][0]["line"]) == (3, 3)
    assert (picked["fall"][0]["col"], picked["fall"][0]["line"]) == (8, 3)


def test_step_error_is_far_end_minus_ideal_from_closing():
    data = _slice_data({})
    picked, _ = plots.worst_steps(data, synth.LINES)
    ev = picked["rise"][0]
    t, err = plots.step_error(data, ev)
    assert t[0] == pytest.approx(-0.1e-6, abs=6e-9)
    # a rise from code 0: just before closing the far end sits 3.896 V below its target
    assert err[0] == pytest.approx(-3.8962, abs=2e-3)
    i = int(np.argmin(np.abs(t - 1e-6)))
    # the select line's edge is read half a sample (2.5 ns) before the record's step
    assert err[i] == pytest.approx(-3.8962 * math.exp(-t[i] / 200e-9), rel=0.02)


def test_main_fails_on_missing_run_and_file(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    (tmp_path / "run" / "spec" / "slice" / "tt").mkdir(parents=True)
    assert plots.main([str(tmp_path / "run"), "--only", "settling", "--out", str(tmp_path)]) == 1
    assert "slice.dat" in capsys.readouterr().err


# datasheet tables

def test_parse_where():
    assert tables.parse_where("tt") == ("tt", {})
    assert tables.parse_where("ff_hot code=1023 vdd=4.5") == ("ff_hot", {"code": "1023", "vdd": "4.5"})
    assert tables.parse_where("ss_cold, 3sigma of 30 samples") == ("ss_cold", {})
    assert tables.parse_where("the bounding box of rinda_buf") == (None, {})
    assert tables.parse_where("tt sample 12") == ("tt", {"sample": "12"})
    assert tables.parse_where("ss_cold, mean of 30 samples") == ("ss_cold", {})
    with pytest.raises(tables.TableError):
        tables.parse_where("tt sample x")
    with pytest.raises(tables.TableError):
        tables.parse_where("tt temp")


def _values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(r + "\n" for r in rows))
    return path


def test_read_values_and_bad_files(tmp_path):
    rows = ['drive,tt,3.5,mV,schematic', 'uniformity,"tt, 3sigma of 30 samples",-13.6,mV,schematic']
    v = tables.read_values(_values(tmp_path / "v.csv", rows))
    assert v["drive"] == [("tt", {}, 3.5, "mV")]
    assert v["uniformity"][0][2] == -13.6
    for bad in ('drive,tt,3.5x,mV,schematic', 'drive,tt,3.5,mV', 'drive,tt,nan,mV,schematic'):
        with pytest.raises(tables.TableError):
            tables.read_values(_values(tmp_path / "v.csv", [bad]))
    (tmp_path / "h.csv").write_text("name,value\n")
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "h.csv")
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "none.csv")


def test_corner_cell_worst_both_orders():
    at_most = {"max": 0.5, "unit": "mV"}
    a = ("tt", {"temp": "-40"}, 0.2, "mV")
    b = ("tt", {"temp": "105"}, 0.4, "mV")
    assert tables.corner_cell(at_most, [a, b]) == "0.400 (105 C)"
    assert tables.corner_cell(at_most, [b, a]) == "0.400 (105 C)"
    at_least = {"min": 34, "unit": "dB"}
    c = ("tt", {"code": "0", "vdd": "4.5"}, 49.4, "dB")
    d = ("tt", {"code": "1023", "vdd": "5.5"}, 44.5, "dB")
    assert tables.corner_cell(at_least, [c, d]) == "44.5 (code 1023, 5.5 V)"
    assert tables.corner_cell(at_least, [d, c]) == "44.5 (code 1023, 5.5 V)"
    window = {"min": -24, "max": 24, "unit": "mV"}
    e = ("tt", {}, -13.67, "mV")
    f = ("tt", {}, 13.24, "mV")
    assert tables.corner_cell(window, [f, e]) == "-13.7 / +13.2"
    assert tables.corner_cell({"max": 0}, [("tt", {}, 0.0, "")]) == "0"


def _run_folder(tmp_path, values, items, notes=(), verdict="OPEN", bench_cells=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    _values(run / "spec" / "values.csv", values)
    (run / "report.json").write_text(json.dumps(
        {"verdict": verdict, "checks": {"spec": {"items": items, "notes": list(notes)}}}))
    for bench, text in (bench_cells or {}).items():
        (run / "spec" / bench / "tt").mkdir(parents=True)
        (run / "spec" / bench / "tt" / "cells.spice").write_text(text)
    return str(run)


CONFIG = {"drive": {"name": "drive", "figure": "slice.drive_err_mv", "max": 10, "unit": "mV"},
          "settle": {"name": "settle", "figure": "slice.settle_us", "max": 1.8, "unit": "us", "stretch": True},
          "gray_inl": {"name": "gray_inl", "figure": "gray.inl_lsb", "max": 1.0, "unit": "LSB", "samples": 30,
                       "corners": ["tt", "ss_cold", "ff_hot"]}}
GROUPS = [("Drive", [("slice", "drive", "drive", "c1"), ("slice", "settle", "settle", "c2")]),
          ("Gray", [("slice", "gray_inl", "gray_inl", "c3")])]
VALUES = ["drive,tt,3.69,mV,schematic", "drive,ss_cold,3.28,mV,schematic", "drive,ff_hot,5.33,mV,schematic",
          "settle,tt,1.05,us,schematic", "settle,ss_cold,1.11,us,schematic", "settle,ff_hot,0.997,us,schematic"]
ITEMS = [{"name": "drive", "status": "pass", "text": ""}]
NOTES = ["stretch row settle, met on the schematic: 1.1089 us (at most 1.8) at ss_cold"]


def test_build_known_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "GROUPS", GROUPS)
    run = _run_folder(tmp_path, VALUES, ITEMS, NOTES, bench_cells={"slice": EXTRACTED})
    verdict, status = tables.read_report(os.path.join(run, "report.json"))
    assert status == {"drive": "met", "settle": "met (stretch)"}
    values = tables.read_values(os.path.join(run, "spec", "values.csv"))
    text = "\n".join(tables.build({"slice": (CONFIG, values, status, run)}, {"gray_inl"}))
    assert "     - 5.33\n     - extracted buffer\n     - met" in text
    assert "     - at most 1.8 us" in text and "met (stretch)" in text
    assert "     - not run\n     - not run\n     - not run\n     - model\n     - not measured yet" in text


def test_build_note_follows_its_own_group_only(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "GROUPS", GROUPS)
    monkeypatch.setattr(tables, "NOTES", {"Drive": "A note on drive."})
    run = _run_folder(tmp_path, VALUES, ITEMS, NOTES, bench_cells={"slice": EXTRACTED})
    _, status = tables.read_report(os.path.join(run, "report.json"))
    values = tables.read_values(os.path.join(run, "spec", "values.csv"))
    lines = tables.build({"slice": (CONFIG, values, status, run)}, {"gray_inl"})
    assert lines.count("A note on drive.") == 1
    # after the drive table's last cell and before the next group's title
    at = lines.index("A note on drive.")
    assert lines[at - 2] == "     - met (stretch)" and lines.index("Gray") > at


def test_build_fails_on_missing_row_or_stale_option(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "GROUPS", GROUPS)
    run = _run_folder(tmp_path, VALUES[:-1], ITEMS, NOTES, bench_cells={"slice": EXTRACTED})
    values = tables.read_values(os.path.join(run, "spec", "values.csv"))
    _, status = tables.read_report(os.path.join(run, "report.json"))
    source = {"slice": (CONFIG, values, status, run)}
    with pytest.raises(tables.TableError, match="no figure at ff_hot"):
        tables.build(source, {"gray_inl"})
    values = tables.read_values(_values(tmp_path / "v.csv", VALUES))
    source = {"slice": (CONFIG, values, status, run)}
    with pytest.raises(tables.TableError, match="gray_inl has no figure"):
        tables.build(source, set())
    values["gray_inl"] = [("tt", {}, 0.4, "LSB")]
    with pytest.raises(tables.TableError, match="take it off"):
        tables.build(source, {"gray_inl"})


def test_build_fails_on_row_in_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "GROUPS", GROUPS[:1])
    run = _run_folder(tmp_path, VALUES, ITEMS, NOTES, bench_cells={"slice": EXTRACTED})
    values = tables.read_values(os.path.join(run, "spec", "values.csv"))
    _, status = tables.read_report(os.path.join(run, "report.json"))
    with pytest.raises(tables.TableError, match="in no table"):
        tables.build({"slice": (CONFIG, values, status, run)}, set())


def test_main_fails_on_missing_run(tmp_path, capsys):
    assert tables.main([str(tmp_path / "none"), "--out", str(tmp_path / "t.rst")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "t.rst").exists()
