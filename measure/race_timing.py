"""Edges of the race bench from the sequencer's SDC and the datasheet."""
import re
import shlex


class TimingError(Exception):
    pass


_NUMBER = r"-?\d+(?:\.\d+)?"


def _ports_of(target):
    """'all' for [all_outputs], else the port names of [get_ports {...}] or [get_ports x]."""
    target = target.strip()
    if target == "[all_outputs]":
        return "all"
    m = re.fullmatch(r"\[get_ports\s+(\{[^}]*\}|\S+)\]", target)
    if not m:
        raise TimingError(f"cannot read the ports of {target!r}")
    return m.group(1).strip("{}").split()


def _applies(ports, bus):
    return ports == "all" or any(p == bus or p.startswith(bus + "[") for p in ports)


def read_sdc(text):
    """(period in ns, {bus: {(edge, 'max'|'min'): delay in ns}}) for the samp and dac buses,
    as OpenSTA keeps an SDC's output delays: a later line replaces the same edge and kind,
    and a line without -add_delay also drops the delays referenced to the other edge."""
    period = None
    state = {"samp": {}, "dac": {}}
    seen = False
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line.startswith("create_clock"):
            m = re.search(r"-period\s+(" + _NUMBER + r")(\s|$)", line)
            if not m or "-waveform" in line:
                raise TimingError(f"line {n}: cannot read the clock of {raw.strip()!r}")
            period = float(m.group(1))
        elif line.startswith("set_output_delay"):
            m = re.fullmatch(r"set_output_delay\s+(.*?)\s+(\[.*\])", line)
            if not m:
                raise TimingError(f"line {n}: cannot read {raw.strip()!r}")
            words = shlex.split(m.group(1))
            edge = "fall" if "-clock_fall" in words else "rise"
            kinds = [k for k in ("max", "min") if f"-{k}" in words]
            numbers = [w for w in words if re.fullmatch(_NUMBER, w)]
            if len(kinds) != 1 or len(numbers) != 1 or "-clock" not in words:
                raise TimingError(f"line {n}: one of -max or -min, one delay and a clock "
                                  f"expected in {raw.strip()!r}")
            ports = _ports_of(m.group(2))
            seen = True
            for bus, delays in state.items():
                if not _applies(ports, bus):
                    continue
                if "-add_delay" not in words:
                    for key in [k for k in delays if k[0] != edge]:
                        del delays[key]
                delays[(edge, kinds[0])] = float(numbers[0])
    if period is None:
        raise TimingError("no create_clock with a period")
    if not seen:
        raise TimingError("no set_output_delay")
    return period, state


def samp_latest(period, state):
    """Latest arrival of samp's opening after its rising edge: half a period less the
    max delay that the falling edge holds samp to."""
    if ("fall", "max") not in state["samp"]:
        raise TimingError("no falling-edge max delay on samp")
    return period / 2 - state["samp"][("fall", "max")]


def dac_earliest(state):
    """Earliest arrival of the dac lines after their falling edge: minus their
    falling-edge min delay (the hold requirement)."""
    if ("fall", "min") not in state["dac"]:
        raise TimingError("no falling-edge min delay on the dac lines")
    return -state["dac"][("fall", "min")]


def high_time_min(rst):
    """Minimum of the 'clock high time' row of a list-table (parameter, min, typ, max, unit)."""
    m = re.search(r"^\s*\* - clock high time[^\n]*\n\s*- ([^\n]*)\n\s*- [^\n]*\n\s*- [^\n]*\n"
                  r"\s*- ns\s*$", rst, re.M)
    if not m:
        raise TimingError("no clock high time row in ns")
    try:
        return float(m.group(1))
    except ValueError:
        raise TimingError(f"cannot read the clock high time's minimum {m.group(1)!r}") from None


def bench_edges(deck):
    """{smax, thigh, dmin} in ns from the race deck's .param line."""
    m = re.search(r"^\.param\s+(.*)$", deck, re.M)
    if not m:
        raise TimingError("no .param line")
    out = {}
    for word in m.group(1).split():
        name, sep, value = word.partition("=")
        vm = re.fullmatch(r"(" + _NUMBER + r")n", value)
        if not sep or not vm:
            raise TimingError(f"cannot read {word!r} in ns")
        out[name] = float(vm.group(1))
    if set(out) != {"smax", "thigh", "dmin"}:
        raise TimingError(f"expected smax, thigh and dmin, read {sorted(out)}")
    return out
