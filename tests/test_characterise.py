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
K_I = 0.4 * cmath.exp(0.6j)
K_Q = 0.37 * cmath.exp(0.5j)
OFFSET = 1e-3 - 2e-3j
# trim dacs' steps referred to the input, v per code, a quarter turn apart
TRIM_I = 6e-5 * cmath.exp(0.2j)
TRIM_Q = 5.5e-5 * cmath.exp(0.2j + 1.5j)
POLE = 4.2e9
# baseband paths of the two cells, referred to the i pins
PATH_POLE_I = 4.2e9
PATH_POLE_Q = 3.9e9
NOISE = (4.4e-9, 4.6e-9, 4.5e-9, 4.5e-9)


def pole_factor(f_lo):
    return math.sqrt((1 + (characterise.F_LO / POLE) ** 2) / (1 + (f_lo / POLE) ** 2))


def envelope(i, q, f_lo=characterise.F_LO, code_i=0, code_q=0):
    """The set cubic cells at dc levels i and q and the set trim codes, in the model's envelope convention."""
    cells = (1 + E) * i * (1 - K_I * i**2) + 1j * cmath.exp(-1j * PHI) * q * (1 - K_Q * q**2)
    return GAIN * pole_factor(f_lo) * (cells + OFFSET + TRIM_I * code_i + TRIM_Q * code_q)


def cell_records():
    """Responses per volt of cells that compress as 1 - k a^2 on their own input."""
    levels = list(characterise.LEVELS)
    cells = {
        "i": (levels, [GAIN * (1 + E) * (1 - K_I * level**2) for level in levels]),
        "q": (levels, [GAIN * 1j * cmath.exp(-1j * PHI) * (1 - K_Q * level**2) for level in levels]),
    }
    zero = (GAIN * OFFSET).conjugate()
    level = characterise.POLE_LEVEL
    poles = {f_lo: GAIN * (1 + E) * (1 - K_I * level**2) * pole_factor(f_lo) for f_lo in (characterise.F_LO, *characterise.POLE_LOS)}
    return cells, zero, poles


def check_set_parameters(p, rel=1e-9):
    for name, value in (("G", GAIN), ("kI", K_I), ("kQ", K_Q)):
        found = getattr(p, name)
        assert found.real == pytest.approx(value.real, rel=rel), name
        assert found.imag == pytest.approx(value.imag, rel=rel), name
    assert p.e == pytest.approx(E, rel=rel)
    assert p.phi == pytest.approx(PHI, rel=rel)
    assert p.dI == pytest.approx(OFFSET.real, rel=rel)
    assert p.dQ == pytest.approx(OFFSET.imag, rel=rel)
    assert p.pole == pytest.approx(POLE, rel=max(rel, 1e-6))


def test_solve_gives_back_set_parameters():
    p = characterise.solve(*cell_records(), NOISE)
    check_set_parameters(p)
    assert p.noise == pytest.approx(math.sqrt(np.mean(np.square(NOISE))), rel=1e-12)
    assert p.trim_i == 0 and p.trim_q == 0


def test_solved_model_reads_the_set_tone_figures():
    p = characterise.solve(*cell_records(), NOISE)
    amplitude = 0.15
    cell_i = (1 + E) * (1 - 0.75 * K_I * amplitude**2)
    cell_q = cmath.exp(-1j * PHI) * (1 - 0.75 * K_Q * amplitude**2)
    wanted = abs(GAIN) * amplitude / 2 * abs(cell_i + cell_q)
    image = abs(GAIN) * amplitude / 2 * abs(cell_i - cell_q)
    spur = abs(GAIN) * amplitude**3 / 8 * abs((1 + E) * K_I + cmath.exp(-1j * PHI) * K_Q)
    assert model.ssb_gain_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / amplitude), abs=1e-9)
    assert model.sideband_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / image), abs=1e-9)
    assert model.carrier_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / abs(GAIN * OFFSET)), abs=1e-9)
    assert model.cim3_db(p, amplitude) == pytest.approx(20 * math.log10(wanted / spur), abs=1e-9)


