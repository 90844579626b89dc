"""Known answers and failure cases of measure/agreement.py."""
import numpy as np
import pytest

from measure import agreement
from measure.agreement import MeasureError

CODES = [0, 512, 1023]


def _chain(path, levels, step_at=(1e-6, 2e-6), tau=50e-9):
    """A far end that steps to each level at its time and settles with tau."""
    t = np.linspace(0, 3e-6, 3001)
    far = np.full_like(t, levels[0])
    for at, (lo, hi) in zip(step_at, zip(levels, levels[1:])):
        after = t >= at
        far[after] = hi + (lo - hi) * np.exp(-(t[after] - at) / tau)
    data = np.column_stack([t, far, far + 1e-3, far - 2e-3])
    np.savetxt(path, data)


def _model(path, rows):
    with open(path, "w") as f:
        for point, code, volts in rows:
            f.write(f"{point} {code} {volts:.9e}\n")


def test_chain_reads_settled_levels(tmp_path):
    p = tmp_path / "agree_chain.dat"
    _chain(p, [0.3, 2.25, 4.196])
    got = agreement.read_chain(str(p), [0.95e-6, 1.95e-6, 2.95e-6])
    assert got == pytest.approx([0.3, 2.25, 4.196], abs=1e-6)
    # a read right after a step sees the step unfinished, not the next level
    early = agreement.read_chain(str(p), [1.05e-6])[0]
    assert 0.3 < early < 2.25 - 0.5


def test_chain_hold_and_dac_columns(tmp_path):
    p = tmp_path / "agree_chain.dat"
    _chain(p, [0.3, 2.25, 4.196])
    at = [1.95e-6]
    far = agreement.read_chain(str(p), at)[0]
    assert agreement.read_chain(str(p), at, column=2)[0] == pytest.approx(far + 1e-3, abs=1e-9)
    assert agreement.read_chain(str(p), at, column=3)[0] == pytest.approx(far - 2e-3, abs=1e-9)
    with pytest.raises(MeasureError):
        agreement.read_chain(str(p), at, column=4)


def test_worst_difference_both_orders():
    chain = [0.3, 2.25, 4.196]
    model = [0.3 + 1e-3, 2.25 - 2.5e-3, 4.196 + 0.5e-3]
    diffs, worst = agreement.differences_mv(model, chain)
    assert diffs == pytest.approx([1.0, -2.5, 0.5])
    assert worst == pytest.approx(2.5)
    # the sign is model minus chain
    diffs, worst = agreement.differences_mv(chain, model)
    assert diffs == pytest.approx([-1.0, 2.5, -0.5])
    assert worst == pytest.approx(2.5)
    # the larger magnitude wins whichever side it is on
    _, worst = agreement.differences_mv([0.3 + 3e-3, 2.25 - 2.5e-3, 4.196], chain)
    assert worst == pytest.approx(3.0)


def test_worst_by_kind_keeps_settled_and_early_apart():
    kinds = ["settled", "early", "settled", "early"]
    got = agreement.worst_by_kind([1.0, -2.5, -0.5, 2.0], kinds, {"settled": 2, "early": 2})
    assert got == {"settled": pytest.approx(1.0), "early": pytest.approx(2.5)}
    # the same values with the kinds the other way round
    got = agreement.worst_by_kind([-2.5, 1.0, 2.0, -0.5], kinds, {"settled": 2, "early": 2})
    assert got == {"settled": pytest.approx(2.5), "early": pytest.approx(1.0)}


def test_worst_by_kind_fails_on_missing_stray_or_non_finite():
    kinds = ["settled", "early", "settled"]
    with pytest.raises(MeasureError):
        agreement.worst_by_kind([1.0, 2.0, 3.0], kinds, {"settled": 2, "early": 2})
    with pytest.raises(MeasureError):
        agreement.worst_by_kind([1.0, 2.0, 3.0], kinds + ["late"], {"settled": 2, "early": 1})
    with pytest.raises(MeasureError):
        agreement.worst_by_kind([1.0, 2.0, 3.0], ["settled", "early", "late"], {"settled": 1, "early": 1})
    with pytest.raises(MeasureError):
        agreement.worst_by_kind([1.0, float("nan"), 3.0], kinds, {"settled": 2, "early": 1})
    with pytest.raises(MeasureError):
        agreement.worst_by_kind([], [], {"settled": 0, "early": 0})


def test_model_file_in_any_order(tmp_path):
    p = tmp_path / "agree_model.txt"
    _model(p, [(2, 1023, 4.195), (0, 0, 0.301), (1, 512, 2.249)])
    assert agreement.read_model(str(p), CODES) == pytest.approx([0.301, 2.249, 4.195])


