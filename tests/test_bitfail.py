import importlib.util
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.cellruns import Device, SupplyRuns  # noqa: E402

spec = importlib.util.spec_from_file_location("bitfail", ROOT / "bench" / "bitfail.py")
bitfail = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bitfail)

ROLES = ("pg_q", "pg_qb", "pd_q", "pd_qb", "pu_q", "pu_qb", "mph", "mpc", "mpk")
PARAMETERS = ("vth", "mobility", "width", "length")
TERMS = [f"{role}.{parameter}" for role in ROLES for parameter in PARAMETERS]
QUANTITIES = ("rsnm_upper", "rsnm_lower", "hold_upper", "hold_lower", "iw_q", "iw_qb")

# lower tails of a standard normal at 4.4, 4.5, 4.7 and 5 sigma
TAIL = {4.4: 5.412543907703858e-06, 4.5: 3.3976731247300615e-06, 4.7: 1.3008074539172811e-06,
        5.0: 2.866515718791946e-07}

VALUES = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""

DRAWS = "".join(f"""Nsg13_lv_{kind} d g s b sg13g2_lv_{kind}_psp
+ w='agauss(w, sg13g2_lv_{kind}_dw_mm, (mm_ok != 1 ? 0 : 1))'
+ l='agauss(l, sg13g2_lv_{kind}_dl_mm, (mm_ok != 1 ? 0 : 1))'
+ delvto='agauss(0, sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
""" for kind in ("nmos", "pmos"))


def fake_kit(tmp_path, values=VALUES, draws=DRAWS):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(values)
    (models / "sg13g2_moslv_mod_mismatch.lib").write_text(draws)
    return tmp_path


def test_kit_mismatch_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    coefficients = bitfail.kit_mismatch()
    assert coefficients["nmos"] == pytest.approx({"vth": 0.0039, "mobility": 0.005, "width": 0.004, "length": 0.002})
    assert coefficients["pmos"] == pytest.approx({"vth": 0.0022, "mobility": 0.0033, "width": 0.004, "length": 0.002})


@pytest.mark.parametrize("values, draws, message", [
    (VALUES.replace(".param sg13g2_lv_pmos_factuo_mm  = 0.0033\n", ""), DRAWS, "no sg13g2_lv_pmos_factuo_mm"),
    (VALUES, DRAWS.replace("sg13g2_lv_nmos_dw_mm, ", "sg13g2_lv_nmos_dw_mm/sqrt(m*l*w*1e12), "),
     "sg13g2_lv_nmos_dw_mm is not drawn"),
    (VALUES, DRAWS + "+ toxo='agauss(1, 0.01, 1)'\n", "the kit draws"),
])
def test_kit_mismatch_refuses_another_model(tmp_path, monkeypatch, values, draws, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, values, draws)))
    with pytest.raises(ValueError, match=re.escape(message)):
        bitfail.kit_mismatch()


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's model files")
def test_kit_mismatch_of_the_installed_kit():
    coefficients = bitfail.kit_mismatch()
    assert coefficients["nmos"]["vth"] > coefficients["pmos"]["vth"] > 0
    assert all(value > 0 for kind in coefficients.values() for value in kind.values())


def test_sigmas_of_each_term():
    devices = {"pd_q": Device("X1", "pd_q", "nmos", "q", "qb", "vss", "vss", 0.4, 0.13),
               "pu_q": Device("X0", "pu_q", "pmos", "q", "qb", "vddc", "vdd", 0.15, 0.13)}
    coefficients = {"nmos": {"vth": 3.9e-3, "mobility": 5e-3, "width": 4e-3, "length": 2e-3},
                    "pmos": {"vth": 2.2e-3, "mobility": 3.3e-3, "width": 4e-3, "length": 2e-3}}
    sigmas = bitfail.mismatch_sigmas(devices, coefficients)
    assert sigmas == pytest.approx({
        "pd_q.vth": 3.9e-3 / math.sqrt(0.052), "pd_q.mobility": 5e-3 / math.sqrt(0.052),
        "pd_q.width": 4e-3, "pd_q.length": 2e-3,
        "pu_q.vth": 2.2e-3 / math.sqrt(0.0195), "pu_q.mobility": 3.3e-3 / math.sqrt(0.0195),
        "pu_q.width": 4e-3, "pu_q.length": 2e-3})


