import cmath
import math

import numpy as np
import pytest
from synthetic import write_raw

from rawiqmodulator import characterise, model
from rawiqmodulator.characterise import CharacteriseError

GAIN = 0.62 * cmath.exp(-1.1j)
E = 0.02
PHI = math.radians(1.5)
K = 0.4
OFFSET = 1e-3 - 2e-3j
POLE = 4.2e9
NOISE = (4.4e-9, 4.6e-9, 4.5e-9, 4.5e-9)


def pole_factor(f_lo):
    return math.sqrt((1 + (characterise.F_LO / POLE) ** 2) / (1 + (f_lo / POLE) ** 2))


def cell_records():
    """Responses per volt of cells that compress as 1 - k a^2 on their own input."""
    levels = list(characterise.I_LEVELS)
    responses = [GAIN * (1 + E) * (1 - K * level**2) for level in levels]
    level_q = characterise.Q_LEVEL
    response_q = GAIN * 1j * cmath.exp(-1j * PHI) * (1 - K * level_q**2)
    zero = (GAIN * OFFSET).conjugate()
    poles = {f_lo: responses[-1] * pole_factor(f_lo) for f_lo in characterise.POLE_LOS}
    return levels, responses, response_q, level_q, zero, poles


def test_solve_gives_back_set_parameters():
    p = characterise.solve(*cell_records(), NOISE)
    assert p.G.real == pytest.approx(GAIN.real, rel=1e-9)
    assert p.G.imag == pytest.approx(GAIN.imag, rel=1e-9)
    assert p.e == pytest.approx(E, rel=1e-9)
    assert p.phi == pytest.approx(PHI, rel=1e-9)
    assert p.c3 == pytest.approx(0.75 * K, rel=1e-9)
    assert p.dI == pytest.approx(OFFSET.real, rel=1e-9)
    assert p.dQ == pytest.approx(OFFSET.imag, rel=1e-9)
    assert p.pole == pytest.approx(POLE, rel=1e-6)
    assert p.noise == pytest.approx(math.sqrt(np.mean(np.square(NOISE))), rel=1e-12)


def test_solved_model_reads_the_set_tone_figures():
    p = characterise.solve(*cell_records(), NOISE)
    amplitude = 0.15
    rotation = cmath.exp(-1j * PHI)
    wanted = abs(GAIN) * amplitude / 2 * abs(1 + E + rotation) * (1 - 0.75 * K * amplitude**2)
    image = abs(GAIN) * amplitude / 2 * abs(1 + E - rotation) * (1 - 0.75 * K * amplitude**2)
    assert model.ssb_gain_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / amplitude), abs=1e-9)
    assert model.sideband_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / image), abs=1e-9)
    assert model.carrier_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / abs(GAIN * OFFSET)), abs=1e-9)


def test_q_cell_on_the_leading_lo_reads_as_a_half_turn_phase_error():
    levels, responses, response_q, level_q, zero, poles = cell_records()
    p = characterise.solve(levels, responses, -response_q, level_q, zero, poles, NOISE)
    assert abs(p.phi) == pytest.approx(math.pi - PHI, rel=1e-9)
    assert model.sideband_db(p) < 0


def test_flat_gain_gives_no_pole():
    levels, responses, response_q, level_q, zero, _ = cell_records()
    flat = {f_lo: responses[-1] for f_lo in characterise.POLE_LOS}
    assert characterise.solve(levels, responses, response_q, level_q, zero, flat, NOISE).pole == math.inf


def test_missing_noise_point_is_an_error():
    with pytest.raises(CharacteriseError, match="3 held-switch noise points"):
        characterise.solve(*cell_records(), NOISE[:3])


# phasor of a run

def lo_run(path, phasor_value, f_lo=2.4e9, input_i=0.15, stop=None):
    stop = stop or characterise.stop_time(f_lo)
    time = np.arange(characterise.SAVE_FROM, stop, 1e-12)
    time = np.append(time, stop)
    out = abs(phasor_value) * np.cos(2 * np.pi * f_lo * time + cmath.phase(phasor_value)) + 0.02 * np.cos(6 * np.pi * f_lo * time)
    half = np.full_like(time, input_i / 2)
    vectors = {
        "time": time,
        "v(out_p)": 0.9 + out / 2,
        "v(out_n)": 0.9 - out / 2,
        "v(bbi_p)": 0.85 + half,
        "v(bbi_n)": 0.85 - half,
        "v(bbq_p)": np.full_like(time, 0.85),
        "v(bbq_n)": np.full_like(time, 0.85),
    }
    return write_raw(path, vectors)


def test_phasor_reads_amplitude_phase_and_input(tmp_path):
    value = 0.045 * cmath.exp(0.8j)
    measured, bbi, bbq = characterise.phasor(lo_run(tmp_path / "run.raw", value), 2.4e9)
    assert abs(measured) == pytest.approx(0.045, rel=1e-4)
    assert cmath.phase(measured) == pytest.approx(0.8, abs=1e-4)
    assert bbi == pytest.approx(0.15, rel=1e-9)
    assert bbq == pytest.approx(0.0, abs=1e-12)


def test_cell_response_is_half_the_difference_per_volt(tmp_path):
    response = 0.3 * cmath.exp(-0.4j)
    plus = response.conjugate() * 0.15 + 0.002
    minus = -response.conjugate() * 0.15 + 0.002
    lo_run(tmp_path / "a.raw", plus, input_i=0.15)
    lo_run(tmp_path / "b.raw", minus, input_i=-0.15)
    measured, level = characterise.cell_response(tmp_path, "a", "b", 2.4e9, 1)
    assert level == pytest.approx(0.15, rel=1e-9)
    assert measured.real == pytest.approx(response.real, rel=1e-4)
    assert measured.imag == pytest.approx(response.imag, rel=1e-4)


def test_short_run_is_an_error(tmp_path):
    lo_run(tmp_path / "short.raw", 0.01, stop=characterise.SAVE_FROM + 1e-9)
    with pytest.raises(CharacteriseError, match="needs"):
        characterise.phasor(tmp_path / "short.raw", 2.4e9)


def test_runs_without_input_difference_are_an_error(tmp_path):
    lo_run(tmp_path / "a.raw", 0.01, input_i=0.0)
    lo_run(tmp_path / "b.raw", 0.01, input_i=0.0)
    with pytest.raises(CharacteriseError, match="differ by"):
        characterise.cell_response(tmp_path, "a", "b", 2.4e9, 1)


# the session

def test_session_holds_every_run_once():
    lines = characterise.control((2.4e9,))
    writes = [line for line in lines if line.startswith("write ")]
    names = [line.split()[1] for line in writes]
    assert names == [f"{run.name}.raw" for run in characterise.dc_runs()] + ["tx_2400.raw"]
    assert lines.count("reset") == len(characterise.dc_runs()) + 1 + len(characterise.NOISE_STATES) + 1
    assert sum(line.startswith("noise ") for line in lines) == len(characterise.NOISE_STATES)
    assert not any(line.startswith(("source", ".include")) for line in lines)


def test_printed_values_are_parsed_and_garbage_refused():
    assert characterise.printed("noise_held = 4.5e-09\nother = 1\nnoise_held = 4.6e-09\n", "noise_held") == [4.5e-9, 4.6e-9]
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.printed("noise_held = nan(ind)x\n", "noise_held")
