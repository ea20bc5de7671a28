"""Figures of the whole-macro benches from the waveforms their decks write.

Run from the project root after the deck, with SIGNOFF_DIR set to its run folder:
    python3 bench/macro.py checkerboard|access|wake|active|sleep|sleep_high
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model.access import access_time, crossings, read_wrdata  # noqa: E402
from gen_macro import ACCESS_BENCHES, PINS, PRESET_CHECK  # noqa: E402
from sequences import BITS, EXTRA, SEQUENCES, WORDS, sequence  # noqa: E402

SAMPLE_BEFORE_EDGE = 0.1e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such run folder")
    return folder


def period_s():
    for name in ("SIGNOFF_PERIOD_NS", "SIGNOFF_period_ns"):
        if name in os.environ:
            period = float(os.environ[name])
            if not (math.isfinite(period) and 1 <= period <= 1000):
                raise ValueError(f"{name}={os.environ[name]} is not a clock period in ns")
            return period * 1e-9
    raise RuntimeError("the corner's period_ns is not in the environment")


def read_supply(folder):
    text = (folder / "supply.txt").read_text().split()
    if len(text) != 1:
        raise ValueError(f"{folder / 'supply.txt'}: expected one number, got {text!r}")
    return float(text[0])


def preset_columns(path):
    """The column of each checked cell's node q: xarr.xcR_C.q on the schematic array,
    xarr.xcR_C_q once signoff has put the extracted array in its place."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    header = lines[0].split() if lines else []
    columns = {}
    for row, column in PRESET_CHECK:
        names = [f"v(xarr.xc{row}_{column}.q)", f"v(xarr.xc{row}_{column}_q)"]
        found = [name for name in names if name in header]
        if len(found) != 1:
            raise ValueError(f"{path}: no single column for cell {row},{column} (looked for {' or '.join(names)})")
        columns[(row, column)] = found[0]
    return columns


