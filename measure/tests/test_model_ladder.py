"""The model's column ladder (rtl/rinda_model.sv) against ngspice's panel column."""
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))

STEP_NS = 5.0
SWITCH_OHM = 300.0
SLEW_RISE = 8e6
SLEW_FALL = 5e6
STOP_NS = 5000.0
OPEN_NS = 3550.0
TOLERANCE = 0.5e-3

# (time of the code change in ns, code); the DAC is ideal, so code k is 0.3 + 3.9 k / 1024 V
CHANGES = [(12.5, 0), (1502.5, 1023), (2802.5, 300), (3502.5, 700)]


# buffer with the slew rates above and a time constant far below one step, identity
# transfer, one switch resistance, no pedestal, kick or opening step, awake at once
PARAMS = "\n".join(
    [f"tap {k} {0.3 + 3.9 * k / 64:.10e}" for k in range(65)]
    + [f"ratio {k} {k / 16:.10e}" for k in range(17)]
    + ["buffer_in 0 0.0", "buffer_out 0 0.0", "buffer_in 1 5.0", "buffer_out 1 5.0",
       "buffer_tau 1e-15",
       "slew_rise_in 0 0.0", f"slew_rise 0 {SLEW_RISE}", "slew_rise_in 1 5.0", f"slew_rise 1 {SLEW_RISE}",
       "slew_fall_in 0 0.0", f"slew_fall 0 {SLEW_FALL}", "slew_fall_in 1 5.0", f"slew_fall 1 {SLEW_FALL}",
       f"switch_in 0 2.0", f"switch_r 0 {SWITCH_OHM}",
       "kick_from 0 0.3", "kick_to 0 0.3", "kick 0 0",
       "kick_from 1 4.2", "kick_to 1 0.3", "kick 1 0",
       "kick_from 2 0.3", "kick_to 2 4.2", "kick 2 0",
       "kick_from 3 4.2", "kick_to 3 4.2", "kick 3 0",
       "open_step_in 0 0.3", "open_step 0 0", "open_step_in 1 4.2", "open_step 1 0",
       "bias_start 0", "servo_start 0", "code_delay 0"]) + "\n"

BENCH = """`timescale 1ns/1ps
module ladder_bench;
  logic [9:0] dac = '0;
  logic [3:0] samp = '0, out_a = '0, out_b = '0;
  logic ref_en = 1'b1, buf_en = 1'b1, bias_en = 1'b1;
  real hold [1:4];
  real col [1:8];
  rinda_model model (.*);
  integer fd;
  initial begin
    fd = $fopen("model.txt", "w");
    #12.5 samp[0] = 1'b1; out_a[0] = 1'b1;
%CHANGES%
  end
  initial begin
    #(%OPEN% + 2.5) out_a[0] = 1'b0;
  end
  // the column after the model's update at every step
  initial begin
    #1;
    forever begin
      #(%STEP%) $fdisplay(fd, "%.3f %.12e", $realtime - 1.0, col[1]);
      if ($realtime > %STOP%) begin $fclose(fd); $finish; end
    end
  end
endmodule
"""


def code_volts(code):
    return 0.3 + 3.9 * (code // 16) / 64 + 3.9 / 64 * (code % 16) / 16


def run_model(tmp_path, params=PARAMS):
    (tmp_path / "params.txt").write_text(params)
    changes = []
    last = 12.5
    for at, code in CHANGES:
        changes.append(f"    #{at - last} dac = 10'd{code};")
        last = at
    bench = (BENCH.replace("%CHANGES%", "\n".join(changes)).replace("%OPEN%", str(OPEN_NS))
             .replace("%STEP%", str(STEP_NS)).replace("%STOP%", str(STOP_NS)))
    (tmp_path / "ladder_bench.sv").write_text(bench)
    vvp = tmp_path / "ladder_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), os.path.join(ROOT, "rtl", "rinda_model.sv"),
                    str(tmp_path / "ladder_bench.sv")], check=True, cwd=tmp_path)
    done = subprocess.run(["vvp", "-n", str(vvp), "+rinda_params=params.txt"], cwd=tmp_path,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stdout + done.stderr)
    data = np.loadtxt(tmp_path / "model.txt")
    return data[:, 0], data[:, 1]


def buffer_output():
    """The model's buffer output at every step: the slew-limited approach to the code
    that the step sees (a change between two steps is seen from the next step on)."""
    times = np.arange(0.0, STOP_NS + STEP_NS, STEP_NS)
    v, out = 0.0, []
    for t in times:
        seen = [code for at, code in CHANGES if at < t]
        if seen:
            target = code_volts(seen[-1])
            d = target - v
            v += min(d, SLEW_RISE * STEP_NS * 1e-9) if d >= 0 else max(d, -SLEW_FALL * STEP_NS * 1e-9)
        out.append(v)
    return times, np.array(out)


LADDER = """* panel column as drawn in bench/panel.spice
.subckt panel_variant near far
%SECTIONS%
.ends
"""


