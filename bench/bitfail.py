"""The bit-fail and access-time model, run by signoff as a command bench from the project root:
    python3 bench/bitfail.py            every supply, and the macro's read
    python3 bench/bitfail.py cells      the cell margins at the run's supply alone

The cell and read-path blocks are simulated at the run's corner and temperature at every
supply of SUPPLIES; the whole macro reads once at the run's own supply, for the comparison.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from model import arbos_model as m  # noqa: E402
from model import cellruns, pathruns  # noqa: E402
from model.decks import kit_cells  # noqa: E402
import gen_macro  # noqa: E402
import macro  # noqa: E402

SUPPLIES = (0.85, 0.95, 1.08, 1.20, 1.32)
BITS = 256
KIT_DRIVERS = ("sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_inv_1")


def tag(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def environment():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"SIGNOFF_VDD={vdd} is not a supply")
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
    return folder, header, netlist, vdd


# the macro's own read

def access_deck(header, netlist):
    """The access bench's deck, reaching the extracted array's nodes by their flat names."""
    text = gen_macro.deck("access")
    periphery = ROOT / "netlist" / "arbos_periph.sp"
    if ".include netlist/arbos_periph.sp" not in text:
        raise ValueError("the access deck no longer includes netlist/arbos_periph.sp")
    text = text.replace(".include netlist/arbos_periph.sp", f".include {periphery}")
    text, count = re.subn(r"\bxarr\.xc(\d+)_(\d+)\.(qb?)\b", r"xarr.xc\1_\2_\3", text)
    if count == 0:
        raise ValueError("the access deck presets no cell of the array")
    title, rest = text.split("\n", 1)
    cells = kit_cells(KIT_DRIVERS, netlist.read_text())
    return "\n".join([title, f".include {header}", f".include {netlist}", cells, rest])


def start_macro_read(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "access.sp").write_text(access_deck(header, netlist))
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "access.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish_macro_read(started, folder):
    process, log = started
    code = process.wait()
    log.close()
    if code != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {code})")
    run = macro.Run("access", folder=folder)
    errors, bits = run.bit_errors()
    return run.t_access_ns(), errors, bits


# the model

def kit_mismatch():
    """Threshold mismatch coefficients of the kit's low-voltage MOS, V um, by device type."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    coefficients = {}
    for kind in ("nmos", "pmos"):
        found = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not found:
            raise ValueError(f"{path}: no sg13g2_lv_{kind}_delvto_mm")
        coefficients[kind] = float(found.group(1))
    return coefficients


def threshold_sigmas(devices, coefficients):
    return {role: m.sigma_vth(coefficients[d.kind], d.width_um, d.length_um) for role, d in devices.items()}


def margins(runs, sigmas, names):
    """Normal margins of two quantities of one supply's cell runs, and their correlation."""
    normals = [m.Normal(runs.nominal[n], m.spread(runs.sensitivity[n], sigmas)) for n in names]
    rho = m.correlation(runs.sensitivity[names[0]], runs.sensitivity[names[1]], sigmas)
    return normals, rho


def cell_figures(runs, sigmas):
    vdd = runs.supply
    figures = {}
    ln_fails = []
    for label, names, scale, unit in (("rsnm", ("rsnm_upper", "rsnm_lower"), 1e3, "mv"),
                                      ("hold", ("hold_upper", "hold_lower"), 1e3, "mv"),
                                      ("iw", ("iw_q", "iw_qb"), 1e6, "ua")):
        (a, b), rho = margins(runs, sigmas, names)
        smaller = m.smaller(a, b, rho)
        figures[f"{label}_mean_{unit}_{tag(vdd)}"] = scale * smaller.mean
        figures[f"{label}_sigma_{unit}_{tag(vdd)}"] = scale * smaller.sigma
        ln_fail = m.ln_either_fails(a, b)
        operation = {"rsnm": "read", "hold": "hold", "iw": "write"}[label]
        figures[f"log10_p_{operation}_{tag(vdd)}"] = m.log10(ln_fail)
        ln_fails.append(ln_fail)
    ln_cell = m.ln_union(ln_fails)
    figures[f"log10_p_cell_{tag(vdd)}"] = m.log10(ln_cell)
    figures[f"log10_p_macro_{tag(vdd)}"] = m.log10(m.ln_array_fail(ln_cell, BITS))
    return figures


def main(argv):
    folder, header, netlist, vdd = environment()
    figures = {}

    # cell margins alone at the run's supply, for the comparison with the sample rows
    if argv[1:] == ["cells"]:
        cells = cellruns.cell_runs(netlist, header, [vdd], folder / "cell")
        figures.update(cell_figures(cells.supplies[0], threshold_sigmas(cells.devices, kit_mismatch())))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    if argv[1:]:
        raise SystemExit("usage: bitfail.py [cells]")

    supplies = sorted(set(SUPPLIES) | {vdd})

    # the macro's read takes most of the run, so it runs on a core of its own beside the
    # block runs
    macro_read = start_macro_read(folder / "macro", header, netlist)

    try:
        cells = cellruns.cell_runs(netlist, header, supplies, folder / "cell")
        sigmas = threshold_sigmas(cells.devices, kit_mismatch())
        for runs in cells.supplies:
            figures.update(cell_figures(runs, sigmas))

        paths = pathruns.run_supplies(supplies, folder / "path", header, netlist)
        clock_to_sae = m.AlphaPowerFit.through(supplies, [run.clock_to_sae for run in paths])
        sae_to_q = m.AlphaPowerFit.through(supplies, [run.sae_to_q for run in paths])
        window = m.AlphaPowerFit.through(supplies, [run.clock_to_sae - run.clock_to_wl for run in paths])
        rate = m.AlphaPowerFit.through(supplies, [run.discharge_rate for run in paths], shape="rate")
        for supply in supplies:
            figures[f"t_access_model_ns_{tag(supply)}"] = 1e9 * m.access_time(clock_to_sae, sae_to_q, supply)
            figures[f"split_model_mv_{tag(supply)}"] = 1e3 * m.split_at_sae(rate, window, supply)

        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    except BaseException:
        # a failed block run ends the macro's read too, which it started
        macro_read[0].kill()
        macro_read[0].wait()
        raise

    simulated, errors, bits = finish_macro_read(macro_read, folder / "macro")
    model_ns = 1e9 * m.access_time(clock_to_sae, sae_to_q, vdd)
    print(f"macro_bit_errors = {errors}")
    print(f"macro_bits_compared = {bits}")
    print(f"t_access_model_ns = {model_ns:.6g}")
    print(f"t_access_macro_ns = {simulated:.6g}")
    print(f"access_error_pct = {m.access_error_pct(model_ns, simulated):.6g}")


if __name__ == "__main__":
    main(sys.argv)
