"""ngspice time of every run of a sign-off, from the runs' own logs.

This ngspice prints only elapsed time. Every run is one single-thread process, so that is
its time on one core. A log without the time line fails the report, since the time of a
run that did not finish is unknown, not zero.
"""
import os
import re
import sys

PAT = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_time(log_text):
    """Seconds of the last 'Total elapsed time' line of a log, or None."""
    found = PAT.findall(log_text)
    return float(found[-1]) if found else None


def collect(top):
    """[(relative run folder, seconds or None)] for every ngspice run below `top`.

    A deck run by signoff is run.sp beside run.log; a command bench runs its own decks,
    each NAME.sp beside NAME.log. signoff's own logs have no deck beside them.
    """
    out = []
    for dirpath, _, files in sorted(os.walk(top)):
        rel = os.path.relpath(dirpath, top)
        for name in sorted(files):
            stem, ext = os.path.splitext(name)
            if ext != ".sp" or stem + ".log" not in files:
                continue
            with open(os.path.join(dirpath, stem + ".log"), errors="replace") as f:
                seconds = run_time(f.read())
            out.append((rel if stem == "run" else os.path.join(rel, stem), seconds))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: cpu_report.py BUILD_FOLDER", file=sys.stderr)
        return 2
    runs = collect(argv[0])
    if not runs:
        print(f"cpu_report: no ngspice run below {argv[0]}", file=sys.stderr)
        return 1
    bad = 0
    per_bench = {}
    for rel, sec in runs:
        parts = rel.split(os.sep)
        bench = parts[1] if len(parts) > 1 and parts[0] == "spec" else parts[0]
        if sec is None:
            print(f"{rel}: no time line (the run did not finish)")
            bad += 1
            continue
        print(f"{rel}: {sec:.1f} s")
        per_bench[bench] = per_bench.get(bench, 0.0) + sec
    for bench, sec in sorted(per_bench.items()):
        print(f"bench {bench}: {sec/60:.2f} CPU-min")
    total = sum(per_bench.values())
    print(f"total ngspice time: {total/60:.2f} CPU-min over {len(runs) - bad} runs")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
