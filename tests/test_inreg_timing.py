import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("inreg_timing", ROOT / "bench" / "inreg_timing.py")
timing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(timing)

VDD = 1.2
PS = 1e-12
NS = 1e-9
RAMP = 40 * PS
KEYS = [(key, test.name) for key in timing.PINS for test in timing.TESTS]


# a flop with a known window, seen through the search

def ideal_run(boundary, skew=7 * PS, t_cq=0.4 * NS, calls=None):
    def run(offsets):
        if calls is not None:
            calls.append(offsets)
        result = {}
        for key, name in KEYS:
            offset = offsets[key][name]
            passed = offset >= boundary[(key, name)]
            result[(key, name)] = (t_cq if passed else math.inf, offset + skew)
        return result
    return run


def test_search_finds_a_known_window():
    boundary = {k: (index % 7 - 3) * 0.11 * NS for index, k in enumerate(KEYS)}
    found = timing.search(ideal_run(boundary))
    for k in KEYS:
        assert found[k][0] == pytest.approx(boundary[k] + 7 * PS, abs=2.5 * PS), k
        assert found[k][1] == pytest.approx(0.4 * NS)


def test_search_bisects_every_key_in_the_same_runs():
    calls = []
    timing.search(ideal_run({k: 0.2 * NS for k in KEYS}, calls=calls))
    assert len(calls) == timing.STEPS + 2


def test_push_out_counts_as_a_failure():
    # passes below the boundary only with a clock-to-Q 20% late
    def run(offsets):
        return {k: (0.4 * NS if offsets[k[0]][k[1]] >= 0.3 * NS else
                    0.48 * NS if offsets[k[0]][k[1]] >= -0.2 * NS else math.inf,
                    offsets[k[0]][k[1]]) for k in KEYS}
    found = timing.search(run)
    assert all(found[k][0] == pytest.approx(0.3 * NS, abs=2.5 * PS) for k in KEYS)


@pytest.mark.parametrize("first, second", [(0.25, 0.05), (0.05, 0.25)])
def test_figures_take_the_worse_direction(first, second):
    found = {k: (0.0, 0.5 * NS) for k in KEYS}
    found[("d", "hold_rise")] = (first * NS, 0.5 * NS)
    found[("d", "hold_fall")] = (second * NS, 0.62 * NS)
    found[("en", "setup_fall")] = (0.31 * NS, 0.5 * NS)
    result = timing.figures(found)
    assert result["hold_d_ns"] == pytest.approx(0.25)
    assert result["hold_ns"] == pytest.approx(0.25)
    assert result["hold_a_ns"] == pytest.approx(0.0)
    assert result["setup_en_ns"] == pytest.approx(0.31)
    assert result["setup_ns"] == pytest.approx(0.31)
    assert result["clk_to_q_ns"] == pytest.approx(0.62)


def test_negative_hold_is_kept():
    found = {k: (-0.12 * NS, 0.5 * NS) for k in KEYS}
    assert timing.figures(found)["hold_ns"] == pytest.approx(-0.12)


def test_no_pass_at_the_relaxed_end_fails():
    boundary = {k: 0.1 * NS for k in KEYS}
    boundary[("we", "setup_fall")] = 2 * NS
    with pytest.raises(ValueError, match="no pass"):
        timing.search(ideal_run(boundary))


def test_pass_at_the_tight_end_fails():
    boundary = {k: 0.1 * NS for k in KEYS}
    boundary[("a", "hold_rise")] = -3 * NS
    with pytest.raises(ValueError, match="bracket"):
        timing.search(ideal_run(boundary))


def test_failed_simulation_stops_the_search():
    def run(offsets):
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        timing.search(run)


# waveforms of one run, as ngspice writes them

def ramp(times, levels, start):
    # piecewise-linear level with a ramp centred on each time
    points = [(0.0, start)]
    for t, level in zip(times, levels):
        points += [(t - RAMP / 2, points[-1][1]), (t + RAMP / 2, level)]
    return points


