import cmath
import importlib
import subprocess
import sys
from pathlib import Path

import pytest

from rawiqmodulator import model

cli = importlib.import_module("rawiqmodulator.model.__main__")

ROOT = Path(__file__).resolve().parent.parent

# kI = kQ = 0.16 * 4/3, so a tone sees 1 - 0.16 A^2
PARAMS = model.Parameters(G=0.6 * cmath.exp(-2j), e=0.01, phi=0.002, kI=0.64 / 3, kQ=0.64 / 3, dI=-5e-5, dQ=-1.5e-4,
                          noise=4.5e-9, pole=4.2e9)
TX = {"gain_db": -4.4, "sideband_db": 130.0, "carrier_db": 60.0, "cim3_db": 56.5}


@pytest.fixture
def session(monkeypatch):
    """The signoff session replaced by fixed figures, with the corners it was asked for."""
    asked = []

    def run(corner, mode):
        asked.append((corner, mode))
        return PARAMS, TX

    monkeypatch.setattr(cli, "run_signoff", run)
    return asked


@pytest.mark.parametrize("args, message", [(["--corner", "xx"], "--corner must be one of tt, ss, ff"), (["--corner", "tt", "--mode", "mid"], "--mode must be hi or lo")])
def test_cli_refuses_bad_corner_and_mode(run_cli, tmp_path, args, message):
    done = run_cli("rawiqmodulator.model", *args, cwd=tmp_path)
    assert done.returncode == 2
    assert message in done.stderr


def test_cli_prints_parameters_transistors_and_evm(session, capsys):
    assert cli.main(["--corner", "ss", "--mode", "lo", "--qam16", "--symbols", "512"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert session == [("ss_cold", "lo")]
    assert lines[0].startswith("model of the low-power range at ss_cold, from the whole modulator with the extracted core")
    names = [line.split(" = ")[0] for line in lines[1:]]
    assert names == [*model.describe(PARAMS), "transistors_gain_db", "transistors_sideband_db", "transistors_carrier_db",
                     "transistors_cim3_db", "qam16_symbols", "qam16_papr_db", "evm_pct"]
    assert "carrier_db = 59.5544" in lines
    assert "cim3_db = 58.385" in lines


def test_cli_reports_a_failed_session(monkeypatch, capsys):
    def fail(corner, mode):
        raise cli.CharacteriseError("signoff and make must both be on PATH")

    monkeypatch.setattr(cli, "run_signoff", fail)
    assert cli.main(["--corner", "tt"]) == 1
    assert capsys.readouterr().err == "python -m rawiqmodulator.model: signoff and make must both be on PATH\n"


def test_the_model_imports_without_the_characterisation():
    # a fresh interpreter, because this session has the command line loaded already
    code = "import sys, rawiqmodulator.model; print(sorted(name for name in sys.modules if name.startswith('rawiqmodulator')))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60, check=True)
    assert done.stdout.strip() == "['rawiqmodulator', 'rawiqmodulator.model']"
