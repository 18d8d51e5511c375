import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import check_rules

ROOT = Path(__file__).resolve().parents[1]

# Layer numbers as the kit's layer table gives them, kept apart from the module's own
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]
TOPMETAL2 = (134, 0)


def layout_of(*shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout


def rules_found(violations):
    return sorted(violation.rule for violation in violations)


# LU.b

def tie(x=0.0, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def nplus_at(gap, direction):
    """A 1 um N+ square whose near side is gap from the tie's side, on one side of it."""
    dx, dy = direction
    x = 1 + gap if dx > 0 else -gap - 1 if dx < 0 else 0
    y = 1 + gap if dy > 0 else -gap - 1 if dy < 0 else 0
    return (ACTIV, (x, y, x + 1, y + 1))


SIDES = [(1, 0), (-1, 0), (0, 1), (0, -1)]


@pytest.mark.parametrize("direction", SIDES)
def test_lu_b_passes_n_plus_whose_far_side_is_just_within_reach(direction):
    layout = layout_of(*tie(), nplus_at(18.99, direction))
    assert check_rules.lu_b(layout) == []


@pytest.mark.parametrize("direction", SIDES)
def test_lu_b_flags_n_plus_whose_far_side_is_just_beyond_reach(direction):
    layout = layout_of(*tie(), nplus_at(19.01, direction))
    [violation] = check_rules.lu_b(layout)
    assert violation.rule == "LU.b"
    assert violation.value == pytest.approx(20.01, abs=0.005)


def test_lu_b_flags_the_far_end_of_a_long_n_plus_stripe():
    layout = layout_of(*tie(), (ACTIV, (2, 0, 30, 1)))
    [violation] = check_rules.lu_b(layout)
    assert violation.place.left == pytest.approx(21, abs=0.01)
    assert violation.value == pytest.approx(29, abs=0.005)


@pytest.mark.parametrize("angle", [45, 30, 10])
def test_lu_b_measures_a_slant_as_a_distance(angle):
    cos, sin = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    x, y = 1 + 19.9 * cos, 1 + 19.9 * sin
    assert check_rules.lu_b(layout_of(*tie(), (ACTIV, (x - 0.5, y - 0.5, x, y)))) == []
    x, y = 1 + 20.1 * cos, 1 + 20.1 * sin
    [violation] = check_rules.lu_b(layout_of(*tie(), (ACTIV, (x, y, x + 0.5, y + 0.5))))
    assert violation.value == pytest.approx(math.hypot(x - 0.5, y - 0.5), abs=0.005)


def test_lu_b_ignores_n_plus_inside_nwell_and_under_nsd_block():
    layout = layout_of(*tie(), (ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2)),
                       (ACTIV, (0, 40, 1, 41)), (NSD_BLOCK, (-0.1, 39.9, 1.1, 41.1)))
    assert check_rules.lu_b(layout) == []


def test_lu_b_takes_no_tie_from_p_plus_inside_nwell():
    layout = layout_of(*tie(), (NWELL, (-1, -1, 2, 2)), (ACTIV, (3, 0, 4, 1)))
    [violation] = check_rules.lu_b(layout)
    assert violation.value is None


def test_lu_b_has_nothing_to_flag_without_n_plus():
    assert check_rules.lu_b(layout_of(*tie(), (METAL1, (0, 0, 5, 5)))) == []


# Wide-metal spacing

def pair(layer, wide, narrow, gap, run, orientation):
    """A wide line and a narrow one side by side over a common run, in one of four arrangements."""
    boxes = [(0, 0, wide, run), (wide + gap, 0, wide + gap + narrow, run)]
    if orientation in ("narrow first", "narrow below"):
        boxes = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in boxes]
    if orientation in ("wide below", "narrow below"):
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return layout_of(*[(layer, box) for box in boxes])


ORIENTATIONS = ["wide first", "narrow first", "wide below", "narrow below"]

# layer, wide width, narrow width, gap, run, rules found
CASES = [
    (METAL1, 0.31, 0.16, 0.21, 1.01, ["M1.e"]),
    (METAL1, 0.31, 0.16, 0.22, 1.01, []),
    (METAL1, 0.30, 0.16, 0.21, 1.01, []),
    (METAL1, 0.31, 0.16, 0.21, 1.00, []),
    (METAL1, 10.01, 0.16, 0.59, 10.01, ["M1.f"]),
    (METAL1, 10.01, 0.16, 0.60, 10.01, []),
    (METAL1, 10.00, 0.16, 0.59, 10.01, []),
    (METAL1, 10.01, 0.16, 0.59, 10.00, []),
    (METAL1, 10.01, 0.16, 0.21, 10.01, ["M1.e", "M1.f"]),
    (TOPMETAL2, 5.01, 2.0, 4.99, 50.01, ["TM2.bR"]),
    (TOPMETAL2, 5.01, 2.0, 5.00, 50.01, []),
    (TOPMETAL2, 5.00, 2.0, 4.99, 50.01, []),
    (TOPMETAL2, 5.01, 2.0, 4.99, 50.00, []),
]
for number, layer in enumerate(METALN, start=2):
    CASES += [
        (layer, 0.40, 0.2, 0.23, 1.01, [f"M{number}.e"]),
        (layer, 0.40, 0.2, 0.24, 1.01, []),
        (layer, 0.39, 0.2, 0.23, 1.01, []),
        (layer, 0.35, 0.2, 0.21, 1.01, []),
        (layer, 0.40, 0.2, 0.23, 1.00, []),
        (layer, 10.01, 0.2, 0.59, 10.01, [f"M{number}.f"]),
        (layer, 10.01, 0.2, 0.60, 10.01, []),
    ]


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("layer, wide, narrow, gap, run, expected", CASES)
def test_wide_metal_spacing(layer, wide, narrow, gap, run, expected, orientation):
    violations = check_rules.wide_metal(pair(layer, wide, narrow, gap, run, orientation))
    assert rules_found(violations) == sorted(expected)
    for violation in violations:
        assert violation.value == pytest.approx(gap, abs=1e-6)


