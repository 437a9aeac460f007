"""Baseband-equivalent model of the modulator.

The complex output envelope is

    y = G [(1 + e) I' (1 - kI I'^2) + j exp(-j phi) Q' (1 - kQ Q'^2) + c] + n,
    I' = hI * I,  Q' = hQ * Q,  hI(f) = 1 / (1 + j f / pI),  hQ(f) = 1 / (1 + j f / pQ),
    c = dI + j dQ + trim_i code_i + trim_q code_q

with I and Q the differential baseband voltages, referred to the I pins, and * the real filtering of
each record by its cell's baseband path (pole_i and pole_q are pI and pQ). y is taken against the LO so
that the wanted lower sideband of a tone u = A exp(j w t) appears at +w: the output is
Re{conj(y) exp(j wLO t)}. A real filter gives h(f) to the exp(j w t) part of its input and conj(h(f)) to
the exp(-j w t) part, so the wanted sideband sees hI and hQ and the image conj(hI) and conj(hQ).

G, e and phi come from DC baseband levels and hold at f = 0. pI and pQ carry what each cell's path ahead
of its switches does at the baseband frequency, and their difference gives an image that grows with
that frequency, which the DC runs cannot see. Both paths are referred to the I pins, where the tone runs
measure their input, so pI is the I cell's path from its pins to its drains and pQ carries the
difference of the two cells' input networks as well. A record is filtered by the bilinear transform of
each pole, prewarped to TONE_FREQUENCY, so a sampled tone there sees exactly the phasors of tone().

Each Gilbert cell compresses on its own input with a complex third-order coefficient (kI, kQ), so the
model gives the gain's compression, its AM-to-PM conversion, and the counter-intermodulation of a
tone at -3w (fLO + 3 fbb at the output), which a compression of the envelope alone cannot give.

c is the carrier referred to the input. dI + j dQ is read from the output at the LO frequency with both
inputs at their common mode, so it holds the input offsets and the LO feedthrough together. Without
mismatch the drawn core's carrier is feedthrough from its wiring, which the model carries in the same
term. trim_i and trim_q are the carrier trim DACs' gains referred to the input, volts per code, and
code_i and code_q their signed codes.

The parameters are fits and hold only over the span fitted. kI and kQ come from DC levels up to
FIT_AMPLITUDE, so figures at larger amplitudes are extrapolations. The pole is an empirical single-pole
fit of |G| to runs at 1.6, 2.4 and 2.8 GHz and is valid only from 1.6 to 2.8 GHz (FIT_LOS). pI and pQ
are fitted to the paths' phase at TONE_FREQUENCY and hold up to about that frequency.
"""

import cmath
import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np
from scipy.signal import lfilter, lfilter_zi

TONE_AMPLITUDE = 0.15
TONE_FREQUENCY = 40e6
QAM_SEED = 2402

# spans of the fits
FIT_AMPLITUDE = 0.3
FIT_LOS = (1.6e9, 2.8e9)

# trim dac codes, sign and six bits of magnitude
CODE_LIMIT = 63

COMPLEX_FIELDS = ("G", "kI", "kQ", "trim_i", "trim_q")

# poles that a record keeps as null where there is none
INFINITE_FIELDS = ("pole", "pole_i", "pole_q")


