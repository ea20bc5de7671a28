#!/usr/bin/env python3
"""Offset of arbos_senseamp with kit mismatch on one device group at a time.

Writes a copy of the sense_offset deck for each group, in which the amplifier
is a renamed copy of arbos_senseamp with mm_ok=0 on every device outside the
group, and runs each with signoff sim. Devices outside the amplifier keep their
mismatch in every run; the group "none" gives their share.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

GROUPS = {
    "input": ["xmil", "xmir"],
    "cross_nmos": ["xmnl", "xmnr"],
    "cross_pmos": ["xmpl", "xmpr"],
    "reset": ["xmcl", "xmcr", "xmxl", "xmxr"],
    "latch": ["xmsq", "xmsb", "xmkqn", "xmkqp", "xmkbn", "xmkbp", "xmclr"],
    "tail": ["xmt"],
    "none": [],
}

STUDY = "arbos_senseamp_study"


def study_cell(netlist, group):
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            line = line.replace("arbos_senseamp", STUDY, 1)
        elif words and words[0].lower().startswith("x") and words[0].lower() not in group:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def statistics(numbers):
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = (sum((number - mean) ** 2 for number in numbers) / (count - 1)) ** 0.5 if count > 1 else 0.0
    return count, mean, sigma


def summary(folder):
    """Mean and sigma of each figure over the sample runs under a signoff sim folder."""
    values = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        text = log.read_text()
        # a failed measure keeps its old value, so a run with an error gives no figure
        if re.search(r"aborted|error|too small", text, re.IGNORECASE):
            continue
        for name, number in re.findall(r"^(\w+_mv) = (\S+)$", text, re.MULTILINE):
            values.setdefault(name, []).append(float(number))
    lines = []
    for name, numbers in values.items():
        count, mean, sigma = statistics(numbers)
        lines.append(f"{folder.name} {name}: {count} runs, mean {mean:.2f}, sigma {sigma:.2f}, "
                     f"least {min(numbers):.2f}, greatest {max(numbers):.2f}")
    return lines


def sample_means(folder):
    """Mean and sigma of offset_mv for each corner of the sample runs in a bench folder."""
    corners, seconds = {}, {}
    for log in sorted(folder.glob("*_sample_*/run.log")):
        corner = log.parent.name.rsplit("_sample_", 1)[0]
        text = log.read_text()
        found = re.findall(r"^offset_mv = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} offset_mv lines, expected one")
        corners.setdefault(corner, []).append(float(found[0]))
        elapsed = re.findall(r"^Total elapsed time \(seconds\) = (\S+)", text, re.MULTILINE)
        seconds[corner] = seconds.get(corner, 0.0) + sum(float(value) for value in elapsed)
    if not corners:
        raise ValueError(f"{folder}: no sample runs")
    lines = []
    for corner, numbers in corners.items():
        count, mean, sigma = statistics(numbers)
        lines.append(f"sense_offset {corner}: {count} samples, offset mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
                     f"least {min(numbers):.2f}, greatest {max(numbers):.2f}, "
                     f"{seconds[corner] / 60:.1f} minutes of ngspice")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", default="3")
    parser.add_argument("--summary", action="store_true", help="only summarise the runs already in FOLDER/*")
    parser.add_argument("--samples-of", action="store_true",
                        help="print the offset's mean and sigma for each corner of the sample runs in FOLDER")
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    args = parser.parse_intermixed_args()

    if args.samples_of:
        print("\n".join(sample_means(args.folder)))
        return 0

    if args.summary:
        for run in sorted(path for path in args.folder.iterdir() if (path / "spec").is_dir()):
            print("\n".join(summary(run)))
        return 0

    netlist = Path("netlist/arbos_senseamp.sp").read_text()
    deck = Path("bench/sense_offset.sp").read_text()
    instance = re.compile(r"^(xdut .*) arbos_senseamp$", re.MULTILINE)
    if not instance.search(deck):
        sys.exit("sense_pairs: no xdut instance of arbos_senseamp in bench/sense_offset.sp")

    args.folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/arbos.toml"\n']
    for name in args.groups:
        cell = study_cell(netlist, GROUPS[name])
        text = instance.sub(rf"\1 {STUDY}", deck).replace("\n.control", "\n" + cell + "\n.control", 1)
        path = args.folder / f"{name}.sp"
        path.write_text(text)
        config.append(f'\n[[bench]]\nname = "pair_{name}"\ndeck = "{path}"\n')
    (args.folder / "pairs.toml").write_text("".join(config))

    status = 0
    for name in args.groups:
        command = ["signoff", "sim", str(args.folder / "pairs.toml"), f"pair_{name}", "--corner", args.corner,
                   "--samples", str(args.samples), "-j", args.jobs, "--out", str(args.folder / name)]
        status |= subprocess.call(command)
        print("\n".join(summary(args.folder / name)), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
