#!/usr/bin/env python3
"""Prints the simulation cost of every whole-macro run under a signoff build folder.

    python3 bench/cost.py build/signoff/arbos

Each whole-macro deck ends with 'rusage all', whose analysis time, program size,
Newton iterations and time points are read from the run's log. The iterations and time
points do not depend on the machine, so their sums are the cost that budgets are set in.
"""

import re
import sys
from pathlib import Path

BENCHES = ("checkerboard", "access", "wake", "active", "sleep", "sleep_high")
FIELDS = {
    "cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "peak_mb": r"Maximum ngspice program size = +([0-9.eE+-]+) MB",
    "iterations": r"Transient iterations = ([0-9]+)",
    "accepted": r"Accepted timepoints = ([0-9]+)",
    "rejected": r"Rejected timepoints = ([0-9]+)",
}
COUNTS = ("iterations", "accepted", "rejected")


def read_log(path):
    text = path.read_text(errors="replace")
    row = {}
    for name, pattern in FIELDS.items():
        found = re.findall(pattern, text)
        row[name] = float(found[-1]) if found else None
    row["aborted"] = "Timestep too small" in text or "simulation(s) aborted" in text
    return row


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: cost.py BUILD_FOLDER")
    root = Path(argv[1])
    logs = sorted(p for b in BENCHES for p in root.glob(f"**/spec/{b}/*/run.log"))
    if not logs:
        raise SystemExit(f"{root}: no whole-macro run logs")
    print(f"{'run':55s} " + " ".join(f"{k:>10s}" for k in FIELDS))
    totals = dict.fromkeys(FIELDS, 0.0)
    for log in logs:
        row = read_log(log)
        name = f"{log.parent.parent.name}/{log.parent.name}"
        cells = [f"{row[k]:10.0f}" if row[k] is not None else f"{'-':>10s}" for k in FIELDS]
        print(f"{name:55s} {' '.join(cells)}{'  aborted' if row['aborted'] else ''}")
        missing = [k for k in COUNTS if row[k] is None]
        if missing or row["aborted"]:
            raise SystemExit(f"{log}: {'stopped early' if row['aborted'] else 'no ' + ', '.join(missing)}")
        for k in FIELDS:
            totals[k] = max(totals[k], row[k] or 0.0) if k == "peak_mb" else totals[k] + (row[k] or 0.0)
    print(f"{f'total of {len(logs)} runs (largest size)':55s} " + " ".join(f"{totals[k]:10.0f}" for k in FIELDS))


if __name__ == "__main__":
    main(sys.argv)
