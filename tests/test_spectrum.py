import math
import re
import textwrap

import numpy as np
import pytest
import synthetic
from conftest import FIGURE_LINE

from rawiqmodulator.rawfile import RawFileError, read_raw
from rawiqmodulator.spectrum import SpectrumError, flatness_db, measure, tone_amplitudes, tones

FLO = 2.4e9
FBB = 40e6


def write_ssb(tmp_path, name="tx.raw", binary=True, flo=FLO, **options):
    return synthetic.write_raw(tmp_path / name, synthetic.ssb_record(flo, FBB, **options), binary=binary)


# figures of a known record

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_ssb_record_reads_its_set_figures(tmp_path, binary):
    path = write_ssb(tmp_path, binary=binary, input_amplitude=0.2, lower_amplitude=0.1, upper_db=30, carrier_db=35)
    result = measure(path, FLO, FBB)
    assert result["sideband_db"] == pytest.approx(30, abs=0.2)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.1 / 0.2), abs=0.2)
    assert result["carrier_db"] == pytest.approx(35, abs=0.2)
    assert result["out_cm_v"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("cim3_db", [30.0, 47.5])
def test_counter_intermodulation_reads_its_set_level(tmp_path, cim3_db):
    result = measure(write_ssb(tmp_path, cim3_db=cim3_db, upper_db=35, carrier_db=40), FLO, FBB)
    assert result["cim3_db"] == pytest.approx(cim3_db, abs=0.2)
    assert result["sideband_db"] == pytest.approx(35, abs=0.2)


def test_counter_intermodulation_is_taken_above_the_lo(tmp_path):
    # the same tone at fLO - 3 fbb is the lower sideband's own third harmonic, not its counter-intermodulation
    record = synthetic.ssb_record(FLO, FBB, cim3_db=200)
    time = record["time"]
    spur = 0.1 * 10 ** (-30 / 20) * np.cos(2 * np.pi * (FLO - 3 * FBB) * time)
    record["v(out_p)"] = record["v(out_p)"] + spur / 2
    record["v(out_n)"] = record["v(out_n)"] - spur / 2
    result = measure(synthetic.write_raw(tmp_path / "tx.raw", record), FLO, FBB)
    assert result["cim3_db"] > 100


def test_swapped_iq_flips_sideband_sign(tmp_path):
    straight = measure(write_ssb(tmp_path, "straight.raw"), FLO, FBB)
    swapped = measure(write_ssb(tmp_path, "swapped.raw", swapped=True), FLO, FBB)
    assert straight["sideband_db"] == pytest.approx(30, abs=0.2)
    assert swapped["sideband_db"] == pytest.approx(-30, abs=0.2)


def test_tone_at_upper_sideband_reads_negative(tmp_path):
    result = measure(write_ssb(tmp_path, upper_db=-20), FLO, FBB)
    assert result["sideband_db"] == pytest.approx(-20, abs=0.2)


def test_swapped_outputs_keep_gain(tmp_path):
    record = synthetic.ssb_record(FLO, FBB)
    straight = measure(synthetic.write_raw(tmp_path / "straight.raw", record), FLO, FBB)
    record["v(out_p)"], record["v(out_n)"] = record["v(out_n)"], record["v(out_p)"]
    crossed = measure(synthetic.write_raw(tmp_path / "crossed.raw", record), FLO, FBB)
    for name in ("gain_db", "sideband_db", "carrier_db", "cim3_db", "out_cm_v"):
        assert crossed[name] == pytest.approx(straight[name], abs=1e-9)


# amplitude scale

def test_amplitude_is_peak_of_a_sine():
    points = 8192
    phase = 2 * np.pi * np.arange(points) / points
    samples = 0.3 * np.cos(5 * phase + 0.4) + 0.05 * np.sin(7 * phase) + 0.8
    assert tone_amplitudes(samples, [5, 7]) == pytest.approx([0.3, 0.05], rel=1e-9)


def test_output_twice_input_reads_six_db(tmp_path):
    path = write_ssb(tmp_path, input_amplitude=0.25, lower_amplitude=0.5, upper_db=40, carrier_db=40)
    amplitudes = tones(read_raw(path), FLO, FBB)
    assert amplitudes["in_v"] == pytest.approx(0.25, rel=1e-3)
    assert amplitudes["lower_v"] == pytest.approx(0.5, rel=1e-3)
    assert measure(path, FLO, FBB)["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("flo", [1.6e9, 2.8e9])
def test_figures_hold_across_lo(tmp_path, flo):
    result = measure(write_ssb(tmp_path, flo=flo, upper_db=32, carrier_db=27), flo, FBB)
    assert result["sideband_db"] == pytest.approx(32, abs=0.2)
    assert result["carrier_db"] == pytest.approx(27, abs=0.2)


# records that give no figure

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated_file_fails(tmp_path, binary):
    path = write_ssb(tmp_path, binary=binary)
    blob = path.read_bytes()
    path.write_bytes(blob[:-1000])
    with pytest.raises(RawFileError, match="No. Points"):
        measure(path, FLO, FBB)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        measure(tmp_path / "absent.raw", FLO, FBB)


def test_garbled_header_fails(tmp_path):
    path = write_ssb(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"No. Points:", b"No Points =", 1))
    with pytest.raises(RawFileError, match="garbled header"):
        measure(path, FLO, FBB)


def test_header_without_data_marker_fails(tmp_path):
    path = write_ssb(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[:blob.index(b"Binary:")])
    with pytest.raises(RawFileError, match="header ends"):
        measure(path, FLO, FBB)


def test_short_record_fails(tmp_path):
    path = write_ssb(tmp_path, periods=2.5)
    with pytest.raises(SpectrumError, match="needs"):
        measure(path, FLO, FBB)


def test_coarse_time_step_fails(tmp_path):
    path = write_ssb(tmp_path, step=40e-12)
    with pytest.raises(SpectrumError, match="time step"):
        measure(path, FLO, FBB)


def test_nan_in_data_fails(tmp_path):
    record = synthetic.ssb_record(FLO, FBB)
    record["v(out_p)"][1234] = np.nan
    path = synthetic.write_raw(tmp_path / "tx.raw", record)
    with pytest.raises(RawFileError, match="NaN"):
        measure(path, FLO, FBB)


def test_time_not_increasing_fails(tmp_path):
    record = synthetic.ssb_record(FLO, FBB)
    record["time"][500] = record["time"][499]
    path = synthetic.write_raw(tmp_path / "tx.raw", record)
    with pytest.raises(RawFileError, match="not increasing"):
        measure(path, FLO, FBB)


def test_absent_vector_fails(tmp_path):
    record = synthetic.ssb_record(FLO, FBB)
    del record["v(bbi_n)"]
    path = synthetic.write_raw(tmp_path / "tx.raw", record)
    with pytest.raises(RawFileError, match=re.escape("no vector v(bbi_n)")):
        measure(path, FLO, FBB)


def test_complex_plot_fails(tmp_path):
    path = synthetic.write_raw(tmp_path / "ac.raw", {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]}, flags="complex")
    with pytest.raises(RawFileError, match="complex"):
        read_raw(path)


