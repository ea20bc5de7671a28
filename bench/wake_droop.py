#!/usr/bin/env python3
"""Types out the wake deck with VDD fed through a supply grid and pad capacitance.

    python3 bench/wake_droop.py OHMS FARADS OUT.sp
"""

import re
import sys
from pathlib import Path

resistance, capacitance, target = sys.argv[1], sys.argv[2], Path(sys.argv[3])
src = (Path(__file__).parent / "wake.sp").read_text()
# the cycle arithmetic below assumes the wake sequence as it stands
assert ".csparam tstop = {56.2*tp}" in src, "the wake sequence changed length"
lines = src.splitlines()
lines[0] = f"wake_droop: wake bench with VDD through {resistance} ohm of grid and {capacitance} of pad capacitance"
out = "\n".join(lines) + "\n"

grid = f"""vdd vdd_pad_src 0 {{vdd}}
* supply network outside the macro: pad, bond wire and chip rail in the
* resistor, pad and rail capacitance in the capacitor
rgrid vdd_pad_src vdd {resistance}
cpad vdd 0 {capacitance}
* the sequencer is joined to VDD in the chip; vseq stays as a 0 V ammeter
vseq vddseq vdd 0
"""
old = "vdd vdd 0 {vdd}\nvseq vddseq 0 {vdd}\n"
assert old in out
out = out.replace(old, grid)

# initial states of words 0 and 15
ic = dict()
for m in re.finditer(r"v\(xarr\.xc(\d+)_(\d+)\.q\)=(\{vdd\}|0)", out):
    ic[(int(m.group(1)), int(m.group(2)))] = m.group(3) != "0"
cells = [(r, c) for r in (0, 15) for c in range(16)]
assert all(k in ic for k in cells), "no .ic for a probed cell"

saves = ["v(vdd)"] + [f"v(xarr.xc{r}_{c}.q) v(xarr.xc{r}_{c}.qb)" for r, c in cells]
control = ["save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
post = []
# header steps: edges 1 to 4 after each release, rising clock edges at (k + 0.5) tp
post.append("let tp = tstop / 56.2")
for wake, first in (("a", 1), ("b", 30)):
    for step in range(4):
        k = first + step
        post.append(f"meas tran vmin_{wake}{step + 1} min v(vdd) from=$&tp*{k + 0.5} to=$&tp*{k + 1.5} > /dev/null")
        post.append(f"let droop_{wake}{step + 1}_mv = (supply - vmin_{wake}{step + 1}) * 1000")
        post.append(f'echo "droop_{wake}{step + 1}_mv = $&droop_{wake}{step + 1}_mv"')
post.append("meas tran vdd_min min v(vdd) > /dev/null")
post.append("let droop_max_mv = (supply - vdd_min) * 1000")
post.append('echo "droop_max_mv = $&droop_max_mv"')
post.append("meas tran t_vdd_min min_at v(vdd) > /dev/null")
post.append("let vdd_min_cycle = t_vdd_min / tp - 0.5")
post.append('echo "vdd_min_cycle = $&vdd_min_cycle"')
# cells: sign of q - qb kept through both wake-ups (first 21 cycles, and cycles 29 to 37)
post.append("let cell_flips = 0")
post.append("let cell_min_mv = 1e6")
for r, c in cells:
    sign = "" if ic[(r, c)] else "-"
    name = f"d{r}_{c}"
    post.append(f"let {name} = {sign}(v(xarr.xc{r}_{c}.q) - v(xarr.xc{r}_{c}.qb))")
    for wake, start, stop in (("a", 0, 21), ("b", 29, 37)):
        post.append(f"meas tran m{wake}{name} min {name} from=0 to=$&tp*{stop} > /dev/null" if wake == "a"
                    else f"meas tran m{wake}{name} min {name} from=$&tp*{start} to=$&tp*{stop} > /dev/null")
        post.append(f"if m{wake}{name} lt 0\n  let cell_flips = cell_flips + 1\nend")
        post.append(f"if m{wake}{name} * 1000 lt cell_min_mv\n  let cell_min_mv = m{wake}{name} * 1000\nend")
post.append('echo "cell_flips = $&cell_flips"')
post.append('echo "cell_min_mv = $&cell_min_mv"')

out = out.replace(".control\n", ".control\n" + "\n".join(control) + "\n", 1)
out = out.replace("rusage all\n", "\n".join(post) + "\nrusage all\n", 1)
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text(out)
