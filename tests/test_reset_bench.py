"""Reset test bench script"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_reset(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_reset_script_runs_whole(tmp_path):
    result = run_reset(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "unknown_outputs = 0" in result.stdout
    assert "output_bits = 220" in result.stdout
