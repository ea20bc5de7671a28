import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# bench/macro.py is a script, so it is loaded from its path
_spec = importlib.util.spec_from_file_location("macro", ROOT / "bench" / "macro.py")
macro = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(macro)

BITS = macro.BITS
PRESET_CHECK = macro.PRESET_CHECK
PINS = macro.PINS
WORDS = macro.WORDS
MASK = (1 << BITS) - 1

VDD = 1.2
PERIOD = 20e-9
PERIOD_NS = "20"

# ramps
EDGE = 100e-12
FAST = 40e-12
INPUT_SETTLE = 0.2e-9

# ideal timing after the rising edge
PRE_RISE = 0.25e-9
START_GAP = 150e-12
SAE_DELAY = 1.2e-9
Q_DELAY = 2.0e-9
READY_DELAY = 0.5e-9
ISO_DELAY = 0.4e-9
ISO_TO_Q = 0.1e-9
EARLY_CLEAR = 0.2e-9

# ideal timing after the falling edge
WRITE_WL_FALL = 0.2e-9
PRE_FALL = 0.6e-9
SAE_CLEAR = 0.4e-9

SPLIT = 0.15
V_COL = 0.65
VDDP_EDGE4 = 0.97
I_VDD = -10e-6
I_VSEQ = -1e-6
I_PIN = -10e-9


def saved_names(bench):
    names = ["v(clk)", "v(sleep)", "v(ready)"] + [f"v(q{b})" for b in range(BITS)]
    if bench not in ("sleep", "sleep_high"):
        names += ["v(xdut.sae)", "v(xdut.pre_n)", "v(xdut.vddp)"]
        names += [f"v(wl{r})" for r in range(WORDS)]
        names += [f"v(bl{c})" for c in range(BITS)]
        names += [f"v(blb{c})" for c in range(BITS)]
    if bench == "checkerboard":
        names += [f"v(xarr.vddc{c})" for c in range(BITS)]
    if bench == "wake":
        names += ["v(xdut.iso)"]
    if bench == "sleep_high":
        names += ["v(xdut.vddp)"] + [f"i(vpin_{net})" for net in PINS]
    names += ["i(vdd)", "i(vseq)"]
    # the checked cells, under the names of the extracted array
    names += [preset_name(row, column) for row, column in PRESET_CHECK]
    return names


def preset_name(row, column):
    return f"v(xarr.xc{row}_{column}_q)"


class Wave:
    """Piecewise-linear waveform made of ramps, which may be added in any order."""

    def __init__(self, start):
        self.start = start
        self.ramps = []

    def segment(self, begin, end, target):
        self.ramps.append((begin, end, target))

    def edge(self, cross, target, fraction=0.5, width=FAST):
        # fraction is the part of the swing done at the crossing time
        begin = cross - fraction * width
        self.segment(begin, begin + width, target)

    def pulse(self, start, stop, level, back=0.0, width=FAST):
        self.edge(start, level, width=width)
        self.edge(stop, back, width=width)

    def points(self):
        times, values = [0.0], [self.start]
        for begin, end, target in sorted(self.ramps):
            if begin <= times[-1]:
                raise ValueError(f"ramp at {begin:g} s overlaps the one before")
            times += [begin, end]
            values += [values[-1], target]
        return np.array(times), np.array(values)