def test_model_points_may_share_a_code(tmp_path):
    p = tmp_path / "agree_model.txt"
    _model(p, [(0, 87, 0.632), (1, 1023, 4.195), (2, 87, 0.634)])
    assert agreement.read_model(str(p), [87, 1023, 87]) == pytest.approx([0.632, 4.195, 0.634])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        agreement.read_chain(str(tmp_path / "none.dat"), [1e-6])
    with pytest.raises(MeasureError):
        agreement.read_model(str(tmp_path / "none.txt"), CODES)
    with pytest.raises(MeasureError):
        agreement.differences_mv([], [])
    with pytest.raises(MeasureError):
        agreement.differences_mv([1.0, 2.0], [1.0])


def test_garbled_inputs_fail(tmp_path):
    p = tmp_path / "agree_chain.dat"
    p.write_text("0 0.3 0.3 0.3\n1e-6 0.3 oops 0.3\n")
    with pytest.raises(MeasureError):
        agreement.read_chain(str(p), [0.5e-6])
    p.write_text("0 0.3 0.3\n1e-6 0.3 0.3\n")
    with pytest.raises(MeasureError):
        agreement.read_chain(str(p), [0.5e-6])
    _chain(p, [0.3, 2.25, 4.196])
    with pytest.raises(MeasureError):
        agreement.read_chain(str(p), [3.5e-6])

    m = tmp_path / "agree_model.txt"
    m.write_text("0 0 0.3\n1 512 2.25 extra\n2 1023 4.196\n")
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    m.write_text("0 0 0.3\n1 512 x\n2 1023 4.196\n")
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    # the old two-field form
    m.write_text("0 0.3\n512 2.25\n1023 4.196\n")
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    _model(m, [(0, 0, 0.3), (2, 1023, 4.196)])
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    # a point carrying another code than the bench set
    _model(m, [(0, 0, 0.3), (1, 511, 2.25), (2, 1023, 4.196)])
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    # a point beyond the list
    _model(m, [(0, 0, 0.3), (1, 512, 2.25), (2, 1023, 4.196), (3, 1023, 4.196)])
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)


def test_repeated_point_fails(tmp_path):
    # a repeated line would overwrite the first silently
    m = tmp_path / "agree_model.txt"
    _model(m, [(0, 0, 0.3), (1, 512, 2.25), (1, 512, 2.26), (2, 1023, 4.196)])
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    _model(m, [(0, 0, 0.3), (1, 512, 2.25), (2, 1023, 4.196), (2, 1023, 4.196)])
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)


@pytest.mark.parametrize("where", [0, 1, 2])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_difference_fails(where, bad):
    good = [0.3, 2.25, 4.196]
    broken = list(good)
    broken[where] = bad
    with pytest.raises(MeasureError):
        agreement.differences_mv(broken, good)
    with pytest.raises(MeasureError):
        agreement.differences_mv(good, broken)
    # the review's case: a nan between two finite values never reads as zero
    with pytest.raises(MeasureError):
        agreement.differences_mv([0.3, float("nan"), 4.196], [0.3003, 2.25, 4.1961])


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_model_file_fails(tmp_path, word):
    m = tmp_path / "agree_model.txt"
    for where in range(3):
        rows = ["0 0 0.3", "1 512 2.25", "2 1023 4.196"]
        fields = rows[where].split()
        rows[where] = f"{fields[0]} {fields[1]} {word}"
        m.write_text("\n".join(rows) + "\n")
        with pytest.raises(MeasureError):
            agreement.read_model(str(m), CODES)


@pytest.mark.parametrize("column", [0, 1, 2, 3])
@pytest.mark.parametrize("word", ["nan", "inf"])
def test_non_finite_chain_file_fails(tmp_path, column, word):
    p = tmp_path / "agree_chain.dat"
    _chain(p, [0.3, 2.25, 4.196])
    rows = p.read_text().splitlines()
    fields = rows[1500].split()
    fields[column] = word
    rows[1500] = " ".join(fields)
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        agreement.read_chain(str(p), [0.95e-6, 2.95e-6])
    with pytest.raises(MeasureError):
        agreement.read_chain(str(p), [float("nan")])


def _agree():
    import importlib
    import os
    import sys
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))
    return importlib.import_module("agree")


def test_agreement_sequence_reaches_each_code_both_ways():
    agree = _agree()
    seq = agree.SEQUENCE
    off_grid = [87, 201, 299, 408, 596, 706, 849, 957]
    for code in off_grid:
        came_from = [seq[k - 1] for k in range(1, len(seq)) if seq[k] == code]
        assert any(p < code for p in came_from) and any(p > code for p in came_from), code
    steps = list(zip(seq, seq[1:]))
    assert (1023, 87) in steps and (0, 957) in steps
    where = agree.points()
    times = [agree.slot_time(s) + a for s, _, a in where]
    assert times == sorted(times)
    # two reads before settling, the rest after out_a opens and before the next slot
    assert sum(a < agree.T_CLOSED for _, _, a in where) == 2
    assert all(agree.T_CLOSED < a < agree.T_SLOT for _, _, a in where if a >= agree.T_CLOSED)
    assert len(where) == len(seq) + 2
