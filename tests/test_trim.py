import cmath
import math

import pytest

from rawiqmodulator import model, trim
from rawiqmodulator.ngspice import Session, SessionError

# one code unit of each dac as an output phasor, v: the i dac along the i lo, the q dac about a quarter turn on
STEP_I = 2.1e-5 * cmath.exp(0.3j)
STEP_Q = 1.9e-5 * cmath.exp(0.3j + 1.52j)


class FakeTrim:
    """A modulator whose carrier is linear in the codes, with a dac of its own gains."""

    def __init__(self, carrier, step_i=STEP_I, step_q=STEP_Q, bend=0.0):
        self.zero = carrier
        self.step_i, self.step_q, self.bend = step_i, step_q, bend
        self.runs = []

    def carrier(self, name, code_i, code_q, bi_dc=0.0, temperature=None):
        self.runs.append((name, code_i, code_q))
        # bend bows each dac's transfer, as unit mismatch between its bits would
        bow_i = code_i * (1 + self.bend * abs(code_i) / model.CODE_LIMIT)
        bow_q = code_q * (1 + self.bend * abs(code_q) / model.CODE_LIMIT)
        return self.zero + bow_i * self.step_i + bow_q * self.step_q


def carrier_for(code_i, code_q):
    return -(code_i * STEP_I + code_q * STEP_Q)


@pytest.mark.parametrize("codes", [(17, -3), (-41, 22), (0, 0), (63, -63)])
def test_solve_gives_back_the_codes_that_made_a_carrier(codes):
    x, y = model.solve_codes(carrier_for(*codes), STEP_I, STEP_Q)
    assert x == pytest.approx(codes[0], abs=1e-9)
    assert y == pytest.approx(codes[1], abs=1e-9)


def test_solve_with_exchanged_dacs_exchanges_the_codes():
    carrier = carrier_for(12, -30)
    x, y = model.solve_codes(carrier, STEP_Q, STEP_I)
    assert (x, y) == pytest.approx((-30, 12), abs=1e-9)


def test_solve_with_a_dead_dac_returns_finite_codes():
    # the q dac moves nothing, so only the part of the carrier along the i dac can be cancelled
    x, y = model.solve_codes(carrier_for(10, 10), STEP_I, 0j)
    assert math.isfinite(x) and math.isfinite(y)
    assert y == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code, expected", [(12.49, 12), (-12.51, -13), (70.2, 63), (-99.0, -63), (0.4, 0)])
def test_rounded_codes_stay_within_the_span(code, expected):
    assert model.rounded_code(code) == expected


@pytest.mark.parametrize("codes", [(23, -9), (-47, 38), (5, 60)])
def test_search_finds_the_codes_of_a_linear_dac(codes):
    fake = FakeTrim(carrier_for(*codes) + 0.2 * STEP_I - 0.1 * STEP_Q)
    result = trim.search(fake, "hi")
    assert result.codes == codes
    assert result.step_i == pytest.approx(STEP_I, rel=1e-9)
    assert result.step_q == pytest.approx(STEP_Q, rel=1e-9)
    assert abs(result.residual) == pytest.approx(abs(0.2 * STEP_I - 0.1 * STEP_Q), rel=1e-9)


def bowed(bend, codes):
    fake = FakeTrim(0j, bend=bend)
    fake.zero = -(fake.carrier("x", codes[0], 0) - fake.zero) - (fake.carrier("y", 0, codes[1]) - fake.zero)
    fake.runs.clear()
    return fake


def test_search_corrects_a_bowed_dac_once():
    # the probes at half scale misread a dac bowed by 5 % at full scale, so the first codes miss
    # and the correction takes them to the codes that made the carrier
    codes = (60, -55)
    fake = bowed(0.05, codes)
    result = trim.search(fake, "lo")
    first = next((run[1], run[2]) for run in fake.runs if run[0] == "lo_first")
    assert first != codes
    assert result.codes == codes


def test_correction_of_a_strongly_bowed_dac_leaves_less_carrier():
    fake = bowed(0.15, (60, -55))
    result = trim.search(fake, "lo")
    first = next((run[1], run[2]) for run in fake.runs if run[0] == "lo_first")
    assert abs(result.residual) < abs(fake.carrier("check", *first))


def test_search_keeps_the_first_codes_where_the_correction_is_worse():
    class Worse(FakeTrim):
        def carrier(self, name, code_i, code_q, bi_dc=0.0, temperature=None):
            value = super().carrier(name, code_i, code_q, bi_dc, temperature)
            return value * 100 if name.endswith("_second") else value

    fake = Worse(carrier_for(20, 20), bend=0.3)
    result = trim.search(fake, "hi")
    first = next((run[1], run[2]) for run in fake.runs if run[0] == "hi_first")
    assert result.codes == first


