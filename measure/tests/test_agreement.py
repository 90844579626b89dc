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


def _model(path, pairs):
    with open(path, "w") as f:
        for code, volts in pairs:
            f.write(f"{code} {volts:.9e}\n")


def test_chain_reads_settled_levels(tmp_path):
    p = tmp_path / "agree_chain.dat"
    _chain(p, [0.3, 2.25, 4.196])
    got = agreement.read_chain(str(p), [0.95e-6, 1.95e-6, 2.95e-6])
    assert got == pytest.approx([0.3, 2.25, 4.196], abs=1e-6)
    # a read right after a step sees the step unfinished, not the next level
    early = agreement.read_chain(str(p), [1.05e-6])[0]
    assert 0.3 < early < 2.25 - 0.5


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


def test_model_file_in_any_order(tmp_path):
    p = tmp_path / "agree_model.txt"
    _model(p, [(1023, 4.195), (0, 0.301), (512, 2.249)])
    assert agreement.read_model(str(p), CODES) == pytest.approx([0.301, 2.249, 4.195])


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
    m.write_text("0 0.3\n512 2.25 extra\n1023 4.196\n")
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    m.write_text("0 0.3\n512 x\n1023 4.196\n")
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
    _model(m, [(0, 0.3), (1023, 4.196)])
    with pytest.raises(MeasureError):
        agreement.read_model(str(m), CODES)
