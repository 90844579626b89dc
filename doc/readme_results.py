#!/usr/bin/env python3
"""The README's table of results from a sign-off run's spec/table.md, one line a row of
signoff/rinda.limits.toml and signoff/rinda.toml, in their order."""
import argparse
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# where a bench's figure comes from; every other bench simulates the extracted buffer
SOURCES = {"gray": "model", "gray_short": "model", "agree": "model against extracted chain",
           "seq": "RTL and model", "seq_blocks": "model from block runs", "flow": "routed sequencer",
           "dacsel": "schematic", "dacdc": "schematic", "dacstep": "schematic", "servo": "schematic",
           "shped": "schematic", "lsdelay": "schematic", "bias": "schematic", "$core": "layout"}

# what a row's bench holds beyond its source, where a user would otherwise read more into it
CONDITIONS = {"rejection_ends": "one buffer on the bias lines"}


class TableError(Exception):
    pass


def read_table(path):
    """{about: (limit, worst, unit, where, least, greatest, status)} of signoff's table.md."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise TableError(f"cannot read {path}: {e}") from e
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise TableError(f"{path}: not a signoff spec table")
    out = {}
    for n, line in enumerate(lines[2:], start=3):
        cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise TableError(f"{path}:{n}: {len(cells)} cells, 8 expected")
        out[cells[0].replace("\\|", "|")] = tuple(cells[1:])
    return out


def rows_of(root):
    rows = []
    for name in ("signoff/rinda.limits.toml", "signoff/rinda.toml"):
        with open(os.path.join(root, name), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def table_lines(rows, table):
    out = ["| Row | Figure | Limit | Worst (where; range) | Source | Status |",
           "|---|---|---|---|---|---|"]
    for row in rows:
        if row["about"] not in table:
            raise TableError(f"row {row['name']} is not in the run's table")
        limit, worst, unit, where, least, greatest, status = table[row["about"]]
        status = status.replace(" on the schematic", "").replace("measured", "reported")
        if status.startswith("missed") and not row.get("stretch"):
            status = "missed, pending"
        spread = f"; {least} to {greatest}" if least != greatest else ""
        value = f"{worst} {unit}".strip()
        limit = f"{limit} {unit}".strip()
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, "extracted")
        if row["name"] in CONDITIONS:
            source += f", {CONDITIONS[row['name']]}"
        out.append(f"| {row['name']} | {row['figure'].replace('$core', 'rinda_buf')} | {limit} | "
                   f"{value} ({where}{spread}) | {source} | {status} |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="run folder of signoff run signoff/rinda.toml")
    a = ap.parse_args(argv)
    try:
        lines = table_lines(rows_of(ROOT), read_table(os.path.join(a.run, "spec", "table.md")))
    except TableError as e:
        print(f"readme_results: error: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
