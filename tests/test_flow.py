import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def flow_folder(root, slow="flow_timing_slow.log", fast="flow_timing_fast.log",
                route="flow_route_clean.log", drc=None, checks="flow_checks.log"):
    """A finished flow's folder, built from the cases."""
    results = root / "results" / flow.DESIGN
    logs = root / "logs" / flow.DESIGN
    reports = root / "reports" / flow.DESIGN
    for folder in (results, logs, reports):
        folder.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"")
    shutil.copy(CASES / slow, root / "timing_slow.log")
    shutil.copy(CASES / fast, root / "timing_fast.log")
    for corner in flow.CORNERS:
        (root / f"check_setup_{corner}.rpt").write_text("")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / checks, root / "checks.log")
    return root


# timing

def test_timing_of_each_corner():
    assert flow.parse_timing(case("flow_timing_slow.log"), "slow") == (5.5875, 0.1907)
    assert flow.parse_timing(case("flow_timing_fast.log"), "fast") == (5.8268, 0.1273)


def test_timing_keeps_signs_in_either_order():
    assert flow.parse_timing(case("flow_timing_slow_hold_miss.log"), "slow") == (1.25, -0.0321)
    assert flow.parse_timing(case("flow_timing_fast_setup_miss.log"), "fast") == (-0.4, 0.08)


@pytest.mark.parametrize("name", [
    "flow_timing_slow_unconstrained.log",
    "flow_timing_slow_garbled.log",
    "flow_timing_slow_no_hold.log",
])
def test_unreadable_timing_fails(name):
    with pytest.raises(MeasurementError):
        flow.parse_timing(case(name), "slow")


def test_timing_of_the_wrong_corner_fails():
    with pytest.raises(MeasurementError):
        flow.parse_timing(case("flow_timing_slow.log"), "fast")


def test_unconstrained_endpoints_fail():
    flow.parse_check_setup("\n", "slow")
    with pytest.raises(MeasurementError, match="output ports missing"):
        flow.parse_check_setup(case("flow_check_setup_no_output_delay.rpt"), "slow")


# routing

def test_clean_route_counts_the_last_iteration():
    assert flow.parse_routing(case("flow_route_clean.log"), "") == 0


def test_route_violations_agree_with_the_drc_report():
    assert flow.parse_routing(case("flow_route_47.log"), case("flow_route_drc_47.rpt")) == 47


@pytest.mark.parametrize("log, drc", [
    ("flow_route_clean.log", "flow_route_drc_47.rpt"),
    ("flow_route_47.log", None),
    ("flow_route_unfinished.log", None),
    ("flow_checks.log", None),
])
def test_unfinished_or_inconsistent_route_fails(log, drc):
    with pytest.raises(MeasurementError):
        flow.parse_routing(case(log), case(drc) if drc else "")


# final checks

def test_final_checks():
    assert flow.parse_checks(case("flow_checks.log")) == (0, 241, 8491.39)
    assert flow.parse_checks(case("flow_checks_antennas.log"))[0] == 2


@pytest.mark.parametrize("name", ["flow_checks_no_area.log", "flow_checks_antenna_mismatch.log",
                                  "flow_timing_slow.log"])
def test_incomplete_checks_fail(name):
    with pytest.raises(MeasurementError):
        flow.parse_checks(case(name))


# whole folder

def test_figures_of_a_clean_flow(tmp_path):
    figures = flow.figures(flow_folder(tmp_path))
    assert figures == {
        "worst_slack_ns": 0.1273,
        "setup_slack_slow_ns": 5.5875,
        "hold_slack_slow_ns": 0.1907,
        "setup_slack_fast_ns": 5.8268,
        "hold_slack_fast_ns": 0.1273,
        "violations": 0,
        "routing_violations": 0,
        "antenna_violations": 0,
        "cell_count": 241,
        "core_area_um2": 8491.39,
    }


def test_worst_slack_is_the_least_of_the_four(tmp_path):
    slow_miss = flow.figures(flow_folder(tmp_path / "a", slow="flow_timing_slow_hold_miss.log"))
    assert slow_miss["worst_slack_ns"] == -0.0321
    assert slow_miss["setup_slack_slow_ns"] == 1.25

    fast_miss = flow.figures(flow_folder(tmp_path / "b", fast="flow_timing_fast_setup_miss.log"))
    assert fast_miss["worst_slack_ns"] == -0.4
    assert fast_miss["hold_slack_fast_ns"] == 0.08


def test_violations_add_routing_and_antennas(tmp_path):
    figures = flow.figures(flow_folder(tmp_path, route="flow_route_47.log",
                                       drc="flow_route_drc_47.rpt",
                                       checks="flow_checks_antennas.log"))
    assert (figures["violations"], figures["routing_violations"],
            figures["antenna_violations"]) == (49, 47, 2)


@pytest.mark.parametrize("missing", [
    "results/ihp-sg13g2/cal_sequencer/base/6_final.odb",
    "timing_fast.log",
    "check_setup_slow.rpt",
    "reports/ihp-sg13g2/cal_sequencer/base/5_route_drc.rpt",
    "checks.log",
])
def test_a_missing_report_fails(tmp_path, missing):
    folder = flow_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(MeasurementError):
        flow.figures(folder)


# both widths

class FinishedRun:
    """Stands in for a flow process that has already ended."""

    def __init__(self, returncode=0, errors=""):
        self.returncode = returncode
        self.errors = errors

    def communicate(self):
        return "", self.errors


def fake_flows(monkeypatch, runs):
    """Builds each width's folder from the cases in runs[channels], or fails it where that is None."""
    def start_flow(work, channels):
        if runs[channels] is None:
            return FinishedRun(1, f"{work} broke")
        flow_folder(work, **runs[channels])
        (work / "src").mkdir()
        shutil.copy(flow.RTL, work / "src")
        return FinishedRun()
    monkeypatch.setattr(flow, "start_flow", start_flow)


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_each_width_reports_its_own_folder(tmp_path, monkeypatch, capsys):
    clean = {}
    faulty = {"slow": "flow_timing_slow_hold_miss.log", "route": "flow_route_47.log",
              "drc": "flow_route_drc_47.rpt"}
    for single, pair in ((clean, faulty), (faulty, clean)):
        fake_flows(monkeypatch, {1: single, 2: pair})
        monkeypatch.setattr("sys.argv", ["flow", str(tmp_path)])
        flow.main()
        figures = printed(capsys)
        expected = flow.figures(tmp_path / "flow")
        expected.update({"iq_" + name: value for name, value in flow.figures(tmp_path / "flow_iq").items()})
        assert figures == pytest.approx(expected)
        assert figures["worst_slack_ns"] == (-0.0321 if single else 0.1273)
        assert figures["iq_worst_slack_ns"] == (-0.0321 if pair else 0.1273)
        assert figures["violations"] == (47 if single else 0)
        assert figures["iq_violations"] == (47 if pair else 0)


@pytest.mark.parametrize("broken", [1, 2])
def test_a_failed_width_fails_the_run(tmp_path, monkeypatch, capsys, broken):
    runs = {1: {}, 2: {}}
    runs[broken] = None
    fake_flows(monkeypatch, runs)
    monkeypatch.setattr("sys.argv", ["flow", str(tmp_path)])
    with pytest.raises(MeasurementError, match=f"at {broken} channels failed"):
        flow.main()
    assert capsys.readouterr().out == ""
