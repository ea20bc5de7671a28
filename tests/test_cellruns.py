import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model.cellruns import (
    PARAMETERS,
    QUANTITIES,
    ROLES,
    STEPS,
    SWITCH_ROLES,
    cell_runs,
    check_header,
    copies,
    figure_values,
    hold_deck,
    nwrite_deck,
    parse_bitcell,
    parse_switch,
    read_curve,
    read_level,
    rsnm_deck,
    run_ngspice,
    sensitivities,
    shifted_subcircuit,
    spice_number,
    varied_subcircuit,
)

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "cellruns_schematic.sp"
EXTRACTED = CASES / "cellruns_extracted.sp"
WITH_SWITCH = CASES / "cellruns_switch.sp"
HEADER = CASES / "cellruns_header.spice"
VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 241)

SIZES = {"pg_q": (0.2, 0.13), "pg_qb": (0.2, 0.13), "pd_q": (0.4, 0.13), "pd_qb": (0.4, 0.13),
         "pu_q": (0.15, 0.13), "pu_qb": (0.15, 0.13)}
STEP = STEPS["vth"]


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


def test_roles_of_extracted_switch():
    switch = parse_switch(WITH_SWITCH)
    names = {role: device.name for role, device in switch.devices.items()}
    assert names == {"mph": "X1", "mpc": "X2", "mpk": "X0"}
    sizes = {role: (device.width_um, device.length_um) for role, device in switch.devices.items()}
    assert sizes == {"mph": (0.6, 0.13), "mpc": (0.15, 0.3), "mpk": (0.15, 1.0)}
    assert switch.ports == ("VDDC", "WA", "WA_N", "VDD", "VSS")


def test_switch_with_a_role_twice_raises():
    with pytest.raises(ValueError, match="mpk found twice"):
        parse_switch(CASES / "cellruns_switch_keeper_twice.sp")


def test_missing_netlist_raises():
    with pytest.raises(FileNotFoundError):
        parse_bitcell(CASES / "cellruns_absent.sp")


# mismatch copies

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


def test_switch_copy_moves_the_keeper_gate():
    switch = parse_switch(WITH_SWITCH)
    lines = varied_subcircuit(switch, "mpk", "vth", 0.01, "copy").splitlines()
    assert lines[0] == ".subckt copy VDDC WA WA_N VDD VSS"
    assert lines[1].split()[:3] == ["X0", "VDD", "gate_shift"]
    assert gate_offset(lines[-2], "VSS") == pytest.approx(0.01)


@pytest.mark.parametrize("parameter, key, index", [("width", "w", 0), ("length", "l", 1)])
@pytest.mark.parametrize("shift", [0.01, -0.005])
def test_resized_copy_changes_one_device(parameter, key, index, shift):
    cell = parse_bitcell(EXTRACTED)
    device = cell.devices["pd_qb"]
    lines = varied_subcircuit(cell, "pd_qb", parameter, shift, "copy").splitlines()
    body = lines[1:-1]
    changed = [(line, original) for line, original in zip(body, cell.body) if line != original]
    assert len(body) == len(cell.body) and len(changed) == 1
    line, original = changed[0]
    assert line.split()[0] == device.name
    size = (device.width_um, device.length_um)[index] + shift
    assert f"{key}={size:.9g}u" in line.split()
    assert [word for word in line.split() if not word.startswith(f"{key}=")] == \
        [word for word in original.split() if not word.startswith(f"{key}=")]


def test_mobility_is_not_a_netlist_copy():
    with pytest.raises(ValueError, match="mobility"):
        varied_subcircuit(parse_bitcell(EXTRACTED), "pg_q", "mobility", 0.02, "copy")


def test_copies_of_the_cell_and_of_the_switch():
    cell_only = copies(STEPS)
    assert len(cell_only) == 1 + 2 * len(ROLES) * len(PARAMETERS)
    assert cell_only[0].label == "nominal" and cell_only[0].cell == "arbos_bitcell"
    assert {copy.label for copy in cell_only[1:]} == {
        f"{role}_{parameter}_{d}" for role in ROLES for parameter in PARAMETERS for d in ("plus", "minus")}
    for copy in cell_only[1:]:
        assert copy.shift == (1 if copy.label.endswith("plus") else -1) * STEPS[copy.parameter]
        assert copy.switch == "arbos_colsw"
        assert copy.cell == ("arbos_bitcell" if copy.parameter == "mobility" else f"arbos_bitcell_{copy.label}")

    with_switch = copies(STEPS, switch=True)
    assert len(with_switch) == len(cell_only) + 2 * len(SWITCH_ROLES) * len(PARAMETERS)
    for copy in with_switch[len(cell_only):]:
        assert copy.own_switch and copy.cell == "arbos_bitcell"
        assert copy.switch == ("arbos_colsw" if copy.parameter == "mobility" else f"arbos_colsw_{copy.label}")


@pytest.mark.parametrize("steps", [dict(STEPS, vth=0.0), dict(STEPS, width=-0.01), dict(STEPS, length=math.nan),
                                   {"vth": 0.01}])
