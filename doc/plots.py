#!/usr/bin/env python3
"""Datasheet plots (far-end settling, gray-level linearity, supply rejection) from a sign-off run."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import linearity as gray  # noqa: E402
from measure import slice_post  # noqa: E402
from measure.psrr_post import F_ROW, rejection_db  # noqa: E402
from measure.settling import MeasureError, ideal_v, read_wrdata, vector  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
PLOTS = ("settling", "linearity", "rejection")
CODES = 1024
BAND_MV = 10.0
PSRR_MIN_DB = 34.0
INL_MAX_LSB = 1.0
DNL_MAX_LSB = 0.25
SIZE_IN = (8.0, 5.0)
DPI = 100
MAX_BYTES = 100_000


def corner_files(run, bench, name):
    """{corner: path} of file `name` in each locked corner's run folder of `bench`."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise MeasureError(f"no folder {folder}")
    found = {}
    for corner in CORNERS:
        if os.path.isdir(os.path.join(folder, corner)):
            path = os.path.join(folder, corner, name)
            if not os.path.isfile(path):
                raise MeasureError(f"no file {path}")
            found[corner] = path
    if not found:
        raise MeasureError(f"{folder} holds no run at {', '.join(CORNERS)}")
    return found


def buffer_netlist(run_folder):
    """'extracted' or 'schematic': which rinda_buf the run simulated, from its cells.spice."""
    path = os.path.join(run_folder, "cells.spice")
    try:
        with open(path) as f:
            heads = [ln.strip() for ln in f if ln.startswith("* rinda_buf")]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if heads == ["* rinda_buf, extracted by Magic"]:
        return "extracted"
    if heads == ["* rinda_buf"]:
        return "schematic"
    raise MeasureError(f"{path}: cannot tell which rinda_buf it holds ({heads})")


def one_netlist(paths):
    kinds = {buffer_netlist(os.path.dirname(p)) for p in paths}
    if len(kinds) != 1:
        raise MeasureError(f"the corners simulated different buffers: {sorted(kinds)}")
    return kinds.pop()


def worst_steps(data, lines):
    """The rising and the falling event of lines 2 and 3 that settle last, with the row's figures."""
    results = slice_post.analyse(data, lines)
    picked = {}
    for ev, err, settle, kind in results["events"]:
        if ev["line"] not in (2, 3):
            continue
        direction = kind.split("/")[0]
        if direction in ("rise", "fall") and (direction not in picked or settle > picked[direction][1]):
            picked[direction] = (ev, settle)
    for direction in ("rise", "fall"):
        if direction not in picked:
            raise MeasureError(f"no {direction} event in lines 2 and 3")
    return picked, results


def step_error(data, ev, before=0.1e-6, after=2.6e-6):
    """Time from the switch closing (s) and far end minus the ideal code voltage (V)."""
    t = vector(data, "time")
    far = vector(data, f"far{ev['col']}")
    keep = (t >= ev["t_close"] - before) & (t <= ev["t_close"] + after)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"too few points around column {ev['col']}, line {ev['line']}")
    return t[keep] - ev["t_close"], far[keep] - ideal_v(ev["code"])


def read_transfer(path):
    """Volts of codes 0..1023 from a gray run's transfer.txt (measure/linearity.py)."""
    return gray.read_transfer(path)


def linearity(volts):
    """INL (1024) and DNL (1023) in LSB against the endpoint line, as the gray rows take them."""
    return gray.inl(volts), gray.steps(volts) - 1.0


def gray_files(run, corner="tt"):
    """[(sample, path)] of every gray run at `corner`; sample is None for a run without mismatch."""
    folder = os.path.join(run, "spec", "gray")
    if not os.path.isdir(folder):
        raise MeasureError(f"no folder {folder}")
    found = []
    for name in sorted(os.listdir(folder)):
        if name == corner:
            sample = None
        elif name.startswith(corner + "_sample_") and name[len(corner) + 8:].isdigit():
            sample = int(name[len(corner) + 8:])
        else:
            continue
        path = os.path.join(folder, name, "transfer.txt")
        if not os.path.isfile(path):
            raise MeasureError(f"no file {path}")
        found.append((sample, path))
    if not found:
        raise MeasureError(f"{folder} holds no run at {corner}")
    return sorted(found, key=lambda s: -1 if s[0] is None else s[0])


def worst_sample(curves):
    """Index of the curve with the largest |INL|."""
    if not curves:
        raise MeasureError("no transfer to judge")
    return max(range(len(curves)), key=lambda i: float(np.max(np.abs(curves[i][0]))))


def read_psrr(path):
    """Frequency (Hz) and rejection (dB, VDDA over held output) of a psrr.dat."""
    data = {k.lower(): v for k, v in read_wrdata(path).items()}
    freq = vector(data, "frequency")
    out = vector(data, "out")
    supply = vector(data, "vdda")
    at_row = rejection_db(freq, out, supply)
    return freq, -20 * np.log10(out / supply), at_row