@pytest.mark.parametrize(
    "step_i, step_q, expected",
    [(1e-5, 1e-5j, 1.0), (1e-5, -2e-5j, 0.5), (1e-5, 3e-5, 0.0), (1e-5, 0j, 0.0), (0j, 0j, 0.0)],
    ids=["quadrature", "unequal", "parallel", "dead", "both dead"],
)
def test_span_of_two_steps(step_i, step_q, expected):
    assert trim.span(step_i, step_q) == pytest.approx(expected, abs=1e-12)


def test_dac_whose_sign_does_nothing_leaves_no_span():
    class SignInert(FakeTrim):
        def carrier(self, name, code_i, code_q, bi_dc=0.0, temperature=None):
            return super().carrier(name, code_i, abs(code_q), bi_dc, temperature)

    result = trim.search(SignInert(carrier_for(10, 10)), "hi")
    assert abs(result.step_q) == pytest.approx(0, abs=1e-15)
    assert trim.span(result.step_i, result.step_q) == pytest.approx(0, abs=1e-9)
    assert trim.span(STEP_I, STEP_Q) > 0.85


def test_carrier_db_refers_to_the_wanted_amplitude():
    assert trim.carrier_db(0.1, 1e-4) == pytest.approx(60, abs=1e-9)
    assert trim.carrier_db(0.1, 1e-4j) == pytest.approx(60, abs=1e-9)
    assert trim.carrier_db(0.1, 0) == math.inf


# the session held through ngspice's shared library

DIVIDER = """divider
.param top=1.0
v1 a 0 {top}
r1 a b 1k
r2 b 0 3k
.end
"""


def test_session_keeps_the_circuit_across_alterparam(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session(tmp_path, tmp_path / "session.log")
    session.load(deck)
    session.command("op")
    first = [line for line in session.command("print v(b)") if "v(b)" in line]
    session.command("alterparam top=2.0")
    session.command("reset")
    session.command("op")
    second = [line for line in session.command("print v(b)") if "v(b)" in line]
    session.close()
    assert float(first[0].split("=")[1]) == pytest.approx(0.75, rel=1e-6)
    assert float(second[0].split("=")[1]) == pytest.approx(1.5, rel=1e-6)
    assert "> alterparam top=2.0" in (tmp_path / "session.log").read_text()


def test_session_command_that_ngspice_refuses_raises(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session(tmp_path, tmp_path / "session.log")
    session.load(deck)
    with pytest.raises(SessionError, match="no_such_analysis"):
        session.command("no_such_analysis 1 2")
    with pytest.raises(SessionError, match="v\\(missing\\)"):
        session.command("print v(missing)")
    session.close()


# the make trim table

def sample_log(folder, number, code_i_hi=17, carrier_lo=64.6, extra=""):
    path = folder / "spec" / "trim" / f"tt_sample_{number}"
    path.mkdir(parents=True)
    values = {
        "code_i_hi": code_i_hi, "code_q_hi": -3, "untrimmed_hi_db": 40.1, "carrier_hi_db": 71.9,
        "code_i_lo": 17, "code_q_lo": 16, "untrimmed_lo_db": 41.9, "carrier_lo_db": carrier_lo,
    }
    (path / "command.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in values.items()) + extra)
    return path


def test_table_lists_every_sample_in_order(tmp_path):
    sample_log(tmp_path, 10, code_i_hi=-41)
    sample_log(tmp_path, 2, carrier_lo=57.1)
    rows = trim.table(tmp_path).splitlines()
    assert len(rows) == 4
    assert rows[2].startswith("| 2 | 17 | -3 | 40.1 | 71.9 | 17 | 16 | 41.9 | 57.1 |")
    assert rows[3].startswith("| 10 | -41 |")


def test_table_of_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no sample"):
        trim.table(tmp_path)


def test_table_with_an_unfinished_sample_fails(tmp_path):
    sample_log(tmp_path, 1)
    (sample_log(tmp_path, 2) / "command.log").unlink()
    with pytest.raises(trim.TrimError, match="did not finish"):
        trim.table(tmp_path)


def test_table_with_a_garbled_line_fails(tmp_path):
    sample_log(tmp_path, 1, extra="carrier_hi_db = nan\n")
    with pytest.raises(trim.TrimError, match="not a figure line"):
        trim.table(tmp_path)


def test_table_with_a_figure_missing_fails(tmp_path):
    path = sample_log(tmp_path, 1)
    log = path / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("carrier_lo_db")))
    with pytest.raises(trim.TrimError, match="carrier_lo_db not printed"):
        trim.table(tmp_path)