class ModelError(ValueError):
    """Parameters or a record that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    G: complex  # ssb gain at f_lo, V/V
    e: float  # i/q gain error
    phi: float  # i/q phase error, rad
    kI: complex  # third-order coefficient of the i cell on its own input, up to FIT_AMPLITUDE, 1/V^2
    kQ: complex  # the same of the q cell
    dI: float  # carrier referred to the input (offsets and lo feedthrough), V
    dQ: float
    noise: float  # output noise density, differential, one-sided, V/sqrt(Hz)
    f_lo: float = 2.4e9
    pole: float = math.inf  # empirical single pole of |G| against the lo frequency, over FIT_LOS only, Hz
    trim_i: complex = 0j  # carrier referred to the input per code of the i cell's trim dac, V
    trim_q: complex = 0j
    pole_i: float = math.inf  # real pole of the i cell's baseband path, referred to the i pins, Hz
    pole_q: float = math.inf  # the same of the q cell's path

    def __post_init__(self):
        for name in COMPLEX_FIELDS:
            value = getattr(self, name)
            if isinstance(value, (str, bytes, bool)) or not isinstance(value, (int, float, complex, np.number)):
                raise ModelError(f"{name} must be a number, not {value!r}")
            object.__setattr__(self, name, complex(value))
        values = [self.e, self.phi, self.dI, self.dQ, self.noise, self.f_lo]
        values += [part for name in COMPLEX_FIELDS for part in (getattr(self, name).real, getattr(self, name).imag)]
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"parameters must be finite: {self}")
        if self.G == 0 or self.e <= -1:
            raise ModelError(f"gain {self.G} with gain error {self.e} leaves a cell with no gain")
        if self.noise < 0 or self.f_lo <= 0 or not self.pole > 0:
            raise ModelError(f"noise, lo frequency and pole must be positive: {self}")
        if not (self.pole_i > 0 and self.pole_q > 0):
            raise ModelError(f"baseband poles must be positive: {self.pole_i}, {self.pole_q}")

    def to_json(self):
        record = asdict(self)
        for name in COMPLEX_FIELDS:
            value = getattr(self, name)
            record[name] = [value.real, value.imag]
        for name in INFINITE_FIELDS:
            record[name] = None if math.isinf(getattr(self, name)) else getattr(self, name)
        return record

    @classmethod
    def from_json(cls, record):
        try:
            values = dict(record)
            unknown = set(values) - {field.name for field in fields(cls)}
            if unknown:
                raise ModelError(f"unknown field {', '.join(sorted(unknown))}")
            for name in COMPLEX_FIELDS:
                if name in values:
                    pair = values[name]
                    if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(part, (int, float)) for part in pair):
                        raise ModelError(f"{name} is {pair!r}, not a pair of real and imaginary parts")
                    values[name] = complex(*pair)
            for name in INFINITE_FIELDS:
                if values.get(name) is None:
                    values[name] = math.inf
            return cls(**values)
        except (KeyError, TypeError, ValueError) as err:
            raise ModelError(f"not a parameter record: {err}") from None


def at_lo(params, f_lo):
    """The same parameters with |G| moved along the single pole to another lo frequency.

    The pole is fitted over FIT_LOS, so a frequency outside that span gives an extrapolation.
    """
    scale = math.sqrt((1 + (params.f_lo / params.pole) ** 2) / (1 + (f_lo / params.pole) ** 2))
    return replace(params, G=params.G * scale, f_lo=f_lo)


# carrier trim

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > CODE_LIMIT:
        raise ModelError(f"trim code {code!r} is not an integer from -{CODE_LIMIT} to {CODE_LIMIT}")
    return int(code)


def carrier(params, code_i=0, code_q=0):
    """Carrier referred to the input at the given trim codes, V."""
    code_i, code_q = check_code(code_i), check_code(code_q)
    return complex(params.dI, params.dQ) + params.trim_i * code_i + params.trim_q * code_q


def solve_codes(carrier, step_i, step_q):
    """Real codes (x, y) that make carrier + x step_i + y step_q zero, by least squares.

    The steps are the carrier's move for one code of each dac. Where they are parallel, or one is
    zero, the least-squares codes are returned rather than none.
    """
    matrix = np.array([[step_i.real, step_q.real], [step_i.imag, step_q.imag]])
    codes, _, _, _ = np.linalg.lstsq(matrix, -np.array([carrier.real, carrier.imag]), rcond=1e-6)
    return float(codes[0]), float(codes[1])


def rounded_code(code):
    """Nearest whole code within the dacs' range."""
    return int(max(-CODE_LIMIT, min(CODE_LIMIT, round(code))))


def trim_codes(params):
    """The codes, rounded and held within the dacs' range, that come nearest to cancelling the carrier."""
    matrix = np.array([[params.trim_i.real, params.trim_q.real], [params.trim_i.imag, params.trim_q.imag]])
    span = abs(params.trim_i) * abs(params.trim_q)
    if span == 0 or abs(np.linalg.det(matrix)) < 1e-6 * span:
        raise ModelError(f"trim gains {params.trim_i} and {params.trim_q} do not span the carrier's plane")
    codes = solve_codes(complex(params.dI, params.dQ), params.trim_i, params.trim_q)
    return tuple(rounded_code(code) for code in codes)


