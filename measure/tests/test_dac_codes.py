"""The DAC block run at all 64 codes U or at the short run's seven (bench/model_params.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))

import model_params as mp  # noqa: E402
from model_params import ParamError  # noqa: E402

TAPS = [0.3 + 3.9 * k / 64 for k in range(65)]


def _op(path, u, low_offset, high_offset):
    """Operating point of code U with the sub-string's ends off their taps as given."""
    names = (["v(vrefl)"] + [f"v(xd.xcore.t{k})" for k in range(1, 65)] + ["v(xd.xcore.vl)"]
             + [f"v(xd.xcore.s{k})" for k in range(1, 16)] + ["v(xd.xcore.vh)", "v(dac_out)"])
    low, high = TAPS[u] + low_offset, TAPS[u + 1] + high_offset
    subs = [low + (high - low) * k / 16 for k in range(17)]
    values = TAPS + subs + [subs[u % 16]]
    with open(os.path.join(path, f"op{u}.dat"), "w") as f:
        f.write(" ".join(names) + "\n")
        f.write(" ".join(f"{x:.9e}" for x in values) + "\n")


def _offsets(u):
    """Unequal end offsets, growing with U, so a swapped or shifted code shows."""
    return 1e-5 * (u + 1), -2e-5 * (u + 1)


def test_short_deck_has_seven_operating_points():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    short = mp.dac_deck(env, mp.SHORT_END_CODES)
    full = mp.dac_deck(env)
    assert short.count("\nop\n") == 7
    assert full.count("\nop\n") == 64
    assert [int(line.split()[3].rstrip(",")) for line in short.splitlines() if line.startswith("* U = ")] \
        == [0, 15, 16, 32, 47, 48, 63]


def test_short_run_known_offsets(tmp_path):
    for u in mp.SHORT_END_CODES:
        _op(str(tmp_path), u, *_offsets(u))
    taps, ratios, ends = mp.dac_params(str(tmp_path), mp.SHORT_END_CODES)
    assert sorted(ends) == mp.SHORT_END_CODES
    for u in mp.SHORT_END_CODES:
        assert ends[u][0] == pytest.approx(_offsets(u)[0], abs=1e-9)
        assert ends[u][1] == pytest.approx(_offsets(u)[1], abs=1e-9)
    assert ratios[0] == pytest.approx(0.0, abs=1e-12)
    assert ratios[16] == pytest.approx(1.0, abs=1e-12)
    assert ratios[7] == pytest.approx(7 / 16, abs=1e-9)


def test_short_run_written_ends(tmp_path):
    for u in mp.SHORT_END_CODES:
        _op(str(tmp_path), u, *_offsets(u))
    taps, ratios, ends = mp.dac_params(str(tmp_path), mp.SHORT_END_CODES)
    out = tmp_path / "params.txt"
    mp.write_params(str(out), {}, taps, ratios, ends, [(0.3, 0.0), (4.2, 0.0)], None)
    written = [line.split() for line in out.read_text().splitlines() if line.startswith("end_low")]
    assert [int(w[1]) for w in written] == mp.SHORT_END_CODES
    assert float(written[-1][2]) == pytest.approx(_offsets(63)[0], abs=1e-12)


@pytest.mark.parametrize("codes", [[15, 16, 32, 47, 48, 63], [0, 15, 16, 32, 47, 48]])
def test_run_without_an_end_code_fails(tmp_path, codes):
    for u in codes:
        _op(str(tmp_path), u, *_offsets(u))
    with pytest.raises(ParamError):
        mp.dac_params(str(tmp_path), codes)


def test_missing_or_garbled_operating_point_fails(tmp_path):
    for u in mp.SHORT_END_CODES:
        _op(str(tmp_path), u, *_offsets(u))
    os.remove(tmp_path / "op32.dat")
    with pytest.raises(ParamError):
        mp.dac_params(str(tmp_path), mp.SHORT_END_CODES)
    _op(str(tmp_path), 32, *_offsets(32))
    head, values = (tmp_path / "op47.dat").read_text().splitlines()
    (tmp_path / "op47.dat").write_text(head + "\n" + values.replace("e", "x", 1) + "\n")
    with pytest.raises(ParamError):
        mp.dac_params(str(tmp_path), mp.SHORT_END_CODES)


def _start(path, names, values):
    with open(os.path.join(path, "dac_start.dat"), "w") as f:
        f.write(" ".join(names) + "\n" + " ".join(f"{v:.9e}" for v in values) + "\n")


def test_nodeset_of_every_circuit_node(tmp_path):
    nodes = [f"xd.xcore.t{k}" for k in range(1, 120)] + ["dac_out"]
    names = ["vdda"] + nodes + ["m.xd.m1.msky130_fd_pr__nfet_g5v0d10v5#body", "vdda#branch"]
    values = [5.0] + [0.3 + 0.01 * k for k in range(len(nodes))] + [7.7, -1e-3]
    _start(str(tmp_path), names, values)
    lines = mp.nodeset_lines(str(tmp_path))
    pairs = [p for line in lines for p in line.split()[1:]]
    assert all(line.startswith(".nodeset ") for line in lines)
    assert len(pairs) == len(nodes)
    assert pairs[0] == "v(xd.xcore.t1)=3.000000000e-01"
    assert pairs[-1] == f"v(dac_out)={0.3 + 0.01 * (len(nodes) - 1):.9e}"
    assert not any("#" in p or "vdda" in p for p in pairs)
    deck = mp.dac_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, mp.SHORT_END_CODES, lines)
    assert deck.count(".nodeset ") == len(lines)
    assert "noopiter" not in deck
    assert "noopiter" in mp.dac_start_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"})


def test_nodeset_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(ParamError):
        mp.nodeset_lines(str(tmp_path))
    _start(str(tmp_path), ["vdda", "dac_out", "a"], [5.0, 1.0, 2.0])
    with pytest.raises(ParamError):
        mp.nodeset_lines(str(tmp_path))
    nodes = [f"n{k}" for k in range(200)]
    _start(str(tmp_path), nodes, [1.0] * 200)
    with pytest.raises(ParamError):
        mp.nodeset_lines(str(tmp_path))
    _start(str(tmp_path), nodes + ["dac_out"], [1.0] * 200 + [float("nan")])
    with pytest.raises(ParamError):
        mp.nodeset_lines(str(tmp_path))
