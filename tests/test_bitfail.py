import importlib.util
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import arbos_model as m  # noqa: E402
from model.cellruns import Device, SupplyRuns  # noqa: E402

spec = importlib.util.spec_from_file_location("bitfail", ROOT / "bench" / "bitfail.py")
bitfail = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bitfail)

ROLES = ("pg_q", "pg_qb", "pd_q", "pd_qb", "pu_q", "pu_qb")
QUANTITIES = ("rsnm_upper", "rsnm_lower", "hold_upper", "hold_lower", "iw_q", "iw_qb")


def fake_kit(tmp_path, text):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(text)
    return tmp_path


def test_kit_mismatch_read(tmp_path, monkeypatch):
    text = ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    assert bitfail.kit_mismatch() == {"nmos": 0.0039, "pmos": 0.0022}


def test_kit_mismatch_missing_coefficient(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, ".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")))
    with pytest.raises(ValueError):
        bitfail.kit_mismatch()


def runs_with(nominal, slope):
    sensitivity = {q: {r: slope.get((q, r), 0.0) for r in ROLES} for q in QUANTITIES}
    return SupplyRuns(0.95, 0.7, nominal, {}, {}, sensitivity)


def test_cell_figures_of_a_known_cell():
    # each margin hangs on one device of 10 mV sigma: the read eyes 5 sigma from failing,
    # hold and write 30 sigma
    nominal = {"rsnm_upper": 0.05, "rsnm_lower": 0.05, "hold_upper": 0.3, "hold_lower": 0.3,
               "iw_q": 30e-6, "iw_qb": 30e-6}
    slope = {("rsnm_upper", "pd_q"): 1.0, ("rsnm_lower", "pd_qb"): 1.0,
             ("hold_upper", "pu_q"): 1.0, ("hold_lower", "pu_qb"): 1.0,
             ("iw_q", "pg_q"): 1e-4, ("iw_qb", "pg_qb"): 1e-4}
    sigmas = {r: 0.01 for r in ROLES}
    figures = bitfail.cell_figures(runs_with(nominal, slope), sigmas)

    tail = 2.866515718791939e-7
    assert 10 ** figures["log10_p_read_0v95"] == pytest.approx(2 * tail - tail**2, rel=1e-6)
    assert figures["rsnm_mean_mv_0v95"] == pytest.approx(50 - 10 / math.sqrt(math.pi), rel=1e-9)
    assert figures["log10_p_cell_0v95"] == pytest.approx(figures["log10_p_read_0v95"], abs=1e-6)
    assert 10 ** figures["log10_p_macro_0v95"] == pytest.approx(256 * 2 * tail, rel=1e-3)


def test_cell_figures_in_both_orders_of_the_eyes():
    nominal = {"rsnm_upper": 0.05, "rsnm_lower": 0.08, "hold_upper": 0.3, "hold_lower": 0.3,
               "iw_q": 30e-6, "iw_qb": 20e-6}
    swapped = dict(nominal, rsnm_upper=0.08, rsnm_lower=0.05, iw_q=20e-6, iw_qb=30e-6)
    slope = {("rsnm_upper", "pd_q"): 1.0, ("rsnm_lower", "pd_qb"): 1.0,
             ("iw_q", "pg_q"): 1e-3, ("iw_qb", "pg_qb"): 1e-3}
    sigmas = {r: 0.01 for r in ROLES}
    first = bitfail.cell_figures(runs_with(nominal, slope), sigmas)
    second = bitfail.cell_figures(runs_with(swapped, slope), sigmas)
    for name in first:
        assert first[name] == pytest.approx(second[name])


def test_threshold_sigmas_by_device_type():
    devices = {"pd_q": Device("X1", "pd_q", "nmos", "q", "qb", "vss", "vss", 0.4, 0.13),
               "pu_q": Device("X0", "pu_q", "pmos", "q", "qb", "vddc", "vdd", 0.15, 0.13)}
    sigmas = bitfail.threshold_sigmas(devices, {"nmos": 3.9e-3, "pmos": 2.2e-3})
    assert sigmas["pd_q"] == pytest.approx(m.sigma_vth(3.9e-3, 0.4, 0.13))
    assert sigmas["pu_q"] == pytest.approx(m.sigma_vth(2.2e-3, 0.15, 0.13))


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
