import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ["snm.py", "trip.py", "leakage.py", "column.py"]


def post(script, environment):
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("script", SCRIPTS)
def test_empty_run_folder_prints_no_figure(script, tmp_path):
    result = post(script, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"{script}: ") and "not found" in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_no_run_folder_is_an_error(script):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = post(script, environment)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
