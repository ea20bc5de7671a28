import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "rule_check.py"

PYTHON = sys.executable

WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "TopMetal2": (134, 0)}

# contacted P+ substrate tie from (0, 0) to (0.5, 0.5)
TIE = [[*ACTIV, 0, 0, 0.5, 0.5], [*PSD, -0.1, -0.1, 0.6, 0.6], [*CONT, 0.17, 0.17, 0.33, 0.33]]


def write_gds(path, boxes):
    subprocess.run([PYTHON, "-c", WRITER, str(path), json.dumps(boxes)], check=True)
    return path


def run_check(*args):
    return subprocess.run([PYTHON, str(CHECK), *map(str, args)], capture_output=True, text=True)


def counts(tmp_path, boxes):
    result = run_check(write_gds(tmp_path / "case.gds", boxes))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return int(values["lu_b_violations"]), int(values["wide_metal_violations"])


def lines(metal, width, space, run, length=None):
    """A line of the given width, and a 0.2 um line beside it at the given space over the given run."""
    number, datatype = METAL[metal]
    length = length or run + 2
    return [[number, datatype, 0, 0, length, width],
            [number, datatype, 1, width + space, 1 + run, width + space + 0.2]]


@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_along_an_axis(tmp_path, far, expected):
    n_plus = [*ACTIV, 0.5 + far - 0.5, 0, 0.5 + far, 0.5]
    assert counts(tmp_path, TIE + [n_plus]) == (expected, 0)


@pytest.mark.parametrize("corner, expected", [(14.5, 0), (14.7, 1)])
def test_lu_b_is_measured_round_the_tie_corner(tmp_path, corner, expected):
    # far corner at 14.0 * sqrt(2) = 19.80 um and 14.2 * sqrt(2) = 20.08 um from the tie's corner
    n_plus = [*ACTIV, corner - 0.2, corner - 0.2, corner, corner]
    assert counts(tmp_path, TIE + [n_plus]) == (expected, 0)


def test_lu_b_counts_each_far_piece(tmp_path):
    far = [[*ACTIV, 25, 0, 26, 0.5], [*ACTIV, 0, 25, 0.5, 26]]
    assert counts(tmp_path, TIE + far) == (2, 0)


def test_lu_b_needs_a_contact_on_the_tie(tmp_path):
    uncontacted = TIE[:2]
    assert counts(tmp_path, uncontacted + [[*ACTIV, 5, 0, 6, 0.5]]) == (1, 0)


def test_lu_b_takes_no_tie_inside_a_well(tmp_path):
    well = [*NWELL, -1, -1, 1.5, 1.5]
    assert counts(tmp_path, TIE + [well, [*ACTIV, 5, 0, 6, 0.5]]) == (1, 0)


def test_lu_b_ignores_n_plus_inside_a_well(tmp_path):
    assert counts(tmp_path, TIE + [[*ACTIV, 40, 0, 41, 0.5], [*NWELL, 39, -1, 42, 2]]) == (0, 0)


@pytest.mark.parametrize("top, expected", [(26.13, 0), (26.33, 1)])
def test_lu_b_tie_reaches_6_um_along_its_activ(tmp_path, top, expected):
    # contact's upper edge at 0.23 um, so the tie ends at 6.23 um and its 20 um at 26.23 um
    strip = [[*ACTIV, 0, 0, 0.3, 10], [*PSD, -0.1, -0.1, 0.4, 10.1], [*CONT, 0.07, 0.07, 0.23, 0.23]]
    assert counts(tmp_path, strip + [[*ACTIV, 0, top - 0.5, 0.3, top]]) == (expected, 0)


@pytest.mark.parametrize("contact_rows, expected", [([0.07], 2), ([0.07, 29.77], 0)])
def test_lu_b_long_strip_is_a_tie_only_near_its_contacts(tmp_path, contact_rows, expected):
    strip = [[*ACTIV, 0, 0, 0.3, 30], [*PSD, -0.1, -0.1, 0.4, 30.1]]
    strip += [[*CONT, 0.07, y, 0.23, y + 0.16] for y in contact_rows]
    beside = [[*ACTIV, 1, y, 1.5, y + 0.5] for y in (2, 27, 29)]
    assert counts(tmp_path, strip + beside) == (expected, 0)


def test_lu_b_tie_reach_follows_its_activ(tmp_path):
    # U-shaped tie contacted at the foot of the left arm; the right arm is 0.3 um away but 20 um along the Activ
    u_tie = [[*ACTIV, 0, 0, 0.3, 10.3], [*ACTIV, 0.6, 0, 0.9, 10.3], [*ACTIV, 0, 10, 0.9, 10.3],
             [*PSD, -0.1, -0.1, 1, 10.4], [*CONT, 0.07, 0.07, 0.23, 0.23]]
    # far edge 20.3 um from the left arm and 19.7 um from the right one
    assert counts(tmp_path, u_tie + [[*ACTIV, 20.1, 0, 20.6, 0.5]]) == (1, 0)


@pytest.mark.parametrize("contact_left, expected", [(0.5, 2), (0.42, 0)])
def test_lu_b_counts_only_contacts_on_the_tie(tmp_path, contact_left, expected):
    # one Activ, P+ up to 0.5 um and N+ beyond; a contact touching the P+ edge from the N+ side is not on the tie
    butted = [[*ACTIV, 0, 0, 1.5, 0.5], [*PSD, -0.1, -0.1, 0.5, 0.6],
              [*CONT, contact_left, 0.17, contact_left + 0.16, 0.33]]
    assert counts(tmp_path, butted + [[*ACTIV, 5, 0, 6, 0.5]]) == (expected, 0)


