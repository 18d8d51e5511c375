import subprocess
import sys
from pathlib import Path

import pytest

from layout import node_capacitance

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "split_nodes_extracted.spice"


def figures(stdout):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines())}


def test_every_capacitor_on_a_node_counts_and_twins_are_compared():
    totals = node_capacitance.node_capacitance(CASE.read_text())
    assert totals["i_p"] == pytest.approx(7.0)
    assert totals["q_p"] == pytest.approx(6.9)
    assert totals["ib_p"] == pytest.approx(7.6)
    assert totals["ib_n"] == pytest.approx(7.7)
    assert totals["qb_n"] == pytest.approx(7.65)
    mismatches = node_capacitance.mismatches(totals)
    assert mismatches["i_q_mismatch_ff"] == pytest.approx(0.25)
    assert mismatches["ib_qb_mismatch_ff"] == pytest.approx(0.1)


def run(*args):
    return subprocess.run([sys.executable, "-m", "layout.node_capacitance", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_figures_of_the_netlist_named_by_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    result = run()
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == node_capacitance.NODES + list(node_capacitance.TWINS)
    assert printed["q_n"] == pytest.approx(5.25)
    assert printed["i_q_mismatch_ff"] == pytest.approx(0.25)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("7.5e-15\nCw8", "7.5x\nCw8"), "cannot read the value"),
    (lambda text: text.replace("Cw10 qb_n vss 7.55e-15\nCw11 ib_n qb_n 0.1f\n", ""), "no capacitor on qb_n"),
])
def test_unreadable_value_or_absent_node_fails(tmp_path, change, message):
    path = tmp_path / "netlist.spice"
    path.write_text(change(CASE.read_text()))
    result = run(str(path))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert "no netlist" in result.stderr
