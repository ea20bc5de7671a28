import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import pathruns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
PS = 1e-12
NS = 1e-9
EDGE = pathruns.edge_time(1)
needs_kit = pytest.mark.skipif("PDK_ROOT" not in os.environ, reason="the decks take their drivers from the kit")


def ramp(time, points):
    """Piecewise-linear waveform through (s, V) points, held flat outside them."""
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def rising(t50, width, vdd=VDD):
    # a linear 0 to vdd ramp of the given full width, centred on t50
    return [(t50 - width / 2, 0.0), (t50 + width / 2, vdd)]


def falling(t50, width, vdd=VDD):
    return [(t50 - width / 2, vdd), (t50 + width / 2, 0.0)]


# made-up control deck: CLK at 30 ps after the source edge, WL0 at 0.85 ns, SAE at 1.2 ns

def control_wave(clock=EDGE + 30 * PS, word_line=0.85 * NS, sense=1.2 * NS, pre_n_high_at_edge=False):
    time = np.arange(0.0, pathruns.control_stop() + 5 * PS, 5 * PS)
    first = pathruns.edge_time(0) + 30 * PS
    clk = ramp(time, [(0, 0)] + rising(first, 40 * PS) + falling(first + pathruns.PERIOD / 2, 40 * PS)
               + rising(clock, 40 * PS))
    pre_n = ramp(time, [(0, 0)] + rising(clock + 0.3 * NS, 100 * PS))
    if pre_n_high_at_edge:
        pre_n = np.full_like(time, VDD)
    wave = {
        "time": time,
        "v(clk)": clk,
        "v(wl0)": ramp(time, [(0, 0)] + rising(clock + word_line, 200 * PS) + falling(clock + 1.6 * NS, 200 * PS)),
        "v(sae)": ramp(time, [(0, 0)] + rising(clock + sense, 100 * PS)),
        "v(pre_n)": pre_n,
        "v(xc0.q)": np.zeros_like(time),
        "v(xc1.q)": np.full_like(time, VDD),
    }
    return wave


def test_control_figures():
    figures, clock = pathruns.measure_control(control_wave(), VDD, EDGE)
    assert clock == pytest.approx(EDGE + 30 * PS, abs=0.01 * PS)
    assert figures["clock_to_wl"] == pytest.approx(0.85 * NS, abs=0.01 * PS)
    assert figures["clock_to_sae"] == pytest.approx(1.2 * NS, abs=0.01 * PS)
    # 10% to 90% of a linear 200 ps ramp
    assert figures["wl_rise"] == pytest.approx(160 * PS, abs=0.01 * PS)


def test_control_takes_the_edge_of_the_read():
    # edge 0 and its fall come first, and only the crossing near the read's edge counts
    figures, clock = pathruns.measure_control(control_wave(clock=EDGE + 80 * PS), VDD, EDGE)
    assert clock == pytest.approx(EDGE + 80 * PS, abs=0.01 * PS)


def test_word_line_that_never_rises_fails():
    wave = control_wave()
    wave["v(wl0)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="WL0 does not rise"):
        pathruns.measure_control(wave, VDD, EDGE)


def test_word_line_short_of_90_percent_fails():
    wave = control_wave()
    wave["v(wl0)"] = 0.85 * wave["v(wl0)"]
    with pytest.raises(ValueError, match="WL0 does not rise through 1.08"):
        pathruns.measure_control(wave, VDD, EDGE)


def test_sense_enable_that_never_rises_fails():
    wave = control_wave()
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="SAE does not rise"):
        pathruns.measure_control(wave, VDD, EDGE)


def test_clock_that_never_rises_fails():
    wave = control_wave()
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="CLK does not rise"):
        pathruns.measure_control(wave, VDD, EDGE)


def test_unfinished_cycle_before_the_read_fails():
    with pytest.raises(ValueError, match="has not ended"):
        pathruns.measure_control(control_wave(pre_n_high_at_edge=True), VDD, EDGE)


# made-up column deck: WL0 at 1 ns, BL falling at 2.5 V/ns from there, SAE 0.35 ns later

def column_wave(rate=2.5e9, q_falls=True, q_start=VDD, stop=6 * NS):
    time = np.arange(0.0, stop, 5 * PS)
    word_line, sense = 1.0 * NS, 1.35 * NS
    bl = VDD - rate * np.clip(time - word_line, 0, None)
    q = ramp(time, [(0, q_start)] + (falling(sense + 0.32 * NS, 40 * PS, q_start) if q_falls else []))
    return {
        "time": time,
        "v(wl0)": ramp(time, [(0, 0)] + rising(word_line, 150 * PS)),
        "v(sae)": ramp(time, [(0, 0)] + rising(sense, 100 * PS)),
        "v(pre_n)": np.full_like(time, VDD),
        "v(bl)": np.clip(bl, 0, None),
        "v(blb)": np.full_like(time, VDD),
        "v(q0)": q,
        "v(xc0.q)": np.zeros_like(time),
        "v(xc1.q)": np.full_like(time, VDD),
    }


