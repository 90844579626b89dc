"""Mirror symmetry of an extracted netlist's wiring capacitance.

Every coupling of net X to net Y is set against the coupling of twin(X) to twin(Y), and
every twin's total against its partner's; a net that is no twin is its own.  A pair
agrees when the two differ by at most the relative tolerance of the larger, or by no
more than the floor.
"""
import argparse
import math
import re
import sys

# p side first in every pair
TWINS = [("inp", "inn"), ("fpp", "fpn"), ("fnp", "fnn"), ("ft2", "ft1"), ("fb2", "fb1"),
         ("a2", "a1"), ("b2", "b1"), ("vclp", "vcln"), ("nclp", "ncln")]
TOLERANCE = 0.10
FLOOR = 0.1e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CouplingError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise CouplingError("not a capacitance: " + text)
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(number) or number < 0:
        raise CouplingError("not a capacitance: " + text)
    return number


def read(path):
    """Capacitances between net pairs of the netlist's subcircuit, in farads."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error}")
    couplings = {}
    inside = False
    ended = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended:
                raise CouplingError("more than one subcircuit in " + path)
            inside = True
        elif head == ".ends":
            if not inside:
                raise CouplingError(".ends without .subckt in " + path)
            inside = False
            ended = True
        elif head.startswith("c") and inside:
            if len(words) < 4:
                raise CouplingError("garbled capacitor: " + line)
            a, b = words[1], words[2]
            if a == b:
                continue
            key = frozenset((a, b))
            couplings[key] = couplings.get(key, 0.0) + value(words[3])
    if inside or not ended:
        raise CouplingError("no complete subcircuit in " + path)
    if not couplings:
        raise CouplingError("no capacitance in " + path)
    return couplings


def totals(couplings):
    result = {}
    for key, c in couplings.items():
        for net in key:
            result[net] = result.get(net, 0.0) + c
    return result


def agrees(first, second, tolerance=TOLERANCE, floor=FLOOR):
    return abs(first - second) <= max(tolerance * max(first, second), floor)


def compare(couplings, twins=TWINS, tolerance=TOLERANCE, floor=FLOOR):
    """Rows (kind, name, value, mirrored name, mirrored value, agrees): the twins'
    totals first, then every coupling that has a distinct mirror, largest first."""
    mirror = {}
    for p, n in twins:
        mirror[p] = n
        mirror[n] = p
    p_side = {p for p, n in twins}
    nets = {net for key in couplings for net in key}
    missing = [net for pair in twins for net in pair if net not in nets]
    if missing:
        raise CouplingError("twins not in the netlist: " + " ".join(missing))

    rows = []
    total = totals(couplings)
    for p, n in twins:
        rows.append(("total", p, total[p], n, total[n], agrees(total[p], total[n], tolerance, floor)))

    done = set()
    pairs = []
    for key in couplings:
        a, b = sorted(key)
        twin = frozenset((mirror.get(a, a), mirror.get(b, b)))
        if twin == key:
            continue
        both = frozenset((key, twin))
        if both in done:
            continue
        done.add(both)
        first, second = sorted((key, twin), key=lambda k: (-len(k & p_side), sorted(k)))
        c1 = couplings.get(first, 0.0)
        c2 = couplings.get(second, 0.0)
        pairs.append(("coupling", "-".join(sorted(first)), c1, "-".join(sorted(second)), c2,
                      agrees(c1, c2, tolerance, floor)))
    pairs.sort(key=lambda row: -max(row[2], row[4]))
    return rows + pairs


def report(rows, out=None, every=False):
    out = out or sys.stdout
    bad = [row for row in rows if not row[5]]
    for kind, name, c1, twin, c2, ok in rows:
        if kind == "total" or every:
            mark = "" if ok else "   DISAGREE"
            out.write(f"{kind:9s} {name:14s} {c1 * 1e15:8.2f} fF  {twin:14s} {c2 * 1e15:8.2f} fF{mark}\n")
    if bad:
        out.write(f"{len(bad)} pairs disagree by more than {TOLERANCE:.0%} and {FLOOR * 1e15:.2f} fF:\n")
        for kind, name, c1, twin, c2, ok in bad:
            out.write(f"  {name} {c1 * 1e15:.2f} fF against {twin} {c2 * 1e15:.2f} fF\n")
    else:
        out.write(f"every pair agrees within {TOLERANCE:.0%} or {FLOOR * 1e15:.2f} fF\n")
    return not bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--all", action="store_true", help="print every compared coupling")
    args = parser.parse_args(argv)
    try:
        rows = compare(read(args.netlist))
    except CouplingError as error:
        sys.stderr.write(f"couplings: {error}\n")
        return 2
    return 0 if report(rows, every=args.all) else 1


if __name__ == "__main__":
    sys.exit(main())
