import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

_spec = importlib.util.spec_from_file_location("gen_macro", ROOT / "bench" / "gen_macro.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)

PERIOD = 20e-9
VDD = 1.2


def points(text):
    # pwl(...) with {expressions} of tp, vdd and engineering suffixes, evaluated
    body = re.search(r"pwl\((.*)\)", text.replace("\n+", " "), re.S).group(1)
    values = []
    for field in body.split():
        field = field.strip("{}")
        field = re.sub(r"(\d)n", r"\1e-9", field)
        field = re.sub(r"(\d)p", r"\1e-12", field)
        values.append(eval(field, {"tp": PERIOD, "vdd": VDD}))
    return list(zip(values[0::2], values[1::2]))


def crossing(pairs, level):
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - level) * (v1 - level) < 0:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError("no crossing")


def test_inputs_cross_half_supply_one_hold_time_after_the_edge():
    hold = float(gen.INPUT_SETTLE.rstrip("n")) * 1e-9
    for k in (1, 5, 12):
        pairs = points(gen.pwl([0] * k + [1]))
        assert crossing(pairs, VDD / 2) == pytest.approx((k - 0.5) * PERIOD + hold, abs=1e-15)


def test_clock_crosses_half_supply_at_the_edge():
    cycles = [gen.SEQUENCES["access"]().cycles[0]] * 3
    pairs = points(gen.clock_pwl(cycles))
    assert crossing(pairs, VDD / 2) == pytest.approx(0.5 * PERIOD, abs=1e-15)
    assert pairs[-1][1] == 0


def test_clock_stopped_high_rises_once_and_stays():
    cycles = gen.SEQUENCES["sleep_high"]().cycles
    pairs = points(gen.clock_pwl(cycles, rest=1))
    assert pairs[-1] == (pytest.approx(1.5 * PERIOD + 50e-12), VDD)
    rises = sum(1 for (_, a), (_, b) in zip(pairs, pairs[1:]) if a == 0 and b == VDD)
    assert rises == 2


def test_sleep_high_senses_every_pin_and_holds_it_high():
    deck = gen.deck("sleep_high")
    for net in gen.PINS:
        assert f"vpin_{net} {net} {net}_drv 0" in deck
        assert f"i(vpin_{net})" in deck
    for net in ["en", "we", "a0", "a3", "d0", "d15"]:
        assert re.search(rf"^v{net} {net}_src 0 pwl\(0 {{vdd}}\)$", deck, re.M), net
    assert "xdut vdd 0 vddseq clk en we a0" in deck


def test_other_decks_have_no_sense_sources():
    for name in ["checkerboard", "access", "wake", "active", "sleep"]:
        assert "vpin_" not in gen.deck(name)


def test_wake_deck_saves_iso():
    assert "v(xdut.iso)" in gen.deck("wake")


def test_decks_instance_the_array_as_arbos_top_joins_it():
    deck = gen.deck("access").replace("\n+ ", " ")
    top = (ROOT / "netlist" / "arbos_top.sp").read_text()
    assert ".include netlist/arbos_periph.sp" in deck
    assert "arbos_array.sp" not in deck
    for line in top.splitlines():
        if line.startswith("x"):
            words = line.split()
            nets = ["0" if n == "VSS" else n.lower() for n in words[1:-1]]
            assert " ".join([words[0], *nets, words[-1]]) in deck
    assert ".ic v(xarr.xc15_15.q)=" in deck
    assert "v(xarr.vddc15)={vdd}" in deck


def test_every_deck_saves_the_checked_cells():
    for name in gen.SEQUENCES:
        deck = gen.deck(name)
        for row, column in gen.PRESET_CHECK:
            assert f"v(xarr.xc{row}_{column}.q)" in deck.split("wrdata")[1]


# long checkerboard and trial settings, outside CI

def test_long_checkerboard_is_twice_the_checkerboard_in_both_orders():
    from sequences import sequence
    short, long = sequence("checkerboard"), sequence("long_checkerboard")
    accesses = [c for c in long.cycles if c.en]
    assert len(accesses) == 2 * sum(c.en for c in short.cycles)
    writes = [c.address for c in accesses if c.we]
    assert writes[:16] == list(range(16))
    assert writes[-16:] == list(range(15, -1, -1))


def test_long_checkerboard_flips_every_cell_on_each_write_pass():
    from sequences import sequence
    stored = list(sequence("long_checkerboard").cells)
    for cycle in sequence("long_checkerboard").cycles:
        if cycle.en and cycle.we:
            assert cycle.data != stored[cycle.address]
            stored[cycle.address] = cycle.data


def test_variant_changes_only_the_options_line():
    ci, shunt = gen.deck("checkerboard"), gen.deck("checkerboard", "shunt")
    changed = [(a, b) for a, b in zip(ci.splitlines(), shunt.splitlines()) if a != b]
    assert len(changed) == 1
    assert changed[0][1].startswith(".options klu method=trap") and "cshunt=1e-16" in changed[0][1]


def test_variant_deck_is_written_under_its_own_name(tmp_path):
    gen.main(["gen_macro.py", str(tmp_path), "long_checkerboard:gear"])
    written = (tmp_path / "long_checkerboard_gear.sp").read_text()
    assert "method=gear" in written
    assert written.startswith("long_checkerboard: ")
