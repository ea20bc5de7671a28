"""Block runs of the read path for the access-time model, one supply at a time.

Run by signoff as a command bench from the project root, optionally with the supplies in V:
    python3 model/pathruns.py [0.85 0.95 1.08 1.2 1.32]
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.access import crossings, read_wrdata  # noqa: E402
from model.decks import clock_gates, kit_cells, run_deck, wrap  # noqa: E402

# each deck sets its own supply and never reads the header's .param vdd,
# which is the corner's
SUPPLIES = (0.85, 0.95, 1.08, 1.2, 1.32)
WORDS = 16
BITS = 16

# control deck: a write of word 15, the timed read of word 0, and the inputs
# of a read of word 15 after it, as EN, WE and address. The run ends as the
# clock falls 6 ns after the timed edge, and SAE comes 2.8 ns after it at tt, 0.85 V
PERIOD = 12e-9
FIRST_EDGE = 0.5e-9
SOURCE_EDGE = 100e-12
INPUT_SETTLE = 0.3e-9
CYCLES = [(1, 1, 15), (1, 0, 0), (1, 0, 15)]

# column deck: the control deck's waveforms from shortly before the timed edge
LEAD = 0.5e-9
TAIL = 3e-9

# at tt, 1.2 V the access time reads 0.3% over a run at a 2 ps limit, and
# 0.9% over it at the access bench's 100 ps
STEP_LIMIT = "10p"
OPTIONS = "klu method=gear reltol=1e-4"
Q_WIRE_FF = 5

# the sense amplifiers that load SAE in the control deck see a fixed split,
# near what the column reads at SAE, so they resolve at once instead of
# sitting at their balance point
SENSE_SPLIT = 0.75


@dataclass(frozen=True)
class PathRun:
    """Figures of the two block decks at one supply, in SI units.

    vdd             supply (V)
    clock_to_wl     CLK pin 50% to WL0 50% (s)
    clock_to_sae    CLK pin 50% to SAE 50% (s)
    wl_rise         WL0 rise from 10% to 90% of the supply (s)
    split_at_sae    V(BLB) - V(BL) at SAE 50%, read of a 0 (V)
    discharge_rate  split_at_sae over the time from WL0 50% to SAE 50% (V/s)
    sae_to_q        SAE 50% to the Q pin's fall through 50% (s)
    """
    vdd: float
    clock_to_wl: float
    clock_to_sae: float
    wl_rise: float
    split_at_sae: float
    discharge_rate: float
    sae_to_q: float

    def figures(self):
        return {
            "clock_to_wl_ns": 1e9 * self.clock_to_wl,
            "clock_to_sae_ns": 1e9 * self.clock_to_sae,
            "wl_rise_ps": 1e12 * self.wl_rise,
            "split_at_sae_mv": 1e3 * self.split_at_sae,
            "discharge_rate_mv_per_ns": 1e-6 * self.discharge_rate,
            "sae_to_q_ns": 1e9 * self.sae_to_q,
            "access_ns": 1e9 * (self.clock_to_sae + self.sae_to_q),
        }


# measurements

def first_crossing(time, signal, level, rising, after, what):
    """First time after the given one where signal passes level in one direction."""
    found = crossings(time, signal, level, rising)
    found = found[found >= after]
    if found.size == 0:
        way = "rise" if rising else "fall"
        raise ValueError(f"{what} does not {way} through {level:.4g} V after {after:.4g} s")
    return float(found[0])


def level_at(time, signal, t):
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"{t:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(t, time, signal))


def measure_control(wave, vdd, edge):
    """Clock-to-WL0, clock-to-SAE and the WL0 rise for the clock edge near edge (s).

    Also returns the CLK pin's crossing, from which the column deck takes its drive.
    """
    time = wave["time"]
    clock = first_crossing(time, wave["v(clk)"], vdd / 2, True, edge - PERIOD / 4, "CLK")
    if clock > edge + PERIOD / 4:
        raise ValueError(f"CLK rises at {clock:.4g} s, not near the edge at {edge:.4g} s")
    for name in ("v(wl0)", "v(sae)", "v(pre_n)"):
        if level_at(time, wave[name], clock) > 0.1 * vdd:
            raise ValueError(f"{name} is still high at the clock edge: the cycle before the read has not ended")

    word_line = first_crossing(time, wave["v(wl0)"], vdd / 2, True, clock, "WL0")
    low = first_crossing(time, wave["v(wl0)"], 0.1 * vdd, True, clock, "WL0")
    high = first_crossing(time, wave["v(wl0)"], 0.9 * vdd, True, clock, "WL0")
    sense = first_crossing(time, wave["v(sae)"], vdd / 2, True, clock, "SAE")
    figures = {"clock_to_wl": word_line - clock, "clock_to_sae": sense - clock, "wl_rise": high - low}
    return figures, clock


def measure_column(wave, vdd):
    """Split at SAE, its discharge rate, and SAE to the fall of the Q pin."""
    time = wave["time"]
    word_line = first_crossing(time, wave["v(wl0)"], vdd / 2, True, time[0], "WL0")
    sense = first_crossing(time, wave["v(sae)"], vdd / 2, True, word_line, "SAE")
    split = level_at(time, wave["v(blb)"] - wave["v(bl)"], sense)
    if split <= 0:
        raise ValueError(f"the split at SAE is {1e3 * split:.1f} mV, so BL did not fall below BLB")
    if sense <= word_line:
        raise ValueError("SAE rises with WL0, so no discharge rate can be taken")
    if level_at(time, wave["v(q0)"], sense) < vdd / 2:
        raise ValueError("Q0 is already low at SAE, so the read of a 0 does not move it")
    output = first_crossing(time, wave["v(q0)"], vdd / 2, False, sense, "Q0")
    return {"split_at_sae": split, "discharge_rate": split / (sense - word_line), "sae_to_q": output - sense}


def check_presets(wave, presets, vdd):
    # a preset that missed its node leaves the cell where the operating point put it
    for node, value in presets.items():
        start = float(wave[f"v({node})"][0])
        if abs(start - value) > 0.1 * vdd:
            raise ValueError(f"{node} starts at {start:.3f} V, not at its preset {value:.3f} V")


# deck text

def transient(data, saved, stop):
    return [
        f".options {OPTIONS}",
        ".control",
        "save " + " ".join(saved),
        f"tran 2p {1e12 * stop:.4f}p 0 {STEP_LIMIT}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(saved),
        "rusage all",
        ".endc",
        ".end",
    ]


def ic_lines(presets):
    items = list(presets.items())
    return [".ic " + " ".join(f"v({node})={value:g}" for node, value in items[i:i + 6])
            for i in range(0, len(items), 6)]


def pwl(points):
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times are not strictly increasing")
    return "pwl(" + " ".join(f"{1e12 * t:.4f}p {v:.6g}" for t, v in points) + ")"


def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def clock_points(vdd):
    points = [(0.0, 0.0)]
    for k in range(len(CYCLES) - 1):
        for t, start, end in ((edge_time(k), 0.0, vdd), (edge_time(k) + PERIOD / 2, vdd, 0.0)):
            points += [(t - SOURCE_EDGE / 2, start), (t + SOURCE_EDGE / 2, end)]
    return points


def input_points(values, vdd):
    # the inputs of cycle k cross half supply one hold time after edge k - 1
    points = [(0.0, vdd * values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = edge_time(k - 1) + INPUT_SETTLE
            points += [(t - SOURCE_EDGE / 2, vdd * values[k - 1]), (t + SOURCE_EDGE / 2, vdd * values[k])]
    return points


def control_stop():
    return edge_time(1) + PERIOD / 2


def control_presets(vdd):
    presets = {}
    for column in range(BITS):
        bit = column % 2
        presets[f"xc{column}.q"] = vdd * bit
        presets[f"xc{column}.qb"] = vdd * (1 - bit)
    # Q is a port of arbos_senseamp, so its preset goes on the net outside
    for column in range(BITS):
        presets[f"qp{column}"] = 0.0
        presets[f"xsa{column}.qb"] = vdd
    return presets


CONTROL_SAVED = ["v(clk)", "v(wl0)", "v(sae)", "v(pre_n)", "v(xc0.q)", "v(xc1.q)"]
COLUMN_SAVED = ["v(wl0)", "v(sae)", "v(pre_n)", "v(bl)", "v(blb)", "v(q0)", "v(xc0.q)", "v(xc1.q)"]


def control_deck(vdd, header, netlist):
    inputs = {"en": [c[0] for c in CYCLES], "we": [c[1] for c in CYCLES]}
    for bit in range(4):
        inputs[f"a{bit}"] = [(c[2] >> bit) & 1 for c in CYCLES]
    word_lines = " ".join(f"wl{r}" for r in range(WORDS))

    lines = [
        f"control: clock, control and decoder of ARBOS driving a loaded WL0 and SAE at {vdd:g} V",
        f".include {header}",
        f".include {netlist}",
        kit_cells(["sg13g2_buf_4", "sg13g2_buf_8"]),
        "",
        "* supplies, VDDP through the header with every segment on",
        f"vdd vdd 0 {vdd:g}",
        f"vbench vbench 0 {vdd:g}",
        "xhdr 0 0 0 0 vddp vdd 0 arbos_header",
        "xwhdr vddp 0 cparasitic c=50f",
        "",
        "* clock, with the macro benches' driver and the sequencer flops' clock inverters",
        wrap(f"vclk clk_src 0 {pwl(clock_points(vdd))}"),
        "xbclk clk clk_src vbench 0 sg13g2_buf_8",
        "xlcp vdd clk vdd vdd sg13_lv_pmos w=8.96u l=0.13u",
        "xlcn 0 clk 0 0 sg13_lv_nmos w=5.92u l=0.13u",
        "",
        "* inputs: write word 15, read word 0, then read word 15",
    ]
    for net, values in inputs.items():
        lines.append(wrap(f"v{net} {net}_src 0 {pwl(input_points(values, vdd))}"))
        lines.append(f"xb{net} {net} {net}_src vbench 0 sg13g2_buf_4")
    lines += [
        "",
        "* awake: READY high, PRE_HOLD and ISO low",
        "xctrl clk en vdd en_q we_q 0 saet wend eng ck ckb pre_n wlen wen wap sae vddp 0 arbos_ctrl",
        "xsaed wlen saet wen wend vddp 0 arbos_saedelay",
        "",
        "* input flops: EN, WE and the address, and the 16 data flops as their clock gates",
        "xren eng en_q ck ckb vddp 0 arbos_inreg",
        "xrwe we we_q ck ckb vddp 0 arbos_inreg",
        *[f"xra{bit} a{bit} aq{bit} ck ckb vddp 0 arbos_inreg" for bit in range(4)],
        *clock_gates(netlist, BITS, "vddp"),
        "",
        f"xdec aq0 aq1 aq2 aq3 wlen 0 {word_lines} vddp vdd 0 arbos_decoder",
        "",
        "* row 0, bit lines held at VDD",
        f"vbl bl 0 {vdd:g}",
        f"vblb blb 0 {vdd:g}",
        *[f"xc{column} bl blb wl0 vdd vdd 0 arbos_bitcell" for column in range(BITS)],
        "",
        "* PRE_N and SAE loads of the 16 columns",
        f"vsbl sbl 0 {vdd * (1 - SENSE_SPLIT):g}",
        f"vsblb sblb 0 {vdd:g}",
    ]
    for column in range(BITS):
        lines.append(f"xpc{column} bl blb pre_n vddp arbos_precharge")
        lines.append(f"xsa{column} sbl sblb sae 0 qp{column} vddp 0 arbos_senseamp")
    lines += [
        "",
        *ic_lines(control_presets(vdd)),
        "",
        *transient("control.dat", CONTROL_SAVED, control_stop()),
    ]
    return "\n".join(lines) + "\n"


def replay(wave, name, start, stop):
    """The control deck's waveform between start and stop, shifted to begin at time 0."""
    time = wave["time"]
    inside = (time > start) & (time <= stop)
    points = [(0.0, level_at(time, wave[name], start))]
    points += [(float(t - start), float(v)) for t, v in zip(time[inside], wave[name][inside])]
    return points


