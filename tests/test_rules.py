"""Tests of the own LU.b and wide-metal spacing measure"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write(tmp_path, shapes, name="case.gds"):
    """GDS with one top cell of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, left, bottom, right, upper in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x):
    """Contacted P+ tap at x."""
    return [(rules.ACTIV, x, 0, x + 1, 1), (rules.PSD, x - 0.1, -0.1, x + 1.1, 1.1),
            (rules.CONT, x + 0.4, 0.4, x + 0.56, 0.56)]


def nplus(x, width=1.0):
    return [(rules.ACTIV, x, 0, x + width, 1)]


def lu_b(tmp_path, gap):
    """Tie at 0 to 1 um, N+ starting gap um beyond it."""
    return rules.measure(write(tmp_path, tie(0) + nplus(1 + gap)))


def test_nplus_just_inside_the_tie_distance(tmp_path):
    # the far end of the N+ sits at gap + 1 um from the tie
    figures = lu_b(tmp_path, 18.7)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.7, abs=0.01)


def test_nplus_just_beyond_the_tie_distance(tmp_path):
    figures = lu_b(tmp_path, 19.3)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(20.3, abs=0.01)


def test_worst_distance_is_the_farthest_piece_in_either_order(tmp_path):
    near_first = rules.measure(write(tmp_path, tie(0) + nplus(5) + nplus(30), "a.gds"))
    far_first = rules.measure(write(tmp_path, tie(0) + nplus(30) + nplus(5), "b.gds"))
    for figures in (near_first, far_first):
        assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)
        assert figures["lu_b_violations"] == 1


def diagonal(tmp_path, across, up):
    """Tie at 0 to 1 um, 1 um N+ square whose far corner lies the given um across and up from it."""
    corner = (1 + across, 1 + up)
    square = (rules.ACTIV, corner[0] - 1, corner[1] - 1, corner[0], corner[1])
    return rules.measure(write(tmp_path, tie(0) + [square]))


def test_diagonal_nplus_beyond_the_tie_distance(tmp_path):
    # a square grow of the tie would pass this at 17 um
    figures = diagonal(tmp_path, 17, 17)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(24.04, abs=0.05)


def test_diagonal_nplus_inside_the_tie_distance(tmp_path):
    figures = diagonal(tmp_path, 14, 14)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.80, abs=0.05)


def moved(shapes, across, up):
    return [(layer, left + across, bottom + up, right + across, upper + up)
            for layer, left, bottom, right, upper in shapes]


@pytest.mark.parametrize("across, up", [(1, 1), (-1, 1), (-1, -1), (1, -1)])
def test_diagonal_distance_is_to_the_nearest_tie(tmp_path, across, up):
    # 1 um N+ square between a tie 19.8 um away on one diagonal and a tie 24 um away on the other
    centre = [(rules.ACTIV, -0.5, -0.5, 0.5, 0.5)]
    near = moved(tie(0), across * 14 - 0.5, up * 14 - 0.5)
    far = moved(tie(0), -across * 17 - 0.5, -up * 17 - 0.5)
    for order, shapes in enumerate((near + far + centre, far + near + centre)):
        figures = rules.measure(write(tmp_path, shapes, f"order{order}.gds"))
        assert figures["lu_b_violations"] == 0
        assert figures["lu_b_worst_um"] == pytest.approx(19.80, abs=0.05)


def test_nplus_inside_the_well_needs_no_tie(tmp_path):
    shapes = tie(0) + nplus(40) + [(rules.NWELL, 39, -1, 42, 2)]
    assert rules.measure(write(tmp_path, shapes))["lu_b_violations"] == 0


def test_a_tap_without_contact_is_no_tie(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.1, -0.1, 1.1, 1.1)] + nplus(3)
    figures = rules.measure(write(tmp_path, shapes))
    assert figures["lu_b_violations"] == 1


def spacing(tmp_path, layer, wide, narrow, space, run, name="case.gds"):
    """A line of the first width beside one of the second, a space apart over the run."""
    shapes = [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]
    return rules.measure(write(tmp_path, shapes, name))["wide_space_violations"]


# layer, wide width, narrow width, space, run, violations expected
SPACING_CASES = [
    (METAL1, 0.5, 0.2, 0.23, 5.0, 0),
    (METAL1, 0.5, 0.2, 0.21, 5.0, 1),
    (METAL1, 0.3, 0.3, 0.19, 5.0, 0),
    (METAL1, 0.5, 0.2, 0.19, 0.9, 0),
    (METAL2, 0.5, 0.2, 0.25, 5.0, 0),
    (METAL2, 0.5, 0.2, 0.23, 5.0, 1),
    (METAL2, 0.38, 0.2, 0.23, 5.0, 0),
    (METAL2, 11.0, 0.5, 0.62, 12.0, 0),
    (METAL2, 11.0, 0.5, 0.58, 12.0, 1),
    (METAL2, 11.0, 0.5, 0.58, 9.0, 0),
    (TOPMETAL2, 6.0, 2.0, 5.1, 60.0, 0),
    (TOPMETAL2, 6.0, 2.0, 4.9, 60.0, 1),
    (TOPMETAL2, 6.0, 2.0, 4.9, 40.0, 0),
]


@pytest.mark.parametrize("layer, wide, narrow, space, run, expected", SPACING_CASES)
def test_space_beside_wide_lines(tmp_path, layer, wide, narrow, space, run, expected):
    assert spacing(tmp_path, layer, wide, narrow, space, run) == expected


def run_rules(path):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                          capture_output=True, text=True)


def test_missing_layout_fails(tmp_path):
    run = run_rules(tmp_path / "none.gds")
    assert run.returncode != 0
    assert "no layout" in run.stderr


def test_unreadable_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file")
    run = run_rules(garbled)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_command_prints_the_figures(tmp_path):
    path = write(tmp_path, tie(0) + nplus(5))
    run = run_rules(path)
    assert run.returncode == 0
    assert "lu_b_violations = 0" in run.stdout
    assert "wide_space_violations = 0" in run.stdout


def test_command_fails_on_a_violation(tmp_path):
    path = write(tmp_path, tie(0) + nplus(30))
    run = run_rules(path)
    assert run.returncode != 0
    assert "lu_b_violations = 1" in run.stdout