def test_two_wide_lines_too_close_are_one_place():
    violations = check_rules.wide_metal(pair(METAL1, 0.5, 0.5, 0.2, 2.0, "wide first"))
    assert rules_found(violations) == ["M1.e"]


def test_run_is_the_overlap_of_the_two_lines():
    layout = layout_of((METAL1, (0, 0, 0.5, 20)), (METAL1, (0.7, 19.1, 0.9, 40)))
    assert check_rules.wide_metal(layout) == []
    layout = layout_of((METAL1, (0, 0, 0.5, 20)), (METAL1, (0.7, 18.9, 0.9, 40)))
    assert rules_found(check_rules.wide_metal(layout)) == ["M1.e"]


def test_a_bent_wide_line_alone_is_clean():
    layout = layout_of((METAL1, (0, 0, 5, 5)), (METAL1, (5, 0, 20, 0.2)), (METAL1, (0, 5, 0.2, 20)))
    assert check_rules.wide_metal(layout) == []


def test_a_notch_beside_a_wide_line_counts():
    layout = layout_of((METAL1, (0, 0, 1, 5)), (METAL1, (1, 4.8, 1.4, 5)), (METAL1, (1.2, 0, 1.4, 5)))
    assert rules_found(check_rules.wide_metal(layout)) == ["M1.e"]


def test_other_layers_are_not_metal():
    layout = layout_of(((9, 0), (0, 0, 0.5, 5)), ((9, 0), (0.6, 0, 0.8, 5)),
                       ((8, 2), (0, 0, 0.5, 5)), ((8, 2), (0.6, 0, 0.8, 5)))
    assert check_rules.wide_metal(layout) == []


# Files and the command line

def write(layout, path):
    layout.write(str(path))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(check_rules.RuleCheckError, match="no layout file"):
        check_rules.lu_b(tmp_path / "absent.gds")
    assert check_rules.main([str(tmp_path / "absent.gds")]) != 0


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, "truncated"])
def test_unreadable_file_fails(tmp_path, content):
    if content == "truncated":
        whole = write(layout_of(*tie()), tmp_path / "whole.gds").read_bytes()
        content = whole[: len(whole) // 2]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(check_rules.RuleCheckError, match="cannot read"):
        check_rules.wide_metal(path)
    assert check_rules.main([str(path)]) != 0


def test_missing_top_cell_fails(tmp_path):
    path = write(layout_of(*tie()), tmp_path / "tie.gds")
    assert check_rules.main([str(path), "gilbert_core"]) != 0


def test_empty_top_cell_fails(tmp_path):
    path = write(layout_of(), tmp_path / "empty.gds")
    assert check_rules.main([str(path)]) != 0


def command(*args):
    """The rule script run as a command, and the figures it printed."""
    run = subprocess.run([sys.executable, "-m", "layout.check_rules", *args],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run, dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))


def test_command_prints_every_figure(tmp_path):
    layout = layout_of(*tie(), (ACTIV, (25, 0, 26, 1)), *[(METAL1, box) for box in
                                                        [(0, 3, 0.4, 6), (0.6, 3, 0.8, 6)]])
    path = write(layout, tmp_path / "core.gds")
    run, figures = command(str(path), "top")
    assert figures["lu_b_violations"] == "1"
    assert figures["m1_e_violations"] == "1"
    assert figures["m2_e_violations"] == "0"
    assert figures["tm2_br_violations"] == "0"
    assert figures["wide_metal_violations"] == "1"
    assert "LU.b: N+ at (25,0;26,1)" in run.stdout


def test_command_sums_the_figures_of_two_blocks(tmp_path):
    first = write(layout_of(*tie(), (ACTIV, (25, 0, 26, 1)), (METAL1, (0, 3, 0.4, 6)), (METAL1, (0.6, 3, 0.8, 6))),
                  tmp_path / "first.gds")
    second = layout_of(*tie(), (METALN[0], (0, 3, 0.5, 6)), (METALN[0], (0.7, 3, 0.9, 6)))
    second.rename_cell(second.cell("top").cell_index(), "second")
    second = write(second, tmp_path / "second.gds")
    run, figures = command(str(first), "top", str(second))
    assert figures["lu_b_violations"] == "1"
    assert figures["m1_e_violations"] == "1"
    assert figures["m2_e_violations"] == "1"
    assert figures["wide_metal_violations"] == "2"
    assert re.search(r"^top: 1 LU.b and 1 wide-metal violations;", run.stdout, re.MULTILINE)
    assert re.search(r"^second: 0 LU.b and 1 wide-metal violations;", run.stdout, re.MULTILINE)


def test_a_top_cell_name_needs_a_layout_before_it(tmp_path):
    path = write(layout_of(*tie()), tmp_path / "tie.gds")
    assert check_rules.main(["top", str(path)]) != 0
    assert check_rules.main([str(path), "top", "other"]) != 0