# baseband paths

def path(pole, frequency):
    """Response of a baseband path with a real pole at the given frequency, 1 at dc."""
    return 1 / (1 + 1j * frequency / pole)


def path_filter(pole, fs):
    """Numerator and denominator of the pole's bilinear transform at sample rate fs, prewarped to TONE_FREQUENCY."""
    if not fs or fs <= 2 * TONE_FREQUENCY:
        raise ModelError(f"the baseband poles need a sample rate above {2 * TONE_FREQUENCY / 1e6:g} MHz, not {fs}")
    warp = 2 * math.pi * TONE_FREQUENCY / math.tan(math.pi * TONE_FREQUENCY / fs)
    ratio = warp / (2 * math.pi * pole)
    return np.array([1.0, 1.0]) / (1 + ratio), np.array([1.0, (1 - ratio) / (1 + ratio)])


def filtered(record, pole, fs):
    """A record through its path, started in steady state on its first sample."""
    if math.isinf(pole) or record.size == 0:
        return record
    if record.ndim != 1:
        raise ModelError(f"a record through a baseband pole must be one-dimensional, not of shape {record.shape}")
    numerator, denominator = path_filter(pole, fs)
    state = lfilter_zi(numerator, denominator) * record[0]
    return lfilter(numerator, denominator, record, zi=state)[0]


# envelope and tone

def envelope(params, i, q, fs=None, rng=None, code_i=0, code_q=0):
    """Output envelope for baseband records i and q at sample rate fs; noise is added when fs and rng are given.

    Finite baseband poles need fs.
    """
    i = np.asarray(i, dtype=float)
    q = np.asarray(q, dtype=float)
    if i.shape != q.shape:
        raise ModelError(f"i and q differ in shape ({i.shape} and {q.shape})")
    p = params
    i = filtered(i, p.pole_i, fs)
    q = filtered(q, p.pole_q, fs)

    cells = (1 + p.e) * i * (1 - p.kI * i**2) + 1j * cmath.exp(-1j * p.phi) * q * (1 - p.kQ * q**2)
    y = p.G * (cells + carrier(p, code_i, code_q))

    if rng is not None:
        if not fs or fs <= 0:
            raise ModelError("noise needs the record's sample rate")
        # a one-sided density S over the record's bandwidth fs gives E|n|^2 = 2 S fs
        sigma = p.noise * math.sqrt(fs)
        y = y + sigma * (rng.standard_normal(i.shape) + 1j * rng.standard_normal(i.shape))
    return y


@dataclass(frozen=True)
class Tone:
    """Envelope phasors of u = A exp(j w t), each at its own frequency."""

    wanted: complex  # +w, the lower sideband at the output
    image: complex  # -w, the upper sideband
    carrier: complex  # 0
    cim3: complex  # -3w, fLO + 3 fbb
    cim3_image: complex  # +3w, fLO - 3 fbb


def tone(params, amplitude=TONE_AMPLITUDE, code_i=0, code_q=0, frequency=TONE_FREQUENCY):
    """The model's tone phasors at the given baseband frequency, exact for its cubic cells."""
    p = params
    a = amplitude
    h_i = path(p.pole_i, frequency)
    h_q = path(p.pole_q, frequency)
    cell_i = 1 + p.e
    cell_q = cmath.exp(-1j * p.phi)
    squeeze_i = 1 - 0.75 * p.kI * a**2 * abs(h_i) ** 2
    squeeze_q = 1 - 0.75 * p.kQ * a**2 * abs(h_q) ** 2
    return Tone(
        wanted=p.G * a / 2 * (cell_i * h_i * squeeze_i + cell_q * h_q * squeeze_q),
        image=p.G * a / 2 * (cell_i * h_i.conjugate() * squeeze_i - cell_q * h_q.conjugate() * squeeze_q),
        carrier=p.G * carrier(p, code_i, code_q),
        cim3=-p.G * a**3 / 8 * (cell_i * p.kI * h_i.conjugate() ** 3 + cell_q * p.kQ * h_q.conjugate() ** 3),
        cim3_image=-p.G * a**3 / 8 * (cell_i * p.kI * h_i**3 - cell_q * p.kQ * h_q**3),
    )


