#!/usr/bin/env python3
"""Parameters of the slice's real-number model (rtl/rinda_model.sv) from block runs.

Runs from the project's root as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set (the netlist must hold rinda_dac, rinda_bias, rinda_sh and rinda_ls, and
rinda_buf for --buffer). It writes its decks and their logs into SIGNOFF_DIR, runs each
in ngspice and writes the parameter file that the model reads through
+rinda_params=PATH. It exits non-zero on any ngspice error, missing output or unparsed
line, and prints nothing to stdout, so its caller's figures stay its own.

  python3 bench/model_params.py                 DAC and sample gate
  python3 bench/model_params.py --buffer        also the buffer's settled transfer, its
                                                output switch, the column's dynamics and
                                                the DAC's code delay
  python3 bench/model_params.py --short-dac     the DAC at seven codes U, end offsets linear
                                                between them
  python3 bench/model_params.py --out FILE      parameter file (default SIGNOFF_DIR/params.txt)
"""
import argparse
import math
import os
import re
import subprocess
import sys

VREFL = 0.3
VREFH = 4.2

# every code U is measured, with L cycling through all 16, so that each tap of the 6-bit
# selector and each line of the 4-bit one is driven
END_CODES = list(range(64))
END_TAPS = [u % 16 for u in END_CODES]

# the short DAC run: the segment ends and both string ends, linear between
SHORT_END_CODES = [0, 15, 16, 32, 47, 48, 63]

# held-voltage levels of the pedestal run, codes 0 256 512 768 1023
PEDESTAL_LEVELS = [0.3, 1.275, 2.25, 3.225, 4.196]
PEDESTAL_START = 40e-9
PEDESTAL_SLOT = 160e-9

# input levels of the buffer run, each held for a slot: its DC sweep fell back to a
# transient operating point at most points at ss_cold and scattered by 1 mV
BUFFER_FROM, BUFFER_TO, BUFFER_STEP = 0.3, 4.2, 0.3
BUFFER_START = 2e-6
BUFFER_SLOT = 2e-6

# column dynamics: the buffer on a sample gate drives column a through out_a as the
# sequencer does (closed 50.5 T with samp's 1.5 T at its start), one level a slot, so
# that every (previous, new) pair of three levels follows once
DYNAMICS_LEVELS = [0.3, 0.3, 2.25, 2.25, 4.196, 4.196, 0.3, 4.196, 2.25, 0.3]
DYNAMICS_START = 2e-6
DYNAMICS_SLOT = 55 * 50e-9
DYNAMICS_SAMPLE = 75e-9
DYNAMICS_CLOSED = 50.5 * 50e-9
DYNAMICS_HELD = 2.5e-6          # held node and settled far end read this long after closing
DYNAMICS_AFTER_OPEN = 3.5 * 50e-9   # floating far end read this long after out_a opens

# code delay: one code line through its shifter and rinda_dac's delay stage, each stage
# loaded as by the predecoder gates it drives (four gates, about 50 fF); the input rises at
# CODE_RISE and falls at CODE_FALL
CODE_RISE = 20e-9
CODE_FALL = 120e-9
CODE_STOP = 220e-9
CODE_LOAD = "50f"

# slew of the buffer output between these levels on the full-scale rise and fall, each
# interval's rate placed at its middle
SLEW_LEVELS = [round(0.6 + 0.3 * k, 6) for k in range(12)]

# output switch and buffer bandwidth: at every buffer level a DC current is drawn from
# out_a and then returned, and the input then steps up by a small step
SWITCH_START = 2e-6
SWITCH_SLOT = 1.5e-6
SWITCH_HALF = 0.6e-6
SWITCH_CURRENT = 100e-6
SMALL_STEP = 10e-3


SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set numdgt=10
set wr_vecnames
set wr_singlescale
"""

SUPPLIES = """Vdda vdda 0 {vdd}
Vrh vrhs 0 4.2
Rrh vrhs vrefh 2
Vrl vrls 0 0.3
Rrl vrls vrefl 2
Ven ens 0 {vdd}
Renb ens ren 1k
Venb enbs 0 0
Renbb enbs renb 1k
Xb ren renb vdda 0 vbn vbp rinda_bias
"""


class ParamError(Exception):
    pass


def deck_head(title, env):
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]


def dac_netlist(env, title):
    lines = deck_head(title, env)
    lines.append(SUPPLIES)
    lines.append("* the DAC, bit lines at VDDA levels through 1 kohm")
    lines.append("Xd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9")
    lines.append("+ ren renb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac")
    for b in range(10):
        lines += [f"Vd{b} d{b}s 0 0", f"Rd{b} d{b}s d{b} 1k",
                  f"Vdb{b} db{b}s 0 {{vdd}}", f"Rdb{b} db{b}s db{b} 1k"]
    return lines


def dac_start_deck(env):
    lines = dac_netlist(env, "RINDA DAC block run: operating point at code 0, every node")
    # from zero every operating point here ends in gmin stepping, so the direct attempt is skipped
    lines.append(".option klu noopiter")
    lines += [".control", "op", "wrdata dac_start.dat all", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset_lines(workdir):
    """.nodeset lines of every circuit node of the code-0 operating point (device-internal
    nodes and branch currents left out)."""
    cols = read_table(os.path.join(workdir, "dac_start.dat"))
    pairs = []
    for name, values in cols.items():
        if len(values) != 1:
            raise ParamError(f"dac_start.dat: {len(values)} rows, one operating point expected")
        if "#" in name or name.startswith(("i(", "v(")) or name == "vdda":
            continue
        pairs.append(f"v({name})={values[0]:.9e}")
    if len(pairs) < 100 or "v(dac_out)" not in {p.split("=")[0] for p in pairs}:
        raise ParamError(f"dac_start.dat: {len(pairs)} nodes, dac_out among them expected")
    return [".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]


def dac_deck(env, codes=END_CODES, nodeset=()):
    taps = " ".join(f"v(xd.xcore.t{k})" for k in range(1, 65))
    subs = " ".join(f"v(xd.xcore.s{k})" for k in range(1, 16))
    lines = dac_netlist(env, "RINDA DAC block run: main taps, sub-string ratios and end offsets")
    # From zero every point took 350 to 500 iterations of gmin stepping. Started from the
    # code-0 point it converges directly in about 30, to the same solution.
    lines += list(nodeset)
    lines.append(".option klu")
    lines.append(".control")
    lines.append("let vv = @vdda[dc]")
    for u in codes:
        tap = u % 16
        code = 16 * u + tap
        lines.append(f"* U = {u}, L = {tap}")
        for b in range(10):
            on = (code >> b) & 1
            lines.append(f"alter vd{b} dc = {'$&vv' if on else '0'}")
            lines.append(f"alter vdb{b} dc = {'0' if on else '$&vv'}")
        lines.append("op")
        lines.append(f"wrdata op{u}.dat v(vrefl) {taps} v(xd.xcore.vl) {subs} v(xd.xcore.vh) v(dac_out)")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_dac(workdir, env, codes=END_CODES):
    """The code-0 operating point, then every code from it; ngspice seconds of both."""
    seconds = run_deck(workdir, "dac_start", dac_start_deck(env))
    return seconds + run_deck(workdir, "dac", dac_deck(env, codes, nodeset_lines(workdir)))


def pedestal_deck(env):
    pwl_in = [f"0 {PEDESTAL_LEVELS[0]}"]
    pwl_samp = ["0 0"]
    for k, v in enumerate(PEDESTAL_LEVELS):
        t = PEDESTAL_START + k * PEDESTAL_SLOT
        if k:
            pwl_in += [f"{t:.4e} {PEDESTAL_LEVELS[k - 1]}", f"{t + 0.5e-9:.4e} {v}"]
        pwl_samp += [f"{t:.4e} 0", f"{t + 0.1e-9:.4e} {{vddd}}", f"{t + 75e-9:.4e} {{vddd}}",
                     f"{t + 75.1e-9:.4e} 0"]
    stop = PEDESTAL_START + len(PEDESTAL_LEVELS) * PEDESTAL_SLOT
    lines = deck_head("RINDA sample-gate block run: pedestal against held voltage", env)
    lines.append(f".include {env['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines += ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Vdrv vdrv 0 {vddd}",
              "Vrh vrhs 0 4.2", "Rrh vrhs vrefh 2"]
    lines.append("* one level a slot through 2 kohm (the DAC's output resistance at the end codes)")
    lines.append("Vin vins 0 pwl(" + " ".join(pwl_in) + ")")
    lines.append("Rin vins din 2k")
    lines.append("* samp through the sequencer's output cell and its own shifter, 75 ns a slot")
    lines.append("Vsp sps 0 pwl(" + " ".join(pwl_samp) + ")")
    lines += ["Rsp sps spa 100",
              "Xbsp spa 0 0 vdrv vdrv sp sky130_fd_sc_hd__buf_2",
              "Xlsp sp vddd vdda 0 samp1 samp1b rinda_ls",
              "* the gate under test and three held ones",
              "Vzero zero 0 0",
              "Xlsh zero vddd vdda 0 samph samphb rinda_ls",
              "Xs1 din samp1 vrefh vdda 0 hold1 rinda_sh",
              "Xs2 din samph vrefh vdda 0 hold2 rinda_sh",
              "Xs3 din samph vrefh vdda 0 hold3 rinda_sh",
              "Xs4 din samph vrefh vdda 0 hold4 rinda_sh"]
    # a fixed 0.2 ns step left the code-1023 pedestal 0.4 mV off; reltol 1e-4 lets the
    # step control follow the gate edges and lands within 0.05 mV of a 0.05 ns run
    lines.append(".option klu reltol=1e-4")
    lines += [".control", "save din hold1", f"tran 2n {stop:.4e}",
              "wrdata pedestal.dat v(din) v(hold1)", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_deck(env):
    levels = buffer_levels()
    pwl = [f"0 {levels[0]}"]
    for k, v in enumerate(levels[1:], start=1):
        t = BUFFER_START + k * BUFFER_SLOT
        pwl += [f"{t:.4e} {levels[k - 1]}", f"{t + 10e-9:.4e} {v}"]
    stop = BUFFER_START + len(levels) * BUFFER_SLOT
    lines = deck_head("RINDA buffer block run: settled transfer into its column", env)
    lines.append(f".include {env['ROOT']}/bench/panel.spice")
    lines += ["Vdda vdda 0 {vdd}", "Vrh vrhs 0 4.2", "Rrh vrhs vrefh 2",
              "* every enable rises at 10 ns, from an operating point with the slice off",
              "Ven ens 0 pwl(0 0 10n 0 11n {vdd})", "Renb ens en 1k",
              "Venb enbs 0 pwl(0 {vdd} 10n {vdd} 11n 0)", "Renbb enbs enb 1k",
              "Xb en enb vdda 0 vbn vbp rinda_bias",
              "* one input level a slot through 1 kohm",
              "Vin vins 0 pwl(" + " ".join(pwl) + ")", "Rin vins inp 1k",
              "* out_a closed, out_b open, at VDDA levels through 1 kohm"]
    for name, level in [("sa", "{vdd}"), ("sab", "0"), ("sb", "0"), ("sbb", "{vdd}")]:
        lines += [f"V{name} {name}s 0 {level}", f"R{name} {name}s {name} 1k"]
    lines += ["Xbuf inp vo vo sa sab sb sbb en enb vbn vbp vdda 0 cola colb rinda_buf",
              "Xpa cola fara panel", "Xpb colb farb panel",
              ".option klu reltol=1e-4",
              ".control", "save inp fara", f"tran 5n {stop:.4e}",
              "wrdata buffer.dat v(inp) v(fara)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(env):
    levels = buffer_levels()
    pwl_in = [f"0 {levels[0]}"]
    pwl_i = [f"0 {SWITCH_CURRENT}"]
    for k, v in enumerate(levels):
        t = SWITCH_START + k * SWITCH_SLOT
        if k:
            pwl_in += [f"{t:.4e} {levels[k - 1] + SMALL_STEP}", f"{t + 10e-9:.4e} {v}"]
            pwl_i += [f"{t:.4e} {-SWITCH_CURRENT}", f"{t + 10e-9:.4e} {SWITCH_CURRENT}"]
        half, step = t + SWITCH_HALF, t + 2 * SWITCH_HALF
        pwl_i += [f"{half:.4e} {SWITCH_CURRENT}", f"{half + 10e-9:.4e} {-SWITCH_CURRENT}"]
        pwl_in += [f"{step:.4e} {v}", f"{step + 0.1e-9:.4e} {v + SMALL_STEP}"]
    stop = SWITCH_START + len(levels) * SWITCH_SLOT
    lines = deck_head("RINDA output switch block run: out_a's resistance and the buffer's small-step response", env)
    lines.append(f".include {env['ROOT']}/bench/panel.spice")
    lines += ["Vdda vdda 0 {vdd}", "Vrh vrhs 0 4.2", "Rrh vrhs vrefh 2",
              "Ven ens 0 pwl(0 0 10n 0 11n {vdd})", "Renb ens en 1k",
              "Venb enbs 0 pwl(0 {vdd} 10n {vdd} 11n 0)", "Renbb enbs enb 1k",
              "Xb en enb vdda 0 vbn vbp rinda_bias",
              "Vin vins 0 pwl(" + " ".join(pwl_in) + ")", "Rin vins inp 1k",
              "* out_a closed into its column and a current source, out_b open into its own"]
    for name, level in [("sa", "{vdd}"), ("sab", "0"), ("sb", "0"), ("sbb", "{vdd}")]:
        lines += [f"V{name} {name}s 0 {level}", f"R{name} {name}s {name} 1k"]
    lines += ["Xbuf inp vo vo sa sab sb sbb en enb vbn vbp vdda 0 cola colb rinda_buf",
              "Isw cola 0 pwl(" + " ".join(pwl_i) + ")",
              "Xpa cola fara panel", "Xpb colb farb panel",
              ".option klu reltol=1e-4",
              ".control", "save inp vo cola", f"tran 2n {stop:.4e}",
              "wrdata switch.dat v(inp) v(vo) v(cola)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dynamics_deck(env):
    levels = DYNAMICS_LEVELS
    stop = DYNAMICS_START + len(levels) * DYNAMICS_SLOT
    pwl_in = [f"0 {levels[0]}"]
    pwl_samp = ["0 0"]
    pwl_outa = ["0 0"]
    for k, v in enumerate(levels):
        t = DYNAMICS_START + k * DYNAMICS_SLOT
        if k and v != levels[k - 1]:
            pwl_in += [f"{t:.5e} {levels[k - 1]}", f"{t + 1e-9:.5e} {v}"]
        pwl_samp += [f"{t:.5e} 0", f"{t + 0.1e-9:.5e} {{vddd}}",
                     f"{t + DYNAMICS_SAMPLE:.5e} {{vddd}}", f"{t + DYNAMICS_SAMPLE + 0.1e-9:.5e} 0"]
        pwl_outa += [f"{t:.5e} 0", f"{t + 0.1e-9:.5e} {{vddd}}",
                     f"{t + DYNAMICS_CLOSED:.5e} {{vddd}}", f"{t + DYNAMICS_CLOSED + 0.1e-9:.5e} 0"]
    lines = deck_head("RINDA column dynamics block run: sample gate, buffer and column through out_a", env)
    lines.append(f".include {env['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines.append(f".include {env['ROOT']}/bench/panel.spice")
    lines += ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Vdrv vdrv 0 {vddd}",
              "Vrh vrhs 0 4.2", "Rrh vrhs vrefh 2",
              "* bias and buffer enables rise at 10 ns, from an operating point with the slice off",
              "Ven ens 0 pwl(0 0 10n 0 11n {vdd})", "Renb ens en 1k",
              "Venb enbs 0 pwl(0 {vdd} 10n {vdd} 11n 0)", "Renbb enbs enb 1k",
              "Xb en enb vdda 0 vbn vbp rinda_bias",
              "* one level a slot through 2 kohm, changing as samp closes",
              "Vin vins 0 pwl(" + " ".join(pwl_in) + ")", "Rin vins din 2k",
              "* samp and out_a through the sequencer's output cells and their own shifters",
              "Vsp sps 0 pwl(" + " ".join(pwl_samp) + ")", "Rsp sps spa 100",
              "Xbsp spa 0 0 vdrv vdrv sp sky130_fd_sc_hd__buf_2",
              "Xlsp sp vddd vdda 0 samp1 samp1b rinda_ls",
              "Voa oas 0 pwl(" + " ".join(pwl_outa) + ")", "Roa oas oaa 100",
              "Xboa oaa 0 0 vdrv vdrv outa sky130_fd_sc_hd__buf_2",
              "Xloa outa vddd vdda 0 outa_h outa_hb rinda_ls",
              "Vzero zero 0 0",
              "Xlob zero vddd vdda 0 outb_h outb_hb rinda_ls",
              "Xlsh zero vddd vdda 0 samph samphb rinda_ls",
              "* the gate under test, three held ones, the buffer and its two columns",
              "Xs1 din samp1 vrefh vdda 0 hold1 rinda_sh",
              "Xs2 din samph vrefh vdda 0 hold2 rinda_sh",
              "Xs3 din samph vrefh vdda 0 hold3 rinda_sh",
              "Xs4 din samph vrefh vdda 0 hold4 rinda_sh",
              "Xbuf hold1 vo vo outa_h outa_hb outb_h outb_hb en enb vbn vbp vdda 0 cola colb rinda_buf",
              "Xpa cola fara panel", "Xpb colb farb panel",
              # the held node moves by tenths of a millivolt after the gate opens, which the
              # default reltol does not resolve (as in the pedestal run)
              ".option klu reltol=1e-4",
              ".control", "save din hold1 fara outa vo", f"tran 2n {stop:.5e}",
              "wrdata dynamics.dat v(din) v(hold1) v(fara) v(outa) v(vo)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_delay_deck(env):
    lines = deck_head("RINDA code-delay block run: a code line through its shifter and rinda_dac_dly", env)
    lines += ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}",
              f"Vc cs 0 pwl(0 0 {CODE_RISE:.4e} 0 {CODE_RISE + 0.1e-9:.4e} {{vddd}} "
              f"{CODE_FALL:.4e} {{vddd}} {CODE_FALL + 0.1e-9:.4e} 0)",
              "Rc cs c 100",
              "Xls c vddd vdda 0 d db rinda_ls",
              "Xq d dq vdda 0 rinda_dac_dly", "Xqb db dqb vdda 0 rinda_dac_dly",
              f"Cq dq 0 {CODE_LOAD}", f"Cqb dqb 0 {CODE_LOAD}",
              ".option reltol=1e-4",
              ".control", "save c dq dqb", f"tran 0.02n {CODE_STOP:.4e}",
              "wrdata codedelay.dat v(c) v(dq) v(dqb)",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_delay_params(workdir):
    """Mean time from the code line at its shifter's input (half its swing) to the two
    delayed lines (half theirs), over both edges of both lines."""
    cols = read_table(os.path.join(workdir, "codedelay.dat"), ["time", "v(c)", "v(dq)", "v(dqb)"])
    time, c, dq, dqb = cols["time"], cols["v(c)"], cols["v(dq)"], cols["v(dqb)"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise ParamError("codedelay.dat: time is not monotonic")
    if time[-1] < CODE_STOP * 0.99:
        raise ParamError("codedelay.dat does not reach the end of the run")
    half_in, half_out = max(c) / 2, max(max(dq), max(dqb)) / 2
    if half_in <= 0.5 or half_out <= 1.5:
        raise ParamError("codedelay.dat: the lines do not swing")
    neg = lambda v: [-x for x in v]
    t_rise = crossing(time, c, 0, CODE_FALL, half_in)
    t_fall = crossing(time, neg(c), CODE_FALL - 1e-9, CODE_STOP, -half_in)
    delays = [crossing(time, dq, t_rise, CODE_FALL, half_out) - t_rise,
              crossing(time, neg(dqb), t_rise, CODE_FALL, -half_out) - t_rise,
              crossing(time, neg(dq), t_fall, CODE_STOP, -half_out) - t_fall,
              crossing(time, dqb, t_fall, CODE_STOP, half_out) - t_fall]
    if not all(0 < d < 50e-9 for d in delays):
        raise ParamError(f"code delay out of range: {[f'{d:.3e}' for d in delays]}")
    return sum(delays) / len(delays)


def slew_table(time, vo, tc, rising):
    """(level, V/s) of the buffer output between SLEW_LEVELS on a full-scale step."""
    levels = SLEW_LEVELS if rising else SLEW_LEVELS[::-1]
    crossed = []
    i = next(n for n, t in enumerate(time) if t >= tc)
    for level in levels:
        while i < len(time) and time[i] < tc + DYNAMICS_HELD and (vo[i] < level if rising else vo[i] > level):
            i += 1
        if i >= len(time) or time[i] >= tc + DYNAMICS_HELD or i == 0:
            raise ParamError(f"buffer output never crosses {level} V after {tc:.4e} s")
        t0, t1, v0, v1 = time[i - 1], time[i], vo[i - 1], vo[i]
        crossed.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0) if v1 != v0 else t1)
    table = []
    for (a, b), (ta, tb) in zip(zip(levels, levels[1:]), zip(crossed, crossed[1:])):
        if not tb > ta:
            raise ParamError(f"buffer output crosses {b} V no later than {a} V")
        table.append((0.5 * (a + b), abs(b - a) / (tb - ta)))
    return sorted(table)


def crossing(time, v, t0, t1, level):
    """First time in (t0, t1) at which v reaches level from below, interpolated."""
    for i in range(1, len(time)):
        if time[i] <= t0 or time[i - 1] >= t1:
            continue
        if v[i - 1] < level <= v[i]:
            return time[i - 1] + (time[i] - time[i - 1]) * (level - v[i - 1]) / (v[i] - v[i - 1])
    raise ParamError(f"no crossing of {level:.5f} V between {t0:.4e} and {t1:.4e} s")


def switch_params(workdir):
    """(level, ohm) of out_a, the change of vo - out_a between the current drawn and
    returned over twice the current; and the buffer's time constant, the mean over the
    levels of (t90 - t10) / ln 9 of vo after the small step."""
    cols = read_table(os.path.join(workdir, "switch.dat"), ["time", "v(inp)", "v(vo)", "v(cola)"])
    time, vin, vo, col = cols["time"], cols["v(inp)"], cols["v(vo)"], cols["v(cola)"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise ParamError("switch.dat: time is not monotonic")
    table, taus = [], []
    for k, level in enumerate(buffer_levels()):
        t = SWITCH_START + k * SWITCH_SLOT
        drawn, returned = t + SWITCH_HALF - 10e-9, t + 2 * SWITCH_HALF - 10e-9
        stepped, end = t + 2 * SWITCH_HALF, t + SWITCH_SLOT - 10e-9
        if not (time[0] <= t and end <= time[-1]):
            raise ParamError(f"switch.dat does not cover level {k}")
        for at in (drawn, returned):
            if abs(interp(at, time, vin) - level) > 0.001 or abs(interp(at, time, vo) - level) > 0.1:
                raise ParamError(f"switch level {k}: input or buffer output not at {level} V")
        drop = [interp(at, time, vo) - interp(at, time, col) for at in (drawn, returned)]
        r = (drop[0] - drop[1]) / (2 * SWITCH_CURRENT)
        if not 10.0 < r < 5000.0:
            raise ParamError(f"switch level {k}: {r:.1f} ohm")
        table.append((level, r))
        v0, v1 = interp(returned, time, vo), interp(end, time, vo)
        if abs(v1 - v0 - SMALL_STEP) > 0.2 * SMALL_STEP:
            raise ParamError(f"switch level {k}: buffer output moved {(v1 - v0)*1e3:.2f} mV on a {SMALL_STEP*1e3:.0f} mV step")
        t10 = crossing(time, vo, stepped, end, v0 + 0.1 * (v1 - v0))
        t90 = crossing(time, vo, stepped, end, v0 + 0.9 * (v1 - v0))
        taus.append((t90 - t10) / math.log(9))
    return table, sum(taus) / len(taus)


def dynamics_params(workdir, pedestal):
    names = ["time", "v(din)", "v(hold1)", "v(fara)", "v(outa)", "v(vo)"]
    cols = read_table(os.path.join(workdir, "dynamics.dat"), names)
    time, din, hold, far, outa, vo = (cols[k] for k in names)
    if any(b < a for a, b in zip(time, time[1:])):
        raise ParamError("dynamics.dat: time is not monotonic")
    ped_in = [v for v, _ in pedestal]
    ped = [p for _, p in pedestal]
    kicks, opens, full = [], [], {}
    for k in range(1, len(DYNAMICS_LEVELS)):
        prev, level = DYNAMICS_LEVELS[k - 1], DYNAMICS_LEVELS[k]
        tc = DYNAMICS_START + k * DYNAMICS_SLOT
        t_open = tc + DYNAMICS_CLOSED
        if not (time[0] <= tc and t_open + DYNAMICS_AFTER_OPEN <= time[-1]):
            raise ParamError(f"dynamics.dat does not cover slot {k}")
        high = 0.5 * max(outa)
        if interp(tc + 1e-6, time, outa) < high or interp(t_open + 50e-9, time, outa) > high:
            raise ParamError(f"dynamics slot {k}: out_a is not closed from {tc:.4e} s to {t_open:.4e} s")
        vin = interp(tc + DYNAMICS_HELD, time, din)
        if abs(vin - level) > 0.005:
            raise ParamError(f"dynamics slot {k}: input at {vin:.4f} V, not {level} V")
        held = interp(tc + DYNAMICS_HELD, time, hold)
        kick = held - vin - interp(vin, ped_in, ped)
        if abs(kick) > 0.05:
            raise ParamError(f"dynamics slot {k}: held node {kick*1e3:.1f} mV off its sample")
        kicks.append((prev, level, kick))
        settled = interp(tc + DYNAMICS_HELD, time, far)
        if abs(settled - interp(tc + DYNAMICS_HELD - 100e-9, time, far)) > 0.5e-3 or abs(settled - held) > 0.02:
            raise ParamError(f"dynamics slot {k}: far end at {settled:.4f} V, not settled on the held {held:.4f} V")
        before = interp(t_open - 1e-9, time, far)
        opens.append((level, interp(t_open + DYNAMICS_AFTER_OPEN, time, far) - before))
        if abs(level - prev) > 3.0:
            full["rise" if level > prev else "fall"] = tc
    if sorted(full) != ["fall", "rise"]:
        raise ParamError("dynamics: a full-scale rise and fall are both needed")
    slew = {edge: slew_table(time, vo, full[edge], edge == "rise") for edge in ("rise", "fall")}
    # the opening step at each level, averaged over the slots that end there
    steps = []
    for level in sorted(set(DYNAMICS_LEVELS)):
        here = [step for lv, step in opens if lv == level]
        steps.append((level, sum(here) / len(here)))
    return {"kick": kicks, "open_step": steps, "slew": slew}


def run_deck(workdir, name, text):
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as f:
        out = f.read()
    if rc != 0:
        raise ParamError(f"{name}: ngspice exited with {rc} (see {log})")
    # a gmin or source stepping that fails hands over to the next method, and only the
    # last one's failure is an error
    bad = [ln for ln in out.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|could not|failed|"
                        r"Transient op started", ln, re.I)
           and not re.search(r"stepping failed", ln, re.I)]
    if bad:
        raise ParamError(f"{name}: {bad[0].strip()} (see {log})")
    found = re.findall(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", out, re.M)
    if not found:
        raise ParamError(f"{name}: the run did not finish (no time line in {log})")
    return float(found[-1])


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise ParamError(f"cannot read {path}: {e}") from e
    if len(rows) < 2:
        raise ParamError(f"{path}: no data rows")
    head = rows[0]
    data = []
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != len(head):
            raise ParamError(f"{path}:{n}: {len(r)} fields, header has {len(head)}")
        try:
            vals = [float(x) for x in r]
        except ValueError as e:
            raise ParamError(f"{path}:{n}: not a number ({e})") from e
        if not all(math.isfinite(x) for x in vals):
            raise ParamError(f"{path}:{n}: a value is not finite")
        data.append(vals)
    cols = {h.lower(): [row[i] for row in data] for i, h in enumerate(head)}
    for name in names or []:
        if name not in cols:
            raise ParamError(f"{path}: no column {name!r}")
    return cols


def dac_operating_point(workdir, u):
    """Main taps t_0..t_64, sub-string taps s_0..s_16 (s_0 = VL, s_16 = VH) and dac_out of
    the operating point at code U = u."""
    names = (["v(vrefl)"] + [f"v(xd.xcore.t{k})" for k in range(1, 65)]
             + ["v(xd.xcore.vl)"] + [f"v(xd.xcore.s{k})" for k in range(1, 16)]
             + ["v(xd.xcore.vh)", "v(dac_out)"])
    cols = read_table(os.path.join(workdir, f"op{u}.dat"), names)
    if len(cols[names[0]]) != 1:
        raise ParamError(f"op{u}.dat: {len(cols[names[0]])} rows, one operating point expected")
    v = {n: cols[n][0] for n in names}
    t = [v[n] for n in names[:65]]
    s = [v["v(xd.xcore.vl)"]] + [v[f"v(xd.xcore.s{k})"] for k in range(1, 16)] + [v["v(xd.xcore.vh)"]]
    return t, s, v["v(dac_out)"]


def selector_errors(workdir):
    """For every measured code: U, L, VL - t_U, VH - t_(U+1) against the taps of the same
    operating point, and dac_out - s_L."""
    out = []
    for u, tap in zip(END_CODES, END_TAPS):
        t, s, dac_out = dac_operating_point(workdir, u)
        out.append((u, tap, s[0] - t[u], s[16] - t[u + 1], dac_out - s[tap]))
    return out


def dac_params(workdir, codes=END_CODES):
    taps = None
    ratios = None
    ends = {}
    if codes[0] != 0 or codes[-1] != 63:
        raise ParamError("the DAC run must include codes U = 0 and 63")
    for u in codes:
        tap = u % 16
        t, s, dac_out = dac_operating_point(workdir, u)
        vl, vh = s[0], s[16]
        # the model takes dac_out as s_L, since the 4-bit selector carries no DC current
        if abs(dac_out - s[tap]) > 1e-4:
            raise ParamError(f"U = {u}, L = {tap}: dac_out {dac_out:.6f} V is not s{tap} at {s[tap]:.6f} V")
        # a tap out of order is a figure for the gray rows, not a failed run
        if min(t + s) < VREFL - 0.1 or max(t + s) > VREFH + 0.1 or vh - vl < 0.01:
            raise ParamError(f"U = {u}: a tap outside the references, or no segment across the sub-string")
        if abs(t[0] - VREFL) > 0.05 or abs(t[64] - VREFH) > 0.05:
            raise ParamError(f"U = {u}: string ends {t[0]:.4f} and {t[64]:.4f} V are off the references")
        if taps is None:
            # U = 0 injects the selectors' current next to VREFL, where the string's
            # Thevenin resistance is a few ohm, so these taps are the string's own
            taps = t
            ratios = [(x - vl) / (vh - vl) for x in s]
        ends[u] = (vl - taps[u], vh - taps[u + 1])
        if max(abs(e) for e in ends[u]) > 0.01:
            raise ParamError(f"U = {u}: an end offset of {max(abs(e) for e in ends[u])*1e3:.2f} mV")
    return taps, ratios, ends


def pedestal_params(workdir):
    cols = read_table(os.path.join(workdir, "pedestal.dat"), ["time", "v(din)", "v(hold1)"])
    time, din, hold = cols["time"], cols["v(din)"], cols["v(hold1)"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise ParamError("pedestal.dat: time is not monotonic")
    out = []
    for k, level in enumerate(PEDESTAL_LEVELS):
        at = PEDESTAL_START + (k + 1) * PEDESTAL_SLOT - 5e-9
        if not time[0] <= at <= time[-1]:
            raise ParamError(f"pedestal.dat does not reach {at:.3e} s")
        vin, vhold = interp(at, time, din), interp(at, time, hold)
        if abs(vin - level) > 0.005:
            raise ParamError(f"pedestal level {k}: input at {vin:.4f} V, not {level} V")
        if abs(vhold - vin) > 0.02:
            raise ParamError(f"pedestal level {k}: held {vhold:.4f} V against {vin:.4f} V")
        out.append((vin, vhold - vin))
    return out


def buffer_levels():
    steps = int(round((BUFFER_TO - BUFFER_FROM) / BUFFER_STEP)) + 1
    return [round(BUFFER_FROM + k * BUFFER_STEP, 6) for k in range(steps)]


def buffer_params(workdir):
    cols = read_table(os.path.join(workdir, "buffer.dat"), ["time", "v(inp)", "v(fara)"])
    time, vin, vout = cols["time"], cols["v(inp)"], cols["v(fara)"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise ParamError("buffer.dat: time is not monotonic")
    out = []
    for k, level in enumerate(buffer_levels()):
        at = BUFFER_START + (k + 1) * BUFFER_SLOT - 10e-9
        if not time[0] <= at <= time[-1]:
            raise ParamError(f"buffer.dat does not reach {at:.3e} s")
        vi, vo = interp(at, time, vin), interp(at, time, vout)
        if abs(vi - level) > 0.001:
            raise ParamError(f"buffer level {k}: input at {vi:.4f} V, not {level} V")
        if abs(vo - vi) > 0.1:
            raise ParamError(f"buffer level {k}: output {(vo - vi)*1e3:.1f} mV from its input (not following)")
        out.append((vi, vo))
    return out


def interp(x, xs, ys):
    for i in range(1, len(xs)):
        if xs[i] >= x:
            x0, x1 = xs[i - 1], xs[i]
            if x1 == x0:
                return ys[i]
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0)
    return ys[-1]


def write_params(path, env, taps, ratios, ends, pedestal, buffer, dynamics=None, switch=None,
                 code_delay=None):
    lines = [f"# {env.get('SIGNOFF_CORNER', '?')} seed {env.get('SIGNOFF_SEED') or 'none'}"]
    lines += [f"tap {k} {v:.10e}" for k, v in enumerate(taps)]
    lines += [f"ratio {k} {r:.10e}" for k, r in enumerate(ratios)]
    for u in sorted(ends):
        lines.append(f"end_low {u} {ends[u][0]:.10e}")
        lines.append(f"end_high {u} {ends[u][1]:.10e}")
    for k, (v, p) in enumerate(pedestal):
        lines.append(f"pedestal_in {k} {v:.10e}")
        lines.append(f"pedestal {k} {p:.10e}")
    for k, (vi, vo) in enumerate(buffer or []):
        lines.append(f"buffer_in {k} {vi:.10e}")
        lines.append(f"buffer_out {k} {vo:.10e}")
    if switch:
        table, tau = switch
        for k, (level, r) in enumerate(table):
            lines.append(f"switch_in {k} {level:.10e}")
            lines.append(f"switch_r {k} {r:.10e}")
        lines.append(f"buffer_tau {tau:.10e}")
    if dynamics:
        for edge in ("rise", "fall"):
            for k, (level, rate) in enumerate(dynamics["slew"][edge]):
                lines.append(f"slew_{edge}_in {k} {level:.10e}")
                lines.append(f"slew_{edge} {k} {rate:.10e}")
        for k, (prev, level, kick) in enumerate(dynamics["kick"]):
            lines.append(f"kick_from {k} {prev:.10e}")
            lines.append(f"kick_to {k} {level:.10e}")
            lines.append(f"kick {k} {kick:.10e}")
        for k, (level, step) in enumerate(dynamics["open_step"]):
            lines.append(f"open_step_in {k} {level:.10e}")
            lines.append(f"open_step {k} {step:.10e}")
    if code_delay is not None:
        lines.append(f"code_delay {code_delay:.10e}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter,
                                 epilog=__doc__.split("\n\n", 1)[1])
    ap.add_argument("--buffer", action="store_true", help="also run the buffer, its output switch and the column dynamics")
    ap.add_argument("--out", help="parameter file (default SIGNOFF_DIR/params.txt)")
    ap.add_argument("--short-dac", action="store_true",
                    help=f"DAC operating points at codes U = {', '.join(map(str, SHORT_END_CODES))} only")
    a = ap.parse_args(argv)
    codes = SHORT_END_CODES if a.short_dac else END_CODES

    env = dict(os.environ)
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
    if missing:
        print(f"model_params: error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["ROOT"] = os.getcwd()
    workdir = env["SIGNOFF_DIR"]
    out = a.out or os.path.join(workdir, "params.txt")

    try:
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        seconds = {"dac": run_dac(workdir, env, codes)}
        taps, ratios, ends = dac_params(workdir, codes)
        seconds["pedestal"] = run_deck(workdir, "pedestal", pedestal_deck(env))
        pedestal = pedestal_params(workdir)
        buffer = dynamics = switch = code_delay = None
        if a.buffer:
            seconds["code_delay"] = run_deck(workdir, "codedelay", code_delay_deck(env))
            code_delay = code_delay_params(workdir)
            seconds["buffer"] = run_deck(workdir, "buffer", buffer_deck(env))
            buffer = buffer_params(workdir)
            seconds["switch"] = run_deck(workdir, "switch", switch_deck(env))
            switch = switch_params(workdir)
            seconds["dynamics"] = run_deck(workdir, "dynamics", dynamics_deck(env))
            dynamics = dynamics_params(workdir, pedestal)
        write_params(out, env, taps, ratios, ends, pedestal, buffer, dynamics, switch, code_delay)
    except (ParamError, OSError) as e:
        print(f"model_params: error: {e}", file=sys.stderr)
        return 1
    parts = ", ".join(f"{k} {v:.1f}" for k, v in seconds.items())
    print(f"model_params: ngspice {sum(seconds.values()):.1f} s ({parts}); wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