def column_presets(vdd):
    # the cell on WL0 holds a 0, which pulls BL down, and the other 15 hold a 1
    presets = {"xc0.q": 0.0, "xc0.qb": vdd}
    for row in range(1, WORDS):
        presets[f"xc{row}.q"] = vdd
        presets[f"xc{row}.qb"] = 0.0
    presets["qp0"] = vdd
    presets["xsa.qb"] = 0.0
    return presets


def column_deck(vdd, header, netlist, drive, stop):
    q_pins = " ".join(f"q{bit}" for bit in range(BITS))
    other_outputs = " ".join("0" for _ in range(BITS - 1))
    lines = [
        f"column: one ARBOS column from WL0 to Q0, reading a 0, at {vdd:g} V",
        f".include {header}",
        f".include {netlist}",
        kit_cells(["sg13g2_inv_1"]),
        "",
        "* supplies, VDDP through the header with every segment on",
        f"vdd vdd 0 {vdd:g}",
        "xhdr 0 0 0 0 vddp vdd 0 arbos_header",
        "xwhdr vddp 0 cparasitic c=50f",
        "",
        "* WL0, PRE_N and SAE as the control deck drove them",
        wrap(f"vwl0 wl0 0 {pwl(drive['v(wl0)'])}"),
        wrap(f"vpre pre_n 0 {pwl(drive['v(pre_n)'])}"),
        wrap(f"vsae sae 0 {pwl(drive['v(sae)'])}"),
        "",
        "* 16 cells on the column supply, the other word lines low",
        "xc0 bl blb wl0 vddc vdd 0 arbos_bitcell",
        *[f"xc{row} bl blb 0 vddc vdd 0 arbos_bitcell" for row in range(1, WORDS)],
        "xsw vddc wa wa_n vdd 0 arbos_colsw",
        "",
        "* column periphery: write driver off, no assist pulse, ISO low",
        "xpc bl blb pre_n vddp arbos_precharge",
        "xwd bl blb 0 0 vddp 0 arbos_writedrv",
        "xsa bl blb sae 0 qp0 vddp 0 arbos_senseamp",
        f"xiso 0 0 qp0 {other_outputs} wa wa_n {q_pins} vdd 0 arbos_iso",
        "",
        "* Q0 drives a standard-cell input and wire, as in the macro benches",
        "xlq q0load q0 vdd 0 sg13g2_inv_1",
        f"xwq q0 0 cparasitic c={Q_WIRE_FF}f",
        "",
        *ic_lines(column_presets(vdd)),
        "",
        *transient("column.dat", COLUMN_SAVED, stop),
    ]
    return "\n".join(lines) + "\n"