def test_q_cell_on_the_leading_lo_reads_as_a_half_turn_phase_error():
    cells, zero, poles = cell_records()
    levels, responses = cells["q"]
    cells["q"] = (levels, [-response for response in responses])
    p = characterise.solve(cells, zero, poles, NOISE)
    assert abs(p.phi) == pytest.approx(math.pi - PHI, rel=1e-9)
    assert model.sideband_db(p) < 0


def test_flat_gain_gives_no_pole():
    cells, zero, poles = cell_records()
    flat = dict.fromkeys(poles, poles[characterise.F_LO])
    assert characterise.solve(cells, zero, flat, NOISE).pole == math.inf


def test_missing_noise_point_is_an_error():
    with pytest.raises(CharacteriseError, match="3 held-switch noise points"):
        characterise.solve(*cell_records(), NOISE[:3])


def test_a_cell_needs_two_distinct_levels():
    cells, zero, poles = cell_records()
    levels, responses = cells["i"]
    cells["i"] = ([levels[0], levels[0]], responses[:2])
    with pytest.raises(CharacteriseError, match="two or more distinct dc levels"):
        characterise.solve(cells, zero, poles, NOISE)


# phasor of a run

def lo_run(path, phasor_value, f_lo=2.4e9, input_i=0.15, stop=None, input_q=0.0):
    stop = stop or characterise.stop_time(f_lo)
    time = np.arange(characterise.SAVE_FROM, stop, 1e-12)
    time = np.append(time, stop)
    out = abs(phasor_value) * np.cos(2 * np.pi * f_lo * time + cmath.phase(phasor_value)) + 0.02 * np.cos(6 * np.pi * f_lo * time)
    vectors = {
        "time": time,
        "v(out_p)": 0.9 + out / 2,
        "v(out_n)": 0.9 - out / 2,
        "v(bbi_p)": np.full_like(time, 0.85 + input_i / 2),
        "v(bbi_n)": np.full_like(time, 0.85 - input_i / 2),
        "v(bbq_p)": np.full_like(time, 0.85 + input_q / 2),
        "v(bbq_n)": np.full_like(time, 0.85 - input_q / 2),
    }
    return write_raw(path, vectors)


def session_runs(folder):
    """Every dc run of a session from the set cubic cells, as the output phasor conj(y) at the lo."""
    for run in characterise.dc_runs():
        value = envelope(run.bi_dc, run.bq_dc, run.f_lo, run.code_i, run.code_q).conjugate()
        lo_run(folder / f"{run.name}.raw", value, run.f_lo, input_i=run.bi_dc, input_q=run.bq_dc)


def test_set_cubic_is_read_back_from_the_dc_runs(tmp_path):
    session_runs(tmp_path)
    p = characterise.parameters(tmp_path, NOISE, (PATH_POLE_I, PATH_POLE_Q))
    check_set_parameters(p, rel=2e-4)
    assert (p.pole_i, p.pole_q) == (PATH_POLE_I, PATH_POLE_Q)


def test_trim_gains_are_read_back_from_the_dc_runs(tmp_path):
    session_runs(tmp_path)
    p = characterise.parameters(tmp_path, NOISE, (PATH_POLE_I, PATH_POLE_Q))
    for found, value in ((p.trim_i, TRIM_I), (p.trim_q, TRIM_Q)):
        assert found.real == pytest.approx(value.real, rel=2e-4)
        assert found.imag == pytest.approx(value.imag, rel=2e-4)
    # the model's own search then cancels a carrier made of whole codes exactly
    code_i, code_q = 17, -9
    trimmed = model.Parameters(**{**p.__dict__, "dI": -(TRIM_I * code_i + TRIM_Q * code_q).real, "dQ": -(TRIM_I * code_i + TRIM_Q * code_q).imag})
    assert model.trim_codes(trimmed) == (code_i, code_q)


