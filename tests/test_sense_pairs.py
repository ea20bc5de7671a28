import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sense_pairs", ROOT / "bench" / "sense_pairs.py")
sense_pairs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sense_pairs)

CELL = """* amplifier
.subckt arbos_senseamp BL BLB SAE ISO Q VDDP VSS
* input pair
xmil xl BL tail VSS sg13_lv_nmos w=1.50u l=0.40u
xmir xr BLB tail VSS sg13_lv_nmos w=1.50u l=0.40u
xmnl sl sr xl VSS sg13_lv_nmos w=1.20u l=0.20u
.ends arbos_senseamp
"""


def test_mismatch_only_on_the_group():
    text = sense_pairs.study_cell(CELL, ["xmil", "xmir"])
    lines = text.splitlines()
    assert lines[1].startswith(".subckt arbos_senseamp_study ")
    assert lines[-1] == ".ends arbos_senseamp_study"
    assert "mm_ok" not in lines[3] and "mm_ok" not in lines[4]
    assert lines[5].endswith(" mm_ok=0")
    assert "mm_ok" not in lines[2]


def test_every_group_names_devices_of_the_netlist():
    names = {line.split()[0] for line in (ROOT / "netlist" / "arbos_senseamp.sp").read_text().splitlines()
             if line.lower().startswith("x")}
    grouped = [device for devices in sense_pairs.GROUPS.values() for device in devices]
    assert sorted(grouped) == sorted(names)


def test_summary_leaves_out_a_run_with_an_error(tmp_path):
    for sample, text in [(1, "offset_mv = 10\nhistory_mv = -5\n"), (2, "offset_mv = 20\nhistory_mv = -7\n"),
                         (3, "doAnalyses: TRAN:  Timestep too small\noffset_mv = 99\nhistory_mv = 0\n")]:
        folder = tmp_path / "group" / "spec" / "pair_group" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    lines = sense_pairs.summary(tmp_path / "group")
    assert lines[0].startswith("group offset_mv: 2 runs, mean 15.00, sigma 7.07")
    assert lines[1].startswith("group history_mv: 2 runs, mean -6.00")


def sample_folder(tmp_path, values):
    for corner, numbers in values.items():
        for index, number in enumerate(numbers, 1):
            run = tmp_path / f"{corner}_sample_{index}"
            run.mkdir()
            (run / "run.log").write_text(f"offset_mv = {number}\nhistory_mv = -5\n")
    return tmp_path


def test_sample_means_by_corner(tmp_path):
    folder = sample_folder(tmp_path, {"tt": [1, 3], "ff_temp_-20.0": [-2, -4, -6]})
    lines = sense_pairs.sample_means(folder)
    assert any(line.startswith("sense_offset tt: 2 samples, offset mean 2.00 mV, sigma 1.41 mV") for line in lines)
    assert any(line.startswith("sense_offset ff_temp_-20.0: 3 samples, offset mean -4.00 mV, sigma 2.00 mV")
               for line in lines)


def test_sample_without_offset_fails(tmp_path):
    folder = sample_folder(tmp_path, {"tt": [1, 3]})
    (folder / "tt_sample_2" / "run.log").write_text("timestep too small\n")
    with pytest.raises(ValueError, match="0 offset_mv lines"):
        sense_pairs.sample_means(folder)


def test_no_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample runs"):
        sense_pairs.sample_means(tmp_path)
