import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQ_SPICE = ROOT / "flow" / "seq_spice.py"


def run(tmp_path, pdk_root):
    design = tmp_path / "arbos_seq.json"
    design.write_text(json.dumps({"modules": {"arbos_seq": {"ports": {}, "cells": {}, "netnames": {}}}}))
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, str(SEQ_SPICE), str(design), str(tmp_path / "out.sp")],
                          env=env, capture_output=True, text=True)


@pytest.mark.parametrize("pdk_root, message", [(None, "PDK_ROOT is not set"), ("", "PDK_ROOT is not set"),
                                               ("missing", "no standard-cell netlist")])
def test_kit_netlist_comes_from_pdk_root(tmp_path, pdk_root, message):
    if pdk_root == "missing":
        pdk_root = tmp_path / "pdk"
    result = run(tmp_path, pdk_root)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_kit_netlist_is_read_under_pdk_root(tmp_path):
    kit = tmp_path / "pdk" / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    result = run(tmp_path, tmp_path / "pdk")
    # the portless module is refused only after the kit's ports were read
    assert result.returncode == 1
    assert "module ports [] differ" in result.stderr
