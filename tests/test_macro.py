import contextlib
import io
import math
import os
import re
import subprocess
import sys

import pytest

from macro_ideal import (BITS, FAST, MASK, PERIOD, PERIOD_NS, PINS, ROOT, VDD, IdealMacro, Wave, macro,
                         saved_names)

NS = 1e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$")

COMMON = ["bit_errors", "bits_compared", "min_split_mv", "min_overlap_ps", "sae_errors",
          "q_write_changes"]
NAMES = {
    "checkerboard": COMMON + ["vddc_write_min_v", "vddc_write_max_v"],
    "access": COMMON + ["t_access_ns", "t_ready_ns", "vddp_edge4_pct"],
    "wake": COMMON + ["t_ready_ns", "vddp_edge4_pct", "q_entry_changes", "q_before_first_read"],
    "active": COMMON + ["i_active_ua", "i_vdd_ua", "i_vddseq_ua"],
    "sleep": ["i_sleep_ua", "i_sleep_seq_ua"],
    "sleep_high": ["i_sleep_ua", "i_sleep_seq_ua", "i_pins_ua", "i_vdd_pins_ua", "vddp_v"],
}

# release to READY of the ideal wake-up: five edges, less the input delay, plus READY's own
T_READY_NS = 100.25


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = float(match[2])
    return figures


@pytest.fixture
def environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PERIOD_NS", PERIOD_NS)
    monkeypatch.delenv("SIGNOFF_period_ns", raising=False)
    return tmp_path


@pytest.fixture
def figures(environment):
    def run(ideal, waves=None, **options):
        ideal.write(environment, waves, **options)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            macro.main(["macro.py", ideal.bench])
        return parse(out.getvalue())
    return run


@pytest.fixture
def fails(environment):
    def run(bench):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), pytest.raises((Exception, SystemExit)) as error:
            macro.main(["macro.py", bench])
        if isinstance(error.value, SystemExit):
            assert error.value.code not in (0, None)
        assert out.getvalue() == ""
        return error.value
    return run


def late_everywhere(ideal, delay):
    for k in ideal.reads():
        for bit in range(BITS):
            ideal.q_delay[(k, bit)] = delay


# clean runs

@pytest.mark.parametrize("bench", ["checkerboard", "access", "wake", "active"])
def test_clean_run(figures, bench):
    ideal = IdealMacro(bench)
    result = figures(ideal)
    assert set(result) == set(NAMES[bench])
    assert result["bit_errors"] == 0
    assert result["bits_compared"] == 16 * len(ideal.reads())
    assert result["min_split_mv"] == pytest.approx(150, abs=0.1)
    assert result["min_overlap_ps"] == pytest.approx(150, abs=0.5)
    assert result["sae_errors"] == 0
    assert result["q_write_changes"] == 0


def test_clean_access_time(figures):
    result = figures(IdealMacro("access"))
    assert result["bits_compared"] == 96
    assert result["t_access_ns"] == pytest.approx(2.0, abs=0.01)


def test_clean_wake(figures):
    result = figures(IdealMacro("wake"))
    assert result["bits_compared"] == 528
    assert result["t_ready_ns"] == pytest.approx(T_READY_NS, abs=0.01)
    assert result["vddp_edge4_pct"] == pytest.approx(97.0, abs=0.01)
    assert result["q_entry_changes"] == 0
    assert result["q_before_first_read"] == 0


# bit errors

@pytest.mark.parametrize("read, bit", [(0, 0), (2, 7), (3, 15), (5, 9)])
def test_one_wrong_bit(figures, read, bit):
    ideal = IdealMacro("access")
    ideal.q_wrong.add((ideal.reads()[read], bit))
    assert figures(ideal)["bit_errors"] == 1


def test_wrong_bit_on_the_entry_edge(figures):
    ideal = IdealMacro("wake")
    ideal.q_wrong.add((ideal.reads()[-1], 4))
    assert figures(ideal)["bit_errors"] == 1