def test_lo_not_whole_multiple_fails(tmp_path):
    path = write_ssb(tmp_path)
    with pytest.raises(SpectrumError, match="whole multiple"):
        measure(path, 2.41e9, FBB)


# reader

def test_reader_names_and_last_plot(tmp_path):
    path = tmp_path / "two.raw"
    synthetic.write_raw(path, {"time": [0.0, 1.0, 2.0], "v(a)": [5.0, 5.0, 5.0]})
    synthetic.write_raw(path, {"time": [0.0, 1.0], "A": [1.0, 2.0], "vsup#branch": [3.0, 4.0]}, binary=False, append=True)
    plot = read_raw(path)
    assert plot.time.tolist() == [0.0, 1.0]
    assert plot["a"].tolist() == [1.0, 2.0]
    assert plot["V(A)"].tolist() == [1.0, 2.0]
    assert plot["i(vsup)"].tolist() == [3.0, 4.0]


def test_truncated_last_plot_fails(tmp_path):
    path = tmp_path / "two.raw"
    synthetic.write_raw(path, {"time": [0.0, 1.0], "v(a)": [1.0, 2.0]})
    synthetic.write_raw(path, {"time": [0.0, 1.0, 2.0], "v(a)": [1.0, 2.0, 3.0]}, append=True)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


# flatness takes the largest change whichever end it sits at

@pytest.mark.parametrize(
    "changes, expected",
    [
        ({1.6e9: -1.2, 2.0e9: 0.3, 2.8e9: 0.8}, 1.2),
        ({1.6e9: 0.4, 2.0e9: -0.1, 2.8e9: -0.9}, 0.9),
    ],
    ids=["low_end", "high_end"],
)
def test_flatness_takes_largest_change(changes, expected):
    reference = -5.0
    gains = {2.4e9: reference, **{flo: reference + change for flo, change in changes.items()}}
    assert flatness_db(gains) == pytest.approx(expected, abs=1e-12)


def test_flatness_needs_reference():
    with pytest.raises(SpectrumError, match="reference LO"):
        flatness_db({1.6e9: -5.0, 2.0e9: -5.1})


# command line