def tone_k(params):
    """The third-order coefficient that a constant-envelope tone's wanted sideband sees, as 1 - (3/4) k A^2."""
    cell_i = 1 + params.e
    cell_q = cmath.exp(-1j * params.phi)
    if cell_i + cell_q == 0:
        raise ModelError("the two cells cancel, so there is no wanted sideband")
    return (cell_i * params.kI + cell_q * params.kQ) / (cell_i + cell_q)


def ratio_db(numerator, denominator):
    return math.inf if denominator == 0 else 20 * math.log10(abs(numerator) / abs(denominator))


def ssb_gain_db(params, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY):
    return ratio_db(tone(params, amplitude, frequency=frequency).wanted, amplitude)


def sideband_db(params, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY):
    found = tone(params, amplitude, frequency=frequency)
    return ratio_db(found.wanted, found.image)


def carrier_db(params, amplitude=TONE_AMPLITUDE, code_i=0, code_q=0, frequency=TONE_FREQUENCY):
    found = tone(params, amplitude, code_i, code_q, frequency)
    return ratio_db(found.wanted, found.carrier)


def cim3_db(params, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY):
    """Wanted sideband over the counter-intermodulation at fLO + 3 fbb."""
    found = tone(params, amplitude, frequency=frequency)
    return ratio_db(found.wanted, found.cim3)


def tone_phase_error(params, frequency=TONE_FREQUENCY):
    """The i/q phase error that the image of a tone at the given baseband frequency sees, rad.

    The image takes the paths' conjugates, so a q path that lags the i path by d reads as phi - d.
    """
    return params.phi + cmath.phase(path(params.pole_q, frequency) / path(params.pole_i, frequency))


def am_pm_deg(params, amplitude=TONE_AMPLITUDE):
    """Phase of the wanted sideband at the given amplitude against its small-signal phase, in the envelope's sense."""
    return math.degrees(cmath.phase(1 - 0.75 * tone_k(params) * amplitude**2))


def describe(params):
    """Parameters and tone figures as printable name and value pairs.

    offset_i_mv and offset_q_mv are dI and dQ, the carrier referred to the input with the trim at zero.
    Where the trim dacs' gains are known, the codes that the model's own search finds and the carrier
    that they leave are given too.
    """
    p = params
    trimmed = {}
    if p.trim_i and p.trim_q:
        code_i, code_q = trim_codes(p)
        trimmed = {
            "trim_i_uv": 1e6 * abs(p.trim_i),
            "trim_q_uv": 1e6 * abs(p.trim_q),
            "trim_code_i": code_i,
            "trim_code_q": code_q,
            "trimmed_carrier_db": carrier_db(p, code_i=code_i, code_q=code_q),
        }
    values = {
        "gain_db": 20 * math.log10(abs(p.G)),
        "gain_error_pct": 100 * p.e,
        "phase_error_deg": math.degrees(p.phi),
        "k_i_per_v2": abs(p.kI),
        "k_i_deg": math.degrees(cmath.phase(p.kI)),
        "k_q_per_v2": abs(p.kQ),
        "k_q_deg": math.degrees(cmath.phase(p.kQ)),
        "offset_i_mv": 1e3 * p.dI,
        "offset_q_mv": 1e3 * p.dQ,
        "noise_nv_rthz": 1e9 * p.noise,
        "pole_ghz": p.pole / 1e9 if math.isfinite(p.pole) else math.inf,
        "pole_i_ghz": p.pole_i / 1e9,
        "pole_q_ghz": p.pole_q / 1e9,
        "tone_phase_error_deg": math.degrees(tone_phase_error(p)),
        "ssb_gain_db": ssb_gain_db(p),
        "sideband_db": sideband_db(p),
        "carrier_db": carrier_db(p),
        "cim3_db": cim3_db(p),
        "am_pm_deg": am_pm_deg(p),
    }
    return values | trimmed
