#!/usr/bin/env python3
"""Gray-level linearity of the slice's model at one corner and sample (benches gray and
gray_short; --short takes the DAC's operating points at seven codes U only)."""
import argparse
import os
import subprocess
import sys


def step(what, argv, **kw):
    rc = subprocess.run(argv, **kw).returncode
    if rc != 0:
        print(f"gray: error: {what} exited with {rc}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", action="store_true",
                        help="the DAC block run at seven codes U, its end offsets linear between them")
    args = parser.parse_args(argv)

    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("gray: error: SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    params = os.path.join(workdir, "params.txt")
    transfer = os.path.join(workdir, "transfer.txt")
    sweep = os.path.join(workdir, "gray_sweep.vvp")
    for stale in (params, transfer):
        if os.path.exists(stale):
            os.remove(stale)

    block_runs = [sys.executable, "bench/model_params.py", "--out", params]
    if args.short:
        block_runs.append("--short-dac")
    step("model_params.py", block_runs)
    step("iverilog", ["iverilog", "-g2012", "-o", sweep, "rtl/rinda_model.sv", "tb/gray_sweep.sv"])
    step("the model's sweep", ["vvp", "-n", sweep, f"+rinda_params={params}", f"+transfer={transfer}"],
         stdout=sys.stderr)
    step("linearity.py", [sys.executable, "measure/linearity.py", transfer, "--params", params])
    return 0


if __name__ == "__main__":
    sys.exit(main())
