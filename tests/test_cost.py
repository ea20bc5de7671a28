import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COST = ROOT / "bench" / "cost.py"

LOG = """Total analysis time (seconds) = {cpu}
Maximum ngspice program size =   {size} MB
Transient iterations = {iterations}
Transient timepoints = {points}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
"""


def write_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def run(root):
    return subprocess.run([sys.executable, str(COST), str(root)], capture_output=True, text=True)


def test_totals_of_two_runs(tmp_path):
    write_run(tmp_path, "checkerboard", "tt", LOG.format(cpu=100, size=280, iterations=5000,
                                                          points=1300, accepted=1000, rejected=300))
    write_run(tmp_path, "wake", "ss", LOG.format(cpu=40, size=300, iterations=700,
                                                  points=250, accepted=200, rejected=50))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    total = done.stdout.splitlines()[-1].split()
    assert total[-5:] == ["140", "300", "5700", "1200", "350"]


def test_stopped_run_fails(tmp_path):
    write_run(tmp_path, "access", "ff", LOG.format(cpu=1, size=1, iterations=1, points=1, accepted=1,
                                                    rejected=0) + "doAnalyses: Timestep too small\n")
    assert run(tmp_path).returncode != 0


def test_missing_count_fails(tmp_path):
    write_run(tmp_path, "sleep", "ff", "Total analysis time (seconds) = 3\n")
    assert run(tmp_path).returncode != 0


def test_no_runs_fails(tmp_path):
    assert run(tmp_path).returncode != 0
