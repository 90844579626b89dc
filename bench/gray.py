#!/usr/bin/env python3
"""Gray-level linearity of the slice's model at one corner and sample (bench gray)."""
import os
import subprocess
import sys


def step(what, argv, **kw):
    rc = subprocess.run(argv, **kw).returncode
    if rc != 0:
        print(f"gray: error: {what} exited with {rc}", file=sys.stderr)
        sys.exit(1)


def main():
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

    step("model_params.py", [sys.executable, "bench/model_params.py", "--out", params])
    step("iverilog", ["iverilog", "-g2012", "-o", sweep, "rtl/rinda_model.sv", "tb/gray_sweep.sv"])
    step("the model's sweep", ["vvp", "-n", sweep, f"+rinda_params={params}", f"+transfer={transfer}"],
         stdout=sys.stderr)
    step("linearity.py", [sys.executable, "measure/linearity.py", transfer, "--params", params])
    return 0


if __name__ == "__main__":
    sys.exit(main())
