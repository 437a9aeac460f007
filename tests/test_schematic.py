import re
import shutil
from pathlib import Path

import pytest
from conftest import FIGURE_LINE

from rawiqmodulator.schematic import SchematicError, figures, main, run_deck

CASE = Path(__file__).resolve().parent / "cases" / "divider"
NAMES = ["mid_v", "ratio"]


@pytest.fixture
def signoff_dir(tmp_path, monkeypatch):
    """A run folder with the divider's header and netlist, as signoff gives a command bench."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cell.spice"):
        shutil.copy(CASE / name, folder / name)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cell.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def changed_deck(tmp_path, old, new):
    """A copy of the divider deck with one line changed, beside its include."""
    folder = tmp_path / "deck"
    folder.mkdir()
    shutil.copy(CASE / "load.inc", folder / "load.inc")
    text = (CASE / "deck.sp").read_text()
    assert old in text
    (folder / "deck.sp").write_text(text.replace(old, new))
    return folder / "deck.sp"


def run(deck, capsys, names=NAMES):
    status = main([str(deck), "--figures", *names])
    return status, capsys.readouterr()


# figures of a known circuit

def test_divider_reads_header_netlist_and_include(signoff_dir, capsys, ngspice):
    status, output = run(CASE / "deck.sp", capsys)
    assert status == 0, output.err
    lines = output.out.splitlines()
    assert all(re.fullmatch(FIGURE_LINE, line) for line in lines), lines
    assert lines == ["mid_v = 0.7200", "ratio = 0.4000"]
    assert (signoff_dir / "deck.log").is_file()


def test_corner_parameter_overrides_deck_default(signoff_dir, capsys, ngspice):
    header = signoff_dir / "header.spice"
    header.write_text(header.read_text() + ".param rload=1k\n")
    status, output = run(CASE / "deck.sp", capsys)
    assert status == 0, output.err
    assert output.out.splitlines() == ["mid_v = 0.6000", "ratio = 0.3333"]


def test_run_deck_order():
    text = run_deck(CASE / "deck.sp", CASE / "header.spice", CASE / "cell.spice")
    lines = text.splitlines()
    assert lines[0].startswith("divider:")
    assert lines[1] == f'.include "{CASE / "header.spice"}"'
    assert lines[2] == f'.include "{CASE / "cell.spice"}"'
    assert f'.include "{CASE / "load.inc"}"' in lines
    assert lines[-2:] == [".param vdd=1.8", ".end"]
    assert lines.count(".end") == 1


# runs that give no figure

def test_control_error_prints_no_figure(tmp_path, signoff_dir, capsys, ngspice):
    deck = changed_deck(tmp_path, "let ratio = v(mid) / v(top)", "let ratio = v(absent) / v(top)")
    status, output = run(deck, capsys)
    assert status == 1
    assert output.out == ""
    assert "absent" in output.err


def test_missing_figure_fails(signoff_dir, capsys, ngspice):
    status, output = run(CASE / "deck.sp", capsys, NAMES + ["gain_db"])
    assert status == 1
    assert output.out == ""
    assert "gain_db is printed 0 times" in output.err


def test_missing_include_fails(tmp_path, signoff_dir, capsys):
    deck = changed_deck(tmp_path, ".include load.inc", ".include absent.inc")
    status, output = run(deck, capsys)
    assert status == 1
    assert output.out == ""
    assert "absent.inc" in output.err


def test_own_models_fail(tmp_path):
    deck = changed_deck(tmp_path, ".include load.inc", ".lib models.lib tt\n.include load.inc")
    with pytest.raises(SchematicError, match="no .lib"):
        run_deck(deck, CASE / "header.spice", CASE / "cell.spice")


def test_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    status, output = run(CASE / "deck.sp", capsys)
    assert status == 1
    assert output.out == ""
    assert "SIGNOFF_HEADER" in output.err


@pytest.mark.parametrize(
    "text, message",
    [
        ("mid_v = 7.2e-01\nmid_v = 7.3e-01\nratio = 0.4", "mid_v is printed 2 times"),
        ("mid_v = failed\nratio = 0.4", "not a number"),
        ("mid_v = nan\nratio = 0.4", "mid_v is nan"),
    ],
)
def test_garbled_figures_fail(text, message):
    with pytest.raises(SchematicError, match=message):
        figures(text, NAMES, "run.log")
