import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model.cellruns import (
    QUANTITIES,
    ROLES,
    STEP,
    cell_runs,
    check_header,
    copies,
    figure_values,
    hold_deck,
    nwrite_deck,
    parse_bitcell,
    read_curve,
    read_level,
    rsnm_deck,
    run_ngspice,
    sensitivities,
    shifted_subcircuit,
    spice_number,
)

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "cellruns_schematic.sp"
EXTRACTED = CASES / "cellruns_extracted.sp"
HEADER = CASES / "cellruns_header.spice"
VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 241)

SIZES = {"pg_q": (0.2, 0.13), "pg_qb": (0.2, 0.13), "pd_q": (0.4, 0.13), "pd_qb": (0.4, 0.13),
         "pu_q": (0.15, 0.13), "pu_qb": (0.15, 0.13)}


# numbers

@pytest.mark.parametrize("text, value", [("0.4u", 4e-7), ("1.5e-7", 1.5e-7), ("2meg", 2e6), ("130n", 1.3e-7),
                                         ("0.15um", 1.5e-7), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{wpd}", "0.4x", "u", ""])
def test_spice_number_refuses_other_text(text):
    with pytest.raises(ValueError):
        spice_number(text)


# role naming

def test_roles_of_schematic_cell():
    cell = parse_bitcell(SCHEMATIC)
    names = {role: device.name for role, device in cell.devices.items()}
    assert names == {"pg_q": "xpgl", "pg_qb": "xpgr", "pd_q": "xpdl", "pd_qb": "xpdr",
                     "pu_q": "xpul", "pu_qb": "xpur"}
    assert {role: (d.width_um, d.length_um) for role, d in cell.devices.items()} == SIZES
    assert cell.ports == ("BL", "BLB", "WL", "VDDC", "VDD", "VSS")


def test_roles_of_extracted_cell_in_any_order():
    cell = parse_bitcell(EXTRACTED)
    names = {role: device.name for role, device in cell.devices.items()}
    assert names == {"pg_q": "X4", "pg_qb": "X0", "pd_q": "X2", "pd_qb": "X3", "pu_q": "X5", "pu_qb": "X1"}
    assert {role: (d.width_um, d.length_um) for role, d in cell.devices.items()} == SIZES
    assert {role: d.kind for role, d in cell.devices.items()} == {
        "pg_q": "nmos", "pg_qb": "nmos", "pd_q": "nmos", "pd_qb": "nmos", "pu_q": "pmos", "pu_qb": "pmos"}
    assert sum(line.startswith("Cw") for line in cell.body) == 2


@pytest.mark.parametrize("case, message", [
    ("cellruns_no_cell.sp", "no .subckt arbos_bitcell"),
    ("cellruns_five.sp", "5 MOS devices"),
    ("cellruns_seven.sp", "7 MOS devices"),
    ("cellruns_twice.sp", "pd_q found twice"),
    ("cellruns_no_role.sp", "fits no role"),
    ("cellruns_other_kit.sp", "nokit_nmos"),
    ("cellruns_multiplier.sp", "ng=2"),
    ("cellruns_ports.sp", "has ports BLB BL"),
    ("cellruns_no_ends.sp", "has no .ends"),
])
def test_broken_cells_raise(case, message):
    with pytest.raises(ValueError, match=message):
        parse_bitcell(CASES / case)


def test_missing_netlist_raises():
    with pytest.raises(FileNotFoundError):
        parse_bitcell(CASES / "cellruns_absent.sp")


# threshold copies

def gate_offset(source_line, net):
    """Gate voltage minus net voltage set by 'v<name> n+ n- value', where V(n+) - V(n-) = value."""
    _, plus, minus, value = source_line.split()
    if plus == net and minus == "gate_shift":
        return -float(value)
    if plus == "gate_shift" and minus == net:
        return float(value)
    raise AssertionError(f"{source_line!r} does not join {net} and gate_shift")


@pytest.mark.parametrize("role", list(ROLES))
@pytest.mark.parametrize("shift", [STEP, -STEP])
def test_shifted_copy_moves_one_gate(role, shift):
    cell = parse_bitcell(EXTRACTED)
    device = cell.devices[role]
    text = shifted_subcircuit(cell, role, shift, f"copy_{role}")
    lines = text.splitlines()

    assert lines[0] == f".subckt copy_{role} BL BLB WL VDDC VDD VSS"
    assert lines[-1] == f".ends copy_{role}"
    body, source = lines[1:-2], lines[-2]
    changed = [line for line, original in zip(body, cell.body) if line != original]
    assert len(body) == len(cell.body)
    assert len(changed) == 1
    words = changed[0].split()
    assert words[0] == device.name
    assert words[2] == "gate_shift"

    # a positive shift weakens: an NMOS gate goes down, a PMOS gate goes up
    expected = -shift if device.kind == "nmos" else shift
    assert gate_offset(source, device.gate) == pytest.approx(expected)


def test_thirteen_copies():
    runs = copies(STEP)
    assert len(runs) == 13
    assert runs[0].label == "nominal" and runs[0].subcircuit == "arbos_bitcell"
    assert {copy.label for copy in runs[1:]} == {f"{role}_{d}" for role in ROLES for d in ("plus", "minus")}
    assert all(copy.shift == (STEP if copy.label.endswith("plus") else -STEP) for copy in runs[1:])


@pytest.mark.parametrize("step", [0.0, -0.01, math.nan])
def test_step_must_be_positive(step):
    with pytest.raises(ValueError):
        copies(step)


# decks

@pytest.mark.parametrize("deck", [rsnm_deck, hold_deck, nwrite_deck])
def test_decks_set_their_own_supply(deck):
    cell = parse_bitcell(EXTRACTED)
    text = deck(cell, HEADER, EXTRACTED, 0.95)
    lines = text.splitlines()
    assert lines[0].startswith("cellruns ")
    assert f".include {HEADER}" in lines and f".include {EXTRACTED}" in lines
    assert "{vdd}" not in text
    assert "vsup vdd 0 0.95" in lines
    assert ".csparam supply = 0.95" in lines
    assert sum(line.startswith(".subckt arbos_bitcell_") for line in lines) == 12
    instances = [line for line in lines if line.startswith("x") and not line.startswith("xswitch")]
    assert len(instances) == 13
    for node in ("q", "qb"):
        assert sum(line.startswith(f"alter r{node}_") and line.endswith("= 1e-3") for line in lines) == 13
    assert lines[-1] == ".end"


def test_collapse_decks_take_the_switch_level():
    cell = parse_bitcell(EXTRACTED)
    rsnm = rsnm_deck(cell, HEADER, EXTRACTED, 0.95).splitlines()
    assert not any("arbos_colsw" in line for line in rsnm)
    for deck in (hold_deck, nwrite_deck):
        lines = deck(cell, HEADER, EXTRACTED, 0.95).splitlines()
        assert "xswitch vcol wa wa_n vdd 0 arbos_colsw" in lines
        assert lines.index("op") < lines.index("alter vcell dc = level") < lines.index("dc vq 0 $&supply $&step")
        assert all(line.split()[4] == "vddc" for line in lines if line.startswith("x") and "arbos_bitcell" in line)


def test_nwrite_deck_measures_each_copy():
    cell = parse_bitcell(EXTRACTED)
    lines = nwrite_deck(cell, HEADER, EXTRACTED, 0.95).splitlines()
    for copy in copies(STEP):
        assert f"let iq_{copy.label} = i(vmq_{copy.label})" in lines
        assert f"let iqb_{copy.label} = i(vmqb_{copy.label})" in lines


def test_mismatch_header_is_refused():
    assert check_header(HEADER) == HEADER.resolve()
    with pytest.raises(ValueError, match="mismatch"):
        check_header(CASES / "cellruns_header_mismatch.spice")


@pytest.mark.parametrize("supplies", [[], [0.95, 0.95], [0.0], [math.inf]])
def test_bad_supplies_raise(supplies, tmp_path):
    with pytest.raises(ValueError):
        cell_runs(EXTRACTED, HEADER, supplies, tmp_path)


# sensitivity arithmetic

def made_up_values(slopes, curvature=0.0):
    """Quantities that move by slope * shift + curvature * shift**2 with each device."""
    values = {}
    for copy in copies(STEP):
        values[copy.label] = {}
        for number, quantity in enumerate(QUANTITIES):
            base = 0.2 + 0.01 * number
            slope = slopes[copy.role] if copy.role else 0.0
            values[copy.label][quantity] = base + slope * copy.shift + curvature * copy.shift**2
    return values


def test_central_difference():
    slopes = {role: 0.1 * (number + 1) * (-1) ** number for number, role in enumerate(ROLES)}
    nominal, plus, minus, slope = sensitivities(made_up_values(slopes, curvature=30.0), STEP)
    assert nominal == {quantity: pytest.approx(0.2 + 0.01 * n) for n, quantity in enumerate(QUANTITIES)}
    for quantity in QUANTITIES:
        for role in ROLES:
            assert slope[quantity][role] == pytest.approx(slopes[role], rel=1e-9)
            assert plus[quantity][role] - minus[quantity][role] == pytest.approx(2 * STEP * slopes[role])


def test_missing_copy_raises():
    values = made_up_values({role: 1.0 for role in ROLES})
    del values["pu_qb_minus"]
    with pytest.raises(ValueError, match="pu_qb_minus"):
        sensitivities(values, STEP)


def test_value_that_is_not_finite_raises():
    values = made_up_values({role: 1.0 for role in ROLES})
    values["pg_q_plus"]["iw_q"] = math.nan
    with pytest.raises(ValueError, match="pg_q_plus"):
        sensitivities(values, STEP)


def write_pairs(path, *vectors):
    rows = zip(*[column for vector in vectors for column in (SWEEP, vector)])
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + "\n" for row in rows))