class Run:
    def __init__(self, bench, folder=None):
        folder = Path(folder) if folder else run_folder()
        self.seq = sequence(bench)
        self.vdd = read_supply(folder)
        self.tp = period_s()
        names = ["v(clk)", "v(sleep)", "v(ready)"] + [f"v(q{b})" for b in range(BITS)]
        names += ["i(vdd)", "i(vseq)"]
        if bench in ACCESS_BENCHES:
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
        presets = preset_columns(folder / "macro.dat")
        self.wave = read_wrdata(folder / "macro.dat", names + list(presets.values()))
        self.time = self.wave["time"]
        if self.time[-1] < (len(self.seq.cycles) + 0.1) * self.tp:
            raise ValueError(f"the transient stopped at {self.time[-1]:.4g} s, before the sequence ended")
        self.check_presets(presets)
        if self.seq.awake:
            self.check_awake()

    # a preset that did not reach its cell leaves the cell where the operating point put it
    def check_presets(self, presets):
        for (row, column), name in presets.items():
            stored = (self.seq.cells[row] >> column) & 1
            start = float(self.wave[name][0])
            if abs(start - stored * self.vdd) > 0.1 * self.vdd:
                raise ValueError(f"cell {row},{column} starts at {start:.3f} V, not at its preset "
                                 f"{stored * self.vdd:.3f} V: the deck's .ic did not reach the array")

    # an awake deck whose presets missed would be asleep or have VDDP low at edge 0, or
    # drop READY later; time zero proves nothing, because the deck's .ic sets it
    def check_awake(self):
        first = self.edge(0)
        ready, vddp = self.at("v(ready)", first), self.at("v(xdut.vddp)", first)
        if ready < 0.9 * self.vdd or vddp < 0.95 * self.vdd:
            raise ValueError(f"the awake deck has READY at {ready:.3f} V and VDDP at {vddp:.3f} V at edge 0: "
                             "its .ic presets did not put the macro in the awake state")
        pulses = [k for k, c in enumerate(self.seq.cycles) if c.reset is not None]
        stop = self.edge(pulses[0]) if pulses else self.time[-1]
        mask = self.window(0, stop)
        falls = crossings(self.time[mask], self.wave["v(ready)"][mask], self.vdd / 2, False)
        if len(falls):
            raise ValueError(f"READY falls at {falls[0]:.4g} s in an awake run")

    def edge(self, k):
        return (k + 0.5) * self.tp

    def at(self, name, t):
        return float(np.interp(t, self.time, self.wave[name]))

    def window(self, start, stop):
        return (self.time >= start) & (self.time <= stop)

    def q_word(self, t):
        word = 0
        for bit in range(BITS):
            if self.at(f"v(q{bit})", t) > self.vdd / 2:
                word |= 1 << bit
        return word

    def reads(self):
        return [(k, c) for k, c in enumerate(self.seq.cycles) if c.expect is not None]

    def writes(self):
        return [(k, c) for k, c in enumerate(self.seq.cycles) if c.en and c.we]

    # read data at the edge after each read
    def bit_errors(self):
        errors = 0
        for k, cycle in self.reads():
            word = self.q_word(self.edge(k + 1) - SAMPLE_BEFORE_EDGE)
            errors += bin(word ^ cycle.expect).count("1")
        return errors, BITS * len(self.reads())

    def sae_rises(self, k):
        mask = self.window(self.edge(k), self.edge(k + 1))
        return len(crossings(self.time[mask], self.wave["v(xdut.sae)"][mask], self.vdd / 2, True))

    # SAE fires once per read and never on a write
    def sae_errors(self):
        errors = 0
        for k, cycle in enumerate(self.seq.cycles):
            if k + 1 >= len(self.seq.cycles):
                break
            expected = 1 if cycle.expect is not None else 0
            errors += abs(self.sae_rises(k) - expected)
        return errors

    # Q holds the last read through every write cycle
    def q_write_changes(self):
        changes = 0
        for k, _ in self.writes():
            mask = self.window(self.edge(k), self.edge(k + 1))
            for bit in range(BITS):
                for rising in (True, False):
                    changes += len(crossings(self.time[mask], self.wave[f"v(q{bit})"][mask],
                                             self.vdd / 2, rising))
        return changes

    # bit-line split, in the direction of the stored bit, when SAE fires
    def min_split_mv(self):
        smallest = math.inf
        for k, cycle in self.reads():
            mask = self.window(self.edge(k), self.edge(k + 1))
            fired = crossings(self.time[mask], self.wave["v(xdut.sae)"][mask], self.vdd / 2, True)
            if len(fired) == 0:
                return -math.inf
            for bit in range(BITS):
                split = self.at(f"v(bl{bit})", fired[0]) - self.at(f"v(blb{bit})", fired[0])
                if not (cycle.expect >> bit) & 1:
                    split = -split
                smallest = min(smallest, 1e3 * split)
        return smallest

    # words read after each RESET_N pulse: bit errors, and the state of the word that
    # the pulse cut (0 old data, 1 new data, -1 neither)
    def after_resets(self):
        pulses = [k for k, c in enumerate(self.seq.cycles) if c.reset is not None]
        results = []
        for index, pulse in enumerate(pulses):
            following = pulses[index + 1] if index + 1 < len(pulses) else len(self.seq.cycles)
            errors, states, listing = 0, [], []
            for k, cycle in self.reads():
                if not pulse < k < following:
                    continue
                word = self.q_word(self.edge(k + 1) - SAMPLE_BEFORE_EDGE)
                listing.append((cycle.address, word))
                if cycle.other is None:
                    errors += bin(word ^ cycle.expect).count("1")
                else:
                    states.append(0 if word == cycle.expect else 1 if word == cycle.other else -1)
            if not listing:
                raise ValueError(f"no read after the reset pulse of cycle {pulse}")
            results.append((pulse, errors, states, listing))
        return results

    # lowest cell supply over the 16 columns in each write cycle
    def vddc_lowest_by_write(self):
        lowest = np.min([self.wave[f"v(xarr.vddc{c})"] for c in range(BITS)], axis=0)
        by_write = []
        for k, _ in self.writes():
            mask = self.window(self.edge(k), self.edge(k + 1))
            if not np.any(mask):
                raise ValueError(f"no time point in write cycle {k}")
            by_write.append((k, float(np.min(lowest[mask]))))
        if not by_write:
            raise ValueError("the sequence has no write")
        return by_write

    # time between precharge off and the word line, on both edges of each access
    def min_overlap_ps(self):
        word_lines = np.max([self.wave[f"v(wl{r})"] for r in range(WORDS)], axis=0)
        pre_n = self.wave["v(xdut.pre_n)"]
        smallest = math.inf
        for k, cycle in enumerate(self.seq.cycles):
            if not cycle.en or k + 1 >= len(self.seq.cycles):
                continue
            mask = self.window(self.edge(k) - 0.25 * self.tp, self.edge(k + 1) - 0.05 * self.tp)
            t = self.time[mask]
            wl_up = crossings(t, word_lines[mask], 0.1 * self.vdd, True)
            wl_down = crossings(t, word_lines[mask], 0.1 * self.vdd, False)
            pre_off = crossings(t, pre_n[mask], 0.9 * self.vdd, True)
            pre_on = crossings(t, pre_n[mask], 0.9 * self.vdd, False)
            if len(wl_up) == 0:
                # an accepted access with no word line is a failure of its own
                if self.ready_at(self.edge(k)):
                    return -math.inf
                continue
            if len(pre_off) == 0 or len(wl_down) == 0:
                return -math.inf
            start = wl_up[0] - pre_off[pre_off <= wl_up[0]][-1] if np.any(pre_off <= wl_up[0]) else -math.inf
            later = pre_on[pre_on > wl_up[0]]
            end = later[0] - wl_down[-1] if len(later) else -math.inf
            smallest = min(smallest, 1e12 * start, 1e12 * end)
        return smallest

    def ready_at(self, t):
        return self.at("v(ready)", t) > self.vdd / 2

    # clock edge to the last toggling Q bit
    def t_access_ns(self):
        worst = 0.0
        toggled = 0
        for k, cycle in self.reads():
            mask = self.window(self.edge(k) - 0.1 * self.tp, self.edge(k + 1))
            before = self.q_word(self.edge(k))
            for bit in range(BITS):
                expected = (cycle.expect >> bit) & 1
                if (before >> bit) & 1 == expected:
                    continue
                toggled += 1
                delay = access_time(self.time[mask], self.wave["v(clk)"][mask],
                                    self.wave[f"v(q{bit})"][mask], self.vdd,
                                    self.edge(k) - 0.1 * self.tp, expected)
                worst = max(worst, delay)
        if toggled == 0:
            raise ValueError("no read toggled a Q bit, so no access time was measured")
        return 1e9 * worst

    # each SLEEP release, the next one, and the READY rises between them
    def releases(self):
        releases = crossings(self.time, self.wave["v(sleep)"], self.vdd / 2, False)
        ready = crossings(self.time, self.wave["v(ready)"], self.vdd / 2, True)
        if len(releases) == 0:
            raise ValueError("SLEEP never falls")
        for index, release in enumerate(releases):
            following = releases[index + 1] if index + 1 < len(releases) else math.inf
            yield release, following, ready[(ready > release) & (ready < following)]

    # sleep release to READY, for every release in the run
    def t_ready_ns(self):
        # a runt on READY is not the ready time: take its last rise before the next release
        worst = 0.0
        for release, _, rises in self.releases():
            worst = max(worst, rises[-1] - release if len(rises) else math.inf)
        return 1e9 * worst

    # VDDP at wake-up edge 4, in percent of VDD
    def vddp_edge4_pct(self):
        lowest = math.inf
        for k, cycle in enumerate(self.seq.cycles):
            if k > 0 and cycle.sleep == 0 and self.seq.cycles[k - 1].sleep == 1:
                lowest = min(lowest, 100 * self.at("v(xdut.vddp)", self.edge(k + 3)) / self.vdd)
        return lowest

    def entries(self):
        return [k for k, c in enumerate(self.seq.cycles)
                if k > 0 and c.clock and c.sleep == 1 and self.seq.cycles[k - 1].sleep == 0]

    def q_crossings(self, start, stop):
        mask = self.window(start, stop)
        count = 0
        for bit in range(BITS):
            for rising in (True, False):
                count += len(crossings(self.time[mask], self.wave[f"v(q{bit})"][mask], self.vdd / 2, rising))
        return count

    # Q edges from entry edge 2 until ISO rises, which gates Q to 0
    def q_entry_changes(self):
        changes = 0
        for k in self.entries():
            start = self.edge(k + 1)
            iso = crossings(self.time, self.wave["v(xdut.iso)"], self.vdd / 2, True)
            iso = iso[(iso > start) & (iso < self.edge(k + 3))]
            if len(iso) == 0:
                return math.inf
            changes += self.q_crossings(start, iso[0])
        return changes

    # Q bits at 1 between READY rising and the edge of the first read, after each wake-up
    def q_before_first_read(self):
        bits = 0
        for release, following, rises in self.releases():
            if len(rises) == 0:
                return math.inf
            first = [k for k, _ in self.reads() if rises[0] < self.edge(k) < following]
            if not first:
                raise ValueError(f"no read after the wake-up at {release:.4g} s")
            mask = self.window(rises[0], self.edge(first[0]))
            for bit in range(BITS):
                level = self.wave[f"v(q{bit})"]
                ends = [self.at(f"v(q{bit})", rises[0]), self.at(f"v(q{bit})", self.edge(first[0]))]
                if max([*level[mask], *ends]) > self.vdd / 2:
                    bits += 1
        return bits

    def mean_current_ua(self, names, start, stop):
        mask = self.window(start, stop)
        t = self.time[mask]
        if len(t) < 2:
            raise ValueError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
        total = -sum(self.wave[n][mask] for n in names)
        return 1e6 * np.trapezoid(total, t) / (t[-1] - t[0])


