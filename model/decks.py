"""Pieces that the command benches and the deck generator put into their decks."""

import os
import re
import subprocess
from pathlib import Path


def kit_cells(names, netlist_text=""):
    """The kit's subcircuits of the named standard cells, less those that netlist_text defines."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    cells = []
    for name in names:
        if re.search(rf"^\.subckt {name}\s", netlist_text, re.M | re.I):
            continue
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise ValueError(f"{name} is not in {library}")
        cells.append(found.group(0))
    return "\n".join(cells)


def clock_gates(netlist, count, rail="vdd"):
    """MOS gates equal to the clock inputs of count flops, read from the flop's own netlist."""
    found = re.search(r"^\.subckt arbos_inreg .*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not found:
        raise ValueError(f"{netlist} has no arbos_inreg")
    lines = []
    for line in found.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[2].upper() not in ("CK", "CKB"):
            continue
        model = fields[5]
        size = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        width = float(size["w"].rstrip("u")) * count
        supply = rail if "pmos" in model else "0"
        net = fields[2].lower()
        lines.append(f"xl{net}{len(lines)} {supply} {net} {supply} {supply} {model} w={width:.4g}u l={size['l']}")
    if not lines:
        raise ValueError("arbos_inreg has no device on CK or CKB")
    return lines


def wrap(line, width=100):
    """A deck line folded into SPICE continuation lines of at most width characters."""
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def run_deck(folder, name, text):
    """Writes folder/name.sp, runs ngspice on it there, keeps its log, and returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode})")
    return log