def test_steps_must_be_positive_and_complete(steps):
    with pytest.raises(ValueError):
        copies(steps)


# decks

def test_read_deck_sets_its_own_supply():
    cell = parse_bitcell(EXTRACTED)
    lines = rsnm_deck(cell, HEADER, EXTRACTED, 0.95).splitlines()
    assert lines[0].startswith("cellruns ")
    assert f".include {HEADER}" in lines and f".include {EXTRACTED}" in lines
    assert "{vdd}" not in "\n".join(lines)
    assert "vsup vdd 0 0.95" in lines
    assert ".csparam supply = 0.95" in lines
    assert sum(line.startswith(".subckt arbos_bitcell_") for line in lines) == 36
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 49
    assert all(line.split()[4] == "vdd" for line in instances)
    assert not any("arbos_colsw" in line for line in lines)
    for node in ("q", "qb"):
        assert sum(line.startswith(f"alter r{node}_") and line.endswith("= 1e-3") for line in lines) == 49
    assert lines[-1] == ".end"


@pytest.mark.parametrize("deck", [hold_deck, nwrite_deck])
def test_collapse_decks_give_each_varied_switch_its_own_cell(deck):
    cell, switch = parse_bitcell(WITH_SWITCH), parse_switch(WITH_SWITCH)
    lines = deck(cell, switch, HEADER, WITH_SWITCH, 0.95).splitlines()
    assert "vsup vdd 0 0.95" in lines and ".csparam supply = 0.95" in lines
    assert "xswitch vcol wa wa_n vdd 0 arbos_colsw" in lines
    assert sum(line.startswith(".subckt arbos_colsw_") for line in lines) == 18
    assert "xswitch_mpc_length_minus vcol_mpc_length_minus wa wa_n vdd 0 arbos_colsw_mpc_length_minus" in lines
    assert "xswitch_mpk_mobility_plus vcol_mpk_mobility_plus wa wa_n vdd 0 arbos_colsw" in lines
    assert "xmpc_length_minus bl blb wl vddc_mpc_length_minus vdd 0 arbos_bitcell" in lines
    assert "xpd_q_vth_plus bl blb wl vddc vdd 0 arbos_bitcell_pd_q_vth_plus" in lines

    # every level is solved before the first sweep
    first_sweep = next(number for number, line in enumerate(lines) if line.startswith("dc "))
    assert lines.index("op") < lines.index("alter vcell dc = level") < first_sweep
    assert lines.index("alter vcell_mph_vth_plus dc = level_mph_vth_plus") < first_sweep
    assert sum(line.startswith("alter vcell_") for line in lines) == 24


@pytest.mark.parametrize("deck", [hold_deck, nwrite_deck])
def test_mobility_is_altered_before_the_operating_point(deck):
    cell, switch = parse_bitcell(WITH_SWITCH), parse_switch(WITH_SWITCH)
    lines = deck(cell, switch, HEADER, WITH_SWITCH, 0.95).splitlines()
    alters = [line for line in lines if "[factuo]" in line]
    assert len(alters) == 2 * (len(ROLES) + len(SWITCH_ROLES))
    assert "alter @n.xpg_q_mobility_plus.x4.nsg13_lv_nmos[factuo] = 1.02" in alters
    assert "alter @n.xpu_qb_mobility_minus.x1.nsg13_lv_pmos[factuo] = 0.98" in alters
    assert "alter @n.xswitch_mpc_mobility_minus.x2.nsg13_lv_pmos[factuo] = 0.98" in alters
    assert max(lines.index(line) for line in alters) < lines.index("op")


def test_nwrite_deck_measures_each_copy():
    cell, switch = parse_bitcell(WITH_SWITCH), parse_switch(WITH_SWITCH)
    lines = nwrite_deck(cell, switch, HEADER, WITH_SWITCH, 0.95).splitlines()
    for copy in copies(STEPS, switch=True):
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

def made_up_values(slopes, curvature=0.0, switch=False):
    """Quantities that move by slope * shift + curvature * shift**2 with each term."""
    values = {}
    for copy in copies(STEPS, switch):
        values[copy.label] = {}
        for number, quantity in enumerate(QUANTITIES):
            base = 0.2 + 0.01 * number
            slope = slopes[copy.term] if copy.role else 0.0
            values[copy.label][quantity] = base + slope * copy.shift + curvature * copy.shift**2
    return values


def all_terms(switch=False):
    return [f"{role}.{parameter}" for role in list(ROLES) + (list(SWITCH_ROLES) if switch else [])
            for parameter in PARAMETERS]


def test_central_difference():
    terms = all_terms(switch=True)
    slopes = {term: 0.1 * (number + 1) * (-1) ** number for number, term in enumerate(terms)}
    runs = copies(STEPS, switch=True)
    nominal, plus, minus, slope = sensitivities(made_up_values(slopes, curvature=30.0, switch=True), runs)
    assert nominal == {quantity: pytest.approx(0.2 + 0.01 * n) for n, quantity in enumerate(QUANTITIES)}
    for quantity in QUANTITIES:
        assert set(slope[quantity]) == set(terms)
        for term in terms:
            step = STEPS[term.split(".")[1]]
            assert slope[quantity][term] == pytest.approx(slopes[term], rel=1e-9)
            assert plus[quantity][term] - minus[quantity][term] == pytest.approx(2 * step * slopes[term])


