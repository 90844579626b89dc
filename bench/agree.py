#!/usr/bin/env python3
"""Agreement of the real-number model with the transistor chain at one corner (bench agree)."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.agreement import MeasureError, differences_mv, read_chain, read_model  # noqa: E402

CODES = [0, 15, 16, 255, 512, 767, 1008, 1023]

# chain timing, seconds; the deck's tran line ends at the last window
T_FIRST = 3e-6
T_STEP = 2.5e-6
T_LEAD = 0.5e-6
T_SAMPLE = 75e-9
T_READ = 2.45e-6
T_ON = 10e-9
EDGE = 1e-9


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.I | re.M)


class BenchError(Exception):
    pass


def sample_time(k):
    return T_FIRST + k * T_STEP


def pwl(points):
    """PWL text from [(time, level)], each change a 1 ns edge."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        if v != out[-1][1]:
            out.append((t, out[-1][1]))
            out.append((t + EDGE, v))
    return "PWL(" + " ".join(f"{t:.4e} {v}" for t, v in out) + ")"


def control_lines(codes):
    """Every control line of the chain, each from its own sky130_fd_sc_hd__buf_2."""
    lines = []
    sources = {}
    for bit in range(10):
        points = [(0.0, 0)]
        for k, code in enumerate(codes):
            t = T_ON if k == 0 else sample_time(k) - T_LEAD
            points.append((t, (code >> bit) & 1))
        sources[f"dac{bit}"] = points
    samp = [(0.0, 0)]
    for k in range(len(codes)):
        samp += [(sample_time(k), 1), (sample_time(k) + T_SAMPLE, 0)]
    sources["samp1"] = samp
    for name in ("ref_en", "buf_en", "bias_en", "outa1"):
        sources[name] = [(0.0, 0), (T_ON, 1)]
    sources["outb1"] = [(0.0, 0)]
    for name, points in sources.items():
        scaled = [(t, "{vddd}" if v else 0) for t, v in points]
        lines.append(f"Vc_{name} a_{name} 0 {pwl(scaled)}")
        lines.append(f"Xo_{name} a_{name} 0 0 vddd_seq vddd_seq {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def write_chain_deck(run_dir, header, netlist, codes):
    with open(os.path.join(ROOT, "bench", "agree_chain.sp")) as f:
        template = f.read()
    title, body = template.split("\n", 1)
    body = body.replace("$ROOT", ROOT)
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


def run_model(run_dir):
    """Block runs for the parameters, then the model at the eight codes."""
    params = os.path.join(run_dir, "params.txt")
    result = os.path.join(run_dir, "agree_model.txt")
    vvp = os.path.join(run_dir, "agree_codes.vvp")
    for stale in (params, result):
        if os.path.exists(stale):
            os.remove(stale)
    steps = [
        ("model_params.py", [sys.executable, os.path.join(ROOT, "bench", "model_params.py"),
                             "--buffer", "--out", params]),
        ("iverilog", ["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "rinda_model.sv"),
                      os.path.join(ROOT, "tb", "agree_codes.sv")]),
        ("the model", ["vvp", "-n", vvp, f"+rinda_params={params}", f"+result={result}"]),
    ]
    for what, argv in steps:
        done = subprocess.run(argv, cwd=ROOT, stdout=sys.stderr)
        if done.returncode != 0:
            raise BenchError(f"{what} exited with {done.returncode}")
    return read_model(result, CODES)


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

    deck = write_chain_deck(run_dir, header, netlist, CODES)
    run_ngspice(run_dir, deck)
    reads = [sample_time(k) + T_READ for k in range(len(CODES))]
    chain = read_chain(os.path.join(run_dir, "agree_chain.dat"), reads)
    for code, v in zip(CODES, chain):
        print(f"chain_{code}_v = {v:.6f}")
    if args.chain_only:
        return 0

    model = run_model(run_dir)
    diffs, worst = differences_mv(model, chain)
    for code, v, d in zip(CODES, model, diffs):
        print(f"model_{code}_v = {v:.6f}")
        print(f"diff_{code}_mv = {d:.3f}")
    print(f"err_mv = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as err:
        print(f"agree: {err}", file=sys.stderr)
        sys.exit(1)
