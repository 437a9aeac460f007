import cmath
import math

import numpy as np
import pytest

from rawiqmodulator import model
from rawiqmodulator.model import ModelError, Parameters

AMPLITUDE = 0.15
GAIN = 0.6 * cmath.exp(0.7j)


def params(**changes):
    fields = dict(G=GAIN, e=0.0, phi=0.0, c3=0.0, dI=0.0, dQ=0.0, noise=0.0)
    fields.update(changes)
    return Parameters(**fields)


def fft_tones(p, amplitude=AMPLITUDE, points=64):
    """Wanted, image and carrier amplitudes of the model's envelope for u = A exp(j w t)."""
    phase = 2 * np.pi * np.arange(points) / points
    u = amplitude * np.exp(1j * phase)
    y = model.envelope(p, u.real, u.imag)
    spectrum = np.fft.fft(y) / points
    return abs(spectrum[1]), abs(spectrum[-1]), abs(spectrum[0])


# tone figures with set values

def test_gain_is_g_on_a_balanced_modulator():
    assert model.ssb_gain_db(params()) == pytest.approx(20 * math.log10(0.6), abs=1e-9)


def test_gain_error_alone_sets_30_db_image():
    ratio = 10 ** (-30 / 20)
    e = 2 * ratio / (1 - ratio)
    assert model.sideband_db(params(e=e)) == pytest.approx(30, abs=1e-6)


def test_phase_error_alone_sets_30_db_image():
    phi = 2 * math.atan(10 ** (-30 / 20))
    assert model.sideband_db(params(phi=phi)) == pytest.approx(30, abs=1e-6)
    assert model.sideband_db(params(phi=-phi)) == pytest.approx(30, abs=1e-6)


def test_inverted_q_moves_the_tone_to_the_upper_sideband():
    assert model.sideband_db(params(phi=math.pi - 0.01)) < -40


def test_carrier_from_offsets():
    # |dI + j dQ| = 2.5 mV against a 150 mV tone
    p = params(dI=1.5e-3, dQ=-2e-3)
    assert model.carrier_db(p) == pytest.approx(20 * math.log10(0.15 / 2.5e-3), abs=1e-9)


def test_compression_lowers_gain():
    drop = model.ssb_gain_db(params(c3=2.0)) - model.ssb_gain_db(params())
    assert drop == pytest.approx(20 * math.log10(1 - 2.0 * AMPLITUDE**2), abs=1e-9)
    assert drop == pytest.approx(-0.4001, abs=1e-3)


def test_tone_figures_match_the_envelope_spectrum():
    p = params(e=0.03, phi=math.radians(2), c3=1.5, dI=1e-3, dQ=0.5e-3)
    assert fft_tones(p) == pytest.approx(model.tone(p), rel=1e-9)


# noise and lo frequency

def test_noise_density_sets_envelope_variance():
    density = 10e-9
    fs = 320e6
    y = model.envelope(params(G=1e-12, noise=density), np.zeros(200_000), np.zeros(200_000), fs=fs, rng=np.random.default_rng(5))
    assert np.mean(np.abs(y) ** 2) == pytest.approx(2 * density**2 * fs, rel=0.02)


def test_noise_needs_the_sample_rate():
    with pytest.raises(ModelError, match="sample rate"):
        model.envelope(params(noise=1e-9), [0.0], [0.0], rng=np.random.default_rng(1))


def test_pole_moves_gain_with_lo():
    p = params(pole=4.0e9)
    moved = model.at_lo(p, 4.0e9)
    expected = math.sqrt((1 + (2.4 / 4.0) ** 2) / 2)
    assert abs(moved.G) / abs(p.G) == pytest.approx(expected, rel=1e-12)
    assert moved.f_lo == 4.0e9
    assert model.at_lo(params(), 1.6e9).G == GAIN


# parameter records

def test_json_round_trip():
    p = params(e=0.01, phi=0.02, c3=0.3, dI=1e-3, dQ=-1e-3, noise=4e-9, pole=4.2e9)
    assert Parameters.from_json(p.to_json()) == p
    assert Parameters.from_json(params().to_json()).pole == math.inf


@pytest.mark.parametrize(
    "changes, message",
    [
        (dict(e=float("nan")), "finite"),
        (dict(G=0j), "no gain"),
        (dict(e=-1.0), "no gain"),
        (dict(noise=-1e-9), "positive"),
        (dict(pole=0.0), "positive"),
    ],
)
def test_bad_parameters_are_refused(changes, message):
    with pytest.raises(ModelError, match=message):
        params(**changes)


def test_garbled_record_is_refused():
    with pytest.raises(ModelError, match="not a parameter record"):
        Parameters.from_json({"G": [0.5, 0.1], "e": 0.0})


def test_mismatched_records_are_refused():
    with pytest.raises(ModelError, match="shape"):
        model.envelope(params(), np.zeros(4), np.zeros(5))