def new_figure(rows=1, cols=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(rows, cols, figsize=SIZE_IN, dpi=DPI, **kw)


def save(fig, path):
    import matplotlib.pyplot as plt
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_settling(run, case, out):
    files = corner_files(run, "slice", "slice.dat")
    netlist = one_netlist(files.values())
    lines = slice_post.read_lines(case)
    print(f"read {case}")
    fig, axes = new_figure(1, 2, sharey=True)
    for corner, path in files.items():
        data = slice_post.normalise(read_wrdata(path))
        picked, results = worst_steps(data, lines)
        print(f"read {path} ({netlist} buffer): settle_us {results['settle_us']:.4f}, "
              f"drive_err_mv {results['drive_err_mv']:.4f}")
        for ax, direction in zip(axes, ("rise", "fall")):
            ev, settle = picked[direction]
            t, err = step_error(data, ev)
            ax.plot(t * 1e6, err * 1e3, color=COLOURS[corner], lw=1.2,
                    label=f"{corner}: column {ev['col']}, line {ev['line']}, in band at {settle * 1e6:.2f} us")
    for ax, title in zip(axes, ("rising, code 0 to 1023", "falling, code 1023 to 0")):
        ax.axhspan(-BAND_MV, BAND_MV, color="0.9", zorder=0)
        ax.axvline(slice_post.T_DRIVE * 1e6, color="0.4", ls="--", lw=0.8)
        ax.set_xlim(-0.1, 2.6)
        ax.set_ylim(-4 * BAND_MV, 4 * BAND_MV)
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("time from output switch closing (us)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7.5, loc="upper right" if title.startswith("rising") else "lower right")
    axes[0].set_ylabel("far end minus ideal (mV)")
    fig.suptitle(f"Far-end settling, slowest full-scale steps of lines 2 and 3 ({netlist} buffer)",
                 fontsize=11)
    fig.tight_layout()
    save(fig, os.path.join(out, "ds_settling.png"))


def plot_linearity(run, out):
    files = gray_files(run)
    curves = []
    for sample, path in files:
        curves.append(linearity(read_transfer(path)))
        print(f"read {path}")
    worst = worst_sample(curves)
    inl, dnl = curves[worst]
    sample = files[worst][0]
    codes = np.arange(CODES)
    fig, (ax_inl, ax_dnl) = new_figure(2, 1, sharex=True)
    if len(curves) > 1:
        inls = np.array([c[0] for c in curves])
        dnls = np.array([c[1] for c in curves])
        ax_inl.fill_between(codes, inls.min(0), inls.max(0), color="0.85", lw=0,
                            label=f"all {len(curves)} samples")
        ax_dnl.fill_between(codes[1:], dnls.min(0), dnls.max(0), color="0.85", lw=0)
    name = "no mismatch" if sample is None else f"sample {sample}"
    ax_inl.plot(codes, inl, color="black", lw=0.8,
                label=f"{name}, largest |INL| {np.max(np.abs(inl)):.3f} LSB")
    ax_dnl.plot(codes[1:], dnl, color="black", lw=0.6)
    for ax, limit, label in ((ax_inl, INL_MAX_LSB, "INL (LSB)"), (ax_dnl, DNL_MAX_LSB, "DNL (LSB)")):
        for sign in (-1, 1):
            ax.axhline(sign * limit, color="tab:red", ls="--", lw=0.8)
        ax.set_ylim(-1.6 * limit, 1.6 * limit)
        ax.set_ylabel(label)
        ax.grid(alpha=0.3)
    ax_inl.legend(fontsize=8, loc="upper right")
    ax_dnl.set_xlabel("code")
    ax_dnl.set_xlim(0, CODES - 1)
    fig.suptitle("Gray levels of the model at tt, held node, endpoint line", fontsize=11)
    fig.tight_layout()
    save(fig, os.path.join(out, "ds_linearity.png"))


def plot_rejection(run, out):
    files = corner_files(run, "psrr", "psrr.dat")
    netlist = one_netlist(files.values())
    fig, ax = new_figure()
    for corner, path in files.items():
        freq, rejection, at_row = read_psrr(path)
        print(f"read {path} ({netlist} buffer): psrr_db {at_row:.3f} at 100 kHz")
        ax.semilogx(freq, rejection, color=COLOURS[corner], lw=1.2,
                    label=f"{corner}: {at_row:.1f} dB at 100 kHz")
        ax.plot([F_ROW], [at_row], "o", color=COLOURS[corner], ms=4)
    ax.axhline(PSRR_MIN_DB, color="tab:red", ls="--", lw=0.8, label=f"limit {PSRR_MIN_DB:.0f} dB")
    ax.axvline(F_ROW, color="0.4", ls=":", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection, VDDA to far end (dB)")
    ax.set_ylim(0, None)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(f"Supply rejection at code 512, hold node floating ({netlist} buffer)", fontsize=11)
    fig.tight_layout()
    save(fig, os.path.join(out, "ds_rejection.png"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default="build/signoff/rinda",
                    help="sign-off run folder (default build/signoff/rinda)")
    ap.add_argument("--slice", dest="slice_run", help="run folder of the slice bench, if not RUN")
    ap.add_argument("--gray", dest="gray_run", help="run folder of the gray bench, if not RUN")
    ap.add_argument("--psrr", dest="psrr_run", help="run folder of the psrr bench, if not RUN")
    ap.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    ap.add_argument("--case", default=os.path.join(ROOT, "tests", "cases", "slice_lines.txt"),
                    help="the slice bench's lines of codes")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    a = ap.parse_args(argv)

    runs = {"settling": a.slice_run or a.run, "linearity": a.gray_run or a.run,
            "rejection": a.psrr_run or a.run}
    try:
        for plot in a.only:
            run = runs[plot]
            if not os.path.isdir(run):
                raise MeasureError(f"no run folder {run}")
            print(f"{plot}: run folder {run}")
            if plot == "settling":
                plot_settling(run, a.case, a.out)
            elif plot == "linearity":
                plot_linearity(run, a.out)
            else:
                plot_rejection(run, a.out)
    except (MeasureError, OSError) as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