def runs_with(nominal, slope):
    sensitivity = {q: {t: slope.get((q, t), 0.0) for t in TERMS} for q in QUANTITIES}
    return SupplyRuns(0.95, 0.7, nominal, {}, {}, sensitivity)


SIGMAS = {term: 0.01 for term in TERMS}


def known_cell():
    # every margin hangs on a term of its own: read eyes 4.5 and 5 sigma from failing,
    # hold 4.7 sigma (and 30 on its far eye), write 4.4 sigma (and 30)
    nominal = {"rsnm_upper": 0.045, "rsnm_lower": 0.10, "hold_upper": 0.047, "hold_lower": 0.30,
               "iw_q": 44e-6, "iw_qb": 300e-6}
    slope = {("rsnm_upper", "pd_q.vth"): 1.0, ("rsnm_lower", "pd_qb.length"): 2.0,
             ("hold_upper", "mpc.vth"): 1.0, ("hold_lower", "pu_qb.vth"): 1.0,
             ("iw_q", "pg_q.vth"): -1e-3, ("iw_qb", "pg_qb.mobility"): 1e-3}
    return runs_with(nominal, slope)


def test_each_mode_has_its_own_tail():
    figures = bitfail.cell_figures(known_cell(), SIGMAS, 25.0)
    read = TAIL[4.5] + TAIL[5.0] - TAIL[4.5] * TAIL[5.0]
    assert 10 ** figures["log10_p_read_0v95"] == pytest.approx(read, rel=1e-6)
    assert 10 ** figures["log10_p_hold_0v95"] == pytest.approx(TAIL[4.7], rel=1e-6)
    assert 10 ** figures["log10_p_write_0v95"] == pytest.approx(TAIL[4.4], rel=1e-6)


def test_cell_fails_on_the_union_of_its_modes():
    figures = bitfail.cell_figures(known_cell(), SIGMAS, 25.0)
    read = TAIL[4.5] + TAIL[5.0] - TAIL[4.5] * TAIL[5.0]
    survive = (1 - read) * (1 - TAIL[4.7]) * (1 - TAIL[4.4])
    assert 10 ** figures["log10_p_cell_0v95"] == pytest.approx(1 - survive, rel=1e-6)
    # the union is about twice the largest mode here, so taking the largest is caught
    assert figures["log10_p_cell_0v95"] > figures["log10_p_write_0v95"] + 0.25
    assert 10 ** figures["log10_p_macro_0v95"] == pytest.approx(1 - survive**256, rel=1e-4)


def test_each_eye_is_printed_with_its_sigma():
    figures = bitfail.cell_figures(known_cell(), SIGMAS, 25.0)
    expected = {
        "rsnm_upper_mean_mv_0v95": 45.0, "rsnm_upper_sigma_mv_0v95": 10.0,
        "rsnm_lower_mean_mv_0v95": 100.0, "rsnm_lower_sigma_mv_0v95": 20.0,
        "hold_upper_mean_mv_0v95": 47.0, "hold_upper_sigma_mv_0v95": 10.0,
        "hold_lower_mean_mv_0v95": 300.0, "hold_lower_sigma_mv_0v95": 10.0,
        "iw_q_mean_ua_0v95": 44.0, "iw_q_sigma_ua_0v95": 10.0,
        "iw_qb_mean_ua_0v95": 300.0, "iw_qb_sigma_ua_0v95": 10.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9), name


