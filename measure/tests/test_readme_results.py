"""The README's table of results from a run's spec table (doc/readme_results.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "doc"))

import readme_results as rr  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [{"name": "drive", "figure": "slice.drive_err_mv", "about": "far end | error"},
        {"name": "gray_inl", "figure": "gray.inl_lsb", "about": "model INL"},
        {"name": "settle", "figure": "slice.settle_us", "about": "settling", "stretch": True}]


def _table(path, lines):
    path.write_text(HEAD + "\n".join(lines) + "\n")
    return rr.read_table(str(path))


def test_known_rows(tmp_path):
    table = _table(tmp_path / "table.md", [
        "| far end \\| error | at most 10 | 2.9477 | mV | ff_hot | 2.424 | 2.9477 | met on the schematic |",
        "| model INL | at most 1 | 1.2 | LSB | ss_cold sample 3 | 0.1 | 1.2 | missed on the schematic |",
        "| settling | at most 1.8 | 2.1 | us | tt | 2.1 | 2.1 | missed on the schematic (stretch) |"])
    lines = rr.table_lines(ROWS, table)
    assert lines[2] == "| drive | slice.drive_err_mv | at most 10 mV | 2.9477 mV (ff_hot; 2.424 to 2.9477) | extracted | met |"
    assert lines[3] == "| gray_inl | gray.inl_lsb | at most 1 LSB | 1.2 LSB (ss_cold sample 3; 0.1 to 1.2) | model | missed, pending |"
    assert lines[4] == "| settle | slice.settle_us | at most 1.8 us | 2.1 us (tt) | extracted | missed (stretch) |"


def test_condition_follows_its_row_only(tmp_path):
    rows = [{"name": "rejection_ends", "figure": "psrr_ends.psrr_db", "about": "ends"},
            {"name": "rejection", "figure": "psrr.psrr_db", "about": "mid"}]
    table = _table(tmp_path / "table.md", [
        "| ends | at least 34 | 36.219 | dB | ff_hot code=1023 vdd=4.5 | 36.219 | 50.51 | met on the schematic |",
        "| mid | at least 34 | 57.0 | dB | ff_hot | 57.0 | 58.3 | met on the schematic |"])
    lines = rr.table_lines(rows, table)
    assert lines[2].endswith("| extracted, one buffer on the bias lines | met |")
    assert lines[3].endswith("| extracted | met |")


def test_row_missing_from_the_run_fails(tmp_path):
    table = _table(tmp_path / "table.md", [
        "| model INL | at most 1 | 0.6 | LSB | tt | 0.1 | 0.6 | met on the schematic |"])
    with pytest.raises(rr.TableError):
        rr.table_lines(ROWS, table)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(rr.TableError):
        rr.read_table(str(tmp_path / "none.md"))
    (tmp_path / "bad.md").write_text("| Row | Limit |\n")
    with pytest.raises(rr.TableError):
        rr.read_table(str(tmp_path / "bad.md"))
    with pytest.raises(rr.TableError):
        _table(tmp_path / "short.md", ["| model INL | at most 1 | 0.6 | LSB |"])
