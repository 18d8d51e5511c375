import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import iq
from sweeps import decompose
from sweeps.decompose import DecompositionError, Group

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "decompose_cells.spice").read_text()
RUN = (CASES / "decompose_run.sp").read_text()
NAMES = decompose.subcircuits(CELLS)


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if "mm_ok=0" in line.split()}


def rewritten(group, text=CELLS):
    return decompose.rewrite(text, decompose.GROUPS[group], NAMES)


# netlist rewrite

def test_subcircuits_are_the_cells_of_the_netlist():
    assert NAMES == {"lo_buffer_iq", "gilbert_core", "pair"}


def test_first_stage_keeps_its_draw_and_switches_off_every_other_kit_device():
    text, drawing = rewritten("first_stage")
    assert drawing == ["lo_buffer_iq/xqa_p", "lo_buffer_iq/xqa_n"]
    assert switched_off(text) == {"xra_p", "xqc_p", "xq_ef_p", "xc_bias", "xm_tail", "xq_sw1", "xq_rf_p1",
                                  "xre_p1", "xr_ptat", "xm_ref", "xq_bias"}
    for name in ("xlo", "xcore", "C0", "R0"):
        assert line_of(text, name) == line_of(CELLS, name)


def test_switch_lands_before_a_comment_and_after_a_continuation():
    text, _ = rewritten("quads")
    assert line_of(text, "xqa_p") == "xqa_p amp_n in_p tail vss npn13G2 Nx=1 mm_ok=0 ; first stage"
    assert line_of(text, "xra_p") == "xra_p vdda amp_n vss rppd w=2u l=8.98u mm_ok=0 ; load"


def test_an_instance_switch_is_replaced_not_repeated():
    text, _ = rewritten("quads")
    assert line_of(text, "xqa_n") == "xqa_n amp_p in_n tail vss npn13G2 Nx=1 mm_ok=0"


def test_spaces_round_a_parameter_are_closed():
    text, _ = rewritten("quads")
    assert line_of(text, "xqc_p") == "xqc_p out_n amp_p tail2 vss npn13G2 Nx=1 mm_ok=0"


@pytest.mark.parametrize("group, drawing", [
    ("second_stage", ["lo_buffer_iq/xqc_p"]),
    ("followers", ["lo_buffer_iq/xq_ef_p"]),
    ("quads", ["gilbert_core/xq_sw1"]),
    ("rf_pairs", ["gilbert_core/xq_rf_p1"]),
    ("passives", ["lo_buffer_iq/xra_p", "lo_buffer_iq/xc_bias", "gilbert_core/xre_p1", "gilbert_core/xr_ptat"]),
    ("mos", ["lo_buffer_iq/xm_tail", "pair/xm_ref"]),
])
def test_each_group_draws_its_own_devices(group, drawing):
    assert rewritten(group)[1] == drawing


def test_run_deck_devices_are_switched_and_its_control_block_kept():
    text, drawing = rewritten("rf_pairs", RUN)
    assert drawing == []
    assert switched_off(text) == {"xm_load"}
    assert line_of(text, "xpair") == line_of(RUN, "xpair")
    control = RUN[RUN.index(".control"):]
    assert text.endswith(control)
    assert rewritten("mos", RUN)[1] == ["bench/xm_load"]


def test_devices_in_no_group_are_listed():
    assert decompose.ungrouped([CELLS, RUN], NAMES) == ["pair/xq_bias"]


@pytest.mark.parametrize("text", [
    "xu a b mystery w=1u\n",
    "m1 d g s b nmos w=1u\n",
    ".subckt open a b\nxr a b b rppd w=1u l=1u\n",
    ".ends open\n",
    "+ w=1u\n",
    "xq\n",
])
def test_unreadable_netlists_fail(text):
    with pytest.raises(DecompositionError):
        decompose.rewrite(text, decompose.GROUPS["mos"], set())


# run folders

@pytest.fixture
def sample(tmp_path):
    folder = tmp_path / "tt_sample_3"
    folder.mkdir()
    shutil.copy(CASES / "decompose_cells.spice", folder / "cells.spice")
    shutil.copy(CASES / "decompose_run.sp", folder / "run.sp")
    return folder


def test_prepare_writes_the_rewritten_copy(sample, tmp_path):
    target = tmp_path / "quads" / "tt_sample_3"
    target.mkdir(parents=True)
    (target / "iq_core.dat").write_text("stale")
    drawing = decompose.prepare(sample, target, decompose.GROUPS["quads"])
    assert drawing == ["gilbert_core/xq_sw1"]
    assert sorted(path.name for path in target.iterdir()) == ["cells.spice", "run.sp"]
    assert switched_off((target / "run.sp").read_text()) == {"xm_load"}
    assert "xq_sw1" not in switched_off((target / "cells.spice").read_text())


def test_prepare_fails_on_a_group_with_no_device(sample, tmp_path):
    with pytest.raises(DecompositionError):
        decompose.prepare(sample, tmp_path / "none", Group("none", "nothing", "*", decompose.NPN))


