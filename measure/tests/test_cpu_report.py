"""Known answers and failure cases of measure/cpu_report.py."""
from measure import cpu_report


def test_reads_last_time_line():
    log = "x\nTotal elapsed time (seconds) = 1.5 \nmore\nTotal elapsed time (seconds) = 12.25 \n"
    assert cpu_report.run_time(log) == 12.25


def test_missing_line_is_none():
    assert cpu_report.run_time("Total analysis time (seconds) = 3\n") is None


def test_totals_and_unfinished_run_fails(tmp_path, capsys):
    for bench, corner, sec in (("slice", "tt", 600.0), ("loop", "tt", 30.0), ("loop", "ff_hot", 90.0)):
        d = tmp_path / "spec" / bench / corner
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"Total elapsed time (seconds) = {sec} \n")
        (d / "run.sp").write_text("deck\n")
    assert cpu_report.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bench loop: 2.00 CPU-min" in out
    assert "bench slice: 10.00 CPU-min" in out
    assert "total ngspice time: 12.00 CPU-min over 3 runs" in out
    d = tmp_path / "spec" / "psrr" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("ngspice stopped\n")
    (d / "run.sp").write_text("deck\n")
    assert cpu_report.main([str(tmp_path)]) == 1


def test_signoff_logs_without_a_deck_are_not_runs(tmp_path, capsys):
    d = tmp_path / "spec" / "loop" / "tt"
    d.mkdir(parents=True)
    (d / "run.log").write_text("Total elapsed time (seconds) = 45 \n")
    (d / "run.sp").write_text("deck\n")
    f = tmp_path / "faults" / "clean-spec"
    f.mkdir(parents=True)
    (f / "run.log").write_text("signoff: spec check\n")
    assert cpu_report.main([str(tmp_path)]) == 0
    assert "over 1 runs" in capsys.readouterr().out


def test_no_logs_fails(tmp_path):
    assert cpu_report.main([str(tmp_path)]) == 1


def test_command_bench_decks_count_by_name(tmp_path, capsys):
    d = tmp_path / "spec" / "gray" / "tt_sample_3"
    d.mkdir(parents=True)
    (d / "dac_op.sp").write_text("deck\n")
    (d / "dac_op.log").write_text("Total elapsed time (seconds) = 6 \n")
    (d / "pedestal.sp").write_text("deck\n")
    (d / "pedestal.log").write_text("Total elapsed time (seconds) = 54 \n")
    (d / "command.log").write_text("inl_lsb = 0.3\n")
    assert cpu_report.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bench gray: 1.00 CPU-min" in out
    assert "over 2 runs" in out
    (d / "sweep.sp").write_text("deck\n")
    (d / "sweep.log").write_text("simulation interrupted\n")
    assert cpu_report.main([str(tmp_path)]) == 1