@pytest.mark.parametrize("metal, width, space, run, expected", [
    ("Metal1", 0.31, 0.21, 2, 1),
    ("Metal1", 0.31, 0.22, 2, 0),
    ("Metal1", 0.30, 0.21, 2, 0),
    ("Metal1", 0.40, 0.21, 0.99, 0),
    ("Metal1", 0.40, 0.21, 1.01, 1),
    ("Metal2", 0.40, 0.23, 2, 1),
    ("Metal2", 0.40, 0.24, 2, 0),
    ("Metal2", 0.39, 0.23, 2, 0),
    ("Metal4", 0.40, 0.23, 1.01, 1),
    ("Metal4", 0.40, 0.23, 0.99, 0),
    ("Metal3", 10.01, 0.59, 10.01, 1),
    ("Metal3", 10.01, 0.60, 10.01, 0),
    ("Metal3", 10.01, 0.59, 9.99, 0),
    ("Metal3", 10.00, 0.59, 10.01, 0),
    ("TopMetal2", 5.01, 4.99, 50.01, 1),
    ("TopMetal2", 5.01, 5.00, 50.01, 0),
    ("TopMetal2", 5.01, 4.99, 49.99, 0),
    ("TopMetal2", 5.00, 4.99, 50.01, 0),
])
def test_wide_metal_space(tmp_path, metal, width, space, run, expected):
    assert counts(tmp_path, lines(metal, width, space, run)) == (0, expected)


def test_top_metal2_rule_skips_inductors(tmp_path):
    pair = lines("TopMetal2", 5.01, 4.99, 50.01)
    assert counts(tmp_path, pair + [[27, 0, -1, -1, 60, 12]]) == (0, 0)


def test_two_wide_lines_are_one_place_and_two_places_are_two(tmp_path):
    pair = [[8, 0, 0, 0, 3, 0.4], [8, 0, 0, 0.61, 3, 1.01]]
    assert counts(tmp_path, pair) == (0, 1)
    apart = pair + [[8, 0, 10, 0, 13, 0.4], [8, 0, 10, 0.61, 13, 0.8]]
    assert counts(tmp_path, apart) == (0, 2)


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0)])
def test_wide_metal_side_is_not_split_by_a_bump(tmp_path, space, expected):
    bumped = [[*METAL["Metal1"], 0, 0, 1.9, 0.4], [*METAL["Metal1"], 0.945, 0.4, 0.955, 0.41]]
    neighbour = [[*METAL["Metal1"], 0, 0.4 + space, 1.9, 0.6 + space]]
    assert counts(tmp_path, bumped + neighbour) == (0, expected)


def test_wide_metal_neighbour_is_not_split_by_a_notch(tmp_path):
    line = [[*METAL["Metal1"], 0, 0, 1.9, 0.4]]
    notched = [[*METAL["Metal1"], 0, 0.61, 0.945, 0.81], [*METAL["Metal1"], 0.955, 0.61, 1.9, 0.81],
               [*METAL["Metal1"], 0.945, 0.62, 0.955, 0.81]]
    assert counts(tmp_path, line + notched) == (0, 1)


def test_wide_metal_run_continues_past_a_jog(tmp_path):
    # 1 um at 0.21 um and 1 um at 0.16 um: neither half runs over 1 um alone
    jogged = [[*METAL["Metal1"], 0, 0, 1, 0.4], [*METAL["Metal1"], 1, 0, 2, 0.45]]
    assert counts(tmp_path, jogged + [[*METAL["Metal1"], 0, 0.61, 2, 0.81]]) == (0, 1)


def test_wide_metal_own_bumps_are_no_neighbour(tmp_path):
    bumps = [[*METAL["Metal1"], x, 0.4, x + 0.01, 0.41] for x in (0.2, 1.7)]
    assert counts(tmp_path, [[*METAL["Metal1"], 0, 0, 1.9, 0.4]] + bumps) == (0, 0)


def test_wide_metal_notch_of_one_line(tmp_path):
    u_shape = [[*METAL["Metal1"], 0, 0, 3, 0.4], [*METAL["Metal1"], 0, 0.61, 3, 1.01],
               [*METAL["Metal1"], 3, 0, 3.4, 1.01]]
    assert counts(tmp_path, u_shape) == (0, 1)


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    result = run_check(garbled)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_missing_top_cell_fails(tmp_path):
    result = run_check(write_gds(tmp_path / "case.gds", TIE), "arbos_array")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_netlist_must_define_the_checked_cell(tmp_path):
    gds = write_gds(tmp_path / "case.gds", TIE)
    good, other = tmp_path / "top.spice", tmp_path / "other.spice"
    good.write_text("* extracted\n.subckt top A B\n.ends top\n")
    other.write_text("* extracted\n.subckt topper A B\n.ends topper\n")
    assert run_check(gds, "top", "--netlist", good).returncode == 0
    assert run_check(gds, "top", "--netlist", other).returncode != 0
    assert run_check(gds, "top", "--netlist", tmp_path / "none.spice").returncode != 0