def inverter(knee, gain):
    return np.clip(VDD - gain * (SWEEP - knee), 0.0, VDD)


def lobe(knee_out, gain_out, knee_in, gain_in):
    # the eye square of two clipped linear inverters, as in test_snm
    bottom = knee_in + VDD / gain_in
    return (VDD + gain_out * knee_out - bottom) / (1 + gain_out)


def test_butterfly_sensitivity_from_curves(tmp_path):
    # each copy moves the knee of curve a by its shift times a device factor
    factor = {"pg_q": 1.0, "pg_qb": -0.5, "pd_q": 2.0, "pd_qb": 0.0, "pu_q": -1.5, "pu_qb": 0.25}
    gain, knee_a, knee_b = 10.0, 0.45, 0.5
    for copy in copies(STEP):
        moved = knee_a + (factor[copy.role] * copy.shift if copy.role else 0.0)
        write_pairs(tmp_path / f"rsnm_a_{copy.label}.dat", SWEEP, inverter(moved, gain))
        write_pairs(tmp_path / f"rsnm_b_{copy.label}.dat", SWEEP, inverter(knee_b, gain))

    values = figure_values("rsnm", tmp_path, VDD)
    nominal, _, _, slope = sensitivities(values, STEP)
    assert nominal["rsnm_upper"] == pytest.approx(lobe(knee_a, gain, knee_b, gain), abs=1e-9)
    assert nominal["rsnm_lower"] == pytest.approx(lobe(knee_b, gain, knee_a, gain), abs=1e-9)
    for role in ROLES:
        # the upper lobe grows with the knee of curve a and the lower one shrinks
        assert slope["rsnm_upper"][role] == pytest.approx(factor[role] * gain / (1 + gain), abs=1e-6)
        assert slope["rsnm_lower"][role] == pytest.approx(-factor[role] / (1 + gain), abs=1e-6)


