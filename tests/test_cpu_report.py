import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/cpu_report.py"


def make_run(tmp_path):
    spec = tmp_path / "run/spec"
    (spec / "ramp/tt").mkdir(parents=True)
    (spec / "ramp/tt/run.log").write_text("Total analysis time (seconds) = 120.0\n")
    (spec / "ripple/tt").mkdir(parents=True)
    (spec / "ripple/tt/command.log").write_text("shift_mv = 0.7\ncpu_minutes = 3.00\n")
    (spec / "model/tt_sample_1").mkdir(parents=True)
    (spec / "model/tt_sample_1/command.log").write_text("cpu_seconds = 30.0\n")
    (spec / "logic/tt").mkdir(parents=True)
    (spec / "logic/tt/command.log").write_text("0 failures\n")
    return tmp_path / "run"


def test_each_bench_and_total(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, make_run(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    lines = {line.split()[0]: line.split() for line in result.stdout.splitlines()[2:]}
    assert lines["ramp"][2] == "2.0"
    assert lines["ripple"][2] == "3.0"
    assert lines["model"][2] == "0.5"
    assert lines["logic"][3] == "tt"
    assert lines["total"][1] == "5.5"


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "nothing"], capture_output=True, text=True)
    assert result.returncode != 0
