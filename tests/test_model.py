import cmath
import json
import math

import numpy as np
import pytest

from rawiqmodulator import model
from rawiqmodulator.model import ModelError, Parameters

AMPLITUDE = 0.15
GAIN = 0.6 * cmath.exp(0.7j)


def params(**changes):
    fields = dict(G=GAIN, e=0.0, phi=0.0, kI=0.0, kQ=0.0, dI=0.0, dQ=0.0, noise=0.0)
    fields.update(changes)
    return Parameters(**fields)


def spectrum(p, amplitude=AMPLITUDE, points=64, **codes):
    """The model's envelope for u = A exp(j w t) over one period, as phasors by harmonic of w."""
    phase = 2 * np.pi * np.arange(points) / points
    u = amplitude * np.exp(1j * phase)
    return np.fft.fft(model.envelope(p, u.real, u.imag, **codes)) / points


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


def test_compression_lowers_gain_by_three_quarters_of_the_cells_k():
    # each cell's 1 - k a^2 is 1 - (3/4) k A^2 on a constant-envelope tone
    drop = model.ssb_gain_db(params(kI=2.0, kQ=2.0)) - model.ssb_gain_db(params())
    assert drop == pytest.approx(20 * math.log10(1 - 1.5 * AMPLITUDE**2), abs=1e-9)
    assert drop == pytest.approx(-0.2980, abs=1e-3)


def test_tone_phasors_match_the_envelope_spectrum():
    p = params(e=0.03, phi=math.radians(2), kI=1.5 - 0.4j, kQ=1.2 + 0.3j, dI=1e-3, dQ=0.5e-3,
               trim_i=2e-5 + 1e-5j, trim_q=-1e-5 + 3e-5j)
    bins = spectrum(p, code_i=-7, code_q=12)
    found = model.tone(p, code_i=-7, code_q=12)
    for value, harmonic in ((found.wanted, 1), (found.image, -1), (found.carrier, 0), (found.cim3, -3), (found.cim3_image, 3)):
        assert abs(bins[harmonic] - value) < 1e-12 * abs(p.G), harmonic
    others = np.delete(bins, [0, 1, -1, 3, -3])
    assert np.max(np.abs(others)) < 1e-15


# third order

def test_cim3_of_a_constant_envelope_tone_is_k_a2_over_4():
    # to first order the spur at -3w is k A^2 / 4 of the wanted, with the phase of -k
    k = 0.4 * cmath.exp(0.5j)
    amplitude = 0.05
    bins = spectrum(params(kI=k, kQ=k), amplitude)
    ratio = bins[-3] / bins[1]
    assert 20 * math.log10(abs(ratio)) == pytest.approx(20 * math.log10(abs(k) * amplitude**2 / 4), abs=0.01)
    assert cmath.phase(-ratio) == pytest.approx(0.5, abs=2e-3)
    assert model.cim3_db(params(kI=k, kQ=k), amplitude) == pytest.approx(-20 * math.log10(abs(ratio)), abs=1e-9)


def test_envelope_compression_alone_gives_no_cim3():
    assert model.cim3_db(params()) == math.inf
    assert model.cim3_db(params(kI=0.5, kQ=0.5)) == pytest.approx(20 * math.log10((1 - 0.75 * 0.5 * AMPLITUDE**2) / (0.5 * AMPLITUDE**2 / 4)), abs=1e-9)


def test_am_to_pm_follows_the_imaginary_part_of_k():
    # arg(1 - (3/4) k A^2) is about -(3/4) Im(k) A^2: a positive Im(k) turns the wanted sideband back
    lagging = model.am_pm_deg(params(kI=0.3 + 0.2j, kQ=0.3 + 0.2j), 0.2)
    assert lagging == pytest.approx(-math.degrees(0.75 * 0.2 * 0.04), rel=0.02)
    assert lagging < 0
    assert model.am_pm_deg(params(kI=0.3 - 0.2j, kQ=0.3 - 0.2j), 0.2) == pytest.approx(-lagging, rel=1e-9)
    assert model.am_pm_deg(params(kI=0.3, kQ=0.3), 0.2) == 0


def test_cells_with_different_k_leave_an_image_that_grows_with_level():
    p = params(kI=1.0, kQ=0.8)
    assert model.sideband_db(p, 0.3) < model.sideband_db(p, 0.1) < 80
    assert model.sideband_db(params(kI=1.0, kQ=1.0), 0.3) == math.inf


# carrier trim

TRIM_I = 2.4e-5 * cmath.exp(0.3j)
TRIM_Q = 2.1e-5 * cmath.exp(1.95j)


def trimmed(code_i, code_q, fraction=(0.0, 0.0)):
    """Parameters whose carrier the codes plus the given fractions cancel exactly."""
    offset = -(TRIM_I * (code_i + fraction[0]) + TRIM_Q * (code_q + fraction[1]))
    return params(dI=offset.real, dQ=offset.imag, trim_i=TRIM_I, trim_q=TRIM_Q)