def test_wrong_bits_add_up(figures):
    ideal = IdealMacro("checkerboard")
    first, last = ideal.reads()[0], ideal.reads()[-1]
    ideal.q_wrong |= {(first, 1), (first, 14), (last, 6)}
    result = figures(ideal)
    assert result["bit_errors"] == 3
    assert result["bits_compared"] == 512


def test_word_settling_after_the_sample_is_wrong(figures):
    # sampled 0.1 ns before the next edge
    ideal = IdealMacro("access")
    k = ideal.reads()[2]
    for bit in range(BITS):
        ideal.q_delay[(k, bit)] = PERIOD - 0.05 * NS
    assert figures(ideal)["bit_errors"] == 16


def test_word_settling_before_the_sample_is_right(figures):
    ideal = IdealMacro("access")
    k = ideal.reads()[2]
    for bit in range(BITS):
        ideal.q_delay[(k, bit)] = PERIOD - 0.15 * NS
    result = figures(ideal)
    assert result["bit_errors"] == 0
    assert result["t_access_ns"] == pytest.approx(19.85, abs=0.01)


def test_one_late_bit_is_one_error(figures):
    ideal = IdealMacro("access")
    ideal.q_delay[(ideal.reads()[1], 3)] = PERIOD - 0.05 * NS
    assert figures(ideal)["bit_errors"] == 1


# access time

@pytest.mark.parametrize("delay", [1.5, 2.0, 3.7])
def test_access_time_is_the_delay(figures, delay):
    ideal = IdealMacro("access")
    late_everywhere(ideal, delay * NS)
    assert figures(ideal)["t_access_ns"] == pytest.approx(delay, abs=0.01)


@pytest.mark.parametrize("read, bit", [(0, 0), (0, 15), (2, 8), (5, 0), (5, 15)])
def test_latest_bit_sets_access_time(figures, read, bit):
    ideal = IdealMacro("access")
    ideal.q_delay[(ideal.reads()[read], bit)] = 2.6 * NS
    assert figures(ideal)["t_access_ns"] == pytest.approx(2.6, abs=0.01)


@pytest.mark.parametrize("early, late", [((0, 3), (5, 12)), ((5, 12), (0, 3)), ((1, 15), (1, 0)),
                                         ((1, 0), (1, 15))])
def test_worst_read_wins_in_either_order(figures, early, late):
    ideal = IdealMacro("access")
    reads = ideal.reads()
    ideal.q_delay[(reads[early[0]], early[1])] = 2.4 * NS
    ideal.q_delay[(reads[late[0]], late[1])] = 2.9 * NS
    assert figures(ideal)["t_access_ns"] == pytest.approx(2.9, abs=0.01)


def test_bit_that_never_arrives_has_no_access_time(figures):
    ideal = IdealMacro("access")
    ideal.q_wrong.add((ideal.reads()[4], 5))
    assert figures(ideal)["t_access_ns"] == math.inf


def test_bit_arriving_after_the_next_edge_has_no_access_time(figures):
    ideal = IdealMacro("access")
    ideal.q_delay[(ideal.reads()[0], 5)] = PERIOD + 1 * NS
    result = figures(ideal)
    assert result["t_access_ns"] == math.inf
    assert result["bit_errors"] == 1


def test_every_access_read_toggles_every_bit():
    ideal = IdealMacro("access")
    word = 0
    for k in ideal.reads():
        expect = ideal.cycles[k].expect
        assert expect ^ word == MASK, f"read at cycle {k}"
        word = expect


# bit-line split

@pytest.mark.parametrize("read, column", [(0, 0), (0, 9), (1, 15), (1, 4)])
def test_split_is_taken_when_sense_fires(figures, read, column):
    # read 0 holds ones and read 1 zeros, so both bit lines are covered
    ideal = IdealMacro("access")
    ideal.split[(ideal.reads()[read], column)] = 0.12
    assert figures(ideal)["min_split_mv"] == pytest.approx(120, abs=0.1)


