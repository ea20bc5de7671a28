#!/usr/bin/env python3
"""Types out the whole-macro decks bench/{checkerboard,access,wake,active,sleep,sleep_high}.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.decks import wrap  # noqa: E402
from sequences import BITS, SEQUENCES, WORDS, sequence  # noqa: E402

TITLES = {
    "checkerboard": "checkerboard and its inverse written to all 16 words and read back",
    "access": "reads of the nearest and farthest words with Q toggling on every read",
    "wake": "wake-up after a long and a short sleep, with accesses on the entry edges",
    "active": "supply current of alternating writes and reads at full rate",
    "sleep": "sleep current with the pattern stored and the clock stopped",
    "sleep_high": "sleep current with every input pin held high and the clock stopped high",
    "reset_awake": "RESET_N pulsed while awake, during a write and during a read",
    "long_checkerboard": "checkerboard and inverse twice, the second pass in falling address order",
}

# benches whose post script reads the access waveforms
ACCESS_BENCHES = ("checkerboard", "access", "wake", "active", "reset_awake", "long_checkerboard")
RESET_WIDTH = "4n"

# inputs cross half supply exactly one stated hold time after the clock does
INPUT_SETTLE = "0.3n"
SOURCE_EDGE = "100p"
Q_WIRE_FF = 5

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "arbos_top.sp"
PERIPHERY = ROOT / "netlist" / "arbos_periph.sp"
SEQUENCER = ROOT / "build" / "netlist" / "arbos_seq.sp"

# sequencer registers after READY has risen, with SLEEP low
AWAKE_STATE = {"READY": 1, "ISO": 0, "PRE_HOLD": 0, "entry": 0,
               "HDR_N0": 0, "HDR_N1": 0, "HDR_N2": 0, "HDR_N3": 0}

# cells whose node q the decks save, to show that every .ic preset reached the array:
# one in each row and each column
PRESET_CHECK = [(r, r) for r in range(WORDS)]

# integration, tolerance and step limit of each deck
# Trapezoidal integration takes a fifth to a third fewer iterations than gear at
# reltol=1e-4, within 2% in access time. Without the node shunt it stopped the
# checkerboard and wake decks at ss, 1.08 V, while the output latches regenerated,
# so those two take the shunt as well. trtol=14 lets the steps grow with the Newton
# solve kept as tight. The 200 ps limit is kept only where VDDP ramps up from a
# discharged periphery (wake), where longer steps stopped at sf; the awake decks take
# 1 ns at 50 MHz, and the access bench 100 ps because it times edges. The design notes
# record the looser settings that stopped ("Looser step control stops the whole-macro
# runs again"); the chg, trtol28 and step1n variants below are those runs.
FUNCTIONAL = "reltol=1e-4 trtol=14 cshunt=1e-17"
# a step limit of a twentieth of the clock period, set by the deck's .csparam tmax
PERIOD_STEP = "$&tmax"
LOOSE = "reltol=3e-4 cshunt=1e-17"
SETTINGS = {
    # a twentieth of the period: 1 ns at 50 MHz, 5 ns over the idle part of the 10 MHz cycles
    "checkerboard": ("trap", FUNCTIONAL, PERIOD_STEP),
    "access": ("trap", "reltol=1e-4", "100p"),
    "wake": ("trap", FUNCTIONAL, "200p"),
    "active": ("trap", LOOSE, "1n"),
    "sleep": ("gear", LOOSE, "200p"),
    "sleep_high": ("gear", LOOSE, "200p"),
    "reset_awake": ("trap", "reltol=1e-4 trtol=14", "200p"),
    "long_checkerboard": ("trap", FUNCTIONAL, "1n"),
}

# other settings for a deck typed out outside CI, as NAME:VARIANT
VARIANTS = {
    "shunt": ("trap", FUNCTIONAL.replace("cshunt=1e-17", "cshunt=1e-16"), None),
    "gear": ("gear", FUNCTIONAL, None),
    "tight": ("trap", FUNCTIONAL.replace("reltol=1e-4", "reltol=1e-5"), None),
    "chg": ("trap", FUNCTIONAL + " chgtol=1e-13", None),
    "trtol28": ("trap", FUNCTIONAL.replace("trtol=14", "trtol=28"), None),
    "step1n": ("trap", FUNCTIONAL, "1n"),
}

# decks that switch to gear below 0.9 V: trapezoidal integration stopped the 0.85 V,
# 10 MHz checkerboard at its last read with the resized sense amplifier
LOW_SUPPLY_GEAR = ("checkerboard",)

# pins whose current the sleep_high bench measures through its sense sources
PINS = ["clk", "sleep", "reset_n", "en", "we"] + [f"a{b}" for b in range(4)] + [f"d{b}" for b in range(BITS)]


def level(bit):
    return "{vdd}" if bit else "0"


def change_time(k):
    # inputs of cycle k change one hold time after edge k - 1
    return f"{{{k - 0.5}*tp+{INPUT_SETTLE}-{SOURCE_EDGE}/2}}"


def ramp_end(k):
    return f"{{{k - 0.5}*tp+{INPUT_SETTLE}+{SOURCE_EDGE}/2}}"


def pwl(values):
    points = [f"0 {level(values[0])}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points.append(f"{change_time(k)} {level(values[k - 1])}")
            points.append(f"{ramp_end(k)} {level(values[k])}")
    return "pwl(" + " ".join(points) + ")"


def clock_pwl(cycles, rest=0):
    # a stopped clock rests at the level rest, reached at the edge it skips
    points = ["0 0"]
    high = False
    for k, cycle in enumerate(cycles):
        if not cycle.clock and (high or not rest):
            continue
        points.append(f"{{{k + 0.5}*tp-{SOURCE_EDGE}/2}} 0")
        points.append(f"{{{k + 0.5}*tp+{SOURCE_EDGE}/2}} {{vdd}}")
        high = not cycle.clock
        if high:
            continue
        points.append(f"{{{k + 1}*tp-{SOURCE_EDGE}/2}} {{vdd}}")
        points.append(f"{{{k + 1}*tp+{SOURCE_EDGE}/2}} 0")
    return "pwl(" + " ".join(points) + ")"


def carried(cycles):
    # address and data hold their last value through idle cycles
    address, data = 0, 0
    rows = []
    for cycle in cycles:
        if cycle.en:
            address = cycle.address
            if cycle.we:
                data = cycle.data
        rows.append((address, data))
    return rows


def instances():
    """arbos_top's instance lines with its ports and inner nets as deck nets.

    The deck holds the periphery and the array as two cells of its own, so that the
    extracted array takes the place of arbos_array and its nodes are reached from the deck.
    """
    lines = TOP.read_text().splitlines()
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    rename = {port: port.lower() for port in ports}
    rename["VSS"] = "0"
    out = []
    for line in lines:
        if line.startswith("x"):
            words = line.split()
            nets = [rename.get(net, net.lower()) for net in words[1:-1]]
            out.append(wrap(" ".join([words[0], *nets, words[-1]])))
    return out


def instance_lines(path, cell):
    """Instance lines of cell in a netlist, as lists of words."""
    found = [line.split() for line in Path(path).read_text().splitlines()
             if line.startswith("x") and line.split()[-1] == cell]
    if not found:
        raise ValueError(f"{path} has no instance of {cell}")
    return found


def sequencer_presets():
    """.ic lines that put the synthesised sequencer's flops in the awake state.

    The kit's sg13g2_dfrbp_1 stores its state on net5 (Q follows it, Q_N is its
    complement) and net2 in its slave latch, which holds while CLK is low.
    """
    lines, found = [], set()
    for words in instance_lines(SEQUENCER, "sg13g2_dfrbp_1"):
        name, q, q_n = words[0].lower(), words[1], words[2]
        if q in AWAKE_STATE:
            register, stored = q, AWAKE_STATE[q]
        elif q_n in AWAKE_STATE:
            register, stored = q_n, 1 - AWAKE_STATE[q_n]
        else:
            raise ValueError(f"{SEQUENCER}: flop {name} drives no register of the awake state")
        found.add(register)
        lines.append(f".ic v(xdut.xseq.{name}.net5)={level(stored)} v(xdut.xseq.{name}.net2)={level(1 - stored)}")
    missing = set(AWAKE_STATE) - found
    if missing:
        raise ValueError(f"{SEQUENCER}: no flop for {', '.join(sorted(missing))}")
    return lines


def periphery_presets(first):
    """.ic lines for the periphery's latches in the awake state.

    The input flops' slaves hold the pins' values at time zero, EN's holds 0 so
    that no access is under way, and every sense amplifier's output latch is
    cleared, as after wake-up. A latch left to the operating point can settle at
    its midpoint.
    """
    lines = []
    for words in instance_lines(PERIPHERY, "arbos_inreg"):
        name, pin, out = words[0].lower(), words[1].lower(), words[2].lower()
        stored = first.get(pin, 0)
        lines.append(f".ic v(xdut.{name}.s1)={level(1 - stored)} v(xdut.{out})={level(stored)}")
    for words in instance_lines(PERIPHERY, "arbos_senseamp"):
        name, out = words[0].lower(), words[5].lower()
        lines.append(f".ic v(xdut.{out})=0 v(xdut.{name}.qb)={{vdd}}")
    return lines


def reset_source(seq):
    pulses = [(k, c.reset) for k, c in enumerate(seq.cycles) if c.reset is not None]
    if not seq.awake:
        if pulses:
            raise ValueError(f"{seq.name}: a reset pulse in a sequence that starts in reset")
        return ["* reset released a quarter period before edge 0",
                f"vrst reset_src 0 pwl(0 0 {{0.25*tp}} 0 {{0.25*tp+{SOURCE_EDGE}}} {{vdd}})"]
    if not pulses:
        return ["* reset never asserted", "vrst reset_src 0 {vdd}"]
    points = ["0 {vdd}"]
    for k, after in pulses:
        fall = f"{k + 0.5}*tp+{after}n"
        rise = f"{fall}+{RESET_WIDTH}"
        points += [f"{{{fall}}} {{vdd}}", f"{{{fall}+{SOURCE_EDGE}}} 0",
                   f"{{{rise}}} 0", f"{{{rise}+{SOURCE_EDGE}}} {{vdd}}"]
    return ["* reset asserted while awake", wrap(f"vrst reset_src 0 pwl({' '.join(points)})")]


def deck(name, variant=None):
    seq = sequence(name)
    cycles = seq.cycles

    def pin(net):
        return f"{net}_drv" if seq.pin_current else net

    held = carried(cycles)
    inputs = {
        "sleep": [c.sleep for c in cycles],
        "en": [c.en for c in cycles],
        "we": [c.we for c in cycles],
    }
    for bit in range(4):
        inputs[f"a{bit}"] = [(a >> bit) & 1 for a, _ in held]
    for bit in range(BITS):
        inputs[f"d{bit}"] = [(d >> bit) & 1 for _, d in held]

    lines = [
        f"{name}: {TITLES[name]}",
        "* typed out by bench/gen_macro.py from bench/sequences.py; edit those, not this deck",
        ".include netlist/arbos_periph.sp",
        ".param tp = {period_ns*1n}",
        "",
        "* supplies, the bench drivers have their own",
        "vdd vdd 0 {vdd}",
        "vseq vddseq 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        *reset_source(seq),
        f"xbrst {pin('reset_n')} reset_src vbench 0 sg13g2_buf_4",
        "",
        "* clock",
        wrap(f"vclk clk_src 0 {clock_pwl(cycles, seq.clock_rest)}"),
        f"xbclk {pin('clk')} clk_src vbench 0 sg13g2_buf_8",
        "",
        "* inputs, changed exactly one hold time after the edge",
    ]
    for net, values in inputs.items():
        lines.append(wrap(f"v{net} {net}_src 0 {pwl(values)}"))
        lines.append(f"xb{net} {pin(net)} {net}_src vbench 0 sg13g2_buf_4")
    lines.append("")
    if seq.pin_current:
        lines.append("* sense sources between each driver and its pin, so the drivers' own")
        lines.append("* leakage is not counted")
        for net in PINS:
            lines.append(f"vpin_{net} {net} {net}_drv 0")
        lines.append("")
    lines.append("* each Q drives a standard-cell input and wire")
    for bit in range(BITS):
        lines.append(f"xlq{bit} qload{bit} q{bit} vdd 0 sg13g2_inv_1")
        lines.append(f"xwq{bit} q{bit} 0 cparasitic c={Q_WIRE_FF}f")
    lines.append("")
    lines.append("* the macro as arbos_top joins it: periphery and cell array")
    lines += instances()
    lines.append("")

    lines.append("* stored pattern and starting state")
    for row in range(WORDS):
        word = seq.cells[row]
        for column in range(BITS):
            bit = (word >> column) & 1
            cell = f"xarr.xc{row}_{column}"
            lines.append(f".ic v({cell}.q)={level(bit)} v({cell}.qb)={level(1 - bit)}")
    lines.append(".ic " + " ".join(f"v(xarr.vddc{c})={{vdd}}" for c in range(BITS)))
    if seq.awake:
        lines.append("")
        lines.append("* awake: VDDP up, sequencer after READY, periphery latches as after wake-up")
        lines.append(".ic v(xdut.vddp)={vdd}")
        lines += sequencer_presets()
        lines += periphery_presets({net: values[0] for net, values in inputs.items()})
    else:
        lines.append(".ic v(xdut.vddp)=0")
    lines.append("")

    saved = ["v(clk)", "v(sleep)", "v(ready)"] + [f"v(q{b})" for b in range(BITS)]
    if name in ACCESS_BENCHES:
        saved += ["v(xdut.sae)", "v(xdut.pre_n)", "v(xdut.vddp)"]
        saved += [f"v(wl{r})" for r in range(WORDS)]
        saved += [f"v(bl{c})" for c in range(BITS)]
        saved += [f"v(blb{c})" for c in range(BITS)]
    if name == "checkerboard":
        # the collapse that the macro reaches in each write
        saved += [f"v(xarr.vddc{c})" for c in range(BITS)]
    if name == "wake":
        # the header's steps, for the datasheet's wake-up plot
        saved += ["v(xdut.iso)"] + [f"v(xdut.hdr_n{k})" for k in range(4)]
    if seq.pin_current:
        saved += ["v(xdut.vddp)"] + [f"i(vpin_{net})" for net in PINS]
    saved += ["i(vdd)", "i(vseq)"]
    saved += [f"v(xarr.xc{r}_{c}.q)" for r, c in PRESET_CHECK]

    method, tolerance, step = VARIANTS[variant] if variant else SETTINGS[name]
    # a variant without its own step limit keeps the deck's
    step = step or SETTINGS[name][2]
    low_supply = []
    if name in LOW_SUPPLY_GEAR:
        low_supply = ["if supply < 0.9", "  option method=gear", "end"]
    stop = f"{{{len(cycles) + 0.2}*tp}}"
    lines += [
        f".csparam tstop = {stop}",
        *([".csparam tmax = {tp/20}"] if step == PERIOD_STEP else []),
        ".csparam supply = {vdd}",
        "* KLU takes half the time of the default solver here",
        f".options klu method={method} {tolerance}",
        ".control",
        *[f"save {' '.join(saved[i:i + 8])}" for i in range(0, len(saved), 8)],
        *low_supply,
        f"tran 20p $&tstop 0 {step}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata macro.dat " + " ".join(saved),
        "echo \"$&supply\" > supply.txt",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    # an optional folder to write to, for the comparison with the committed decks, and
    # optional decks to write there in place of the CI's
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).parent
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or SEQUENCES:
        name, _, variant = name.partition(":")
        stem = f"{name}_{variant}" if variant else name
        (folder / f"{stem}.sp").write_text(deck(name, variant or None))


if __name__ == "__main__":
    main(sys.argv)
