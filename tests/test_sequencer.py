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
    assert set(printed) == {"unknowns", "reset_errors", "wake_errors", "shutdown_errors", "failures"}
    assert (tmp_path / "sequencer_tb.log").read_text().count("sequencer bench finished") == 1
