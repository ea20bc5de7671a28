"""The bit-fail and access-time model, run by signoff as a command bench from the project root:
    python3 bench/bitfail.py            every supply, and the macro's read
    python3 bench/bitfail.py cells      the cell margins at the run's supply alone
    python3 bench/bitfail.py samples BENCH FOLDER
                                        each eye of the rsnm, hold or nwrite samples in a
                                        signoff sim folder, outside signoff

The cell and read-path blocks are simulated at the run's corner and temperature at every
supply of SUPPLIES; the whole macro reads once at the run's own supply, for the comparison.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from model import arbos_model as m  # noqa: E402
from model import cellruns, pathruns  # noqa: E402
from model.decks import kit_cells  # noqa: E402
from model.ncurve import valley  # noqa: E402
from model.snm import butterfly, read_wrdata  # noqa: E402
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

MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models"

# how sg13g2_moslv_mod_mismatch.lib draws each term: threshold and mobility factor
# scale with the gate area, width and length have a fixed sigma
DRAWS = {
    "vth": ("delvto", r"delvto='agauss\(0,\s*sg13g2_lv_{kind}_delvto_mm/sqrt\(m\*l\*w\*1e12\),"),
    "mobility": ("factuo", r"factuo='agauss\(1,\s*sg13g2_lv_{kind}_factuo_mm/sqrt\(m\*l\*w\*1e12\),"),
    "width": ("dw", r"\bw='agauss\(w,\s*sg13g2_lv_{kind}_dw_mm,"),
    "length": ("dl", r"\bl='agauss\(l,\s*sg13g2_lv_{kind}_dl_mm,"),
}
AREA_SCALED = ("vth", "mobility")


def kit_mismatch():
    """Mismatch coefficients of the kit's low-voltage MOS by device type and term.

    vth in V um, mobility as a factor times um, width and length in um.
    """
    folder = Path(os.environ["PDK_ROOT"]) / MISMATCH
    values = (folder / "sg13g2_moslv_mismatch.lib").read_text()
    draws = (folder / "sg13g2_moslv_mod_mismatch.lib").read_text()

    # a term the model does not carry would leave its sigma short
    drawn = set(re.findall(r"(\w+)='agauss\(", draws))
    carried = {"delvto", "factuo", "w", "l"}
    if drawn != carried:
        raise ValueError(f"{folder}: the kit draws {sorted(drawn)}, the model carries {sorted(carried)}")

    coefficients = {}
    for kind in ("nmos", "pmos"):
        coefficients[kind] = {}
        for term, (name, form) in DRAWS.items():
            if not re.search(form.format(kind=kind), draws):
                raise ValueError(f"{folder}: sg13g2_lv_{kind}_{name}_mm is not drawn as the model assumes")
            found = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)\s*$", values, re.M)
            if not found:
                raise ValueError(f"{folder}: no sg13g2_lv_{kind}_{name}_mm")
            value = float(found.group(1))
            coefficients[kind][term] = value if term in AREA_SCALED else 1e6 * value
    return coefficients


def mismatch_sigmas(devices, coefficients):
    """Sigma of every term ("role.parameter") of the devices, in the unit of its step."""
    sigmas = {}
    for role, device in devices.items():
        for term, coefficient in coefficients[device.kind].items():
            if term in AREA_SCALED:
                sigmas[f"{role}.{term}"] = m.area_sigma(coefficient, device.width_um, device.length_um)
            else:
                sigmas[f"{role}.{term}"] = coefficient
    return sigmas


def margins(runs, sigmas, names):
    """Normal margins of two quantities of one supply's cell runs, and their correlation."""
    normals = [m.Normal(runs.nominal[n], m.spread(runs.sensitivity[n], sigmas)) for n in names]
    rho = m.correlation(runs.sensitivity[names[0]], runs.sensitivity[names[1]], sigmas)
    return normals, rho


MARGINS = (
    ("rsnm", "read", ("upper", "lower"), 1e3, "mv"),
    ("hold", "hold", ("upper", "lower"), 1e3, "mv"),
    ("iw", "write", ("q", "qb"), 1e6, "ua"),
)


def cell_figures(runs, sigmas, floor_mv):
    """Fail figures of one supply, with the mean and sigma of each eye or write direction.

    The margin of an SNM is its smaller eye over the floor, as the rsnm and hold
    benches print it; the fail figures take each eye against zero.
    """
    if not (math.isfinite(floor_mv) and floor_mv >= 0):
        raise ValueError(f"SNM floor {floor_mv} mV")
    at = tag(runs.supply)
    figures = {}
    ln_fails = []
    for stem, operation, sides, scale, unit in MARGINS:
        (a, b), rho = margins(runs, sigmas, [f"{stem}_{side}" for side in sides])
        for side, normal in zip(sides, (a, b)):
            figures[f"{stem}_{side}_mean_{unit}_{at}"] = scale * normal.mean
            figures[f"{stem}_{side}_sigma_{unit}_{at}"] = scale * normal.sigma
        smaller = m.smaller(a, b, rho)
        floor = floor_mv if unit == "mv" else 0.0
        name = f"{stem}_margin" if unit == "mv" else stem
        figures[f"{name}_mean_{unit}_{at}"] = scale * smaller.mean - floor
        figures[f"{name}_sigma_{unit}_{at}"] = scale * smaller.sigma
        ln_fail = m.ln_either_fails(a, b)
        figures[f"log10_p_{operation}_{at}"] = m.log10(ln_fail)
        ln_fails.append(ln_fail)
    ln_cell = m.ln_union(ln_fails)
    figures[f"log10_p_cell_{at}"] = m.log10(ln_cell)
    figures[f"log10_p_macro_{at}"] = m.log10(m.ln_array_fail(ln_cell, BITS))
    return figures