def test_am_to_pm_keeps_its_sign_from_the_dc_runs_to_the_tone(tmp_path):
    # the set cells' output at the lo leads more at a larger dc level, and so must the model's lower sideband
    session_runs(tmp_path)
    p = characterise.parameters(tmp_path, NOISE, (PATH_POLE_I, PATH_POLE_Q))
    leads = []
    for cell, column in (("i", 1), ("q", 2)):
        responses = [characterise.cell_response(tmp_path, f"{cell}_p{level}", f"{cell}_n{level}", 2.4e9, column)[0] for level in ("100", "300")]
        leads.append(-cmath.phase(responses[1] / responses[0]))
    assert min(leads) > 0

    # to first order each cell's dc runs lead by Im(k) (0.3^2 - 0.1^2), and the tone by (3/4) Im(k) 0.3^2
    # of the two cells' mean; conj(y) makes the envelope's lag the output's lead
    tone_lead = -math.radians(model.am_pm_deg(p, 0.3))
    assert tone_lead == pytest.approx(0.75 * 0.09 / 0.08 * np.mean(leads), rel=0.03)


def test_dc_runs_reach_the_top_of_the_fit_on_both_cells():
    runs = {run.name: run for run in characterise.dc_runs()}
    top = characterise.level_tag(model.FIT_AMPLITUDE)
    assert runs[f"i_p{top}"].bi_dc == model.FIT_AMPLITUDE and runs[f"i_n{top}"].bi_dc == -model.FIT_AMPLITUDE
    assert runs[f"q_p{top}"].bq_dc == model.FIT_AMPLITUDE and runs[f"q_p{top}"].bi_dc == 0
    assert max(abs(run.bi_dc) + abs(run.bq_dc) for run in runs.values()) == model.FIT_AMPLITUDE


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
    tones = (characterise.NOMINAL_TONE, characterise.FULL_SCALE_TONE)
    lines = characterise.control(tones)
    writes = [line for line in lines if line.startswith("write ")]
    names = [line.split()[1] for line in writes]
    assert names == [f"{run.name}.raw" for run in characterise.dc_runs()] + ["tx_2400_150.raw", "tx_2400_300.raw"]
    ac_runs = len(characterise.AC_STATES) * len(characterise.AC_NODES)
    assert lines.count("reset") == len(characterise.dc_runs()) + 1 + len(characterise.NOISE_STATES) + ac_runs + len(tones)
    assert sum(line.startswith("ac lin 3 1e+06 4e+07") for line in lines) == ac_runs
    assert [line for line in lines if line.startswith("alterparam bb_amp")] == ["alterparam bb_amp=0", "alterparam bb_amp=0.075", "alterparam bb_amp=0.15"]
    assert sum(line.startswith("noise ") for line in lines) == len(characterise.NOISE_STATES)
    assert not any(line.startswith(("source", ".include")) for line in lines)


def test_session_prints_every_ac_figure_that_the_poles_read():
    printed = {name for line in characterise.control() if line.startswith("print ac_") for name in line.split()[1:]}
    expected = {
        f"{characterise.ac_name(cell, state, node, point)}_{part}"
        for state in characterise.AC_STATES
        for cell, nodes in characterise.AC_NODES.items()
        for node in nodes
        for point in ("low", "tone")
        for part in ("re", "im")
    }
    assert printed == expected
    assert characterise.ac_name("q", (-1, -1), "out", "tone") == "ac_q_mm_out_tone"
    holds = [line for line in characterise.control() if line.startswith("alterparam hold_")]
    assert holds[-6:] == ["alterparam hold_i=-$hold_i", "alterparam hold_q=-$hold_q"] * 2 + ["alterparam hold_i=0", "alterparam hold_q=0"]


def test_printed_values_are_parsed_and_garbage_refused():
    assert characterise.printed("noise_held = 4.5e-09\nother = 1\nnoise_held = 4.6e-09\n", "noise_held") == [4.5e-9, 4.6e-9]
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.printed("noise_held = nan(ind)x\n", "noise_held")


@pytest.mark.parametrize("args", [["qam16", "benches/model_hi.sp", "--full-scale"], ["model", "benches/model_lo.sp", "--tone"]])
def test_options_of_another_bench_are_refused(args, capsys):
    with pytest.raises(SystemExit) as stop:
        characterise.main(args)
    assert stop.value.code == 2
    assert "takes" in capsys.readouterr().err


# baseband paths from the held-switch ac runs

def pole(frequency, value):
    return 1 / (1 + 1j * frequency / value)


