import re

import numpy as np
import pytest
import synthetic
from conftest import FIGURE_LINE

from rawiqmodulator.rawfile import RawFileError
from rawiqmodulator.supply import SupplyError, measure

FLO = 2.4e9
VDD = 1.8
HIGH = 15e-3
LOW = 7e-3
TAU = 3e-9


def write_power(tmp_path, name="power.raw", flo=FLO, record=None, **options):
    if record is None:
        options = {"vdd": VDD, "high_current": HIGH, "low_current": LOW, "tau": TAU, **options}
        record = synthetic.power_record(flo, **options)
    return synthetic.write_raw(tmp_path / name, record)


# figures of a known record

@pytest.mark.parametrize("flo", [1.6e9, 2.4e9, 2.8e9])
def test_power_figures(tmp_path, flo):
    result = measure(write_power(tmp_path, flo=flo), flo)
    assert result["hi_mw"] == pytest.approx(VDD * HIGH * 1e3, rel=1e-3)
    assert result["lo_mw"] == pytest.approx(VDD * LOW * 1e3, rel=1e-3)
    assert result["lo_ratio"] == pytest.approx(LOW / HIGH, rel=1e-3)
    assert result["hi2_mw"] == pytest.approx(VDD * HIGH * 1e3, rel=1e-3)
    assert result["load_dc_ua"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("flo", [1.6e9, 2.4e9, 2.8e9])
def test_settle_times_of_exponential_steps(tmp_path, flo):
    result = measure(write_power(tmp_path, flo=flo), flo)
    period_ns = 1e9 / flo
    expected_lo = synthetic.settle_expected(HIGH, LOW, TAU) * 1e9
    expected_hi = synthetic.settle_expected(LOW, HIGH, TAU) * 1e9
    assert abs(result["settle_lo_ns"] - expected_lo) <= period_ns
    assert abs(result["settle_hi_ns"] - expected_hi) <= period_ns


def test_settle_time_is_the_last_entry_into_the_band(tmp_path):
    record = synthetic.power_record(FLO, vdd=VDD, high_current=HIGH, low_current=LOW, tau=TAU)
    time = record["time"]
    fall = 75e-9

    # ringing that leaves the band again after first entering it
    def ringing(elapsed):
        return 0.1 * LOW * np.exp(-elapsed / 10e-9) * np.cos(2 * np.pi * elapsed / 6e-9)

    inside = (time > fall) & (time < 150e-9)
    record["i(vsup)"] = record["i(vsup)"] - np.where(inside, ringing(time - fall), 0)

    fine = np.linspace(0, 70e-9, 700001)
    deviation = np.abs((HIGH - LOW) * np.exp(-fine / TAU) + ringing(fine)) > 0.02 * LOW
    first_entry = fine[np.flatnonzero(~deviation)[0]] * 1e9
    last_exit = fine[np.flatnonzero(deviation)[-1]] * 1e9
    assert last_exit > first_entry + 2

    result = measure(write_power(tmp_path, record=record), FLO)
    assert abs(result["settle_lo_ns"] - last_exit) <= 1e9 / FLO


# records that give no figure

def test_rise_before_fall_fails(tmp_path):
    with pytest.raises(SupplyError, match="rises"):
        measure(write_power(tmp_path, rise_first=True), FLO)


def test_extra_edge_fails(tmp_path):
    record = synthetic.power_record(FLO)
    time = record["time"]
    record["v(range_hi)"] = np.where((time > 20e-9) & (time < 21e-9), 0.0, record["v(range_hi)"])
    with pytest.raises(SupplyError, match="falling 2 and rising 2"):
        measure(write_power(tmp_path, record=record), FLO)


def test_no_edge_fails(tmp_path):
    record = synthetic.power_record(FLO)
    record["v(range_hi)"] = np.full_like(record["time"], VDD)
    with pytest.raises(SupplyError, match="falling 0 and rising 0"):
        measure(write_power(tmp_path, record=record), FLO)


def test_wrong_current_sign_fails(tmp_path):
    record = synthetic.power_record(FLO)
    record["i(vsup)"] = -record["i(vsup)"]
    with pytest.raises(SupplyError, match="not positive"):
        measure(write_power(tmp_path, record=record), FLO)


@pytest.mark.parametrize("tau, message", [(15e-9, "inside the window"), (40e-9, "never settles")])
def test_slow_settling_fails(tmp_path, tau, message):
    with pytest.raises(SupplyError, match=message):
        measure(write_power(tmp_path, tau=tau), FLO)


def test_short_segment_fails(tmp_path):
    with pytest.raises(SupplyError, match="shorter than"):
        measure(write_power(tmp_path, fall=20e-9), FLO)


def test_truncated_file_fails(tmp_path):
    path = write_power(tmp_path)
    path.write_bytes(path.read_bytes()[:-77])
    with pytest.raises(RawFileError, match="truncated"):
        measure(path, FLO)


def test_absent_load_current_fails(tmp_path):
    record = synthetic.power_record(FLO)
    del record["i(vload)"]
    with pytest.raises(RawFileError, match=re.escape("no vector i(vload)")):
        measure(write_power(tmp_path, record=record), FLO)


# command line

def test_cli_prints_figures(tmp_path, run_cli):
    write_power(tmp_path)
    result = run_cli("rawiqmodulator.supply", "--flo", "2.4e9", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(FIGURE_LINE, line) for line in lines), lines
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert list(figures) == ["hi_mw", "lo_mw", "lo_ratio", "hi2_mw", "settle_lo_ns", "settle_hi_ns", "load_dc_ua"]
    assert figures["hi_mw"] == pytest.approx(27.0, abs=0.05)


def test_cli_reads_from_signoff_dir(tmp_path, run_cli):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    write_power(signoff, "power_tt.raw")
    result = run_cli("rawiqmodulator.supply", "--flo", "2.4e9", "--raw", "power_tt.raw", cwd=tmp_path, signoff_dir=signoff)
    assert result.returncode == 0, result.stderr
    assert "lo_ratio = " in result.stdout


def test_cli_missing_file_prints_no_figure(tmp_path, run_cli):
    result = run_cli("rawiqmodulator.supply", "--flo", "2.4e9", "--raw", "absent.raw", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.raw" in result.stderr


def test_cli_bad_record_prints_no_figure(tmp_path, run_cli):
    write_power(tmp_path, rise_first=True)
    result = run_cli("rawiqmodulator.supply", "--flo", "2.4e9", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "power.raw" in result.stderr
