"""Known answers and failure cases of measure/couplings.py."""
import pytest

from measure import couplings
from measure.couplings import CouplingError

TWINS = [("inp", "inn"), ("fpp", "fpn")]

# mirrored wiring: every coupling of the p side has its twin on the n side
MIRRORED = """* extracted
.subckt cell inp inn fpp fpn vss
C0 inp vss 10f
C1 inn vss 10.4f
C2 inp fpp 6.1e-15
C3 inn fpn 6.0e-15
C4 fpp fpn 2f
C5 fpp vss 30f
C6 fpn vss 30f
C7 inp fpn 0.2f
C8 inn fpp 0.21f
.ends cell
"""


def _write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def _bad(rows):
    return {(row[1], row[3]) for row in rows if not row[5]}


def test_values_and_totals(tmp_path):
    found = couplings.read(_write(tmp_path, MIRRORED))
    assert found[frozenset(("inp", "fpp"))] == pytest.approx(6.1e-15)
    total = couplings.totals(found)
    assert total["inp"] == pytest.approx((10 + 6.1 + 0.2) * 1e-15)
    assert total["fpn"] == pytest.approx((6.0 + 2 + 30 + 0.2) * 1e-15)
    assert couplings.value("1.5p") == pytest.approx(1.5e-12)
    assert couplings.value("3meg") == pytest.approx(3e6)


def test_mirrored_netlist_agrees(tmp_path):
    rows = couplings.compare(couplings.read(_write(tmp_path, MIRRORED)), TWINS)
    assert not _bad(rows)
    names = {(row[1], row[3]) for row in rows}
    assert ("inp", "inn") in names
    assert ("inp-vss", "inn-vss") in names
    # a twin's coupling to its own partner has no distinct mirror
    assert not any("fpn-fpp" in (row[1], row[3]) for row in rows)


def test_crossed_coupling_is_flagged_both_ways(tmp_path):
    # the review's case: fpp beside fnn but fpn far from fnp, in either order
    for big, small in (("fnn fpp", "fnp fpn"), ("fnp fpn", "fnn fpp")):
        text = MIRRORED.replace(".ends", f"C9 {big} 7.26f\nC10 {small} 0.47f\n.ends")
        rows = couplings.compare(couplings.read(_write(tmp_path, text)), TWINS + [("fnp", "fnn")])
        crossed = [row for row in rows if row[0] == "coupling" and not row[5]]
        assert len(crossed) == 1
        assert {crossed[0][1], crossed[0][3]} == {"fnn-fpp", "fnp-fpn"}
        assert sorted([crossed[0][2], crossed[0][4]]) == pytest.approx([0.47e-15, 7.26e-15])
        assert ("fnp", "fnn") in _bad(rows)


def test_totals_off_by_more_than_ten_percent(tmp_path):
    text = MIRRORED.replace("C1 inn vss 10.4f", "C1 inn vss 8.0f")
    rows = couplings.compare(couplings.read(_write(tmp_path, text)), TWINS)
    assert ("inp", "inn") in _bad(rows)
    assert ("inp-vss", "inn-vss") in _bad(rows)


def test_tolerance_and_floor():
    assert couplings.agrees(10e-15, 9.1e-15)
    assert not couplings.agrees(10e-15, 8.9e-15)
    assert not couplings.agrees(8.9e-15, 10e-15)
    assert couplings.agrees(0.05e-15, 0.0)
    assert not couplings.agrees(0.0, 0.5e-15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CouplingError):
        couplings.read(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("text", [
    "",
    MIRRORED.replace(".ends cell\n", ""),
    MIRRORED.replace("6.1e-15", "6.1xx"),
    MIRRORED.replace("6.1e-15", "nan"),
    MIRRORED.replace("C2 inp fpp 6.1e-15", "C2 inp fpp"),
    "* no capacitors\n.subckt cell a b\nR1 a b 1k\n.ends cell\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(CouplingError):
        couplings.read(_write(tmp_path, text))


def test_missing_twin_fails(tmp_path):
    found = couplings.read(_write(tmp_path, MIRRORED))
    with pytest.raises(CouplingError):
        couplings.compare(found, TWINS + [("ft2", "ft1")])


def _full(scale_inn=1.0):
    lines = ["* extracted", ".subckt cell"]
    for i, (p, n) in enumerate(couplings.TWINS):
        lines.append(f"C{2 * i} {p} vss 10f")
        lines.append(f"C{2 * i + 1} {n} vss {10 * (scale_inn if p == 'inp' else 1.0)}f")
    return "\n".join(lines + [".ends cell", ""])


def test_command_exit_status(tmp_path, capsys):
    assert couplings.main([_write(tmp_path, _full())]) == 0
    assert couplings.main([_write(tmp_path, _full(1.2))]) == 1
    assert "inp 10.00 fF against inn 12.00 fF" in capsys.readouterr().out
    assert couplings.main([_write(tmp_path, MIRRORED)]) == 2
    assert couplings.main([str(tmp_path / "none.spice")]) == 2