def ac_text(pole_i=PATH_POLE_I, pole_q=PATH_POLE_Q, leave_out=None, replace=None):
    """What the session prints for the pin, drain and output responses of paths with the set poles.

    Both cells share the network after the switches, whose response and sign change with the held state.
    """
    lines = []
    for state, shared_gain, shared_pole in (((1, 1), 0.65, 1.9e9), ((-1, -1), -0.64, 2.1e9)):
        for point, frequency in (("low", characterise.AC_LOW), ("tone", characterise.F_BB)):
            pin_i = pole(frequency, 360e6)
            drain_i = -0.43 * pin_i * pole(frequency, pole_i)
            values = {
                ("i", "pin"): pin_i,
                ("i", "drain"): drain_i,
                ("i", "out"): drain_i * shared_gain * pole(frequency, shared_pole),
                # the q cell seen at the output, referred to the i pins, with a gain and phase of its own at dc
                ("q", "out"): 0.43j * pin_i * pole(frequency, pole_q) * shared_gain * pole(frequency, shared_pole) * (1 + 0.002j),
            }
            for (cell, node), value in values.items():
                name = characterise.ac_name(cell, state, node, point)
                for part, number in (("re", value.real), ("im", value.imag)):
                    key = f"{name}_{part}"
                    if key == leave_out:
                        continue
                    lines.append(f"{key} = {number:.10e}")
    text = "\n".join(lines) + "\n"
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new, 1)
    return text


def test_set_poles_are_read_back_from_the_ac_figures():
    pole_i, pole_q = characterise.baseband_poles(characterise.ac_responses(ac_text()))
    assert pole_i == pytest.approx(PATH_POLE_I, rel=1e-6)
    assert pole_q == pytest.approx(PATH_POLE_Q, rel=1e-6)
    swapped = characterise.baseband_poles(characterise.ac_responses(ac_text(pole_i=PATH_POLE_Q, pole_q=PATH_POLE_I)))
    assert swapped == pytest.approx((PATH_POLE_Q, PATH_POLE_I), rel=1e-6)


def test_pole_from_phase_counts_the_low_point():
    low, high = 1e6, 40e6
    phase = cmath.phase(pole(high, 2e9) / pole(low, 2e9))
    assert characterise.pole_from_phase(phase, low, high) == pytest.approx(2e9, rel=1e-9)
    # taken from the tone point alone, the same phase reads a pole 2.6 % high
    assert high / math.tan(-phase) == pytest.approx(2e9 * 40 / 39, rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, 2e-3, -1.6])
def test_a_path_that_does_not_lag_fits_no_pole(phase):
    with pytest.raises(CharacteriseError, match="fits no real pole"):
        characterise.pole_from_phase(phase, 1e6, 40e6)


def test_missing_ac_figure_is_an_error():
    name = characterise.ac_name("q", (-1, -1), "out", "tone")
    with pytest.raises(CharacteriseError, match=f"{name}: real and imaginary parts printed 1 and 0 times"):
        characterise.ac_responses(ac_text(leave_out=f"{name}_im"))


def test_garbled_ac_figure_is_an_error():
    name = characterise.ac_name("i", (1, 1), "drain", "low")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.ac_responses(ac_text(replace=(f"{name}_re = ", f"{name}_re = 0.43x")))
    with pytest.raises(CharacteriseError, match="printed 2 and 1 times"):
        characterise.ac_responses(ac_text() + f"{name}_re = 1.0\n")


def test_zero_ac_figure_is_an_error():
    text = "".join(
        f"{line.split(' = ')[0]} = 0.0\n" if line.startswith("ac_i_pp_pin_low") else line + "\n"
        for line in ac_text().splitlines()
    )
    with pytest.raises(CharacteriseError, match="ac_i_pp_pin_low is 0j"):
        characterise.ac_responses(text)


def test_solve_keeps_the_baseband_poles():
    p = characterise.solve(*cell_records(), NOISE, baseband_poles=(PATH_POLE_I, PATH_POLE_Q))
    assert (p.pole_i, p.pole_q) == (PATH_POLE_I, PATH_POLE_Q)
    check_set_parameters(p)