def test_write_current_sensitivity_from_curves(tmp_path):
    slopes = {"pg_q": -1.1e-4, "pg_qb": -1.5e-5, "pd_q": -1.5e-5, "pd_qb": 1.9e-5, "pu_q": 6e-8, "pu_qb": -4e-8}
    opposite = VDD - SWEEP
    for copy in copies(STEP):
        low = 12e-6 + (slopes[copy.role] * copy.shift if copy.role else 0.0)
        current = np.interp(SWEEP, [0, 0.4, 0.8, 1.2], [0, 50e-6, low, 80e-6])
        write_pairs(tmp_path / f"nwrite_q_{copy.label}.dat", SWEEP, current, opposite)
        write_pairs(tmp_path / f"nwrite_qb_{copy.label}.dat", SWEEP, current / 2, opposite)

    nominal, _, _, slope = sensitivities(figure_values("nwrite", tmp_path, VDD), STEP)
    assert nominal["iw_q"] == pytest.approx(12e-6, abs=1e-15)
    assert nominal["iw_qb"] == pytest.approx(6e-6, abs=1e-15)
    for role in ROLES:
        assert slope["iw_q"][role] == pytest.approx(slopes[role], rel=1e-6, abs=1e-15)
        assert slope["iw_qb"][role] == pytest.approx(slopes[role] / 2, rel=1e-6, abs=1e-15)


