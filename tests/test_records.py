import math

import pytest

from rawiqmodulator import model, records


def params(c3):
    return model.Parameters(G=0.5 + 0.2j, e=0.0, phi=0.0, c3=c3, dI=0.0, dQ=0.0, noise=0.0)


def test_point_beyond_the_fit_is_called_an_extrapolation():
    record = records.compression(params(1.5))
    lines = records.compression_lines(record)
    assert record["fit_v"] == model.FIT_AMPLITUDE
    assert not record["p1db_within_fit"]
    assert record["p1db_v"] == pytest.approx(0.2693, abs=1e-4)
    assert lines[-1] == ("input 1 dB compression point = 269.3 mV peak differential, beyond the fit to 150 mV, "
                         "so an extrapolation of the model and not a figure of the transistors")
    marked = [line for line in lines[:-1] if line.endswith("beyond the fit")]
    assert len(marked) == sum(amplitude > model.FIT_AMPLITUDE + 1e-9 for amplitude in record["amplitude_v"])
    assert "150 mV" in lines[14] and not lines[14].endswith("beyond the fit")


def test_point_within_the_fit_is_given():
    record = records.compression(params(6.0))
    assert record["p1db_within_fit"]
    assert records.compression_lines(record)[-1].endswith("134.6 mV peak differential, within the fit to 150 mV")


def test_model_without_compression_gives_no_point():
    record = records.compression(params(0.0))
    assert record["p1db_v"] == math.inf
    assert not record["p1db_within_fit"]
    assert "gives no 1 dB compression point" in records.compression_lines(record)[-1]
