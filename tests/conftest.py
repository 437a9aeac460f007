import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT))

FIGURE_LINE = r"[a-z0-9_]+ = -?\d+\.\d{4}"


@pytest.fixture
def run_cli():
    """Run a module's CLI in a fresh interpreter."""

    def run(module, *args, cwd, signoff_dir=None):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run(
            [sys.executable, "-m", module, *args],
            cwd=cwd,
            env=env,
            capture_output=True,
            text=True,
            timeout=300,
        )

    return run


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH, so the simulator round trip cannot run"
    return path


@pytest.fixture
def run_ngspice(ngspice):
    """Run a deck in batch mode in its own directory."""

    def run(deck_path):
        result = subprocess.run(
            [ngspice, "-b", deck_path.name],
            cwd=deck_path.parent,
            capture_output=True,
            text=True,
            timeout=300,
        )
        assert result.returncode == 0, f"ngspice failed:\n{result.stdout}\n{result.stderr}"
        return result

    return run