def test_margin_over_the_floor_is_the_smaller_eye():
    # the far eye never wins, so the margin is the near eye less the floor
    figures = bitfail.cell_figures(known_cell(), SIGMAS, 25.0)
    assert figures["hold_margin_mean_mv_0v95"] == pytest.approx(47.0 - 25.0, rel=1e-9)
    assert figures["hold_margin_sigma_mv_0v95"] == pytest.approx(10.0, rel=1e-6)
    assert figures["iw_mean_ua_0v95"] == pytest.approx(44.0, rel=1e-9)
    assert figures["iw_sigma_ua_0v95"] == pytest.approx(10.0, rel=1e-6)
    # two independent eyes of the same normal: E[min] = mean - sigma / sqrt(pi)
    nominal = dict(known_cell().nominal, rsnm_upper=0.1)
    slope = {("rsnm_upper", "pd_q.vth"): 2.0, ("rsnm_lower", "pd_qb.length"): 2.0,
             ("hold_upper", "mpc.vth"): 1.0, ("hold_lower", "pu_qb.vth"): 1.0,
             ("iw_q", "pg_q.vth"): -1e-3, ("iw_qb", "pg_qb.mobility"): 1e-3}
    figures = bitfail.cell_figures(runs_with(nominal, slope), SIGMAS, 25.0)
    assert figures["rsnm_margin_mean_mv_0v95"] == pytest.approx(100 - 20 / math.sqrt(math.pi) - 25, rel=1e-9)
    assert figures["rsnm_margin_sigma_mv_0v95"] == pytest.approx(20 * math.sqrt(1 - 1 / math.pi), rel=1e-9)


def test_cell_figures_in_both_orders_of_the_eyes():
    cell = known_cell()
    swapped = dict(cell.nominal, rsnm_upper=cell.nominal["rsnm_lower"], rsnm_lower=cell.nominal["rsnm_upper"],
                   iw_q=cell.nominal["iw_qb"], iw_qb=cell.nominal["iw_q"])
    slope = {("rsnm_lower", "pd_q.vth"): 1.0, ("rsnm_upper", "pd_qb.length"): 2.0,
             ("hold_upper", "mpc.vth"): 1.0, ("hold_lower", "pu_qb.vth"): 1.0,
             ("iw_qb", "pg_q.vth"): -1e-3, ("iw_q", "pg_qb.mobility"): 1e-3}
    first = bitfail.cell_figures(cell, SIGMAS, 25.0)
    second = bitfail.cell_figures(runs_with(swapped, slope), SIGMAS, 25.0)
    for name in first:
        if not re.search(r"_(upper|lower|q|qb)_", name):
            assert first[name] == pytest.approx(second[name]), name


def test_margin_without_spread_is_refused():
    cell = known_cell()
    flat = {q: dict(terms) for q, terms in cell.sensitivity.items()}
    flat["hold_lower"] = {term: 0.0 for term in TERMS}
    with pytest.raises(ValueError, match="sigma"):
        bitfail.cell_figures(SupplyRuns(0.95, 0.7, cell.nominal, {}, {}, flat), SIGMAS, 25.0)


def test_missing_sigma_is_refused():
    sigmas = dict(SIGMAS)
    del sigmas["mpk.length"]
    with pytest.raises(ValueError, match="mpk.length"):
        bitfail.cell_figures(known_cell(), sigmas, 25.0)


@pytest.mark.parametrize("floor", [math.nan, -1.0])
def test_bad_floor_is_refused(floor):
    with pytest.raises(ValueError):
        bitfail.cell_figures(known_cell(), SIGMAS, floor)