def test_column_figures():
    figures = pathruns.measure_column(column_wave(), VDD)
    assert figures["split_at_sae"] == pytest.approx(0.875, abs=1e-9)
    assert figures["discharge_rate"] == pytest.approx(2.5e9, rel=1e-9)
    assert figures["sae_to_q"] == pytest.approx(0.32 * NS, abs=0.01 * PS)


def test_output_that_never_falls_fails():
    with pytest.raises(ValueError, match="Q0 does not fall"):
        pathruns.measure_column(column_wave(q_falls=False), VDD)


def test_output_already_low_fails():
    with pytest.raises(ValueError, match="already low"):
        pathruns.measure_column(column_wave(q_start=0.0), VDD)


def test_bit_line_that_does_not_fall_fails():
    with pytest.raises(ValueError, match="did not fall below BLB"):
        pathruns.measure_column(column_wave(rate=0.0), VDD)


def test_run_ending_before_the_crossing_fails():
    with pytest.raises(ValueError, match="Q0 does not fall"):
        pathruns.measure_column(column_wave(stop=1.6 * NS), VDD)


def test_preset_that_missed_fails():
    wave = column_wave()
    wave["v(xc1.q)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(ValueError, match="xc1.q starts at 0.600 V"):
        pathruns.check_presets(wave, {"xc1.q": VDD}, VDD)


# waveform files

def write_wrdata(path, wave, names):
    rows = [" ".join(["time", *names])]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(wave["time"], *[wave[n] for n in names])]
    path.write_text("\n".join(rows) + "\n")


