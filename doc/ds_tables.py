#!/usr/bin/env python3
"""The datasheet's electrical-characteristics tables from a sign-off run's values.csv and report.json."""
import argparse
import csv
import json
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
HEADER = ("row", "condition", "limit", "tt", "ss_cold", "ff_hot", "source", "status")
WIDTHS = "14 30 10 12 12 12 10 10"

# where a command bench's figure comes from; deck benches are read from their runs' cells.spice
COMMAND_SOURCES = {"gray": "model", "gray_short": "model", "agree": "model", "seq": "RTL", "seq_blocks": "model",
                   "dacsel": "schematic", "flow": "routed layout"}

SLICE, CORE = "slice", "core"
GROUPS = [
    ("Drive and settling", [
        (SLICE, "function", "function",
         "eight distinct codes, far end 2.5 us after its switch closes"),
        (SLICE, "drive", "drive",
         "alternating full-scale codes on eight columns, far end 2.5 us after its switch closes"),
        (SLICE, "settle", "settle",
         "alternating full-scale codes, from the switch closing to the far end within 10 mV"),
        (SLICE, "wake", "wake", "from en rising to the first column's far end within 10 mV"),
        (SLICE, "wake_ramp_end", "wake_ramp_end",
         "as wake, with en rising as a 10 us VDDA ramp ends"),
        (SLICE, "float_step", "float_step",
         "alternating full-scale codes, far-end step of a column after its switch opens"),
        (SLICE, "hold_kick", "hold_kick",
         "held node 2.5 us after the opening, full-scale steps of its buffer, -40 and 105 C"),
    ]),
    ("Gray levels and uniformity", [
        (SLICE, "gray_inl", "gray_inl",
         "largest INL of 1024 codes against the endpoint line, 30 mismatch samples"),
        (SLICE, "gray_monotonic", "gray_monotonic",
         "smallest step between adjacent codes, 30 mismatch samples"),
        (SLICE, "gray_monotonic_nominal", "gray_monotonic_nominal",
         "smallest step between adjacent codes, one nominal DAC run at seven codes U"),
        (SLICE, "gray_dnl", "gray_dnl", "largest DNL of 1024 codes, 30 mismatch samples"),
        (SLICE, "gray_segment_sigma", "gray_segment_sigma",
         "main string's segment sigma, mean over 30 mismatch samples"),
        (SLICE, "uniformity", "uniformity",
         "code 512, far end minus ideal, mean +/- 3 sigma of 30 mismatch samples"),
        (SLICE, "uniformity_extremes", "uniformity_extremes",
         "as uniformity, at the slow-cold and fast-hot corners"),
        (SLICE, "uniformity_bottom", "uniformity_bottom",
         "as uniformity, code 0"),
        (SLICE, "uniformity_top", "uniformity_top",
         "as uniformity, code 1023"),
        (SLICE, "model_agreement", "model_agreement",
         "model against the transistors, settled far end, ten codes reached both ways"),
        (SLICE, "model_agreement_early", "model_agreement_early",
         "as model_agreement, far end 1.0 us after closing on a full-scale rise and fall"),
    ]),
    ("Supply rejection", [
        (SLICE, "rejection", "rejection",
         "VDDA to held output at 100 kHz, code 512, hold node floating (.ac)"),
        (SLICE, "rejection_ends", "rejection_ends",
         "as rejection, codes 0 and 1023, VDDA 4.5 and 5.5 V, one buffer on the bias lines"),
        (SLICE, "rejection_ripple", "rejection_ripple",
         "50 mV of 100 kHz ripple on VDDA, code 512 held (transient)"),
    ]),
    ("Power and sleep", [
        (SLICE, "power", "power",
         "awake, every column settled at code 512, no line running, references included"),
        (SLICE, "sleep", "sleep",
         "asleep, VDDA, VDDD and reference currents, sequencer cells excluded"),
        (SLICE, "ramp_forward", "ramp_forward",
         "10 us VDDA ramp with the enables high, worst junction forward bias"),
        (SLICE, "ramp_backfeed", "ramp_backfeed",
         "the same ramp, current into the VDDA source (100 ns average)"),
        (SLICE, "asleep_forward", "asleep_forward",
         "10 us VDDA ramp while asleep, worst junction forward bias"),
        (SLICE, "asleep_backfeed", "asleep_backfeed",
         "the same ramp, current into the VDDA source (100 ns average)"),
    ]),
    ("Stability, start-up and bias", [
        (SLICE, "stability", "stability",
         "buffer loop, column through a closed switch and both switches open"),
        (CORE, "stability", "stability (buffer alone)",
         "as stability, the drawn buffer with its own bias block"),
        (SLICE, "startup", "startup",
         "bias within 5% of its current, after en and after a VDDA ramp"),
        (SLICE, "dac_servo_stability", "dac_servo_stability",
         "the DAC's two replica servo loops, code 512"),
        (SLICE, "dac_servo_start", "dac_servo_start",
         "from ref_en rising to both servo ends within 1 mV"),
        (SLICE, "bias_vbn", "bias_vbn", "unit mirror of the vbn line"),
        (SLICE, "bias_vbp", "bias_vbp", "unit mirror of the vbp line"),
        (SLICE, "loop_op_point", "loop_op_point",
         "loop bench's operating point against the end of a 150 us power-up"),
        (SLICE, "psrr_op_point", "psrr_op_point",
         "psrr bench's operating point, largest move over 2 ms of transient from it"),
        (SLICE, "psrr_ends_op_point", "psrr_ends_op_point",
         "as psrr_op_point, codes 0 and 1023, VDDA 4.5 and 5.5 V"),
    ]),
    ("DAC, sample gate and level shifter", [
        (SLICE, "dac_dc", "dac_dc", "DAC alone at DC, seven codes, against its reference pins"),
        (SLICE, "dac_select", "dac_select",
         "DAC alone at DC, every code U with L = U mod 16, dac_out against s_L"),
        (SLICE, "dac_select_ends", "dac_select_ends",
         "the same codes, VL and VH against taps t_U and t_U+1"),
        (SLICE, "dac_residue", "dac_residue",
         "one slot, residue at the end of the 63 ns window, -40 and 105 C"),
        (SLICE, "sample_pedestal", "sample_pedestal",
         "one slot, held-node pedestal after the two-step opening, -40 and 105 C"),
        (SLICE, "sh_pedestal_inputs", "sh_pedestal_inputs",
         "sample gate fed through 2 kohm, five codes and 1.2 to 1.6 V, VDDA 4.5 and 5.5 V"),
        (SLICE, "sample_race", "sample_race",
         "code 512 held, next code after samp's opening at the SDC's and clock's worst edges, "
         "far end, -40 and 105 C"),
        (SLICE, "sample_race_margin", "sample_race_margin",
         "the same slots, fine gate off to the next code moving dac_out"),
        (SLICE, "hold_droop", "hold_droop",
         "held node over one line without a sample, -40 and 105 C"),
        (SLICE, "ls_delay", "ls_delay",
         "level shifter with its load, worst edge, VDDA 4.5 and 5.5 V"),
    ]),
    ("Logic", [
        (SLICE, "logic_bench", "logic_bench",
         "self-checking bench around the model, failed checks"),
        (SLICE, "logic_reset", "logic_reset", "sequencer output bits unknown after reset (Icarus)"),
        (SLICE, "logic_with_block_runs", "logic_with_block_runs",
         "the same bench around the model with the corner's block runs, failed checks"),
        (SLICE, "logic_setup", "logic_setup",
         "routed sequencer, worst setup slack, slow and fast, 5% derate"),
        (SLICE, "logic_hold", "logic_hold",
         "routed sequencer, worst hold slack, slow and fast, 5% derate"),
        (SLICE, "logic_routed", "logic_routed",
         "routed sequencer, DRC markers and antenna violations"),
    ]),
    ("Area", [
        (SLICE, "core_area", "core_area",
         "bounding box of the drawn buffer with its output switches, any corner"),
    ]),
]


