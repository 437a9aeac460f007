from dataclasses import replace

import numpy as np
import pytest

from rawiqmodulator.qam import (
    LEVELS,
    MIN_USED,
    SPAN,
    evm,
    peak_to_average_db,
    play,
    qam16_record,
    rrc_pulse,
    rrc_taps,
)

FLOOR_PCT = 0.02


@pytest.fixture(scope="module")
def record():
    return qam16_record()


# rrc pulse

def test_rrc_taps_have_unit_energy_and_nyquist_self_convolution():
    taps = rrc_taps(0.35, SPAN, 8)
    assert len(taps) == SPAN * 8 + 1
    assert np.allclose(taps, taps[::-1], rtol=0, atol=1e-15)
    assert np.sum(taps**2) == pytest.approx(1, abs=1e-12)

    raised = np.convolve(taps, taps)
    centre = len(taps) - 1
    instants = raised[centre % 8 :: 8]
    assert raised[centre] == pytest.approx(1, abs=1e-12)
    assert np.max(np.abs(np.delete(instants, centre // 8))) < 1e-4


@pytest.mark.parametrize("beta", [0.25, 0.35, 0.5, 1.0])
def test_rrc_singular_points_match_their_neighbours(beta):
    corner = 1 / (4 * beta)
    for point in (0, corner, -corner):
        exact = rrc_pulse(point, beta)[0]
        near = rrc_pulse([point - 1e-6, point + 1e-6], beta)
        assert near == pytest.approx([exact, exact], abs=1e-5)
    assert rrc_pulse(0, beta)[0] == pytest.approx(1 - beta + 4 * beta / np.pi, abs=1e-15)


def test_rrc_corner_on_the_sample_grid_is_finite():
    taps = rrc_taps(1.0, 8, 8)
    assert np.all(np.isfinite(taps))
    centre = len(taps) // 2
    ratio = rrc_pulse(0.25, 1.0)[0] / rrc_pulse(0, 1.0)[0]
    assert taps[centre + 2] / taps[centre] == pytest.approx(ratio, rel=1e-12)


# record

def test_record_length_rate_and_peak(record):
    assert len(record.symbols) == 4096
    assert len(record.u) == 4096 * 8 + SPAN * 8
    assert record.sample_rate == pytest.approx(320e6)
    assert record.delay == SPAN * 8 // 2
    assert np.max(np.abs(record.u)) == pytest.approx(0.15, rel=1e-12)
    assert np.max(np.abs(qam16_record(peak=0.1).u)) == pytest.approx(0.1, rel=1e-12)


def test_record_symbols_are_16qam(record):
    points = {(int(point.real), int(point.imag)) for point in record.symbols}
    assert points == {(i, q) for i in (-3, -1, 1, 3) for q in (-3, -1, 1, 3)}
    assert np.mean(np.abs(record.symbols) ** 2) == pytest.approx(10, rel=0.03)


def test_levels_are_gray_coded():
    codes = np.argsort(LEVELS)
    assert sorted(LEVELS) == [-3, -1, 1, 3]
    for lower, upper in zip(codes[:-1], codes[1:]):
        assert bin(lower ^ upper).count("1") == 1


def test_record_is_fixed_by_its_seed(record):
    again = qam16_record()
    assert np.array_equal(again.symbols, record.symbols)
    assert np.array_equal(again.u, record.u)
    assert not np.array_equal(qam16_record(seed=7).symbols, record.symbols)


def test_symbols_sit_at_the_filter_delay(record):
    taps = rrc_taps()
    sampled = np.convolve(record.u, taps)[2 * record.delay :: 8][: len(record.symbols)]
    assert np.allclose(sampled / record.scale, record.symbols, atol=5e-3)


# evm known answers

def test_clean_record_reads_floor(record):
    result = evm(record, record.u)
    assert result.evm_pct < FLOOR_PCT
    assert result.count == 4096 - 2 * SPAN
    assert result.gain == pytest.approx(record.scale, rel=1e-6)
    assert abs(result.carrier) < 1e-4 * record.scale
    assert np.allclose(result.symbols, record.symbols[SPAN:-SPAN], atol=2e-3)


def test_gain_phase_and_carrier_are_fitted_out(record):
    gain = 0.6 * np.exp(2.1j)
    carrier = 0.4 - 0.3j
    result = evm(record, gain * record.u + carrier)
    assert result.evm_pct < FLOOR_PCT
    assert result.gain == pytest.approx(gain * record.scale, rel=1e-6)
    assert result.carrier == pytest.approx(carrier * np.sum(rrc_taps()), rel=1e-6)
    assert np.allclose(result.symbols, record.symbols[SPAN:-SPAN], atol=2e-3)


def test_edge_transients_are_dropped(record):
    y = record.u.copy()
    y[: SPAN * 8] = 1.0
    y[-SPAN * 8 :] = -1.0
    assert evm(record, y).evm_pct < FLOOR_PCT


@pytest.mark.parametrize("epsilon", [0.05, -0.1, 0.01 + 0.02j])
def test_image_reads_its_ratio(record, epsilon):
    result = evm(record, record.u + epsilon * np.conj(record.u))
    assert result.evm_pct == pytest.approx(100 * abs(epsilon), rel=0.02)


@pytest.mark.parametrize("phase_deg", [2.0, -2.0])
def test_quadrature_error_reads_image_ratio(record, phase_deg):
    gain_error = 0.03
    phase = np.radians(phase_deg)

    def modulator(i, q):
        return 0.8 * ((1 + gain_error) * i + 1j * np.exp(-1j * phase) * q)

    wanted = (1 + gain_error + np.exp(-1j * phase)) / 2
    image = (1 + gain_error - np.exp(-1j * phase)) / 2
    assert play(modulator, record).evm_pct == pytest.approx(100 * abs(image / wanted), rel=0.02)


def test_conjugated_envelope_reads_far_off(record):
    assert evm(record, np.conj(record.u)).evm_pct > 1000


def test_noise_reads_its_rms(record):
    target_pct = 3.0
    # white noise keeps its rms through the unit-energy matched filter
    rms = target_pct / 100 * record.scale * np.sqrt(10)
    noise = np.random.default_rng(11).standard_normal((2, len(record.u)))
    y = record.u + rms / np.sqrt(2) * (noise[0] + 1j * noise[1])
    assert evm(record, y).evm_pct == pytest.approx(target_pct, rel=0.05)


def test_compression_grows_with_c3(record):
    def compressed(c3):
        return play(lambda i, q: (i + 1j * q) * (1 - c3 * (i * i + q * q)), record).evm_pct

    readings = [compressed(c3) for c3 in (0.5, 1.0, 2.0, 4.0, 8.0)]
    assert all(upper > lower for lower, upper in zip(readings, readings[1:]))

    # linear at small c3, 0.302 % is the default record's reading at 1 V^-2
    assert readings[2] / readings[1] == pytest.approx(2, rel=0.03)
    assert readings[1] == pytest.approx(0.302, rel=0.03)


def test_compression_depends_on_c3_times_peak_squared(record):
    half = qam16_record(peak=0.075)
    full_reading = play(lambda i, q: (i + 1j * q) * (1 - 2.0 * (i * i + q * q)), record).evm_pct
    half_reading = play(lambda i, q: (i + 1j * q) * (1 - 8.0 * (i * i + q * q)), half).evm_pct
    assert half_reading == pytest.approx(full_reading, rel=1e-9)


# bad input

def test_too_few_symbols_fail():
    with pytest.raises(ValueError, match="dropped at each end"):
        qam16_record(symbols=2 * SPAN + MIN_USED - 1)


@pytest.mark.parametrize("roll_off", [0, -0.2, 1.2, float("nan")])
def test_roll_off_outside_range_fails(roll_off):
    with pytest.raises(ValueError, match=r"outside \(0, 1\]"):
        rrc_taps(roll_off, SPAN, 8)
    with pytest.raises(ValueError, match=r"outside \(0, 1\]"):
        qam16_record(roll_off=roll_off)


def test_mismatched_length_fails(record):
    with pytest.raises(ValueError, match="the record has"):
        evm(record, record.u[:-1])
    with pytest.raises(ValueError, match="the record has"):
        play(lambda i, q: (i + 1j * q)[::2], record)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sample_fails(record, bad):
    y = record.u.copy()
    y[1000] = bad
    with pytest.raises(ValueError, match="sample 1000 is not finite"):
        evm(record, y)


def test_dead_output_fails(record):
    with pytest.raises(ValueError, match="no signal"):
        evm(record, np.zeros_like(record.u))
    with pytest.raises(ValueError, match="no signal"):
        evm(record, np.full_like(record.u, 0.3))


# peak to average

def test_peak_to_average_of_known_envelopes(record):
    span = slice(record.delay, record.delay + len(record.symbols) * record.samples_per_symbol)
    flat = np.zeros_like(record.u)
    flat[span] = 0.1j
    assert peak_to_average_db(replace(record, u=flat)) == pytest.approx(0, abs=1e-12)

    # one sample at twice the rest, and a larger one outside the symbols' span that is not counted
    flat[span.start + 100] = 0.2
    flat[0] = 5.0
    count = span.stop - span.start
    assert peak_to_average_db(replace(record, u=flat)) == pytest.approx(10 * np.log10(4 / ((count + 3) / count)), abs=1e-12)


def test_peak_to_average_does_not_follow_the_peak(record):
    value = peak_to_average_db(record)
    assert 4 < value < 7
    assert peak_to_average_db(qam16_record(peak=0.3)) == pytest.approx(value, abs=1e-9)