def test_control_file_is_read(tmp_path):
    write_wrdata(tmp_path / "control.dat", control_wave(), pathruns.CONTROL_SAVED)
    wave = pathruns.read_run(tmp_path / "control.dat", pathruns.CONTROL_SAVED, pathruns.control_stop())
    figures, _ = pathruns.measure_control(wave, VDD, EDGE)
    assert figures["clock_to_sae"] == pytest.approx(1.2 * NS, abs=0.01 * PS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pathruns.read_run(tmp_path / "control.dat", pathruns.CONTROL_SAVED, pathruns.control_stop())


@pytest.mark.parametrize("case", ["empty.dat", "single_text.dat", "pathruns_garbled.dat", "pathruns_short_row.dat"])
def test_garbled_file_fails(case):
    with pytest.raises(ValueError):
        pathruns.read_run(CASES / case, pathruns.CONTROL_SAVED, 1 * NS)


def test_file_without_a_saved_node_fails(tmp_path):
    write_wrdata(tmp_path / "control.dat", control_wave(), pathruns.CONTROL_SAVED[:-1])
    with pytest.raises(ValueError, match=r"no column named v\(xc1.q\)"):
        pathruns.read_run(tmp_path / "control.dat", pathruns.CONTROL_SAVED, pathruns.control_stop())


def test_truncated_run_fails(tmp_path):
    wave = control_wave()
    keep = wave["time"] < pathruns.control_stop() - 1 * NS
    write_wrdata(tmp_path / "control.dat", {k: v[keep] for k, v in wave.items()}, pathruns.CONTROL_SAVED)
    with pytest.raises(ValueError, match="stopped"):
        pathruns.read_run(tmp_path / "control.dat", pathruns.CONTROL_SAVED, pathruns.control_stop())


def test_log_with_a_lost_preset_fails(tmp_path):
    log = "Note: ok\nWarning : IC on non-existent node - xsa.q, ignored\n"
    with pytest.raises(RuntimeError, match="non-existent node"):
        pathruns.check_log(log, tmp_path)


def test_log_with_an_error_fails(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        pathruns.check_log("Error: unknown subckt: x1 a b nokit_inv\n", tmp_path)


# deck text

def test_replay_starts_at_zero_and_keeps_the_shape():
    wave = control_wave()
    start = EDGE + 30 * PS - pathruns.LEAD
    points = pathruns.replay(wave, "v(wl0)", start, pathruns.control_stop())
    times = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    half = pathruns.crossings(times, volts, VDD / 2, True)
    assert half[0] == pytest.approx(pathruns.LEAD + 0.85 * NS, abs=0.01 * PS)


def test_pwl_refuses_times_out_of_order():
    with pytest.raises(ValueError, match="strictly increasing"):
        pathruns.pwl([(0.0, 0.0), (1 * NS, VDD), (1 * NS, 0.0)])


def test_inputs_change_one_hold_time_after_the_edge():
    points = pathruns.input_points([1, 0, 1], VDD)
    middles = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
    assert middles == pytest.approx([pathruns.edge_time(k) + 0.3 * NS for k in (0, 1)], abs=1e-18)


@needs_kit
def test_control_deck_sets_its_own_supply(tmp_path):
    text = pathruns.control_deck(0.95, tmp_path / "header.spice", ROOT / "netlist" / "arbos_inreg.sp")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert "vdd vdd 0 0.95\n" in text and "{vdd}" not in text
    assert len(re.findall(r"^xc\d+ bl blb wl0 vdd vdd 0 arbos_bitcell$", text, re.M)) == 16
    assert len(re.findall(r"^xsa\d+ .* arbos_senseamp$", text, re.M)) == 16
    assert len(re.findall(r"^xpc\d+ .* arbos_precharge$", text, re.M)) == 16
    assert len(re.findall(r"^xr\w+ .* arbos_inreg$", text, re.M)) == 6
    # the data flops' clock devices, 16 times the width of one flop's
    assert "xlck0 vddp ck vddp vddp sg13_lv_pmos w=9.6u l=0.13u" in text


def test_bad_supply_fails(tmp_path):
    with pytest.raises(ValueError, match="not a supply"):
        pathruns.run_supply(12.0, tmp_path, "header.spice", "cells.spice")


# as signoff runs it, with a stand-in for ngspice

FAKE_NGSPICE = '''#!{python}
import sys
from pathlib import Path
sys.path.insert(0, {tests!r})
import test_pathruns as t
deck = sys.argv[-1]
mode = {mode!r}
if mode == "fail":
    sys.exit(1)
if mode == "lost_preset":
    print("Warning : IC on non-existent node - xc0.q, ignored")
if mode == "silent":
    sys.exit(0)
if deck == "control.sp":
    t.write_wrdata(Path("control.dat"), t.control_wave(), t.pathruns.CONTROL_SAVED)
else:
    stop = float(Path(deck).read_text().split("tran 2p ")[1].split("p")[0]) * 1e-12
    wave = t.column_wave(stop=stop + 20e-12)
    t.write_wrdata(Path("column.dat"), wave, t.pathruns.COLUMN_SAVED)
'''


def command(tmp_path, mode):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, tests=str(ROOT / "tests"), mode=mode))
    fake.chmod(0o755)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(PATH=f"{tools}:{env['PATH']}", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(ROOT / "netlist" / "arbos_inreg.sp"),
               PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "model/pathruns.py", "1.2"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@needs_kit
def test_figures_come_through_both_decks(tmp_path):
    done = command(tmp_path, "ok")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["clock_to_wl_ns_1v20"]) == pytest.approx(0.85, abs=1e-4)
    assert float(figures["clock_to_sae_ns_1v20"]) == pytest.approx(1.2, abs=1e-4)
    assert float(figures["wl_rise_ps_1v20"]) == pytest.approx(160, abs=0.1)
    assert float(figures["split_at_sae_mv_1v20"]) == pytest.approx(875, abs=0.1)
    assert float(figures["discharge_rate_mv_per_ns_1v20"]) == pytest.approx(2500, abs=0.1)
    assert float(figures["sae_to_q_ns_1v20"]) == pytest.approx(0.32, abs=1e-4)
    assert float(figures["access_ns_1v20"]) == pytest.approx(1.52, abs=1e-4)

    # the column deck's word line is the control deck's, shifted to start LEAD before the clock
    deck = (tmp_path / "vdd_1.20" / "column" / "column.sp").read_text()
    source = re.search(r"^vwl0 wl0 0 pwl\((.*?)\)", deck, re.M | re.S).group(1).replace("\n+", " ").split()
    times = np.array([float(value.rstrip("p")) * PS for value in source[0::2]])
    volts = np.array([float(value) for value in source[1::2]])
    half = pathruns.crossings(times, volts, VDD / 2, True)
    assert half[0] == pytest.approx(pathruns.LEAD + 0.85 * NS, abs=0.01 * PS)


@needs_kit
@pytest.mark.parametrize("mode", ["fail", "silent", "lost_preset"])
def test_failed_simulation_exits_nonzero(tmp_path, mode):
    done = command(tmp_path, mode)
    assert done.returncode != 0
    assert done.stdout == ""
    assert (tmp_path / "vdd_1.20" / "control" / "control.sp").is_file()