def variant(kind):
    """Text of a panel column with one deliberate error, for the test's own check."""
    r = 1300 if kind == "double_r" else 650
    c = "7p" if kind == "double_c" else "3.5p"
    lines = []
    nodes = ["near"] + [f"n{k}" for k in range(1, 10)] + ["far"]
    for k in range(10):
        lines.append(f"R{k + 1} {nodes[k]} {nodes[k + 1]} {r}")
        # the first section's capacitor at its near end: the section turned round
        at = nodes[k] if (kind == "swapped" and k == 0) else nodes[k + 1]
        lines.append(f"C{k + 1} {at} 0 {c}")
    return LADDER.replace("%SECTIONS%", "\n".join(lines))


def run_ngspice(tmp_path, kind=None):
    times, vo = buffer_output()
    pwl = " ".join(f"{t * 1e-9:.6e} {v:.9f}" for t, v in zip(times, vo))
    ctrl = f"0 1 {OPEN_NS * 1e-9:.6e} 1 {OPEN_NS * 1e-9 + 1e-12:.6e} 0"
    if kind is None:
        ladder = f".include {ROOT}/bench/panel.spice\nXp col far panel"
    else:
        ladder = variant(kind) + "Xp col far panel_variant"
    deck = f"""ladder of the model against the panel column
Vo vo 0 pwl({pwl})
Vc ctrl 0 pwl({ctrl})
S1 vo col ctrl 0 swm
.model swm sw vt=0.5 vh=0.1 ron={SWITCH_OHM} roff=1e15
{ladder}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
tran 0.5n {STOP_NS * 1e-9:.6e} 0 0.5n
wrdata ladder.dat v(far)
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\n")
    (tmp_path / "ladder.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=tmp_path, capture_output=True, text=True)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(done.stdout + done.stderr)
    data = np.loadtxt(tmp_path / "ladder.dat")
    return data[:, 0], data[:, 1]


READS_NS = np.arange(100.0, STOP_NS, 50.0)


def differences(tmp_path, kind=None):
    t_model, far_model = run_model(tmp_path)
    t_spice, far_spice = run_ngspice(tmp_path, kind)
    model = np.array([far_model[np.argmin(np.abs(t_model - t))] for t in READS_NS])
    if np.max(np.abs([t_model[np.argmin(np.abs(t_model - t))] - t for t in READS_NS])) > 1e-6:
        raise RuntimeError("the model's file lacks a read time")
    spice = np.interp(READS_NS * 1e-9, t_spice, far_spice)
    return model - spice, spice


def test_ladder_follows_ngspice(tmp_path):
    diff, spice = differences(tmp_path)
    # the input really swept: a full-scale rise, falls, and a column left floating mid-way
    assert spice.min() < 0.31 and spice.max() > 4.19
    assert np.max(np.abs(diff)) < TOLERANCE
    # opened 50 ns into a rise, the floating column still moves as its charge spreads
    after = READS_NS > OPEN_NS
    assert np.ptp(spice[after]) > 5e-3


@pytest.mark.parametrize("kind", ["double_r", "double_c", "swapped"])
def test_ladder_test_sees_a_wrong_column(tmp_path, kind):
    diff, _ = differences(tmp_path, kind)
    assert np.max(np.abs(diff)) > 20 * TOLERANCE


def test_model_stops_on_a_garbled_switch_table(tmp_path):
    bad = PARAMS.replace(f"switch_r 0 {SWITCH_OHM}", "switch_r 0 x")
    with pytest.raises(RuntimeError):
        run_model(tmp_path, bad)
    missing = PARAMS.replace(f"switch_r 0 {SWITCH_OHM}\n", "")
    with pytest.raises(RuntimeError):
        run_model(tmp_path, missing)
    without_tau = PARAMS.replace("buffer_tau 1e-15\n", "")
    with pytest.raises(RuntimeError):
        run_model(tmp_path, without_tau)
    without_delay = PARAMS.replace("code_delay 0\n", "")
    with pytest.raises(RuntimeError):
        run_model(tmp_path, without_delay)
    with pytest.raises(RuntimeError):
        run_model(tmp_path, PARAMS.replace("code_delay 0\n", "code_delay -1e-9\n"))


def test_code_delay_shifts_the_column(tmp_path):
    # with the code seen 20 ns late the column is the undelayed one 20 ns later, from the
    # rise at 1502.5 ns (the first code is on before samp closes) up to the opening; a
    # delay taken twice or ignored leaves a difference of tens of mV
    t0, far0 = run_model(tmp_path)
    t1, far1 = run_model(tmp_path, PARAMS.replace("code_delay 0\n", "code_delay 20e-9\n"))
    assert np.allclose(t0, t1)
    shift = int(round(20.0 / STEP_NS))
    upto = (t1 >= 1500.0) & (t1 <= OPEN_NS)
    late = far1[shift:][upto[shift:]]
    early = far0[:-shift][upto[shift:]]
    assert np.max(np.abs(late - early)) < 1e-6
    assert np.max(np.abs(far1[upto] - far0[upto])) > 0.05
    t2, far2 = run_model(tmp_path, PARAMS.replace("code_delay 0\n", "code_delay 40e-9\n"))
    assert np.max(np.abs(far2[shift:][upto[shift:]] - early)) > 0.01