def test_smallest_column_wins(figures):
    ideal = IdealMacro("access")
    reads = ideal.reads()
    ideal.split[(reads[0], 3)] = 0.13
    ideal.split[(reads[4], 11)] = 0.11
    ideal.split[(reads[4], 12)] = 0.14
    assert figures(ideal)["min_split_mv"] == pytest.approx(110, abs=0.1)


@pytest.mark.parametrize("read", [0, 1])
def test_split_the_wrong_way_is_negative(figures, read):
    ideal = IdealMacro("access")
    ideal.split[(ideal.reads()[read], 6)] = -0.04
    assert figures(ideal)["min_split_mv"] == pytest.approx(-40, abs=0.1)


def test_read_without_sense_has_no_split(figures):
    ideal = IdealMacro("access")
    ideal.sae_missing.add(ideal.reads()[2])
    assert figures(ideal)["min_split_mv"] == -math.inf


# precharge and word-line overlap

@pytest.mark.parametrize("start, end, expected", [
    ((1, 90), None, 90),
    (None, (1, 70), 70),
    ((0, 90), (2, 120), 90),
    ((2, 120), (0, 90), 90),
    ((3, 80), (3, 60), 60),
    ((3, 60), (3, 80), 60),
])
def test_overlap_is_the_smaller_gap(figures, start, end, expected):
    # the first number of each pair counts accesses, writes and reads alike
    ideal = IdealMacro("access")
    accesses = sorted(ideal.reads() + ideal.writes())
    if start:
        ideal.start_gap[accesses[start[0]]] = start[1] * 1e-12
    if end:
        ideal.end_gap[accesses[end[0]]] = end[1] * 1e-12
    assert figures(ideal)["min_overlap_ps"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("which", ["start", "end"])
def test_word_line_outside_precharge_off_fails(figures, which):
    ideal = IdealMacro("access")
    getattr(ideal, f"{which}_gap")[ideal.reads()[1]] = -50e-12
    assert figures(ideal)["min_overlap_ps"] < 0


def test_access_without_word_line_fails(figures):
    ideal = IdealMacro("access")
    waves = ideal.build()
    waves["v(wl15)"] = Wave(0.0)
    assert figures(ideal, waves)["min_overlap_ps"] == -math.inf


# sense enable

def add_sense_pulse(waves, ideal, k):
    # after the falling edge, so it is clear of the read's own pulse
    start = ideal.edge(k) + 0.5 * PERIOD + 2 * NS
    waves["v(xdut.sae)"].pulse(start, start + 1 * NS, VDD)


def test_sense_on_a_write_counts(figures):
    ideal = IdealMacro("access")
    waves = ideal.build()
    add_sense_pulse(waves, ideal, ideal.writes()[1])
    assert figures(ideal, waves)["sae_errors"] == 1


def test_missing_sense_on_a_read_counts(figures):
    ideal = IdealMacro("access")
    ideal.sae_missing.add(ideal.reads()[4])
    assert figures(ideal)["sae_errors"] == 1


def test_second_sense_on_a_read_counts(figures):
    ideal = IdealMacro("access")
    waves = ideal.build()
    add_sense_pulse(waves, ideal, ideal.reads()[0])
    assert figures(ideal, waves)["sae_errors"] == 1


def test_sense_on_an_idle_cycle_counts(figures):
    ideal = IdealMacro("access")
    waves = ideal.build()
    add_sense_pulse(waves, ideal, 3)
    assert figures(ideal, waves)["sae_errors"] == 1


def test_sense_errors_add_up(figures):
    ideal = IdealMacro("checkerboard")
    ideal.sae_missing.add(ideal.reads()[7])
    waves = ideal.build()
    add_sense_pulse(waves, ideal, ideal.writes()[20])
    assert figures(ideal, waves)["sae_errors"] == 2


# Q during writes

def test_q_glitch_in_a_write_counts_both_edges(figures):
    ideal = IdealMacro("access")
    waves = ideal.build()
    k = ideal.writes()[2]
    assert ideal.cycles[k - 1].expect == MASK
    waves["v(q3)"].pulse(ideal.edge(k) + 3 * NS, ideal.edge(k) + 3.5 * NS, 0.0, back=VDD)
    assert figures(ideal, waves)["q_write_changes"] == 2


def test_q_edge_in_a_write_counts(figures):
    ideal = IdealMacro("active")
    waves = ideal.build()
    k = ideal.writes()[3]
    bit = next(b for b in range(BITS) if ideal.cycles[k - 1].expect >> b & 1)
    waves[f"v(q{bit})"].edge(ideal.edge(k) + 5 * NS, 0.0)
    assert figures(ideal, waves)["q_write_changes"] == 1


def test_q_edges_in_reads_do_not_count(figures):
    ideal = IdealMacro("access")
    late_everywhere(ideal, 9 * NS)
    assert figures(ideal)["q_write_changes"] == 0


# wake-up

@pytest.mark.parametrize("first, second", [(3, 0), (0, 3), (2, 5), (5, 2)])
def test_ready_time_takes_the_worse_release(figures, first, second):
    ideal = IdealMacro("wake")
    ideal.ready_late = {0: first * NS, 1: second * NS}
    result = figures(ideal)
    assert result["t_ready_ns"] == pytest.approx(T_READY_NS + max(first, second), abs=0.01)


@pytest.mark.parametrize("never", [{1}, {0, 1}])
def test_ready_that_never_rises_is_infinite(figures, never):
    ideal = IdealMacro("wake")
    ideal.ready_never = never
    assert figures(ideal)["t_ready_ns"] == math.inf


def test_ready_missing_after_the_first_release_fails(figures):
    # the rise after the second release is the first one found
    ideal = IdealMacro("wake")
    ideal.ready_never = {0}
    assert figures(ideal)["t_ready_ns"] > 6 * PERIOD / NS


def test_runt_on_ready_is_not_the_ready_time(figures):
    ideal = IdealMacro("wake")
    ideal.ready_late = {0: 5 * NS}
    waves = ideal.build()
    release = ideal.edge(0) + 0.25 * NS
    waves["v(ready)"].pulse(release + 30 * NS, release + 31 * NS, VDD)
    assert figures(ideal, waves)["t_ready_ns"] >= T_READY_NS + 5 - 0.01


def test_sleep_that_never_falls_raises(environment, fails):
    ideal = IdealMacro("wake")
    waves = ideal.build()
    waves["v(sleep)"] = Wave(VDD)
    ideal.write(environment, waves)
    fails("wake")


@pytest.mark.parametrize("first, second, expected", [(0.93, 0.97, 93), (0.97, 0.94, 94)])
def test_vddp_at_edge_4_takes_the_lower_wake_up(figures, first, second, expected):
    ideal = IdealMacro("wake")
    ideal.vddp_edge4 = {0: first, 1: second}
    assert figures(ideal)["vddp_edge4_pct"] == pytest.approx(expected, abs=0.01)


# Q on sleep entry and after wake-up

def entry_words(ideal):
    # Q at each entry: the last read before it
    words, word = [], 0
    for k, cycle in enumerate(ideal.cycles):
        if k > 0 and cycle.sleep and not ideal.cycles[k - 1].sleep:
            words.append(cycle.expect if cycle.expect is not None else word)
        if cycle.expect is not None:
            word = cycle.expect
    return words


@pytest.mark.parametrize("early", [{0}, {1}, {0, 1}])
def test_q_cleared_before_iso_counts_every_falling_bit(figures, early):
    ideal = IdealMacro("wake")
    ideal.q_clear_early = early
    words = entry_words(ideal)
    assert len(words) == 2 and words[0] != words[1]
    expected = sum(bin(words[entry]).count("1") for entry in early)
    assert expected > 0
    assert figures(ideal)["q_entry_changes"] == expected


def test_q_glitch_before_iso_counts(figures):
    ideal = IdealMacro("wake")
    waves = ideal.build()
    entry = next(k for k in range(1, len(ideal.cycles))
                 if ideal.cycles[k].sleep and not ideal.cycles[k - 1].sleep)
    assert ideal.cycles[entry - 1].expect >> 2 & 1
    start = ideal.edge(entry + 1) + 1 * NS
    waves["v(q2)"].pulse(start, start + 1 * NS, 0.0, back=VDD)
    assert figures(ideal, waves)["q_entry_changes"] == 2


def test_q_edges_after_iso_do_not_count(figures):
    # the clear through ISO itself falls after ISO has risen
    ideal = IdealMacro("wake")
    assert figures(ideal)["q_entry_changes"] == 0


def test_iso_that_never_rises_is_infinite(figures):
    ideal = IdealMacro("wake")
    waves = ideal.build()
    waves["v(xdut.iso)"] = Wave(0.0)
    assert figures(ideal, waves)["q_entry_changes"] == math.inf


@pytest.mark.parametrize("stuck, expected", [({(0, 3)}, 1), ({(1, 3)}, 1), ({(0, 3), (1, 3), (1, 9)}, 3),
                                             ({(1, 15), (0, 0)}, 2)])
def test_q_before_the_first_read_counts_bits(figures, stuck, expected):
    ideal = IdealMacro("wake")
    ideal.q_after_wake = stuck
    assert figures(ideal)["q_before_first_read"] == expected


def test_q_pulse_inside_the_window_counts(figures):
    ideal = IdealMacro("wake")
    waves = ideal.build()
    release = ideal.edge(0) + 0.25 * NS
    ready = release + 100 * NS
    waves["v(q11)"].pulse(ready + 5 * NS, ready + 6 * NS, VDD)
    assert figures(ideal, waves)["q_before_first_read"] == 1


def test_q_before_ready_does_not_count(figures):
    ideal = IdealMacro("wake")
    waves = ideal.build()
    release = ideal.edge(0) + 0.25 * NS
    waves["v(q11)"].pulse(release + 30 * NS, release + 31 * NS, VDD)
    assert figures(ideal, waves)["q_before_first_read"] == 0


def test_no_ready_means_no_check(figures):
    ideal = IdealMacro("wake")
    ideal.ready_never = {1}
    assert figures(ideal)["q_before_first_read"] == math.inf


# supply current

def test_sleep_current(figures):
    ideal = IdealMacro("sleep")
    waves = ideal.build()
    waves["i(vdd)"] = Wave(-10e-6)
    waves["i(vseq)"] = Wave(-1.5e-6)
    result = figures(ideal, waves)
    assert set(result) == set(NAMES["sleep"])
    assert result["i_sleep_ua"] == pytest.approx(10, rel=1e-3)
    assert result["i_sleep_seq_ua"] == pytest.approx(1.5, rel=1e-3)


def test_sleep_current_averages_the_last_five_cycles(figures):
    ideal = IdealMacro("sleep")
    waves = ideal.build()
    stop = ideal.stop()

    # a burst before the window, and 100 uA for 10 ns inside it
    waves["i(vdd)"] = Wave(-10e-6)
    waves["i(vdd)"].segment(stop - 5 * PERIOD, stop - 5 * PERIOD + FAST, -10e-6)
    waves["i(vdd)"].pulse(2 * PERIOD, 2.5 * PERIOD, -2e-3, back=-10e-6)
    waves["i(vdd)"].pulse(stop - 3 * PERIOD, stop - 3 * PERIOD + 10 * NS, -110e-6, back=-10e-6)
    result = figures(ideal, waves)
    assert result["i_sleep_ua"] == pytest.approx(10 + 100 * 10 * NS / (5 * PERIOD), rel=1e-3)


def test_sleep_with_pins_high(figures):
    ideal = IdealMacro("sleep_high")
    waves = ideal.build()
    waves["i(vdd)"] = Wave(-0.5e-6)
    waves["v(xdut.vddp)"] = Wave(0.03)
    # one pin takes current back, which lowers the total
    waves["i(vpin_d7)"] = Wave(40e-9)
    result = figures(ideal, waves)
    assert set(result) == set(NAMES["sleep_high"])
    pins = (len(PINS) - 1) * 0.01 - 0.04
    assert result["i_pins_ua"] == pytest.approx(pins, rel=1e-3)
    assert result["i_vdd_pins_ua"] == pytest.approx(0.5 + pins, rel=1e-3)
    assert result["i_sleep_ua"] == pytest.approx(0.5, rel=1e-3)
    assert result["vddp_v"] == pytest.approx(0.03, abs=1e-6)


def test_vddp_is_taken_at_the_end(figures):
    ideal = IdealMacro("sleep_high")
    waves = ideal.build()
    waves["v(xdut.vddp)"] = Wave(0.0)
    waves["v(xdut.vddp)"].segment(10 * NS, 150 * NS, 1.1)
    assert figures(ideal, waves)["vddp_v"] == pytest.approx(1.1, abs=1e-6)


def test_active_current_window(figures):
    ideal = IdealMacro("active")
    waves = ideal.build()
    last = len(ideal.cycles) - 1

    # 5 mA in the settling write before the window, 1 mA more for 2 ns inside it
    waves["i(vdd)"] = Wave(-50e-6)
    settle, inside = last - 18, last - 10
    assert ideal.cycles[settle].we and ideal.cycles[settle].en
    waves["i(vdd)"].pulse(ideal.edge(settle) + 1 * NS, ideal.edge(settle) + 3 * NS, -5e-3, back=-50e-6)
    waves["i(vdd)"].pulse(ideal.edge(inside) + 1 * NS, ideal.edge(inside) + 3 * NS, -1.05e-3, back=-50e-6)
    waves["i(vseq)"] = Wave(-2e-6)
    result = figures(ideal, waves)
    window = ideal.edge(last) - ideal.edge(last - 16)
    extra = 1e3 * 2 * NS / window
    assert result["i_vdd_ua"] == pytest.approx(50 + extra, rel=1e-3)
    assert result["i_vddseq_ua"] == pytest.approx(2, rel=1e-3)
    assert result["i_active_ua"] == pytest.approx(52 + extra, rel=1e-3)


# runs that cannot be judged

@pytest.mark.parametrize("bench", ["access", "sleep"])
def test_missing_waveforms(environment, fails, bench):
    (environment / "supply.txt").write_text("1.2\n")
    assert isinstance(fails(bench), FileNotFoundError)


@pytest.mark.parametrize("bench", ["access", "sleep"])
def test_missing_supply(environment, fails, bench):
    IdealMacro(bench).write(environment)
    (environment / "supply.txt").unlink()
    assert isinstance(fails(bench), FileNotFoundError)


@pytest.mark.parametrize("text", ["", "\n", "1.2 1.2\n", "vdd\n", "1.2V\n"])
def test_garbled_supply(environment, fails, text):
    IdealMacro("access").write(environment)
    (environment / "supply.txt").write_text(text)
    fails("access")


@pytest.mark.parametrize("bench", ["access", "wake", "sleep"])
def test_missing_period(environment, monkeypatch, fails, bench):
    IdealMacro(bench).write(environment)
    monkeypatch.delenv("SIGNOFF_PERIOD_NS")
    fails(bench)




@pytest.mark.parametrize("bench, period", [
    ("access", "0"), ("access", "-20"), ("access", "nan"), ("access", "inf"), ("access", ""),
    ("access", "20ns"), ("access", "2e-8"), ("wake", "0"), ("wake", "nan"),
    ("sleep", "0"),
    ("sleep", "-20"), ("sleep", "nan"), ("sleep", "inf"),
    ("sleep", "2e-8"),
])
def test_bad_period(environment, monkeypatch, fails, bench, period):
    IdealMacro(bench).write(environment)
    monkeypatch.setenv("SIGNOFF_PERIOD_NS", period)
    fails(bench)


def test_period_under_its_parameter_name(environment, monkeypatch, figures):
    monkeypatch.delenv("SIGNOFF_PERIOD_NS")
    monkeypatch.setenv("SIGNOFF_period_ns", PERIOD_NS)
    assert figures(IdealMacro("access"))["t_access_ns"] == pytest.approx(2.0, abs=0.01)


def test_missing_run_folder(environment, monkeypatch, fails):
    IdealMacro("access").write(environment)
    monkeypatch.delenv("SIGNOFF_DIR")
    fails("access")


@pytest.mark.parametrize("bench, cycles", [("access", -3), ("access", 0.05), ("wake", -20),
                                           ("sleep", 0.05), ("sleep", -1)])
def test_truncated_run(environment, fails, bench, cycles):
    ideal = IdealMacro(bench)
    ideal.write(environment, stop=(len(ideal.cycles) + cycles) * PERIOD)
    assert "stopped" in str(fails(bench))


@pytest.mark.parametrize("bench, name", [
    ("access", "v(clk)"), ("access", "v(ready)"), ("access", "v(q15)"), ("access", "v(xdut.sae)"),
    ("access", "v(xdut.pre_n)"), ("access", "v(wl15)"), ("access", "v(blb15)"),
    ("access", "i(vdd)"), ("wake", "v(sleep)"), ("wake", "v(xdut.vddp)"), ("active", "i(vseq)"),
    ("sleep", "i(vdd)"), ("sleep", "v(q0)"), ("wake", "v(xdut.iso)"), ("sleep_high", "i(vpin_d15)"),
    ("sleep_high", "i(vpin_clk)"), ("sleep_high", "v(xdut.vddp)"),
])
def test_missing_vector(environment, fails, bench, name):
    ideal = IdealMacro(bench)
    ideal.write(environment, names=[n for n in saved_names(bench) if n != name])
    assert name in str(fails(bench))


# the .ic presets must have reached the array

def test_preset_under_the_schematic_name_is_read(environment, figures):
    ideal = IdealMacro("sleep")
    waves = ideal.build()
    names = saved_names("sleep")
    renamed = [n.replace("_q)", ".q)") if n.startswith("v(xarr.") else n for n in names]
    for old, new in zip(names, renamed):
        waves[new] = waves[old]
    assert "i_sleep_ua" in figures(ideal, waves, names=renamed)


def test_preset_column_missing_fails(environment, fails):
    ideal = IdealMacro("sleep")
    ideal.write(environment, names=[n for n in saved_names("sleep") if n != "v(xarr.xc3_3_q)"])
    assert "cell 3,3" in str(fails("sleep"))


@pytest.mark.parametrize("bench", ["checkerboard", "sleep"])
def test_cell_not_at_its_preset_fails(environment, fails, bench):
    ideal = IdealMacro(bench)
    waves = ideal.build()
    stored = ideal.cells[5] >> 5 & 1
    waves["v(xarr.xc5_5_q)"] = Wave(VDD * (1 - stored))
    ideal.write(environment, waves=waves)
    assert "did not reach the array" in str(fails(bench))


# collapse reached in the writes

@pytest.mark.parametrize("deep, shallow", [(3, -2), (-2, 3)])
def test_vddc_deepest_and_shallowest_write(environment, figures, deep, shallow):
    ideal = IdealMacro("checkerboard")
    writes = ideal.writes()
    ideal.vddc_low = {writes[deep]: 0.5 * VDD, writes[shallow]: 0.8 * VDD}
    result = figures(ideal)
    assert result["vddc_write_min_v"] == pytest.approx(0.5 * VDD, abs=1e-6)
    assert result["vddc_write_max_v"] == pytest.approx(0.8 * VDD, abs=1e-6)
    listed = (environment / "vddc_writes.txt").read_text().splitlines()
    assert len(listed) == len(writes)
    assert listed[deep] == f"cycle {writes[deep]} lowest VDDC {0.5 * VDD:.4f} V"


def test_vddc_column_missing_fails(environment, fails):
    ideal = IdealMacro("checkerboard")
    ideal.write(environment, names=[n for n in saved_names("checkerboard") if n != "v(xarr.vddc9)"])
    assert "vddc9" in str(fails("checkerboard"))


@pytest.mark.parametrize("bench", ["checkerboard", "active"])
@pytest.mark.parametrize("node", ["v(ready)", "v(xdut.vddp)"])
def test_awake_deck_that_starts_asleep_fails(environment, fails, bench, node):
    ideal = IdealMacro(bench)
    waves = ideal.build()
    waves[node] = Wave(0.0)
    waves[node].edge(15 * NS, VDD)
    ideal.write(environment, waves=waves)
    assert "awake state" in str(fails(bench))


# the .ic sets time zero, so only edge 0 is judged
@pytest.mark.parametrize("node", ["v(ready)", "v(xdut.vddp)"])
def test_awake_deck_judged_at_edge_0(environment, figures, node):
    ideal = IdealMacro("checkerboard")
    waves = ideal.build()
    waves[node] = Wave(0.0)
    waves[node].edge(2 * NS, VDD)
    assert figures(ideal, waves)["bit_errors"] == 0


def test_awake_deck_whose_ready_falls_fails(environment, fails):
    ideal = IdealMacro("checkerboard")
    waves = ideal.build()
    waves["v(ready)"] = Wave(VDD)
    waves["v(ready)"].edge(300 * NS, 0.0)
    waves["v(ready)"].edge(320 * NS, VDD)
    ideal.write(environment, waves=waves)
    assert "READY falls" in str(fails("checkerboard"))


@pytest.mark.parametrize("value", ["nan", "1.2x"])
def test_garbled_waveforms(environment, fails, value):
    ideal = IdealMacro("access")
    ideal.write(environment)
    path = environment / "macro.dat"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[5] = value
    lines[40] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails("access")


@pytest.mark.parametrize("argv", [["macro.py"], ["macro.py", "read"],
                                  ["macro.py", "access", "wake"]])
def test_usage(environment, argv):
    IdealMacro("access").write(environment)
    with pytest.raises(SystemExit) as error:
        macro.main(argv)
    assert error.value.code not in (0, None)


# as signoff runs it

def post(folder, bench, period=PERIOD_NS):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder))
    if period is not None:
        env.update(SIGNOFF_PERIOD_NS=period)
    return subprocess.run([sys.executable, "bench/macro.py", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    IdealMacro("access").write(tmp_path)
    done = post(tmp_path, "access")
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)
    assert set(result) == set(NAMES["access"])
    assert result["t_access_ns"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("missing", ["macro.dat", "supply.txt", "period"])
def test_post_script_exits_nonzero(tmp_path, missing):
    IdealMacro("wake").write(tmp_path)
    if missing != "period":
        (tmp_path / missing).unlink()
    done = post(tmp_path, "wake", period=None if missing == "period" else PERIOD_NS)
    assert done.returncode != 0
    assert done.stdout == ""


# RESET_N while awake, outside CI

def test_reset_awake_clean(environment, figures):
    result = figures(IdealMacro("reset_awake"))
    assert result == {"reset_in_write_other_errors": 0, "reset_in_write_word5_state": 0,
                      "reset_in_read_other_errors": 0, "reset_in_read_word5_state": 0}
    listed = (environment / "words_after_reset.txt").read_text().splitlines()
    assert len(listed) == 32


def test_reset_awake_counts_each_phase(environment, figures):
    ideal = IdealMacro("reset_awake")
    pulses = [k for k, c in enumerate(ideal.cycles) if c.reset is not None]
    after_write = [k for k in ideal.reads() if pulses[0] < k < pulses[1]]
    after_read = [k for k in ideal.reads() if k > pulses[1]]
    ideal.q_wrong = {(after_write[2], 3), (after_read[7], 0), (after_read[7], 1)}
    word5 = next(k for k in after_write if ideal.cycles[k].address == 5)
    ideal.q_wrong |= {(word5, bit) for bit in range(BITS)}
    result = figures(ideal)
    assert result["reset_in_write_other_errors"] == 1
    assert result["reset_in_read_other_errors"] == 2
    assert result["reset_in_write_word5_state"] == 1
    assert result["reset_in_read_word5_state"] == 0


# long checkerboard, outside CI

def test_long_checkerboard_clean(environment, figures):
    result = figures(IdealMacro("long_checkerboard"))
    assert set(result) == set(COMMON)
    assert result["bit_errors"] == 0
    assert result["bits_compared"] == 64 * BITS
