#!/usr/bin/env python3
"""Draws the datasheet's curves from signoff run folders into doc/.

    python3 doc/plots.py --model LOG --access FOLDER [FOLDER ...] --rsnm FOLDER --nwrite FOLDER --wake FOLDER

LOG is the model bench's printed figures; the folders are bench run folders
(an access run's post.log and supply.txt, the rsnm and nwrite curves, the wake
run's macro.dat). A plot whose runs are not given is left as it is; the access
plot needs --access.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.access import read_wrdata  # noqa: E402
from model.snm import read_wrdata as read_pairs  # noqa: E402

DOC = ROOT / "doc"
SIZE = (5.0, 3.2)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|-?inf)\s*$")


def printed_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def by_supply(figures, stem):
    points = {}
    for name, value in figures.items():
        found = re.fullmatch(rf"{stem}_(\d)v(\d\d)", name)
        if found:
            points[float(f"{found.group(1)}.{found.group(2)}")] = value
    if len(points) < 2:
        raise ValueError(f"fewer than two supplies of {stem}")
    vdd = np.array(sorted(points))
    return vdd, np.array([points[v] for v in vdd])


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"{DOC / name}: {(DOC / name).stat().st_size // 1024} kB")


def bit_fail(figures):
    figure, axes = plt.subplots(figsize=SIZE)
    for stem, label in (("log10_p_read", "read, one cell"), ("log10_p_write", "write, one cell"),
                        ("log10_p_hold", "hold at the collapse level, one cell"),
                        ("log10_p_macro", "any of 256 cells")):
        vdd, value = by_supply(figures, stem)
        axes.plot(vdd, value, marker="o", label=label)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("log10 fail probability")
    axes.set_title("Model, tt, 27 C", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "bitfail.png")


def access(figures, folders):
    figure, axes = plt.subplots(figsize=SIZE)
    vdd, value = by_supply(figures, "t_access_model_ns")
    axes.plot(vdd, value, marker="o", markersize=3, label="model, 27 C")
    points = {27: [(1.2, figures["t_access_macro_ns"])]}
    for folder in folders:
        found = re.search(r"temp_(-?\d+)", folder.name)
        temp = int(found.group(1)) if found else 27
        points.setdefault(temp, []).append((run_vdd(folder), printed_figures(folder / "post.log")["t_access_ns"]))
    for temp, marker in ((-20, "v"), (27, "s"), (85, "^")):
        if temp in points:
            axes.plot(*zip(*sorted(points[temp])), marker, label=f"extracted, {temp} C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access time (ns)")
    axes.set_title("tt", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, "access.png")


def run_vdd(folder):
    return float((folder / "supply.txt").read_text().split()[0])


def butterfly(folder):
    curve_a = read_pairs(folder / "rsnm_a.dat", 4)
    curve_b = read_pairs(folder / "rsnm_b.dat", 4)
    figure, axes = plt.subplots(figsize=(3.6, 3.4))
    axes.plot(curve_a[:, 1], curve_a[:, 3], label="QB against Q")
    axes.plot(curve_b[:, 3], curve_b[:, 1], label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "butterfly.png")


def ncurve(folder):
    curve = read_pairs(folder / "nwrite_q.dat", 6)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(curve[:, 1], 1e6 * curve[:, 3])
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("current into Q (uA)")
    axes.grid(alpha=0.3)
    save(figure, "ncurve.png")


def wake(folder):
    names = ["v(clk)", "v(sleep)", "v(ready)", "v(xdut.vddp)"] + [f"v(xdut.hdr_n{k})" for k in range(4)]
    wave = read_wrdata(folder / "macro.dat", names)
    time = 1e9 * wave["time"]
    supply = run_vdd(folder)
    end = time[np.argmax(wave["v(ready)"] > 0.5 * supply)] + 40
    shown = time <= end
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time[shown], wave["v(xdut.vddp)"][shown], label="VDDP", linewidth=1.6)
    upper.plot(time[shown], wave["v(sleep)"][shown], label="SLEEP", linewidth=0.9)
    upper.plot(time[shown], wave["v(ready)"][shown], label="READY", linestyle="--")
    upper.set_ylabel("V")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)

    # header controls as stacked logic traces
    for k in range(4):
        lower.plot(time[shown], k + 0.8 * wave[f"v(xdut.hdr_n{k})"][shown] / supply, linewidth=1.0)
    lower.set_yticks([k + 0.4 for k in range(4)], [f"HDR_N{k}" for k in range(4)], fontsize=7)
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    save(figure, "wake.png")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path)
    parser.add_argument("--access", type=Path, nargs="*")
    parser.add_argument("--rsnm", type=Path)
    parser.add_argument("--nwrite", type=Path)
    parser.add_argument("--wake", type=Path)
    args = parser.parse_args(argv)
    if args.access is not None and args.model is None:
        parser.error("--access needs --model")

    if args.model:
        figures = printed_figures(args.model)
        bit_fail(figures)
        if args.access is not None:
            access(figures, args.access)
    if args.rsnm:
        butterfly(args.rsnm)
    if args.nwrite:
        ncurve(args.nwrite)
    if args.wake:
        wake(args.wake)


if __name__ == "__main__":
    main(sys.argv[1:])