def test_floor_comes_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SNM_FLOOR_MV", "25")
    assert bitfail.snm_floor_mv() == 25.0
    monkeypatch.delenv("SIGNOFF_SNM_FLOOR_MV")
    with pytest.raises(RuntimeError):
        bitfail.snm_floor_mv()


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit for the bench drivers")
def test_access_deck_reaches_the_extracted_array(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = bitfail.access_deck(header, netlist)
    assert "xarr.xc0_0_q" in deck and "xarr.xc0_0.q" not in deck
    assert f".include {ROOT / 'netlist' / 'arbos_periph.sp'}" in deck
    assert deck.splitlines()[1] == f".include {header}"
    assert ".subckt sg13g2_buf_8 " in deck.lower()


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit for the bench drivers")
def test_access_deck_keeps_drivers_the_netlist_has(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt sg13g2_buf_8 X A VDD VSS\n.ends\n")
    deck = bitfail.access_deck(header, netlist)
    assert deck.lower().count(".subckt sg13g2_buf_8 ") == 0
    assert deck.lower().count(".subckt sg13g2_buf_4 ") == 1


def test_macro_read_without_output_fails(tmp_path):
    class Done:
        def wait(self):
            return 0

    log = open(tmp_path / "ngspice.log", "w")
    with pytest.raises((FileNotFoundError, ValueError, RuntimeError)):
        bitfail.finish_macro_read((Done(), log), tmp_path)


# the sampled benches, eye by eye

SWEEP = np.linspace(0.0, 1.2, 241)


def write_pairs(path, *vectors):
    rows = zip(*[column for vector in vectors for column in (SWEEP, vector)])
    path.write_text("".join(" ".join(f"{value: .10e}" for value in row) + "\n" for row in rows))


def nwrite_sample(folder, low_q, low_qb):
    folder.mkdir()
    opposite = 1.2 - SWEEP
    for side, low in (("q", low_q), ("qb", low_qb)):
        current = np.interp(SWEEP, [0, 0.4, 0.8, 1.2], [0, 50e-6, low, 80e-6])
        write_pairs(folder / f"nwrite_{side}.dat", SWEEP, current, opposite)
    return folder


def test_write_currents_of_the_samples(tmp_path):
    # four samples whose smaller direction changes sides
    q = [12.0, 16.0, 10.0, 14.0]
    qb = [15.0, 11.0, 13.0, 17.0]
    folders = [nwrite_sample(tmp_path / f"tt_sample_{n}", a * 1e-6, b * 1e-6) for n, (a, b) in enumerate(zip(q, qb))]
    found = bitfail.sample_statistics("nwrite", folders)
    smaller = [12.0, 11.0, 10.0, 14.0]
    assert found["samples"] == 4
    assert found["q_mean"] == pytest.approx(13.0, rel=1e-6)
    assert found["q_sigma"] == pytest.approx(statistics.stdev(q), rel=1e-6)
    assert found["qb_mean"] == pytest.approx(14.0, rel=1e-6)
    assert found["qb_sigma"] == pytest.approx(statistics.stdev(qb), rel=1e-6)
    assert found["correlation"] == pytest.approx(statistics.correlation(q, qb), rel=1e-6)
    assert found["smaller_mean"] == pytest.approx(statistics.mean(smaller), rel=1e-6)
    assert found["smaller_sigma"] == pytest.approx(statistics.stdev(smaller), rel=1e-6)


def inverter(knee, gain=10.0):
    return np.clip(1.2 - gain * (SWEEP - knee), 0.0, 1.2)


def test_eyes_of_the_samples(tmp_path):
    # the eye square of two clipped linear inverters of gain 10
    def lobe(knee_out, knee_in):
        return 1e3 * (1.2 + 10 * knee_out - knee_in - 1.2 / 10) / 11

    knees = [(0.45, 0.50), (0.50, 0.45), (0.47, 0.47)]
    folders = []
    for number, (knee_a, knee_b) in enumerate(knees):
        folder = tmp_path / f"fs_sample_{number}"
        folder.mkdir()
        write_pairs(folder / "rsnm_a.dat", SWEEP, inverter(knee_a))
        write_pairs(folder / "rsnm_b.dat", SWEEP, inverter(knee_b))
        folders.append(folder)
    found = bitfail.sample_statistics("rsnm", folders)
    upper = [lobe(a, b) for a, b in knees]
    lower = [lobe(b, a) for a, b in knees]
    assert found["upper_mean"] == pytest.approx(statistics.mean(upper), abs=1e-6)
    assert found["upper_sigma"] == pytest.approx(statistics.stdev(upper), rel=1e-6)
    assert found["lower_mean"] == pytest.approx(statistics.mean(lower), abs=1e-6)
    assert found["smaller_mean"] == pytest.approx(statistics.mean(map(min, upper, lower)), abs=1e-6)


def test_too_few_or_garbled_samples_are_refused(tmp_path):
    folders = [nwrite_sample(tmp_path / f"tt_sample_{n}", 12e-6, 13e-6) for n in range(3)]
    with pytest.raises(ValueError, match="at least 3"):
        bitfail.sample_statistics("nwrite", folders[:2])
    (folders[1] / "nwrite_qb.dat").write_text((ROOT / "tests/cases/cellruns_garbled.dat").read_text())
    with pytest.raises(ValueError, match="columns"):
        bitfail.sample_statistics("nwrite", folders)
    with pytest.raises(FileNotFoundError):
        bitfail.print_samples("nwrite", tmp_path / "absent")