def main(argv):
    if len(argv) != 2 or argv[1] not in {**SEQUENCES, **EXTRA}:
        raise SystemExit(f"usage: macro.py {'|'.join([*SEQUENCES, *EXTRA])}")
    bench = argv[1]
    run = Run(bench)
    figures = {}

    if bench in ("checkerboard", "access", "wake", "active", "long_checkerboard"):
        figures["bit_errors"], figures["bits_compared"] = run.bit_errors()
        figures["min_split_mv"] = run.min_split_mv()
        figures["min_overlap_ps"] = run.min_overlap_ps()
        figures["sae_errors"] = run.sae_errors()
        figures["q_write_changes"] = run.q_write_changes()
    if bench == "checkerboard":
        # deepest and shallowest collapse over the writes; each write's own in a file
        by_write = run.vddc_lowest_by_write()
        (run_folder() / "vddc_writes.txt").write_text(
            "".join(f"cycle {k} lowest VDDC {level:.4f} V\n" for k, level in by_write))
        figures["vddc_write_min_v"] = min(level for _, level in by_write)
        figures["vddc_write_max_v"] = max(level for _, level in by_write)
    if bench == "reset_awake":
        results = run.after_resets()
        with open(run_folder() / "words_after_reset.txt", "w") as listing:
            for pulse, _, _, words in results:
                listing.writelines(f"reset in cycle {pulse}: word {a} reads {w:04x}\n" for a, w in words)
        for (pulse, errors, states, _), kind in zip(results, ("write", "read")):
            figures[f"reset_in_{kind}_other_errors"] = errors
            figures[f"reset_in_{kind}_word5_state"] = min(states) if states else math.nan
    if bench == "access":
        figures["t_access_ns"] = run.t_access_ns()
        figures["t_ready_ns"] = run.t_ready_ns()
        figures["vddp_edge4_pct"] = run.vddp_edge4_pct()
    if bench == "wake":
        figures["t_ready_ns"] = run.t_ready_ns()
        figures["vddp_edge4_pct"] = run.vddp_edge4_pct()
        figures["q_entry_changes"] = run.q_entry_changes()
        figures["q_before_first_read"] = run.q_before_first_read()
    if bench == "active":
        # the last 16 cycles alternate write and read
        last = len(run.seq.cycles) - 1
        start, stop = run.edge(last - 16), run.edge(last)
        figures["i_active_ua"] = run.mean_current_ua(["i(vdd)", "i(vseq)"], start, stop)
        figures["i_vdd_ua"] = run.mean_current_ua(["i(vdd)"], start, stop)
        figures["i_vddseq_ua"] = run.mean_current_ua(["i(vseq)"], start, stop)
        # the keepers' share of i_vdd was itemised on the schematic array only: extraction
        # renumbers the devices, so no probe reaches a keeper in the extracted array
    if bench in ("sleep", "sleep_high"):
        stop = run.time[-1]
        figures["i_sleep_ua"] = run.mean_current_ua(["i(vdd)"], stop - 5 * run.tp, stop)
        figures["i_sleep_seq_ua"] = run.mean_current_ua(["i(vseq)"], stop - 5 * run.tp, stop)
    if bench == "sleep_high":
        # pin currents from the sense sources, so the drivers' own leakage is left out
        pins = [f"i(vpin_{net})" for net in PINS]
        figures["i_pins_ua"] = run.mean_current_ua(pins, stop - 5 * run.tp, stop)
        figures["i_vdd_pins_ua"] = run.mean_current_ua(["i(vdd)", *pins], stop - 5 * run.tp, stop)
        figures["vddp_v"] = run.at("v(xdut.vddp)", stop)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
