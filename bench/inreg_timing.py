"""Setup and hold of the input pins A, D, WE and EN, by bisection of each data edge against CLK.

Run by signoff as a command bench from the project root:
    python3 bench/inreg_timing.py
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.access import crossings, read_wrdata  # noqa: E402
from model.decks import clock_gates, kit_cells, run_deck  # noqa: E402

PERIOD = 4e-9
SOURCE_EDGE = 100e-12
LOW, HIGH = -1.0e-9, 1.5e-9
STEPS = 11
PUSH_OUT = 1.1
STEP_LIMIT = "50p"

# pin, its flop output, and the flop's load in the macro
PINS = {"a": ("a0", "aq0"), "d": ("d0", "dq0"), "we": ("we", "we_q"), "en": ("en", "en_q")}


@dataclass(frozen=True)
class Test:
    name: str
    edge: int
    captured: int


# edges 0, 2, 4 and 6 load a known state with relaxed timing, so each test
# edge starts from the state it expects whatever the test before it did
TESTS = [Test("setup_rise", 1, 1), Test("setup_fall", 3, 0), Test("hold_rise", 5, 0), Test("hold_fall", 7, 1)]
STOP = 8.5 * PERIOD + 0.5e-9


def edge_time(k):
    return (k + 1) * PERIOD


def data_changes(offsets):
    # 50% times of the data source: offsets are setup before or hold after the edge
    s_rise, s_fall = offsets["setup_rise"], offsets["setup_fall"]
    h_rise, h_fall = offsets["hold_rise"], offsets["hold_fall"]
    half = PERIOD / 2
    return [edge_time(1) - s_rise, edge_time(3) - s_fall, edge_time(3) + half, edge_time(4) + half,
            edge_time(5) + h_rise, edge_time(5) + half, edge_time(6) + half, edge_time(7) + h_fall]


def pwl(changes, start=0):
    points, level = [(0.0, start)], start
    for t in changes:
        if t - SOURCE_EDGE / 2 <= points[-1][0]:
            raise ValueError(f"data edge at {t:.4g} s overlaps the one before")
        points += [(t - SOURCE_EDGE / 2, level), (t + SOURCE_EDGE / 2, 1 - level)]
        level = 1 - level
    return "pwl(" + " ".join(f"{t:.6g} {'{vdd}' if v else 0}" for t, v in points) + ")"


def clock_changes():
    return [t for k in range(8) for t in (edge_time(k), edge_time(k) + PERIOD / 2)]


def deck(offsets, header, netlist):
    lines = [
        "inreg_timing: input flops behind the clock buffer, data edges against CLK",
        f".include {header}",
        f".include {netlist}",
        kit_cells(["sg13g2_buf_4", "sg13g2_buf_8"]),
        "",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* clock, with the macro benches' driver",
        f"vclk clk_src 0 {pwl(clock_changes())}",
        "xbclk clk clk_src vbench 0 sg13g2_buf_8",
        "",
        "* the rest of the load on CLK: the clock inverters of the sequencer's 8 flops",
        "xlcp vdd clk vdd vdd sg13_lv_pmos w=8.96u l=0.13u",
        "xlcn 0 clk 0 0 sg13_lv_nmos w=5.92u l=0.13u",
        "",
        "* awake: READY high, PRE_HOLD low",
        "xctrl clk en vdd en_q we_q 0 saet wend eng ck ckb pre_n wlen wen wap sae vdd 0 arbos_ctrl",
        "xsaed wlen saet wen wend vdd 0 arbos_saedelay",
        "",
        "* the four flops under test, and the other 18 as their clock gates",
        "xren eng en_q ck ckb vdd 0 arbos_inreg",
        "xrwe we we_q ck ckb vdd 0 arbos_inreg",
        "xra0 a0 aq0 ck ckb vdd 0 arbos_inreg",
        "xrd0 d0 dq0 ck ckb vdd 0 arbos_inreg",
        *clock_gates(netlist, 18),
    ]
    lines += [
        "",
        "* flop loads as gates: A0 an inverter and two predecode NORs, D0 a write driver",
        "xlap vdd aq0 vdd vdd sg13_lv_pmos w=3.0u l=0.13u",
        "xlan 0 aq0 0 0 sg13_lv_nmos w=0.9u l=0.13u",
        "xldp vdd dq0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
        "xldn 0 dq0 0 0 sg13_lv_nmos w=1.15u l=0.13u",
    ]
    lines += ["", "* data pins under test"]
    for key, (pin, _) in PINS.items():
        lines.append(f"v{pin} {pin}_src 0 {pwl(data_changes(offsets[key]))}")
        lines.append(f"xb{pin} {pin} {pin}_src vbench 0 sg13g2_buf_4")
    saved = ["v(clk)"] + [f"v({name})" for pair in PINS.values() for name in pair]
    lines += [
        "",
        ".options klu method=gear reltol=1e-4",
        ".control",
        "save " + " ".join(saved),
        f"tran 2p {STOP:.6g} 0 {STEP_LIMIT}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata timing.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(time, clk, data, q, vdd, test, key):
    """Clock-to-Q of one test edge, infinite where Q fails to take the captured value cleanly,
    and the data edge against the clock at the pins (setup before, hold after the edge)."""
    half = vdd / 2
    start = edge_time(test.edge) - PERIOD / 4
    stop = edge_time(test.edge) + PERIOD - 0.2e-9
    clocks = crossings(time, clk, half, True)
    clocks = clocks[(clocks > start) & (clocks < stop)]
    if len(clocks) != 1:
        raise ValueError(f"{len(clocks)} clock edges near {edge_time(test.edge):.4g} s")
    clock = clocks[0]

    rising = test.captured == 1 if test.name.startswith("setup") else test.captured == 0
    edges = crossings(time, data, half, rising)
    near = edges[(edges > edge_time(test.edge) - PERIOD / 2) & (edges < edge_time(test.edge) + PERIOD / 2)]
    if len(near) != 1:
        raise ValueError(f"{len(near)} data edges on {key} near {edge_time(test.edge):.4g} s")
    offset = clock - near[0] if test.name.startswith("setup") else near[0] - clock

    mask = (time >= clock) & (time <= stop)
    toward = crossings(time[mask], q[mask], half, test.captured == 1)
    away = crossings(time[mask], q[mask], half, test.captured == 0)
    if len(toward) != 1 or len(away) != 0:
        return math.inf, offset
    return float(toward[0] - clock), offset


def simulate(offsets, folder, header, netlist, vdd):
    """One transient with each pin's own offsets; returns {(pin, test): (clock-to-Q, pin offset)}."""
    run_deck(folder, "timing", deck(offsets, header, netlist))
    return read_run(folder / "timing.dat", vdd)