@pytest.mark.parametrize("name, old, new", [
    ("run.sp", ".include cells.spice", ".include /elsewhere/cells.spice"),
    ("cells.spice", ".subckt pair", ".include more.spice\n.subckt pair"),
])
def test_prepare_fails_where_the_rewrite_cannot_reach(sample, tmp_path, name, old, new):
    path = sample / name
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(DecompositionError):
        decompose.prepare(sample, tmp_path / "quads", decompose.GROUPS["quads"])


def spec_folders(root, seeds):
    runs = [("nominal", "tt", None)] + [("samples", f"tt_sample_{index}", seed) for index, seed in enumerate(seeds, 1)]
    for out, folder, seed in runs:
        path = root / out / "spec" / "iq_core" / folder
        path.mkdir(parents=True)
        (path / "run.sp").write_text("* run\n" + (f".option seed={seed} \n" if seed else ""))
        (path / "cells.spice").write_text("")
        (path / "iq_core.dat").write_text("")


def test_sample_folders_hold_their_seeds(tmp_path):
    spec_folders(tmp_path, [1, 2])
    nominal, samples = decompose.sample_folders(tmp_path / "nominal", tmp_path / "samples", "tt", 2)
    assert nominal.name == "tt"
    assert [folder.name for folder in samples] == ["tt_sample_1", "tt_sample_2"]
    with pytest.raises(DecompositionError):
        decompose.sample_folders(tmp_path / "nominal", tmp_path / "samples", "tt", 3)


def test_sample_folders_fail_on_a_wrong_seed(tmp_path):
    spec_folders(tmp_path, [1, 7])
    with pytest.raises(DecompositionError):
        decompose.sample_folders(tmp_path / "nominal", tmp_path / "samples", "tt", 2)


# figures

def write_core_record(folder, gain_i_db, gain_q_db, error_deg):
    time = np.arange(0, iq.CORE_WINDOW_START + iq.CORE_WINDOW + 2e-9, 10e-12)
    omega = 2 * np.pi * 20e6
    vifi = 0.01 * 10 ** (gain_i_db / 20) * np.sin(omega * time)
    vifq = 0.01 * 10 ** (gain_q_db / 20) * np.sin(omega * time + math.radians(90 + error_deg))
    vrf = 0.01 * np.sin(2 * np.pi * 2.44e9 * time)
    np.savetxt(folder / "iq_core.dat", np.column_stack([time, vifi, time, vifq, time, vrf]), fmt="%.9e")


def test_measure_gives_signed_imbalance_and_phase(tmp_path):
    write_core_record(tmp_path, 14.8, 15.0, -2.0)
    imbalance, phase = decompose.measure(tmp_path)
    assert imbalance == pytest.approx(-0.2, abs=0.005)
    assert phase == pytest.approx(-2.0, abs=0.02)


def test_measure_fails_without_a_record(tmp_path):
    with pytest.raises(DecompositionError):
        decompose.measure(tmp_path)


def test_figures_must_all_be_there_and_readable():
    text = "gain_i_db = 15\ngain_q_db = 14.9\nphase_deviation_deg = -0.3\n"
    assert decompose.parse_figures(text, "post")["phase_deviation_deg"] == -0.3
    for broken in (text.replace("gain_q_db", "gain_db"), text.replace("-0.3", "nan"),
                   text.replace("15\n", "15x\n")):
        with pytest.raises(DecompositionError):
            decompose.parse_figures(broken, "post")


# table

def test_spread_is_signed_range_and_rms():
    low, high, rms = decompose.spread([-0.2, 0.1, 0.3])
    assert (low, high) == (-0.2, 0.3)
    assert rms == pytest.approx(math.sqrt(0.14 / 3))
    with pytest.raises(DecompositionError):
        decompose.spread([])


def test_phase_deviation_is_taken_from_the_nominal_run():
    entry = decompose.row("quads", [(0.1, 0.5), (-0.05, -0.1)], 0.3)
    assert entry.imbalance_db == [0.1, -0.05]
    assert entry.deviation_deg == pytest.approx([0.2, -0.4])


def test_table_has_one_line_a_row():
    rows = [decompose.row("all devices", [(0.3, 1.0), (-0.1, -0.5)], 0.25),
            decompose.row("RF pairs", [(0.2, 0.25), (-0.2, 0.25)], 0.25)]
    lines = decompose.table(rows, ["# heading"]).splitlines()
    assert lines[0] == "# heading"
    assert lines[-2] == "| all devices | 2 | -0.100 to +0.300 | 0.224 | -0.75 to +0.75 | 0.75 |"
    assert lines[-1] == "| RF pairs | 2 | -0.200 to +0.200 | 0.200 | +0.00 to +0.00 | 0.00 |"


def test_groups_by_name():
    assert decompose.selected_groups("all") == list(decompose.GROUPS)
    assert decompose.selected_groups("quads,mos") == ["quads", "mos"]
    with pytest.raises(DecompositionError):
        decompose.selected_groups("quads,limiters")