# simulator outputs

def test_missing_curve_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="ngspice wrote no curve"):
        figure_values("nwrite", tmp_path, VDD)


@pytest.mark.parametrize("case, message", [
    ("cellruns_garbled.dat", "4 columns, expected 6"),
    ("cellruns_text.dat", "could not convert"),
    ("empty.dat", "no data rows"),
    ("cellruns_stopped.dat", "sweep from 0 to 0.6"),
])
def test_garbled_curve_raises(case, message, tmp_path):
    shutil.copy(CASES / case, tmp_path / "nwrite_q_nominal.dat")
    with pytest.raises(ValueError, match=message):
        read_curve(tmp_path / "nwrite_q_nominal.dat", 6, VDD)


def test_garbled_curve_of_one_copy_stops_the_figure(tmp_path):
    opposite = VDD - SWEEP
    current = np.interp(SWEEP, [0, 0.4, 0.8, 1.2], [0, 50e-6, 12e-6, 80e-6])
    for copy in copies(STEP):
        for side in ("q", "qb"):
            write_pairs(tmp_path / f"nwrite_{side}_{copy.label}.dat", SWEEP, current, opposite)
    shutil.copy(CASES / "cellruns_garbled.dat", tmp_path / "nwrite_qb_pd_qb_minus.dat")
    with pytest.raises(ValueError, match="nwrite_qb_pd_qb_minus.dat"):
        figure_values("nwrite", tmp_path, VDD)


def test_collapse_level(tmp_path):
    (tmp_path / "v_col.txt").write_text("level = 6.8420543799e-01\n")
    assert read_level(tmp_path / "v_col.txt") == pytest.approx(0.68420543799)
    with pytest.raises(ValueError, match="level = number"):
        read_level(CASES / "cellruns_level_garbled.txt")
    with pytest.raises(FileNotFoundError):
        read_level(tmp_path / "absent.txt")


@pytest.mark.parametrize("exit_code, says, message", [
    ("1", "", "exit 1"),
    ("0", "Error: no such vector v(xnominal.q)", "no such vector"),
    ("0", "doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
])
def test_failed_simulation_raises(exit_code, says, message, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.setenv("FAKE_NGSPICE_EXIT", exit_code)
    monkeypatch.setenv("FAKE_NGSPICE_SAYS", says)
    with pytest.raises(RuntimeError, match=message):
        run_ngspice(tmp_path / "run", "title\n.end\n")
    assert (tmp_path / "run" / "deck.sp").is_file()