def read_run(path, vdd):
    names = ["v(clk)"] + [f"v({name})" for pair in PINS.values() for name in pair]
    wave = read_wrdata(path, names)
    time = wave["time"]
    if time[-1] < STOP - 1e-12:
        raise ValueError(f"{path}: the transient stopped at {time[-1]:.4g} s")
    results = {}
    for key, (pin, out) in PINS.items():
        for test in TESTS:
            results[(key, test.name)] = judge(time, wave["v(clk)"], wave[f"v({pin})"], wave[f"v({out})"],
                                              vdd, test, key)
    return results


def search(run, steps=STEPS):
    """Bisects every pin and test at once; run(offsets) returns what simulate returns.

    Returns {(pin, test): (pin-level offset at the smallest passing source offset, clock-to-Q)}.
    """
    keys = [(key, test.name) for key in PINS for test in TESTS]

    def offsets(points):
        return {key: {test.name: points[(key, test.name)] for test in TESTS} for key in PINS}

    relaxed = run(offsets({k: HIGH for k in keys}))
    failed = [k for k in keys if not math.isfinite(relaxed[k][0])]
    if failed:
        raise ValueError(f"no pass at {HIGH * 1e9:.2f} ns for {failed}")
    limit = {k: PUSH_OUT * relaxed[k][0] for k in keys}

    tight = run(offsets({k: LOW for k in keys}))
    passed = [k for k in keys if tight[k][0] <= limit[k]]
    if passed:
        raise ValueError(f"pass at {LOW * 1e9:.2f} ns for {passed}: the range does not bracket them")

    low = {k: LOW for k in keys}
    high = {k: HIGH for k in keys}
    found = {k: relaxed[k][1] for k in keys}
    for _ in range(steps):
        middle = {k: (low[k] + high[k]) / 2 for k in keys}
        result = run(offsets(middle))
        for k in keys:
            if result[k][0] <= limit[k]:
                high[k] = middle[k]
                found[k] = result[k][1]
            else:
                low[k] = middle[k]
    return {k: (found[k], relaxed[k][0]) for k in keys}


def figures(found):
    out = {}
    for kind in ("setup", "hold"):
        for key in PINS:
            out[f"{kind}_{key}_ns"] = 1e9 * max(v[0] for (k, name), v in found.items()
                                                if k == key and name.startswith(kind))
        out[f"{kind}_ns"] = max(out[f"{kind}_{key}_ns"] for key in PINS)
    out["clk_to_q_ns"] = 1e9 * max(v[1] for v in found.values())
    return out


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"SIGNOFF_VDD={vdd} is not a supply")
    count = iter(range(1000))

    def run(offsets):
        return simulate(offsets, folder / f"run{next(count):02d}", header, netlist, vdd)

    for name, value in figures(search(run)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