# runs

def simulate(folder, name, text, saved, stop):
    """Writes and runs one deck in folder, and returns its waveforms."""
    check_log(run_deck(folder, name, text), folder)
    return read_run(folder / f"{name}.dat", saved, stop)


def check_log(log, folder):
    # ngspice goes on past a preset on a missing node and past some deck errors
    for line in log.splitlines():
        if re.search(r"non-existent node|^\s*error", line, re.I):
            raise RuntimeError(f"ngspice in {folder}: {line.strip()}")


def read_run(path, saved, stop):
    wave = read_wrdata(path, saved)
    if wave["time"][-1] < stop - 1e-12:
        raise ValueError(f"{path}: the transient stopped at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return wave


def run_supply(vdd, folder, header, netlist):
    """Both decks at one supply, the control deck first, as a PathRun."""
    if not (math.isfinite(vdd) and 0.5 <= vdd <= 1.5):
        raise ValueError(f"{vdd} V is not a supply of this macro")
    stop = control_stop()
    wave = simulate(folder / "control", "control", control_deck(vdd, header, netlist), CONTROL_SAVED, stop)
    presets = control_presets(vdd)
    try:
        check_presets(wave, {node: presets[node] for node in ("xc0.q", "xc1.q")}, vdd)
        control, clock = measure_control(wave, vdd, edge_time(1))
    except ValueError as error:
        raise ValueError(f"{folder / 'control'}: {error}") from error

    start = clock - LEAD
    drive = {name: replay(wave, name, start, stop) for name in ("v(wl0)", "v(pre_n)", "v(sae)")}
    column_stop = stop - start + TAIL
    wave = simulate(folder / "column", "column", column_deck(vdd, header, netlist, drive, column_stop),
                    COLUMN_SAVED, column_stop)
    presets = column_presets(vdd)
    try:
        check_presets(wave, {node: presets[node] for node in ("xc0.q", "xc1.q")}, vdd)
        column = measure_column(wave, vdd)
    except ValueError as error:
        raise ValueError(f"{folder / 'column'}: {error}") from error
    return PathRun(vdd=vdd, **control, **column)


def run_supplies(supplies, folder, header, netlist):
    """Runs the two decks at each supply, one ngspice process at a time.

    Each supply works in folder/vdd_X.XX, with the control deck in control/ and the
    column deck in column/. Returns a list of PathRun, one for each supply in the
    order given. A failed run or a missing crossing raises.
    """
    if not supplies:
        raise ValueError("no supplies to run")
    return [run_supply(vdd, Path(folder) / f"vdd_{vdd:.2f}", header, netlist) for vdd in supplies]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supplies = [float(value) for value in argv[1:]] or list(SUPPLIES)
    for run in run_supplies(supplies, folder, header, netlist):
        tag = f"{run.vdd:.2f}".replace(".", "v")
        for name, value in run.figures().items():
            print(f"{name}_{tag} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