def snm_floor_mv():
    text = os.environ.get("SIGNOFF_SNM_FLOOR_MV")
    if not text:
        raise RuntimeError("SIGNOFF_SNM_FLOOR_MV is not set; the corner must give snm_floor_mv")
    return float(text)


def save_runs(folder, cells):
    (folder / "cellruns.json").write_text(json.dumps(asdict(cells), indent=1) + "\n")


# the sampled benches, eye by eye, for the comparison with the model

SAMPLE_SIDES = {"rsnm": ("upper", "lower"), "hold": ("upper", "lower"), "nwrite": ("q", "qb")}


def sample_sides(bench, folder):
    """Both eyes of an rsnm or hold sample in mV, or both write currents of an nwrite sample in uA."""
    folder = Path(folder)
    if bench == "nwrite":
        currents = []
        for side in ("q", "qb"):
            curve = read_wrdata(folder / f"nwrite_{side}.dat", 6)
            currents.append(1e6 * valley(curve[:, 1], curve[:, 3], curve[:, 5]).valley_i)
        return tuple(currents)
    if bench in ("rsnm", "hold"):
        curve_a = read_wrdata(folder / f"{bench}_a.dat", 4)
        curve_b = read_wrdata(folder / f"{bench}_b.dat", 4)
        result = butterfly(curve_a[:, 1], curve_a[:, 3], curve_b[:, 1], curve_b[:, 3])
        return 1e3 * result.lobe_upper, 1e3 * result.lobe_lower
    raise ValueError(f"unknown bench {bench!r}")


def sample_statistics(bench, folders):
    """Mean and sigma of each side, their correlation, and those of the smaller, over the samples."""
    folders = list(folders)
    if len(folders) < 3:
        raise ValueError(f"{len(folders)} samples of {bench}, at least 3 needed")
    values = np.array([sample_sides(bench, folder) for folder in folders])
    smaller = values.min(axis=1)
    first, second = SAMPLE_SIDES[bench]
    return {
        "samples": len(folders),
        f"{first}_mean": values[:, 0].mean(), f"{first}_sigma": values[:, 0].std(ddof=1),
        f"{second}_mean": values[:, 1].mean(), f"{second}_sigma": values[:, 1].std(ddof=1),
        "correlation": float(np.corrcoef(values[:, 0], values[:, 1])[0, 1]),
        "smaller_mean": smaller.mean(), "smaller_sigma": smaller.std(ddof=1),
    }


def print_samples(bench, folder):
    points = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        points.setdefault(run.name.rsplit("_sample_", 1)[0], []).append(run)
    if not points:
        raise FileNotFoundError(f"{folder}: no sample folders")
    for point, runs in points.items():
        statistics = sample_statistics(bench, runs)
        print(point + ": " + ", ".join(f"{name} {value:.4g}" for name, value in statistics.items()))


def main(argv):
    if argv[1:2] == ["samples"]:
        if len(argv) != 4 or argv[2] not in SAMPLE_SIDES:
            raise SystemExit("usage: bitfail.py samples rsnm|hold|nwrite FOLDER")
        print_samples(argv[2], argv[3])
        return

    folder, header, netlist, vdd = environment()
    figures = {}

    floor_mv = snm_floor_mv()

    # cell margins alone at the run's supply
    if argv[1:] == ["cells"]:
        cells = cellruns.cell_runs(netlist, header, [vdd], folder / "cell")
        save_runs(folder, cells)
        figures.update(cell_figures(cells.supplies[0], mismatch_sigmas(cells.devices, kit_mismatch()), floor_mv))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    if argv[1:]:
        raise SystemExit("usage: bitfail.py [cells | samples BENCH FOLDER]")

    supplies = sorted(set(SUPPLIES) | {vdd})

    # the macro's read takes most of the run, so it runs on a core of its own beside the
    # block runs
    macro_read = start_macro_read(folder / "macro", header, netlist)

    try:
        cells = cellruns.cell_runs(netlist, header, supplies, folder / "cell")
        save_runs(folder, cells)
        sigmas = mismatch_sigmas(cells.devices, kit_mismatch())
        for runs in cells.supplies:
            figures.update(cell_figures(runs, sigmas, floor_mv))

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
