from pathlib import Path

import pytest

from measure import sequencer
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def bench_log():
    return (CASES / "sequencer_bench.log").read_text()


# self-checking bench

def test_bench_log_figures():
    assert sequencer.parse_bench(bench_log()) == {"failures": 0}
    assert sequencer.parse_bench(bench_log().replace("failures = 0", "failures = 17")) == {"failures": 17}


def test_bench_log_with_failed_checks():
    log = (CASES / "sequencer_bench_sar_fault.log").read_text()
    assert sequencer.parse_bench(log) == {"failures": 936}


def test_bench_log_unfinished():
    log = bench_log()
    with pytest.raises(MeasurementError, match="did not finish"):
        sequencer.parse_bench(log.replace("sequencer bench finished", "sequencer bench stopped"))
    with pytest.raises(MeasurementError, match="did not finish"):
        sequencer.parse_bench(log.split("sequencer bench finished")[0])
    with pytest.raises(MeasurementError, match="did not finish"):
        sequencer.parse_bench("")


def test_bench_log_without_checks():
    log = bench_log().replace("774 cases, 341607 checks", "774 cases, 0 checks")
    with pytest.raises(MeasurementError, match="no check"):
        sequencer.parse_bench(log)


def test_bench_log_missing_or_garbled():
    log = bench_log()
    with pytest.raises(MeasurementError, match="printed no failures"):
        sequencer.parse_bench(log.replace("failures = 0\n", ""))
    for garbled in ("failures = x", "failures = ", "failures = 0.5", "failures = 0 0"):
        with pytest.raises(MeasurementError, match="unreadable"):
            sequencer.parse_bench(log.replace("failures = 0", garbled))
    with pytest.raises(MeasurementError, match="twice"):
        sequencer.parse_bench(log.replace("failures = 0", "failures = 0\nfailures = 0"))


def test_reset_log_is_not_a_bench_log():
    reset_log = (CASES / "reset_test.log").read_text()
    with pytest.raises(MeasurementError):
        sequencer.parse_bench(reset_log)
    with pytest.raises(MeasurementError):
        sequencer.parse(bench_log())


# both testbenches built and run

def test_simulate_reports_a_failed_build(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_tb; initial begin $display(\"no end\"); endmodule\n")
    monkeypatch.setattr(sequencer, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="iverilog failed"):
        sequencer.simulate(tmp_path, "broken", "broken_tb", ["broken.sv"], "1")


def test_figures_of_finished_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    sequencer.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    single = {"unknowns", "reset_errors", "wake_errors", "shutdown_errors", "failures"}
    assert set(printed) == single | {"iq_" + name for name in single}
    assert (tmp_path / "sequencer_tb.log").read_text().count("sequencer bench finished") == 1
    assert "774 cases, 341607 checks" in (tmp_path / "sequencer_tb.log").read_text()
    assert "774 cases, 341572 checks" in (tmp_path / "iq_sequencer_tb.log").read_text()


# the pair's runs (CHANNELS = 2)

def test_iq_logs_parse():
    assert sequencer.parse_bench((CASES / "iq_sequencer_bench.log").read_text()) == {"failures": 0}
    assert sequencer.parse_bench((CASES / "iq_sequencer_bench_sar_fault.log").read_text()) == {"failures": 936}
    assert sequencer.parse((CASES / "iq_reset_test.log").read_text()) == {
        "unknowns": 0, "reset_errors": 0, "wake_errors": 0, "shutdown_errors": 0}
    assert sequencer.parse((CASES / "iq_reset_test_trim_fault.log").read_text()) == {
        "unknowns": 20, "reset_errors": 125, "wake_errors": 0, "shutdown_errors": 0}


def fake_runs(logs, monkeypatch):
    """Stands in for Icarus, answering each build from logs[(top, channels)]."""
    def simulate(folder, name, top, sources, seed, channels=1):
        return logs[(top, channels)]
    monkeypatch.setattr(sequencer, "simulate", simulate)


def test_iq_figures_come_from_the_two_channel_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clean_reset = (CASES / "iq_reset_test.log").read_text()
    faulty_reset = (CASES / "iq_reset_test_trim_fault.log").read_text()
    clean_bench = (CASES / "iq_sequencer_bench.log").read_text()
    faulty_bench = (CASES / "iq_sequencer_bench_sar_fault.log").read_text()

    for single, pair in (((clean_reset, faulty_bench), (faulty_reset, clean_bench)),
                         ((faulty_reset, clean_bench), (clean_reset, faulty_bench))):
        fake_runs({("cal_sequencer_reset_tb", 1): single[0], ("cal_sequencer_tb", 1): single[1],
                   ("cal_sequencer_reset_tb", 2): pair[0], ("cal_sequencer_tb", 2): pair[1]}, monkeypatch)
        sequencer.main()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        expected = {**sequencer.parse(single[0]), **sequencer.parse_bench(single[1])}
        expected.update({"iq_" + name: value for name, value in
                         {**sequencer.parse(pair[0]), **sequencer.parse_bench(pair[1])}.items()})
        assert {name: int(value) for name, value in printed.items()} == expected


def test_iq_bench_unfinished_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    reset = (CASES / "iq_reset_test.log").read_text()
    bench = (CASES / "iq_sequencer_bench.log").read_text()
    fake_runs({("cal_sequencer_reset_tb", 1): reset, ("cal_sequencer_tb", 1): bench,
               ("cal_sequencer_reset_tb", 2): reset,
               ("cal_sequencer_tb", 2): bench.split("sequencer bench finished")[0]}, monkeypatch)
    with pytest.raises(MeasurementError, match="did not finish"):
        sequencer.main()