@pytest.mark.parametrize("codes", [(17, -25), (-40, 3), (63, -63), (0, 0)])
def test_trim_codes_are_found_exactly(codes):
    p = trimmed(*codes)
    assert model.trim_codes(p) == codes
    assert abs(model.carrier(p, *codes)) < 1e-15
    assert model.carrier_db(p, code_i=codes[0], code_q=codes[1]) > 200


def test_trim_codes_are_rounded():
    assert model.trim_codes(trimmed(17, -25, (0.4, -0.4))) == (17, -25)
    assert model.trim_codes(trimmed(17, -25, (0.6, -0.6))) == (18, -26)


def test_trim_codes_are_clipped_at_the_dacs_reach():
    assert model.trim_codes(trimmed(80, -5)) == (63, -5)
    assert model.trim_codes(trimmed(-20, -200)) == (-20, -63)


def test_trim_gains_that_do_not_span_the_plane_are_refused():
    with pytest.raises(ModelError, match="do not span"):
        model.trim_codes(params(dI=1e-3))
    with pytest.raises(ModelError, match="do not span"):
        model.trim_codes(params(dI=1e-3, trim_i=TRIM_I, trim_q=-2 * TRIM_I))


def test_the_carrier_moves_with_each_code():
    p = params(dI=1e-4, dQ=-2e-4, trim_i=TRIM_I, trim_q=TRIM_Q)
    assert model.carrier(p, 5, -3) == pytest.approx(1e-4 - 2e-4j + 5 * TRIM_I - 3 * TRIM_Q, abs=1e-18)
    y = model.envelope(p, np.zeros(3), np.zeros(3), code_i=5, code_q=-3)
    assert y == pytest.approx(np.full(3, p.G * model.carrier(p, 5, -3)), abs=1e-18)


@pytest.mark.parametrize("code", [64, -64, 1.5, True, "3"])
def test_codes_beyond_the_dac_are_refused(code):
    with pytest.raises(ModelError, match="trim code"):
        model.carrier(params(), code, 0)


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


# baseband paths

def test_unequal_poles_give_the_closed_form_image():
    frequency = model.TONE_FREQUENCY
    h_i = 1 / (1 + 1j * frequency / 4e9)
    h_q = 1 / (1 + 1j * frequency / 3.2e9)
    expected = 20 * math.log10(abs(h_i + h_q) / abs(h_i.conjugate() - h_q.conjugate()))
    p = params(pole_i=4e9, pole_q=3.2e9)
    assert model.sideband_db(p) == pytest.approx(expected, abs=1e-9)
    # the paths differ by 2.5 mrad at 40 mhz, an image of half that
    assert model.sideband_db(p) == pytest.approx(-20 * math.log10(2.5e-3 / 2), abs=0.05)
    assert model.sideband_db(params(pole_i=3.2e9, pole_q=4e9)) == pytest.approx(expected, abs=1e-9)
    assert model.sideband_db(p, frequency=frequency / 4) == pytest.approx(expected + 20 * math.log10(4), abs=0.01)
    assert model.sideband_db(params(pole_i=3.2e9, pole_q=3.2e9)) == math.inf


def test_equal_poles_keep_the_dc_figures_but_turn_the_sidebands():
    plain = params(e=0.01, phi=0.02)
    slow = params(e=0.01, phi=0.02, pole_i=1e9, pole_q=1e9)
    assert model.sideband_db(slow) == pytest.approx(model.sideband_db(plain), abs=1e-9)
    turn = math.atan(model.TONE_FREQUENCY / 1e9)
    found, reference = model.tone(slow), model.tone(plain)
    assert cmath.phase(found.wanted / reference.wanted) == pytest.approx(-turn, abs=1e-12)
    assert cmath.phase(found.image / reference.image) == pytest.approx(turn, abs=1e-12)
    assert model.ssb_gain_db(slow) - model.ssb_gain_db(plain) == pytest.approx(-10 * math.log10(1 + math.tan(turn) ** 2), abs=1e-12)


def test_a_lagging_q_path_reads_as_a_negative_phase_error():
    # the image sees conj(h), so a q path that lags by d acts on it as phi = -d and a positive phi cancels it
    p = params(pole_i=4e9, pole_q=3.2e9)
    skew = math.atan(model.TONE_FREQUENCY / 3.2e9) - math.atan(model.TONE_FREQUENCY / 4e9)
    assert model.tone_phase_error(p) == pytest.approx(-skew, rel=1e-12)
    assert model.describe(p)["tone_phase_error_deg"] == pytest.approx(-math.degrees(skew), rel=1e-12)
    cancelled = params(phi=skew, pole_i=4e9, pole_q=3.2e9)
    doubled = params(phi=-skew, pole_i=4e9, pole_q=3.2e9)
    assert model.sideband_db(cancelled) > 90
    assert model.sideband_db(doubled) == pytest.approx(model.sideband_db(p) - 20 * math.log10(2), abs=0.01)