def test_missing_copy_raises():
    values = made_up_values({term: 1.0 for term in all_terms()})
    del values["pu_qb_length_minus"]
    with pytest.raises(ValueError, match="pu_qb_length_minus"):
        sensitivities(values, copies(STEPS))


def test_value_that_is_not_finite_raises():
    values = made_up_values({term: 1.0 for term in all_terms()})
    values["pg_q_mobility_plus"]["iw_q"] = math.nan
    with pytest.raises(ValueError, match="pg_q_mobility_plus"):
        sensitivities(values, copies(STEPS))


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
    runs = copies(STEPS)
    for copy in runs:
        moved = knee_a + (factor[copy.role] * copy.shift if copy.parameter == "vth" else 0.0)
        write_pairs(tmp_path / f"rsnm_a_{copy.label}.dat", SWEEP, inverter(moved, gain))
        write_pairs(tmp_path / f"rsnm_b_{copy.label}.dat", SWEEP, inverter(knee_b, gain))

    values = figure_values("rsnm", tmp_path, VDD, runs)
    nominal, _, _, slope = sensitivities(values, runs)
    assert nominal["rsnm_upper"] == pytest.approx(lobe(knee_a, gain, knee_b, gain), abs=1e-9)
    assert nominal["rsnm_lower"] == pytest.approx(lobe(knee_b, gain, knee_a, gain), abs=1e-9)
    for role in ROLES:
        # the upper lobe grows with the knee of curve a and the lower one shrinks
        assert slope["rsnm_upper"][f"{role}.vth"] == pytest.approx(factor[role] * gain / (1 + gain), abs=1e-6)
        assert slope["rsnm_lower"][f"{role}.vth"] == pytest.approx(-factor[role] / (1 + gain), abs=1e-6)
        assert slope["rsnm_upper"][f"{role}.width"] == pytest.approx(0.0, abs=1e-9)


def test_write_current_sensitivity_from_curves(tmp_path):
    slopes = {"pg_q.vth": -1.1e-4, "pg_qb.vth": -1.5e-5, "pd_q.vth": -1.5e-5, "pd_qb.vth": 1.9e-5,
              "pu_q.vth": 6e-8, "pu_qb.vth": -4e-8, "pg_q.mobility": 3e-5, "mpc.vth": 2e-5, "mpk.length": -1e-4}
    opposite = VDD - SWEEP
    runs = copies(STEPS, switch=True)
    for copy in runs:
        low = 12e-6 + (slopes.get(copy.term, 0.0) * copy.shift if copy.role else 0.0)
        current = np.interp(SWEEP, [0, 0.4, 0.8, 1.2], [0, 50e-6, low, 80e-6])
        write_pairs(tmp_path / f"nwrite_q_{copy.label}.dat", SWEEP, current, opposite)
        write_pairs(tmp_path / f"nwrite_qb_{copy.label}.dat", SWEEP, current / 2, opposite)

    nominal, _, _, slope = sensitivities(figure_values("nwrite", tmp_path, VDD, runs), runs)
    assert nominal["iw_q"] == pytest.approx(12e-6, abs=1e-15)
    assert nominal["iw_qb"] == pytest.approx(6e-6, abs=1e-15)
    for term in all_terms(switch=True):
        assert slope["iw_q"][term] == pytest.approx(slopes.get(term, 0.0), rel=1e-6, abs=1e-15)
        assert slope["iw_qb"][term] == pytest.approx(slopes.get(term, 0.0) / 2, rel=1e-6, abs=1e-15)


# simulator outputs

def test_missing_curve_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="ngspice wrote no curve"):
        figure_values("nwrite", tmp_path, VDD, copies(STEPS))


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
    runs = copies(STEPS)
    for copy in runs:
        for side in ("q", "qb"):
            write_pairs(tmp_path / f"nwrite_{side}_{copy.label}.dat", SWEEP, current, opposite)
    shutil.copy(CASES / "cellruns_garbled.dat", tmp_path / "nwrite_qb_pd_qb_length_minus.dat")
    with pytest.raises(ValueError, match="nwrite_qb_pd_qb_length_minus.dat"):
        figure_values("nwrite", tmp_path, VDD, runs)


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
    ("0", "Error: no such device or model name n.xpg_q_mobility_plus.x4.nsg13_lv_nmos", "no such device"),
])
def test_failed_simulation_raises(exit_code, says, message, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'fake_ngspice'}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.setenv("FAKE_NGSPICE_EXIT", exit_code)
    monkeypatch.setenv("FAKE_NGSPICE_SAYS", says)
    with pytest.raises(RuntimeError, match=message):
        run_ngspice(tmp_path / "run", "title\n.end\n")
    assert (tmp_path / "run" / "deck.sp").is_file()
