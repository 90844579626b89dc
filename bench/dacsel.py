#!/usr/bin/env python3
"""Decode of both DAC selectors at every code U, L cycling through all 16 (bench dacsel)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_params  # noqa: E402
from model_params import ParamError  # noqa: E402


def main():
    env = dict(os.environ)
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
    if missing:
        print(f"dacsel: error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    workdir = env["SIGNOFF_DIR"]
    try:
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write(model_params.SPICEINIT)
        seconds = model_params.run_dac(workdir, env)
        errors = model_params.selector_errors(workdir)
    except (ParamError, OSError) as e:
        print(f"dacsel: error: {e}", file=sys.stderr)
        return 1
    if len(errors) != 64 or sorted(e[0] for e in errors) != list(range(64)):
        print("dacsel: error: not every code U was run", file=sys.stderr)
        return 1

    # 4-bit selector: dac_out on s_L; 6-bit selector: VL on t_U and VH on t_(U+1)
    worst_sel = max(errors, key=lambda e: abs(e[4]))
    worst_end = max(errors, key=lambda e: max(abs(e[2]), abs(e[3])))
    print(f"dacsel: {len(errors)} codes in {seconds:.1f} s of ngspice; worst dac_out - s_L at "
          f"U {worst_sel[0]}, L {worst_sel[1]}; worst end at U {worst_end[0]} "
          f"(VL - t_U {worst_end[2]*1e3:+.4f} mV, VH - t_U+1 {worst_end[3]*1e3:+.4f} mV)")
    print(f"sel_err_mv = {abs(worst_sel[4]) * 1e3:.5f}")
    print(f"sel_end_mv = {max(abs(worst_end[2]), abs(worst_end[3])) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
