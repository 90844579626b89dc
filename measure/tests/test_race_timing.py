"""The race bench's edges against the sequencer's SDC and the datasheet (measure/race_timing.py)."""
import os

import pytest

from measure import race_timing as rt

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")

SDC = """create_clock -name clk -period 50 [get_ports clk]
set_output_delay -clock clk -max 15 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 15 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]
set_output_delay -clock clk -max 20.5 -add_delay [get_ports {samp[*]}]
set_output_delay -clock clk -clock_fall -max 20.5 -add_delay [get_ports {samp[*]}]
set_output_delay -clock clk -clock_fall -min -2 -add_delay [get_ports {dac[*]}]
"""

TABLE = """   * - clock frequency
     -
     - 20
     -
     - MHz
   * - clock high time (duty cycle 48 to 52%)
     - 24
     - 25
     - 26
     - ns
"""


def _read(name):
    with open(os.path.join(ROOT, name)) as f:
        return f.read()


def test_known_bounds():
    period, state = rt.read_sdc(SDC)
    assert period == 50
    assert rt.samp_latest(period, state) == pytest.approx(4.5)
    assert rt.dac_earliest(state) == pytest.approx(2.0)
    # the samp lines replace the all-outputs ones and keep their min delays
    assert state["samp"] == {("rise", "max"): 20.5, ("rise", "min"): 0.0,
                             ("fall", "max"): 20.5, ("fall", "min"): 0.0}
    assert rt.high_time_min(TABLE) == 24


def test_edge_and_sign_matter():
    # the samp bound on the rising edge alone does not hold an opening; the sign of the dac
    # lines' min delay is kept; a doubled period moves the bound by half of it
    rise_only = SDC.replace("-clock_fall -max 20.5", "-max 20.5")
    assert rt.samp_latest(*rt.read_sdc(rise_only)) == pytest.approx(10.0)
    assert rt.dac_earliest(rt.read_sdc(SDC.replace("-min -2", "-min 2"))[1]) == pytest.approx(-2.0)
    assert rt.samp_latest(*rt.read_sdc(SDC.replace("-period 50", "-period 100"))) == pytest.approx(29.5)
    # without its own line the dac bus keeps the all-outputs min of 0
    no_dac = "\n".join(l for l in SDC.splitlines() if "dac" not in l)
    assert rt.dac_earliest(rt.read_sdc(no_dac)[1]) == 0.0
    # a later, looser line replaces a tighter one on the same edge
    looser = SDC + "set_output_delay -clock clk -clock_fall -max 18 -add_delay [get_ports {samp[*]}]\n"
    assert rt.samp_latest(*rt.read_sdc(looser)) == pytest.approx(7.0)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(rt.TimingError):
        rt.read_sdc(SDC.replace("-period 50", "-period x"))
    with pytest.raises(rt.TimingError):
        rt.read_sdc(SDC.replace("create_clock", "# create_clock"))
    with pytest.raises(rt.TimingError):
        rt.read_sdc(SDC.replace("-max 20.5 -add_delay [get_ports", "-max 20.5 -min 1 -add_delay [get_ports"))
    with pytest.raises(rt.TimingError):
        rt.read_sdc(SDC.replace("[get_ports {samp[*]}]", "[get_pins x/y]"))
    # a samp line without -add_delay on the rising edge drops its falling-edge bound
    dropped = SDC + "set_output_delay -clock clk -max 20.5 [get_ports {samp[*]}]\n"
    with pytest.raises(rt.TimingError):
        rt.samp_latest(*rt.read_sdc(dropped))
    with pytest.raises(rt.TimingError):
        rt.high_time_min(TABLE.replace("     - 24\n", "     -\n"))
    with pytest.raises(rt.TimingError):
        rt.high_time_min(TABLE.replace("- ns", "- us"))
    with pytest.raises(rt.TimingError):
        rt.bench_edges(".param smax=4.5n thigh=24n\n")
    with pytest.raises(rt.TimingError):
        rt.bench_edges(".param smax=4.5 thigh=24n dmin=2n\n")


def test_race_bench_runs_the_shipped_worst():
    period, delays = rt.read_sdc(_read("flow/rinda_seq.sdc"))
    edges = rt.bench_edges(_read("bench/race.sp"))
    assert edges["smax"] == pytest.approx(rt.samp_latest(period, delays))
    assert edges["dmin"] == pytest.approx(rt.dac_earliest(delays))
    assert edges["thigh"] == pytest.approx(rt.high_time_min(_read("doc/datasheet.rst")))