def write_run(path, skew=10 * PS, t_cq=0.45 * NS, glitch=None, stop=timing.STOP):
    half = timing.PERIOD / 2
    clock = [t + skew for k in range(8) for t in (timing.edge_time(k), timing.edge_time(k) + half)]
    waves = {"v(clk)": ramp(clock, [VDD, 0] * 8, 0)}
    offsets = {"setup_rise": 0.3 * NS, "setup_fall": 0.2 * NS, "hold_rise": 0.15 * NS, "hold_fall": -0.05 * NS}
    changes = timing.data_changes(offsets)
    captured = [0, 1, 1, 0, 1, 0, 0, 1]
    for pin, out in timing.PINS.values():
        waves[f"v({pin})"] = ramp(changes, [VDD if i % 2 == 0 else 0 for i in range(8)], 0)
        q_times, q_levels, level = [], [], 0
        for k, value in enumerate(captured):
            if value != level:
                q_times.append(timing.edge_time(k) + skew + t_cq)
                q_levels.append(VDD * value)
                level = value
        if glitch == pin:
            # the hold_rise edge takes the new data late in the cycle
            q_times.append(timing.edge_time(5) + skew + 1.2 * NS)
            q_levels.append(VDD)
            q_times.append(timing.edge_time(6) + skew + t_cq)
            q_levels.append(0)
            order = np.argsort(q_times)
            q_times, q_levels = list(np.array(q_times)[order]), list(np.array(q_levels)[order])
        waves[f"v({out})"] = ramp(q_times, q_levels, 0)
    names = ["v(clk)"] + [f"v({n})" for pair in timing.PINS.values() for n in pair]
    grid = [np.arange(0, stop, 50 * PS), [stop]] + [np.array([t for t, _ in waves[n]]) for n in names]
    time = np.unique(np.round(np.concatenate(grid), 14))
    time = time[time <= stop]
    table = [time] + [np.interp(time, *zip(*waves[n])) for n in names]
    rows = [" ".join(["time", *names])] + [" ".join(f"{v:.9e}" for v in row) for row in np.transpose(table)]
    path.write_text("\n".join(rows) + "\n")
    return offsets


def test_clean_run_is_read(tmp_path):
    offsets = write_run(tmp_path / "timing.dat")
    result = timing.read_run(tmp_path / "timing.dat", VDD)
    for key in timing.PINS:
        for name, offset in offsets.items():
            t_cq, pin_offset = result[(key, name)]
            assert t_cq == pytest.approx(0.45 * NS, abs=1 * PS)
            # the clock pin is 10 ps late, which lengthens setup and shortens hold
            late = 10 * PS if name.startswith("setup") else -10 * PS
            assert pin_offset == pytest.approx(offset + late, abs=1 * PS)


def test_glitch_fails_one_test(tmp_path):
    write_run(tmp_path / "timing.dat", glitch="d0")
    result = timing.read_run(tmp_path / "timing.dat", VDD)
    assert result[("d", "hold_rise")][0] == math.inf
    assert math.isfinite(result[("a", "hold_rise")][0])
    assert math.isfinite(result[("d", "hold_fall")][0])


def test_truncated_run_fails(tmp_path):
    write_run(tmp_path / "timing.dat", stop=timing.STOP - 1 * NS)
    with pytest.raises(ValueError, match="stopped"):
        timing.read_run(tmp_path / "timing.dat", VDD)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        timing.read_run(tmp_path / "timing.dat", VDD)


@pytest.mark.parametrize("case", ["empty.dat", "single_text.dat"])
def test_garbled_waveforms_fail(case):
    with pytest.raises(ValueError):
        timing.read_run(ROOT / "tests" / "cases" / case, VDD)


# as signoff runs it

def command(tmp_path, ngspice):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice + "\n")
    (tools / "ngspice").chmod(0o755)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(PATH=f"{tools}:{env['PATH']}", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(ROOT / "netlist" / "arbos_inreg.sp"))
    return subprocess.run([sys.executable, "bench/inreg_timing.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.skipif("PDK_ROOT" not in os.environ, reason="the deck takes its drivers from the kit")
@pytest.mark.parametrize("ngspice", ["exit 1", "exit 0", "echo 'time v(clk)' > timing.dat; exit 0"])
def test_failed_simulation_exits_nonzero(tmp_path, ngspice):
    done = command(tmp_path, ngspice)
    assert done.returncode != 0
    assert done.stdout == ""
    assert (tmp_path / "run00" / "timing.sp").is_file()


def test_deck_carries_each_offset():
    offsets = {key: {test.name: (index + 1) * 0.1 * NS for index, test in enumerate(timing.TESTS)}
               for key in timing.PINS}
    changes = timing.data_changes(offsets["a"])
    assert changes[0] == pytest.approx(timing.edge_time(1) - 0.1 * NS)
    assert changes[1] == pytest.approx(timing.edge_time(3) - 0.2 * NS)
    assert changes[4] == pytest.approx(timing.edge_time(5) + 0.3 * NS)
    assert changes[7] == pytest.approx(timing.edge_time(7) + 0.4 * NS)
    assert all(b > a for a, b in zip(changes, changes[1:]))