def test_cli_tx_prints_figures(tmp_path, run_cli):
    write_ssb(tmp_path, upper_db=30, carrier_db=35)
    result = run_cli("rawiqmodulator.spectrum", "tx", "--fbb", "40e6", "--flo", "2.4e9", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(FIGURE_LINE, line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["gain_db", "sideband_db", "carrier_db", "cim3_db", "out_cm_v"]
    assert float(figures["sideband_db"]) == pytest.approx(30, abs=0.2)


def test_cli_reads_from_signoff_dir(tmp_path, run_cli):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    write_ssb(signoff, "tx_hi.raw")
    result = run_cli(
        "rawiqmodulator.spectrum", "tx", "--fbb", "40e6", "--flo", "2.4e9", "--raw", "tx_hi.raw",
        cwd=tmp_path, signoff_dir=signoff,
    )
    assert result.returncode == 0, result.stderr
    assert "gain_db = " in result.stdout


def test_cli_missing_file_prints_no_figure(tmp_path, run_cli):
    result = run_cli("rawiqmodulator.spectrum", "tx", "--fbb", "40e6", "--flo", "2.4e9", "--raw", "absent.raw", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.raw" in result.stderr


def test_cli_sweep_prints_gains_and_flatness(tmp_path, run_cli):
    changes = {1.6e9: 0.5, 2.0e9: -0.2, 2.4e9: 0.0, 2.8e9: -1.1}
    for flo, change in changes.items():
        write_ssb(tmp_path, f"sweep_{flo / 1e6:.0f}.raw", flo=flo, lower_amplitude=0.1 * 10 ** (change / 20))
    result = run_cli("rawiqmodulator.spectrum", "sweep", "--fbb", "40e6", "--flo", "1.6e9", "2.0e9", "2.4e9", "2.8e9", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(FIGURE_LINE, line) for line in lines), lines
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert list(figures) == ["gain_1600_db", "gain_2000_db", "gain_2400_db", "gain_2800_db", "flatness_db"]
    assert figures["flatness_db"] == pytest.approx(1.1, abs=0.05)
    assert figures["gain_1600_db"] - figures["gain_2400_db"] == pytest.approx(0.5, abs=0.05)


def test_cli_sweep_with_one_file_missing_prints_no_figure(tmp_path, run_cli):
    for flo in (1.6e9, 2.4e9):
        write_ssb(tmp_path, f"sweep_{flo / 1e6:.0f}.raw", flo=flo)
    result = run_cli("rawiqmodulator.spectrum", "sweep", "--fbb", "40e6", "--flo", "1.6e9", "2.4e9", "2.8e9", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sweep_2800.raw" in result.stderr


def test_cli_sweep_without_reference_fails(tmp_path, run_cli):
    result = run_cli("rawiqmodulator.spectrum", "sweep", "--fbb", "40e6", "--flo", "1.6e9", "2.0e9", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "reference LO" in result.stderr


# real simulator

def test_ngspice_sine_round_trip(tmp_path, run_ngspice):
    deck = tmp_path / "sine.cir"
    deck.write_text(textwrap.dedent("""\
        sine round trip
        v1 a 0 sin(0.4 0.7 40meg)
        r1 a 0 1k
        .control
        tran 0.1n 100n
        write sine.raw v(a)
        set filetype=ascii
        write sine_ascii.raw v(a)
        .endc
        .end
        """))
    run_ngspice(deck)
    assert b"Binary:" in (tmp_path / "sine.raw").read_bytes()

    plot = read_raw(tmp_path / "sine.raw")
    ascii_plot = read_raw(tmp_path / "sine_ascii.raw")
    assert np.allclose(plot["v(a)"], ascii_plot["a"], atol=1e-12)

    time = plot.time
    points = 4096
    grid = time[-1] - 25e-9 + 25e-9 * np.arange(points) / points
    samples = np.interp(grid, time, plot["v(a)"])
    assert tone_amplitudes(samples, [1]) == pytest.approx([0.7], rel=1e-3)
    assert samples.mean() == pytest.approx(0.4, abs=1e-3)


def test_ngspice_behavioural_modulator(tmp_path, run_ngspice):
    deck = tmp_path / "modulator.cir"
    deck.write_text(textwrap.dedent("""\
        behavioural modulator, lower sideband 0.1 V, upper 30 dB below, carrier 20 dB below
        vbip bbi_p 0 sin(0.9 0.1 40meg 0 0 90)
        vbin bbi_n 0 sin(0.9 -0.1 40meg 0 0 90)
        vbqp bbq_p 0 sin(0.9 0.1 40meg)
        vbqn bbq_n 0 sin(0.9 -0.1 40meg)
        vloi loi 0 sin(0 1 2.4g 0 0 90)
        vloq loq 0 sin(0 1 2.4g)
        bwant want 0 v = 0.5 * ((v(bbi_p) - v(bbi_n)) * v(loi) + (v(bbq_p) - v(bbq_n)) * v(loq))
        bimage image 0 v = 0.0158114 * ((v(bbi_p) - v(bbi_n)) * v(loi) - (v(bbq_p) - v(bbq_n)) * v(loq))
        bout_p out_p 0 v = 1.1 + (v(want) + v(image) + 0.01 * v(loi)) / 2
        bout_n out_n 0 v = 1.1 - (v(want) + v(image) + 0.01 * v(loi)) / 2
        .control
        tran 2p 75n
        write tx.raw v(out_p) v(out_n) v(bbi_p) v(bbi_n)
        .endc
        .end
        """))
    run_ngspice(deck)
    result = measure(tmp_path / "tx.raw", FLO, FBB)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.1 / 0.2), abs=0.05)
    assert result["sideband_db"] == pytest.approx(30, abs=0.2)
    assert result["carrier_db"] == pytest.approx(20, abs=0.2)
    assert result["out_cm_v"] == pytest.approx(1.1, abs=1e-4)