def test_sampled_tone_through_the_poles_matches_the_tone_phasors():
    p = params(e=0.02, phi=math.radians(1), kI=1.5 - 0.4j, kQ=1.2 + 0.3j, dI=1e-3, pole_i=2e9, pole_q=0.5e9)
    points, periods = 16, 40
    fs = points * model.TONE_FREQUENCY
    phase = 2 * np.pi * np.arange(points * periods) / points
    u = AMPLITUDE * np.exp(1j * phase)
    y = model.envelope(p, u.real, u.imag, fs=fs)
    bins = np.fft.fft(y[-points:]) / points
    found = model.tone(p)
    for value, harmonic in ((found.wanted, 1), (found.image, -1), (found.carrier, 0), (found.cim3, -3), (found.cim3_image, 3)):
        assert abs(bins[harmonic] - value) < 1e-9 * abs(p.G), harmonic
    assert model.sideband_db(p) < 40


def test_the_poles_filter_a_record_causally():
    p = params(pole_i=1e9, pole_q=math.inf)
    step = np.r_[np.zeros(20), np.ones(200)]
    y = model.envelope(p, step, np.zeros_like(step), fs=320e6)
    assert np.all(y[:20] == 0)
    assert y[-1] / p.G == pytest.approx(1, abs=1e-12)
    assert model.envelope(p, np.full(5, 0.1), np.zeros(5), fs=320e6) == pytest.approx(np.full(5, 0.1 * p.G), abs=1e-15)


def test_poles_need_the_sample_rate():
    with pytest.raises(ModelError, match="sample rate"):
        model.envelope(params(pole_q=3e9), np.zeros(8), np.zeros(8))
    with pytest.raises(ModelError, match="sample rate"):
        model.envelope(params(pole_q=3e9), np.zeros(8), np.zeros(8), fs=80e6)
    assert model.envelope(params(), np.zeros(8), np.zeros(8)) == pytest.approx(np.zeros(8))


# parameter records

def test_json_round_trip():
    p = params(e=0.01, phi=0.02, kI=0.3 + 0.1j, kQ=0.31 - 0.02j, dI=1e-3, dQ=-1e-3, noise=4e-9, pole=4.2e9,
               trim_i=TRIM_I, trim_q=TRIM_Q, pole_i=4.1e9, pole_q=3.9e9)
    record = json.loads(json.dumps(p.to_json()))
    assert record["kI"] == [0.3, 0.1]
    assert (record["pole_i"], record["pole_q"]) == (4.1e9, 3.9e9)
    assert params().to_json()["pole_q"] is None
    assert record["trim_q"] == [TRIM_Q.real, TRIM_Q.imag]
    assert Parameters.from_json(record) == p
    assert Parameters.from_json(params().to_json()).pole == math.inf
    assert Parameters.from_json(params().to_json()).trim_i == 0


def test_record_without_trim_gains_reads_them_as_zero():
    record = params(kI=0.3).to_json()
    del record["trim_i"], record["trim_q"]
    assert Parameters.from_json(record) == params(kI=0.3)


def test_record_without_baseband_poles_reads_flat_paths():
    record = params(kI=0.3).to_json()
    del record["pole_i"], record["pole_q"]
    assert Parameters.from_json(record) == params(kI=0.3)
    assert math.isinf(Parameters.from_json(record).pole_q)


@pytest.mark.parametrize(
    "changes, message",
    [
        (dict(e=float("nan")), "finite"),
        (dict(G=0j), "no gain"),
        (dict(e=-1.0), "no gain"),
        (dict(noise=-1e-9), "positive"),
        (dict(pole=0.0), "positive"),
        (dict(pole_i=0.0), "baseband poles must be positive"),
        (dict(pole_q=-3e9), "baseband poles must be positive"),
        (dict(pole_q=float("nan")), "baseband poles must be positive"),
        (dict(kI=complex(0, float("inf"))), "finite"),
        (dict(trim_q="1e-5"), "must be a number"),
    ],
)
def test_bad_parameters_are_refused(changes, message):
    with pytest.raises(ModelError, match=message):
        params(**changes)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda record: record.pop("kQ"), "not a parameter record"),
        (lambda record: record.update(kI="0.3"), "not a pair"),
        (lambda record: record.update(kI=[0.3, 0.1, 0.0]), "not a pair"),
        (lambda record: record.update(trim_i=[None, 0.0]), "not a pair"),
        (lambda record: record.update(c3=0.2), "unknown field c3"),
        (lambda record: record.update(dI="1e-3"), "not a parameter record"),
        (lambda record: record.update(pole_q="3.9e9"), "not a parameter record"),
    ],
    ids=["missing", "string", "triple", "none", "envelope record", "text", "pole text"],
)
def test_garbled_record_is_refused(change, message):
    record = params(kI=0.3 + 0.1j, kQ=0.3).to_json()
    change(record)
    with pytest.raises(ModelError, match=message):
        Parameters.from_json(record)


def test_mismatched_records_are_refused():
    with pytest.raises(ModelError, match="shape"):
        model.envelope(params(), np.zeros(4), np.zeros(5))

