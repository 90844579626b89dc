"""Known answers and failure cases of the block-run readers in bench/model_params.py."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))

import model_params as mp  # noqa: E402
from model_params import ParamError  # noqa: E402

PEDESTAL = [(0.3, -0.5e-3), (2.25, 0.2e-3), (4.196, 0.6e-3)]


def _column(v0, target, slew_rise, slew_fall, tau, dt, n):
    """Clamped first-order approach from v0, n steps of dt."""
    out = np.empty(n)
    v = v0
    for i in range(n):
        out[i] = v
        d = target - v
        change = d * (1 - math.exp(-dt / tau))
        change = min(change, slew_rise * dt) if d >= 0 else max(change, -slew_fall * dt)
        v += change
    return out


def _dynamics(path, kicks, steps, slew_rise=6e6, slew_fall=4e6, tau=100e-9, dt=1e-9):
    """A dynamics.dat for mp.DYNAMICS_LEVELS: kicks[(prev, new)] on the held node after the
    sample, steps[level] on the far end 8 ns after out_a opens, and a buffer output that
    slews at slew_rise and slew_fall."""
    levels = mp.DYNAMICS_LEVELS
    stop = mp.DYNAMICS_START + len(levels) * mp.DYNAMICS_SLOT
    t = np.arange(0, stop, dt)
    din = np.full_like(t, levels[0])
    hold = np.full_like(t, levels[0])
    far = np.full_like(t, levels[0])
    vo = np.full_like(t, levels[0])
    outa = np.zeros_like(t)
    for k, level in enumerate(levels):
        tc = mp.DYNAMICS_START + k * mp.DYNAMICS_SLOT
        t_open = tc + mp.DYNAMICS_CLOSED
        slot = (t >= tc) & (t < tc + mp.DYNAMICS_SLOT)
        din[slot] = level
        prev = levels[k - 1] if k else level
        held = level + mp.interp(level, [p[0] for p in PEDESTAL], [p[1] for p in PEDESTAL])
        held += kicks.get((prev, level), 0.0)
        hold[slot] = np.where(t[slot] < tc + mp.DYNAMICS_SAMPLE, level, held)
        first = np.nonzero(slot)[0][0]
        start = far[first - 1] if k else level
        vo[slot] = _column(vo[first - 1] if k else level, held, slew_rise, slew_fall, 10e-9, dt, int(slot.sum()))
        closed = slot & (t < t_open)
        outa[closed] = 1.8
        far[closed] = _column(start, held, slew_rise, slew_fall, tau, dt, int(closed.sum()))
        after = slot & (t >= t_open)
        last = far[np.nonzero(closed)[0][-1]]
        far[after] = last + np.where(t[after] >= t_open + 8e-9, steps.get(level, 0.0), 0.0)
    with open(path, "w") as f:
        f.write("time v(din) v(hold1) v(fara) v(outa) v(vo)\n")
        for row in zip(t, din, hold, far, outa, vo):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_dynamics_known_kicks_steps_and_slew(tmp_path):
    kicks = {(0.3, 4.196): -2.5e-3, (4.196, 0.3): 0.4e-3, (2.25, 2.25): -0.1e-3}
    steps = {0.3: -0.3e-3, 2.25: 0.05e-3, 4.196: -0.4e-3}
    _dynamics(tmp_path / "dynamics.dat", kicks, steps)
    got = mp.dynamics_params(str(tmp_path), PEDESTAL)
    pairs = {(p, n): k for p, n, k in got["kick"]}
    assert len(pairs) == 9
    for pair, kick in pairs.items():
        assert kick == pytest.approx(kicks.get(pair, 0.0), abs=2e-6)
    assert dict(got["open_step"]) == pytest.approx(steps, abs=2e-6)
    # rise and fall keep their own slew rates, not swapped, at every level
    for edge, rate in (("rise", 6e6), ("fall", 4e6)):
        table = got["slew"][edge]
        assert [v for v, _ in table] == pytest.approx([0.75 + 0.3 * k for k in range(11)])
        for _, s in table:
            assert s == pytest.approx(rate, rel=0.01)


def test_dynamics_slow_fall_is_seen(tmp_path):
    _dynamics(tmp_path / "dynamics.dat", {}, {}, slew_fall=3e6)
    got = mp.dynamics_params(str(tmp_path), PEDESTAL)
    assert got["slew"]["fall"][5][1] == pytest.approx(3e6, rel=0.01)
    assert got["slew"]["rise"][5][1] == pytest.approx(6e6, rel=0.01)


def test_dynamics_unsettled_column_fails(tmp_path):
    # 0.3 V/us cannot cross 3.9 V in a slot
    _dynamics(tmp_path / "dynamics.dat", {}, {}, slew_rise=0.3e6)
    with pytest.raises(ParamError):
        mp.dynamics_params(str(tmp_path), PEDESTAL)


def test_dynamics_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ParamError):
        mp.dynamics_params(str(tmp_path), PEDESTAL)
    _dynamics(tmp_path / "dynamics.dat", {}, {})
    rows = (tmp_path / "dynamics.dat").read_text().splitlines()
    rows[5000] = rows[5000].replace("e", "x", 1)
    (tmp_path / "dynamics.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(ParamError):
        mp.dynamics_params(str(tmp_path), PEDESTAL)
    # a file without the buffer output
    _dynamics(tmp_path / "dynamics.dat", {}, {})
    rows = [" ".join(r.split()[:5]) for r in (tmp_path / "dynamics.dat").read_text().splitlines()]
    (tmp_path / "dynamics.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(ParamError):
        mp.dynamics_params(str(tmp_path), PEDESTAL)


def _switch(path, ohms, tau=12e-9, dt=0.5e-9, offset=1e-3):
    """A switch.dat: at each buffer level a drop of I * ohms[level] across out_a while the
    current is drawn, the opposite while returned, then a first-order small step of tau."""
    levels = mp.buffer_levels()
    stop = mp.SWITCH_START + len(levels) * mp.SWITCH_SLOT
    t = np.arange(0, stop, dt)
    vin = np.full_like(t, levels[0])
    vo = np.full_like(t, levels[0])
    col = np.full_like(t, levels[0])
    for k, level in enumerate(levels):
        t0 = mp.SWITCH_START + k * mp.SWITCH_SLOT
        slot = (t >= t0) & (t < t0 + mp.SWITCH_SLOT)
        step_at = t0 + 2 * mp.SWITCH_HALF
        after = np.clip(t[slot] - step_at, 0, None)
        rise = np.where(t[slot] >= step_at, mp.SMALL_STEP * (1 - np.exp(-after / tau)), 0.0)
        vin[slot] = level + np.where(t[slot] >= step_at, mp.SMALL_STEP, 0.0)
        vo[slot] = level + offset + rise
        sign = np.where(t[slot] < t0 + mp.SWITCH_HALF, 1.0, -1.0)
        col[slot] = vo[slot] - sign * mp.SWITCH_CURRENT * ohms[k]
    with open(path, "w") as f:
        f.write("time v(inp) v(vo) v(cola)\n")
        for row in zip(t, vin, vo, col):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_switch_known_resistance_and_tau(tmp_path):
    levels = mp.buffer_levels()
    ohms = [90 + 10 * k for k in range(len(levels))]
    _switch(tmp_path / "switch.dat", ohms)
    table, tau = mp.switch_params(str(tmp_path))
    assert [v for v, _ in table] == pytest.approx(levels)
    # a resistance rising with the level comes back rising, not reversed
    assert [r for _, r in table] == pytest.approx(ohms, rel=1e-3)
    assert tau == pytest.approx(12e-9, rel=0.02)
    _switch(tmp_path / "switch.dat", ohms[::-1], tau=24e-9)
    table, tau = mp.switch_params(str(tmp_path))
    assert [r for _, r in table] == pytest.approx(ohms[::-1], rel=1e-3)
    assert tau == pytest.approx(24e-9, rel=0.02)


def test_switch_missing_garbled_or_wrong_fails(tmp_path):
    with pytest.raises(ParamError):
        mp.switch_params(str(tmp_path))
    ohms = [100.0] * len(mp.buffer_levels())
    _switch(tmp_path / "switch.dat", ohms)
    rows = (tmp_path / "switch.dat").read_text().splitlines()
    rows[100] = rows[100].replace("e", "x", 1)
    (tmp_path / "switch.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(ParamError):
        mp.switch_params(str(tmp_path))
    # a current that never flows through the switch gives no resistance
    _switch(tmp_path / "switch.dat", [0.0] * len(ohms))
    with pytest.raises(ParamError):
        mp.switch_params(str(tmp_path))
    # a buffer that does not follow its input
    _switch(tmp_path / "switch.dat", ohms, offset=0.2)
    with pytest.raises(ParamError):
        mp.switch_params(str(tmp_path))


def _op(path, u, taps, subs, dac_out):
    names = (["v(vrefl)"] + [f"v(xd.xcore.t{k})" for k in range(1, 65)] + ["v(xd.xcore.vl)"]
             + [f"v(xd.xcore.s{k})" for k in range(1, 16)] + ["v(xd.xcore.vh)", "v(dac_out)"])
    values = taps + subs + [dac_out]
    with open(os.path.join(path, f"op{u}.dat"), "w") as f:
        f.write(" ".join(names) + "\n")
        f.write(" ".join(f"{x:.9e}" for x in values) + "\n")


def _ops(path, wrong_tap=None, wrong_line=None):
    taps = [0.3 + 3.9 * k / 64 for k in range(65)]
    for u, l in zip(mp.END_CODES, mp.END_TAPS):
        low = taps[u + 1] if u == wrong_tap else taps[u] + 0.1e-3
        high = taps[u + 1] - 0.2e-3
        subs = [low + (high - low) * k / 16 for k in range(17)]
        line = l + 1 if u == wrong_line else l
        _op(path, u, taps, subs, subs[line])


def test_selector_errors_known_answer(tmp_path):
    _ops(str(tmp_path))
    errors = mp.selector_errors(str(tmp_path))
    assert [e[0] for e in errors] == list(range(64))
    assert [e[1] for e in errors] == [u % 16 for u in range(64)]
    assert max(abs(e[2]) for e in errors) == pytest.approx(0.1e-3, abs=1e-9)
    assert max(abs(e[3]) for e in errors) == pytest.approx(0.2e-3, abs=1e-9)
    assert max(abs(e[4]) for e in errors) < 1e-9


@pytest.mark.parametrize("u", [0, 37, 62])
def test_selector_errors_wrong_tap_and_line(tmp_path, u):
    _ops(str(tmp_path), wrong_tap=u)
    errors = mp.selector_errors(str(tmp_path))
    assert abs(errors[u][2]) == pytest.approx(3.9 / 64, rel=0.01)
    _ops(str(tmp_path), wrong_line=u)
    errors = mp.selector_errors(str(tmp_path))
    assert abs(errors[u][4]) == pytest.approx(abs(errors[u][3] - errors[u][2] + 3.9 / 64) / 16, rel=0.01)


def test_selector_errors_missing_code_fails(tmp_path):
    _ops(str(tmp_path))
    os.remove(tmp_path / "op40.dat")
    with pytest.raises(ParamError):
        mp.selector_errors(str(tmp_path))


def _code_delay_file(path, rise_dq, fall_dq, rise_dqb, fall_dqb, swing=4.5, vddd=1.8):
    """codedelay.dat with ramps of 0.1 ns: the input at CODE_RISE and CODE_FALL, dq and
    dqb following after the delays given (dq with the input, dqb against it)."""
    t = np.arange(0.0, mp.CODE_STOP + 0.5e-9, 0.05e-9)

    def edge(at, lo, hi):
        return lo + (hi - lo) * np.clip((t - at) / 0.1e-9, 0.0, 1.0)

    c = edge(mp.CODE_RISE, 0, vddd) - edge(mp.CODE_FALL, 0, vddd)
    dq = edge(mp.CODE_RISE + rise_dq, 0, swing) - edge(mp.CODE_FALL + fall_dq, 0, swing)
    dqb = swing - edge(mp.CODE_RISE + rise_dqb, 0, swing) + edge(mp.CODE_FALL + fall_dqb, 0, swing)
    with open(path, "w") as f:
        f.write("time v(c) v(dq) v(dqb)\n")
        for row in zip(t, c, dq, dqb):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_code_delay_known_answer(tmp_path):
    _code_delay_file(tmp_path / "codedelay.dat", 6e-9, 8e-9, 7e-9, 9e-9)
    assert mp.code_delay_params(str(tmp_path)) == pytest.approx(7.5e-9, abs=0.02e-9)
    # one line's edges late by 4 ns move the mean by 2 ns, whichever line it is
    _code_delay_file(tmp_path / "codedelay.dat", 10e-9, 12e-9, 7e-9, 9e-9)
    assert mp.code_delay_params(str(tmp_path)) == pytest.approx(9.5e-9, abs=0.02e-9)
    _code_delay_file(tmp_path / "codedelay.dat", 6e-9, 8e-9, 11e-9, 13e-9)
    assert mp.code_delay_params(str(tmp_path)) == pytest.approx(9.5e-9, abs=0.02e-9)


def test_code_delay_missing_flat_or_garbled_fails(tmp_path):
    with pytest.raises(ParamError):
        mp.code_delay_params(str(tmp_path))
    _code_delay_file(tmp_path / "codedelay.dat", 6e-9, 8e-9, 7e-9, 9e-9, swing=0.5)
    with pytest.raises(ParamError):
        mp.code_delay_params(str(tmp_path))
    # a file without the dqb column
    _code_delay_file(tmp_path / "codedelay.dat", 6e-9, 8e-9, 7e-9, 9e-9)
    text = (tmp_path / "codedelay.dat").read_text().replace("v(dqb)", "v(x)")
    (tmp_path / "codedelay.dat").write_text(text)
    with pytest.raises(ParamError):
        mp.code_delay_params(str(tmp_path))
    # dq and dqb swapped: dq opposes the input, so its rise after the input's rise is missing
    _code_delay_file(tmp_path / "codedelay.dat", 6e-9, 8e-9, 7e-9, 9e-9)
    text = (tmp_path / "codedelay.dat").read_text().replace("v(dq) v(dqb)", "v(dqb) v(dq)")
    (tmp_path / "codedelay.dat").write_text(text)
    with pytest.raises(ParamError):
        mp.code_delay_params(str(tmp_path))
    _code_delay_file(tmp_path / "codedelay.dat", 6e-9, 8e-9, 7e-9, 9e-9)
    lines = (tmp_path / "codedelay.dat").read_text().splitlines()
    lines[10] = lines[10].replace(" ", " nan ", 1)
    (tmp_path / "codedelay.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ParamError):
        mp.code_delay_params(str(tmp_path))
