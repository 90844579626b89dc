#!/usr/bin/env python3
"""Agreement of the real-number model with the transistor chain at one corner (bench agree)."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.agreement import MeasureError, differences_mv, read_chain, read_model, worst_by_kind  # noqa: E402

# Codes of the slots in turn. The eight codes off the model's calibration levels are each
# reached once from below and once from above, among them the falls 1023 -> 87 and
# 596 -> 0 and the rise 0 -> 957.
SEQUENCE = [0, 957, 1023, 87, 849, 201, 706, 299, 596, 408,
            1023, 957, 849, 706, 596, 0, 87, 201, 299, 408]

# points read before settling: (slot, time after closing)
EARLY = [(1, 1.0e-6), (3, 1.0e-6)]

# slot timing as the sequencer's slot a_1, seconds: the code changes as samp and out_a
# close, samp opens 1.5 T later, out_a 50.5 T after closing, and the floating far end is
# read 3.5 T after that
T = 50e-9
T_FIRST = 3e-6
T_SLOT = 55 * T
T_SAMPLE = 1.5 * T
T_CLOSED = 50.5 * T
T_READ = 54 * T
T_ON = 10e-9
EDGE = 1e-9


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.I | re.M)


class BenchError(Exception):
    pass


def slot_time(k):
    return T_FIRST + k * T_SLOT


def points():
    """(slot, code, time after closing) of every point, in time order."""
    out = [(k, code, T_READ) for k, code in enumerate(SEQUENCE)]
    out += [(k, SEQUENCE[k], after) for k, after in EARLY]
    return sorted(out, key=lambda p: slot_time(p[0]) + p[2])


def pwl(points):
    """PWL text from [(time, level)], each change a 1 ns edge."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        if v != out[-1][1]:
            out.append((t, out[-1][1]))
            out.append((t + EDGE, v))
    return "PWL(" + " ".join(f"{t:.5e} {v}" for t, v in out) + ")"


def control_lines(codes):
    """Every control line of the chain, each from its own sky130_fd_sc_hd__buf_2."""
    lines = []
    sources = {}
    for bit in range(10):
        sources[f"dac{bit}"] = [(0.0, 0)] + [(slot_time(k), (c >> bit) & 1) for k, c in enumerate(codes)]
    samp, outa = [(0.0, 0)], [(0.0, 0)]
    for k in range(len(codes)):
        samp += [(slot_time(k), 1), (slot_time(k) + T_SAMPLE, 0)]
        outa += [(slot_time(k), 1), (slot_time(k) + T_CLOSED, 0)]
    sources["samp1"] = samp
    sources["outa1"] = outa
    for name in ("ref_en", "buf_en", "bias_en"):
        sources[name] = [(0.0, 0), (T_ON, 1)]
    sources["outb1"] = [(0.0, 0)]
    for name, series in sources.items():
        scaled = [(t, "{vddd}" if v else 0) for t, v in series]
        lines.append(f"Vc_{name} a_{name} 0 {pwl(scaled)}")
        lines.append(f"Xo_{name} a_{name} 0 0 vddd_seq vddd_seq {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def write_chain_deck(run_dir, header, netlist, codes):
    with open(os.path.join(ROOT, "bench", "agree_chain.sp")) as f:
        template = f.read()
    title, body = template.split("\n", 1)
    stop = slot_time(len(codes))
    body = body.replace("$ROOT", ROOT).replace("$STOP", f"{stop:.5e}")
    with open(os.path.join(run_dir, "agree_codes.spice"), "w") as f:
        f.write(control_lines(codes))
    deck = os.path.join(run_dir, "agree_chain.sp")
    with open(deck, "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def run_ngspice(run_dir, deck):
    """Runs one deck in run_dir; its log is the deck's name with .log."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT)
    with open(log, errors="replace") as f:
        text = f.read()
    if done.returncode != 0 or ERROR_LINE.search(text):
        raise BenchError(f"ngspice failed on {deck} (see {log})")
    return log


def run_model(run_dir, where):
    """Block runs for the parameters, then the model at every point."""
    params = os.path.join(run_dir, "params.txt")
    listing = os.path.join(run_dir, "agree_points.txt")
    result = os.path.join(run_dir, "agree_model.txt")
    vvp = os.path.join(run_dir, "agree_codes.vvp")
    for stale in (params, result):
        if os.path.exists(stale):
            os.remove(stale)
    with open(listing, "w") as f:
        for k, (slot, code, after) in enumerate(where):
            f.write(f"{k} {slot} {code} {after * 1e9:.3f}\n")
    steps = [
        ("model_params.py", [sys.executable, os.path.join(ROOT, "bench", "model_params.py"),
                             "--buffer", "--out", params]),
        ("iverilog", ["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "rinda_model.sv"),
                      os.path.join(ROOT, "tb", "agree_codes.sv")]),
        ("the model", ["vvp", "-n", vvp, f"+rinda_params={params}", f"+points={listing}",
                       f"+result={result}", f"+first_ns={T_FIRST * 1e9:.3f}",
                       f"+slot_ns={T_SLOT * 1e9:.3f}", f"+sample_ns={T_SAMPLE * 1e9:.3f}",
                       f"+closed_ns={T_CLOSED * 1e9:.3f}", f"+on_ns={T_ON * 1e9:.3f}"]),
    ]
    for what, argv in steps:
        done = subprocess.run(argv, cwd=ROOT, stdout=sys.stderr)
        if done.returncode != 0:
            raise BenchError(f"{what} exited with {done.returncode}")
    return read_model(result, [code for _, code, _ in where])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chain-only", action="store_true",
                        help="run the transistor chain alone and print its far ends")
    args = parser.parse_args(argv)

    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    where = points()
    deck = write_chain_deck(run_dir, header, netlist, SEQUENCE)
    run_ngspice(run_dir, deck)
    chain = read_chain(os.path.join(run_dir, "agree_chain.dat"),
                       [slot_time(slot) + after for slot, _, after in where])
    if args.chain_only:
        for (slot, code, after), v in zip(where, chain):
            print(f"slot {slot}, code {code}, {after * 1e6:.2f} us after closing: chain {v:.6f} V")
        return 0

    # held node less the DAC output before each read while out_a is closed
    held_at = [slot_time(slot) + min(after, T_CLOSED - T) for slot, _, after in where]
    data = os.path.join(run_dir, "agree_chain.dat")
    held = [h - d for h, d in zip(read_chain(data, held_at, column=2), read_chain(data, held_at, column=3))]

    model = run_model(run_dir, where)
    diffs, _ = differences_mv(model, chain)
    kinds = ["settled" if after == T_READ else "early" for _, _, after in where]
    worst = worst_by_kind(diffs, kinds, {"settled": len(SEQUENCE), "early": len(EARLY)})
    for (slot, code, after), c, m, d, h in zip(where, chain, model, diffs, held):
        start = SEQUENCE[slot - 1] if slot else "power-up"
        print(f"slot {slot}, code {code} from {start}, {after * 1e6:.2f} us after closing: "
              f"chain {c:.6f} V (held node {h * 1e3:+.3f} mV from the DAC), model {m:.6f} V, "
              f"difference {d:+.3f} mV")
    print(f"err_mv = {worst['settled']:.3f}")
    print(f"err_early_mv = {worst['early']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as err:
        print(f"agree: {err}", file=sys.stderr)
        sys.exit(1)