# words that follow a group's table, where a row's condition leaves out what a user meets
NOTES = {
    "Supply rejection": "With all four buffers on the bias lines the whole slice falls below "
                        "34 dB at code 1023, ff_hot, VDDA 4.5 V.",
}


class TableError(Exception):
    """A table cannot be filled from the run given."""


def load_config(path):
    """{row name: [[spec]] entry} of a configuration and the files it includes."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    rows = {}
    pending = [os.path.abspath(path)]
    while pending:
        name = pending.pop()
        try:
            with open(name, "rb") as f:
                doc = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise TableError(f"cannot read {name}: {e}") from e
        include = doc.get("include", [])
        for inc in [include] if isinstance(include, str) else include:
            pending.append(inc if os.path.isabs(inc) else os.path.join(root, inc))
        for spec in doc.get("spec", []):
            if spec["name"] in rows:
                raise TableError(f"{name}: row {spec['name']} is defined twice")
            rows[spec["name"]] = spec
    return rows


def read_values(path):
    """{row: [(corner or None, {condition: value}, value, unit)]} from a values.csv."""
    try:
        with open(path, newline="") as f:
            records = list(csv.reader(f))
    except OSError as e:
        raise TableError(f"cannot read {path}: {e}") from e
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: not a values.csv header")
    out = {}
    for n, rec in enumerate(records[1:], start=2):
        if len(rec) != 5:
            raise TableError(f"{path}:{n}: {len(rec)} fields, expected 5")
        row, where, value, unit, _ = rec
        try:
            x = float(value)
        except ValueError as e:
            raise TableError(f"{path}:{n}: {e}") from e
        if not np.isfinite(x):
            raise TableError(f"{path}:{n}: {value} is not finite")
        corner, conditions = parse_where(where)
        out.setdefault(row, []).append((corner, conditions, x, unit))
    return out


def parse_where(where):
    """Corner (None if the figure has none) and {name: value} of a values.csv 'where'."""
    words = where.split(",")[0].split()
    if not words or words[0] not in CORNERS:
        return None, {}
    conditions = {}
    rest = words[1:]
    if len(rest) == 2 and rest[0] == "sample":
        if not rest[1].isdigit():
            raise TableError(f"cannot read the sample in {where!r}")
        return words[0], {"sample": rest[1]}
    for word in rest:
        name, sep, value = word.partition("=")
        if not sep or not name or not value:
            raise TableError(f"cannot read the condition {word!r} in {where!r}")
        conditions[name] = value
    return words[0], conditions


def read_report(path):
    """{row: status words} of the spec check in a report.json, stretch rows from its notes."""
    try:
        with open(path) as f:
            report = json.load(f)
        spec = report["checks"]["spec"]
    except (OSError, ValueError, KeyError) as e:
        raise TableError(f"cannot read the spec check of {path}: {e}") from e
    status = {}
    for item in spec.get("items", []):
        if item.get("status") == "pass":
            status[item["name"]] = "met"
        elif item.get("status") == "fail":
            status[item["name"]] = "missed"
    for note in spec.get("notes", []):
        if note.startswith("stretch row "):
            head = note[len("stretch row "):].split(":")[0]
            name, _, words = head.partition(", ")
            if words.startswith("met"):
                status[name] = "met (stretch)"
            elif words.startswith("not measured"):
                status[name] = "not measured yet"
            elif words.startswith("measured"):
                status[name] = "reported"
            else:
                status[name] = "missed (stretch)"
    return report.get("verdict", "?"), status


def fmt(x, counted=False):
    if counted and float(x).is_integer():
        return str(int(x))
    if abs(x) >= 1000:
        return f"{x:,.0f}"
    text = np.format_float_positional(x, precision=3, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def fmt_conditions(conditions):
    parts = []
    for name, value in conditions.items():
        try:
            number = f"{float(value):g}"
        except ValueError:
            number = value
        if name == "temp":
            parts.append(f"{number} C")
        elif name == "vdd":
            parts.append(f"{number} V")
        else:
            parts.append(f"{name} {number}")
    return ", ".join(parts)


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        return f"reported ({unit})" if unit else "reported"
    return f"{text} {unit}".strip()


def corner_cell(spec, entries):
    """The figure at one corner: the worst against the limit, or the range when both ends bind."""
    low, high = spec.get("min"), spec.get("max")
    counted = not spec.get("unit")
    if spec.get("statistic") == "mean":
        # signoff writes the mean itself, one entry for the corner
        if len(entries) != 1:
            raise TableError(f"row {spec['name']}: {len(entries)} entries for one mean")
        return f"{fmt(entries[0][2])} (mean of {spec['samples']} samples)"
    if low is not None and high is not None and len(entries) > 1:
        lo = min(entries, key=lambda e: e[2])
        hi = max(entries, key=lambda e: e[2])
        signed = lo[2] < 0 < hi[2]
        return f"{fmt(lo[2], counted)} / {'+' if signed else ''}{fmt(hi[2], counted)}"
    if low is not None and high is None:
        worst = min(entries, key=lambda e: e[2])
    else:
        worst = max(entries, key=lambda e: e[2])
    text = fmt(worst[2], counted)
    if len(entries) > 1 and worst[1]:
        text += f" ({fmt_conditions(worst[1])})"
    return text


def row_corners(spec):
    if "corners" in spec:
        return list(spec["corners"])
    return ["tt"] if "samples" in spec else list(CORNERS)


def source_of(spec, run):
    figure = spec["figure"]
    if figure.startswith("$") or figure.endswith(".area_um2"):
        return "layout"
    bench = figure.split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    folder = os.path.join(run, "spec", bench)
    try:
        runs = sorted(os.listdir(folder))
    except OSError as e:
        raise TableError(f"no run of bench {bench}: {e}") from e
    kinds = set()
    for name in runs:
        path = os.path.join(folder, name, "cells.spice")
        try:
            with open(path) as f:
                heads = [ln.strip() for ln in f if ln.startswith("* rinda_buf")]
        except OSError as e:
            raise TableError(f"cannot read {path}: {e}") from e
        if heads == ["* rinda_buf, extracted by Magic"]:
            kinds.add("extracted buffer")
        elif heads in ([], ["* rinda_buf"]):
            kinds.add("schematic")
        else:
            raise TableError(f"{path}: cannot tell which rinda_buf it holds ({heads})")
    if len(kinds) != 1:
        raise TableError(f"bench {bench}: runs give {sorted(kinds) or 'nothing'}")
    return kinds.pop()


def table_row(label, condition, spec, values, status, source, not_measured):
    wanted = row_corners(spec)
    if not_measured:
        cells = ["not run" if c in wanted else "n/a" for c in CORNERS]
        return [label, condition, limit_text(spec), *cells, source, "not measured yet"]
    if status is None:
        raise TableError(f"row {label}: no status in the run's report")
    if all(corner is None for corner, *_ in values):
        if len(values) != 1:
            raise TableError(f"row {label}: {len(values)} figures without a corner")
        cells = [fmt(values[0][2])] + ["n/a"] * (len(CORNERS) - 1)
    else:
        cells = []
        for corner in CORNERS:
            entries = [v for v in values if v[0] == corner]
            if corner in wanted and not entries:
                raise TableError(f"row {label}: no figure at {corner}")
            cells.append(corner_cell(spec, entries) if entries else "n/a")
    unit = values[0][3]
    if unit and unit != spec.get("unit", unit):
        raise TableError(f"row {label}: the run gives {unit}, the configuration {spec.get('unit')}")
    return [label, condition, limit_text(spec), *cells, source, status]


def build(sources, not_measured):
    """RST text of every group, from {SLICE|CORE: (config rows, values, statuses, run)}."""
    placed = {key: set() for key in sources}
    unused = set(not_measured)
    text = []
    for title, rows in GROUPS:
        body = []
        for key, name, label, condition in rows:
            config, values, status, run = sources[key]
            if name not in config:
                raise TableError(f"row {name} is not in the {key} configuration")
            placed[key].add(name)
            spec = config[name]
            skip = key == SLICE and name in not_measured
            if skip:
                unused.discard(name)
                if name in values:
                    raise TableError(f"row {name} was measured; take it off --not-measured")
            elif name not in values:
                raise TableError(f"row {name} has no figure in the {key} run")
            bench = spec["figure"].split(".")[0]
            source = COMMAND_SOURCES.get(bench, "") if skip else source_of(spec, run)
            body.append(table_row(label, condition, spec, values.get(name, []),
                                  status.get(name), source, skip))
        text += [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1",
                 f"   :widths: {WIDTHS}", ""]
        for cells in [list(HEADER)] + body:
            text.append(f"   * - {cells[0]}")
            text += [f"     - {c}" for c in cells[1:]]
        text.append("")
        if title in NOTES:
            text += [NOTES[title], ""]
    for key, (config, values, _, _) in sources.items():
        left = set(config) - placed[key]
        if left:
            raise TableError(f"rows of the {key} configuration in no table: {sorted(left)}")
        stray = set(values) - set(config)
        if stray:
            raise TableError(f"the {key} run has rows that its configuration lacks: {sorted(stray)}")
    if unused:
        raise TableError(f"--not-measured names rows that are not in a table: {sorted(unused)}")
    return text


def run_label(run):
    path = os.path.abspath(run)
    mark = os.sep + os.path.join("build", "signoff") + os.sep
    return path[path.index(mark) + 1:] if mark in path else run


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default="build/signoff/rinda",
                    help="run folder of signoff run signoff/rinda.toml (default build/signoff/rinda)")
    ap.add_argument("--buffer-run", default="build/signoff/rinda_buf",
                    help="run folder of signoff run signoff/rinda_buf.toml")
    ap.add_argument("--config", default=os.path.join(ROOT, "signoff", "rinda.toml"))
    ap.add_argument("--buffer-config", default=os.path.join(ROOT, "signoff", "rinda_buf.toml"))
    ap.add_argument("--not-measured", nargs="*", default=[], metavar="ROW",
                    help="rows that the run has no figure for yet")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_tables.rst"))
    a = ap.parse_args(argv)

    try:
        sources = {}
        verdicts = []
        for key, run, config in ((SLICE, a.run, a.config), (CORE, a.buffer_run, a.buffer_config)):
            if not os.path.isdir(run):
                raise TableError(f"no run folder {run}")
            values_path = os.path.join(run, "spec", "values.csv")
            report_path = os.path.join(run, "report.json")
            rows = load_config(config)
            values = read_values(values_path)
            verdict, status = read_report(report_path)
            print(f"read {config}, {values_path}, {report_path} (SIGNOFF {verdict})")
            sources[key] = (rows, values, status, run)
            verdicts.append(f"{run_label(run)} (SIGNOFF {verdict})")
        text = build(sources, set(a.not_measured))
    except TableError as e:
        print(f"ds_tables: error: {e}", file=sys.stderr)
        return 1
    head = [f".. generated by doc/ds_tables.py from {' and '.join(verdicts)}"]
    if a.not_measured:
        head.append(f"   with rows not measured yet: {' '.join(a.not_measured)}")
    head.append("")
    with open(a.out, "w") as f:
        f.write("\n".join(head + text))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
