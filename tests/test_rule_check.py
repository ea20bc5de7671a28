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