class IdealMacro:
    """Waveforms of a macro that follows its sequence exactly, with faults set per cycle."""

    def __init__(self, bench, vdd=VDD, period=PERIOD):
        self.bench = bench
        self.vdd = vdd
        self.period = period
        sequence = macro.sequence(bench)
        self.cycles = sequence.cycles
        self.awake = sequence.awake
        self.cells = sequence.cells

        # faults, keyed by cycle or by release number
        self.q_delay = {}
        self.q_wrong = set()
        self.split = {}
        self.sae_missing = set()
        self.start_gap = {}
        self.end_gap = {}
        self.ready_late = {}
        self.ready_never = set()
        self.vddp_edge4 = {}
        self.q_clear_early = set()
        self.q_after_wake = set()
        self.vddc_low = {}

    def edge(self, k):
        return (k + 0.5) * self.period

    def reads(self):
        return [k for k, c in enumerate(self.cycles) if c.expect is not None]

    def writes(self):
        return [k for k, c in enumerate(self.cycles) if c.en and c.we]

    def stop(self):
        return (len(self.cycles) + 0.2) * self.period

    def build(self):
        vdd, tp = self.vdd, self.period
        clk = Wave(0.0)
        sleep = Wave(vdd * self.cycles[0].sleep)
        ready = Wave(vdd if self.awake else 0.0)
        q = [Wave(0.0) for _ in range(BITS)]
        sae = Wave(0.0)
        pre_n = Wave(0.0)
        vddp = Wave(vdd if self.awake else 0.0)
        iso = Wave(0.0 if self.awake else vdd)
        wl = [Wave(0.0) for _ in range(WORDS)]
        bl = [Wave(vdd) for _ in range(BITS)]
        vddc = [Wave(vdd) for _ in range(BITS)]
        blb = [Wave(vdd) for _ in range(BITS)]

        is_ready = self.awake
        powered = self.awake
        awake = asleep = 0
        release = releases = entries = 0
        isolated = not self.awake
        word = 0
        for k, cycle in enumerate(self.cycles):
            e = self.edge(k)
            if k > 0 and cycle.sleep != self.cycles[k - 1].sleep:
                sleep.edge(e - tp + INPUT_SETTLE + EDGE / 2, vdd * cycle.sleep, width=EDGE)
            if not cycle.clock:
                continue
            clk.pulse(e, e + tp / 2, vdd, width=EDGE)
            # an access cut by RESET_N is left out of the ideal macro
            accepted = cycle.en and is_ready and cycle.reset is None

            # sequencer
            if cycle.sleep:
                awake = 0
                asleep += 1
                if is_ready:
                    ready.edge(e + READY_DELAY, 0.0)
                    is_ready = False
                if asleep == 2 and not isolated and entries in self.q_clear_early:
                    # the old clear by PRE_HOLD, an edge before ISO
                    for bit in range(BITS):
                        if word >> bit & 1:
                            q[bit].edge(e + EARLY_CLEAR, 0.0)
                    word = 0
                if asleep == 3 and not isolated:
                    iso.edge(e + ISO_DELAY, vdd)
                    for bit in range(BITS):
                        if word >> bit & 1:
                            q[bit].edge(e + ISO_DELAY + ISO_TO_Q, 0.0)
                    word = 0
                    isolated = True
                    entries += 1
                if asleep == 4 and powered:
                    vddp.segment(e, e + 5e-9, 0.0)
                    powered = False
            else:
                asleep = 0
                awake += 1
                if awake == 1 and not powered:
                    level = self.vddp_edge4.get(releases, VDDP_EDGE4) * vdd
                    vddp.segment(e, e + 3 * tp, level)
                    vddp.segment(e + 3 * tp + FAST, e + 3 * tp + 1e-9, vdd)
                    powered = True
                    release = releases
                    releases += 1
                if awake == 4 and isolated:
                    iso.edge(e + ISO_DELAY, 0.0)
                    isolated = False
                if awake == 5 and not is_ready:
                    if release not in self.ready_never:
                        ready.edge(e + READY_DELAY + self.ready_late.get(release, 0.0), vdd)
                    is_ready = True
                    for bit in range(BITS):
                        if (release, bit) in self.q_after_wake:
                            q[bit].edge(e + READY_DELAY + 1e-9, vdd)
                            word |= 1 << bit

            if not accepted:
                continue

            # word line inside precharge off
            pre_off = e + PRE_RISE
            wl_on = pre_off + self.start_gap.get(k, START_GAP)
            if cycle.we:
                wl_off = e + tp / 2 + WRITE_WL_FALL
            else:
                wl_off = e + SAE_DELAY + 0.2e-9
            pre_on = e + tp / 2 + PRE_FALL
            if k in self.end_gap:
                wl_off = pre_on - self.end_gap[k]
            pre_n.edge(pre_off, vdd, fraction=0.9)
            pre_n.edge(pre_on, 0.0, fraction=0.1)
            wl[cycle.address].edge(wl_on, vdd, fraction=0.1)
            wl[cycle.address].edge(wl_off, 0.0, fraction=0.9)
            if cycle.we:
                # collapse from WL until the assist pulse ends, column k % 16 deepest
                for column in range(BITS):
                    low = self.vddc_low.get(k, V_COL * vdd) + (0.0 if column == k % BITS else 0.05)
                    vddc[column].pulse(wl_on, wl_on + 2e-9, low, back=vdd)
                continue

            # read: split, sense, output
            fire = e + SAE_DELAY
            if k not in self.sae_missing:
                sae.pulse(fire, e + tp / 2 + SAE_CLEAR, vdd)
            for column in range(BITS):
                split = self.split.get((k, column), SPLIT)
                stored = (cycle.expect >> column) & 1
                falling = blb if (stored == 1) == (split >= 0) else bl
                falling[column].segment(wl_on, fire, vdd - abs(split))
                falling[column].segment(fire + FAST, fire + 1e-9, vdd / 2)
                falling[column].segment(pre_on, pre_on + 0.3e-9, vdd)
            new = cycle.expect
            for bit in range(BITS):
                if (k, bit) in self.q_wrong:
                    new ^= 1 << bit
            for bit in range(BITS):
                if (new ^ word) >> bit & 1:
                    q[bit].edge(e + self.q_delay.get((k, bit), Q_DELAY), vdd * (new >> bit & 1))
            word = new

        waves = {"v(clk)": clk, "v(sleep)": sleep, "v(ready)": ready}
        waves.update({f"v(q{b})": q[b] for b in range(BITS)})
        waves.update({"v(xdut.sae)": sae, "v(xdut.pre_n)": pre_n, "v(xdut.vddp)": vddp})
        waves.update({f"v(wl{r})": wl[r] for r in range(WORDS)})
        waves.update({f"v(bl{c})": bl[c] for c in range(BITS)})
        waves.update({f"v(blb{c})": blb[c] for c in range(BITS)})
        waves["v(xdut.iso)"] = iso
        waves.update({f"v(xarr.vddc{c})": vddc[c] for c in range(BITS)})
        waves.update({"i(vdd)": Wave(I_VDD), "i(vseq)": Wave(I_VSEQ)})
        waves.update({f"i(vpin_{net})": Wave(I_PIN) for net in PINS})
        # the checked cells hold their preset from the start
        waves.update({preset_name(r, c): Wave(vdd * (self.cells[r] >> c & 1)) for r, c in PRESET_CHECK})
        return waves

    def write(self, folder, waves=None, names=None, stop=None, supply=None):
        waves = self.build() if waves is None else waves
        names = saved_names(self.bench) if names is None else names
        stop = self.stop() if stop is None else stop

        # coarse grid plus every corner, so linear interpolation is exact
        shapes = {name: waves[name].points() for name in names}
        grid = [np.arange(0.0, stop, self.period / 4), [stop]]
        grid += [times[times < stop] for times, _ in shapes.values()]

        # times on a 0.1 ps grid, which the 9 digits of wrdata keep apart
        time = np.unique(np.round(np.concatenate(grid), 13))
        table = [time] + [np.interp(time, *shapes[name]) for name in names]

        rows = [" " + "".join(f"{name:<17} " for name in ["time", *names])]
        rows += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.transpose(table)]
        folder = Path(folder)
        (folder / "macro.dat").write_text("\n".join(rows) + "\n")
        (folder / "supply.txt").write_text(f"{self.vdd if supply is None else supply}\n")
        return folder
