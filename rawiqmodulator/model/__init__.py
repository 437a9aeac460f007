"""Baseband-equivalent model of the modulator.

The complex output envelope is

    y = G [(1 + e) I + j exp(-j phi) Q] (1 - c3 |u|^2) + G (dI + j dQ) + n,    u = I + j Q

with I and Q the differential baseband voltages at the pins. y is taken against the LO so that the
wanted lower sideband of a tone u = A exp(j w t) appears at +w: the output is Re{conj(y) exp(j wLO t)}.
Each Gilbert cell compresses on its own input as 1 - k a^2, and c3 = 3k/4 puts that on the envelope so
that a constant-envelope tone sees the cells' own compression.

dI + j dQ is the carrier referred to the input. It is read from the output at the LO frequency with both
inputs at their common mode, so it holds the input offsets and the LO feedthrough together. Without
mismatch the drawn core's carrier is feedthrough from its wiring, which the model carries in the same term.

The parameters are fits and hold only over the span fitted. c3 comes from DC levels up to FIT_AMPLITUDE,
so gain or compression figures at larger amplitudes are extrapolations. The pole is an empirical
single-pole fit of |G| to runs at 1.6, 2.4 and 2.8 GHz and is valid only from 1.6 to 2.8 GHz (FIT_LOS).
"""

import cmath
import math
from dataclasses import asdict, dataclass, replace

import numpy as np

TONE_AMPLITUDE = 0.15
QAM_SEED = 2402

# spans of the fits
FIT_AMPLITUDE = 0.15
FIT_LOS = (1.6e9, 2.8e9)


class ModelError(ValueError):
    """Parameters or a record that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    G: complex  # ssb gain at f_lo, V/V
    e: float  # i/q gain error
    phi: float  # i/q phase error, rad
    c3: float  # third-order coefficient on |u|^2 up to FIT_AMPLITUDE, 1/V^2
    dI: float  # carrier referred to the input (offsets and lo feedthrough), V
    dQ: float
    noise: float  # output noise density, differential, one-sided, V/sqrt(Hz)
    f_lo: float = 2.4e9
    pole: float = math.inf  # empirical single pole of |G| against the lo frequency, over FIT_LOS only, Hz

    def __post_init__(self):
        values = [self.G.real, self.G.imag, self.e, self.phi, self.c3, self.dI, self.dQ, self.noise, self.f_lo]
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"parameters must be finite: {self}")
        if self.G == 0 or self.e <= -1:
            raise ModelError(f"gain {self.G} with gain error {self.e} leaves a cell with no gain")
        if self.noise < 0 or self.f_lo <= 0 or not self.pole > 0:
            raise ModelError(f"noise, lo frequency and pole must be positive: {self}")

    def to_json(self):
        record = asdict(self)
        record["G"] = [self.G.real, self.G.imag]
        record["pole"] = None if math.isinf(self.pole) else self.pole
        return record

    @classmethod
    def from_json(cls, record):
        try:
            fields = dict(record)
            fields["G"] = complex(*fields["G"])
            if fields.get("pole") is None:
                fields["pole"] = math.inf
            return cls(**fields)
        except (KeyError, TypeError, ValueError) as err:
            raise ModelError(f"not a parameter record: {err}") from None


def at_lo(params, f_lo):
    """The same parameters with |G| moved along the single pole to another lo frequency.

    The pole is fitted over FIT_LOS, so a frequency outside that span gives an extrapolation.
    """
    scale = math.sqrt((1 + (params.f_lo / params.pole) ** 2) / (1 + (f_lo / params.pole) ** 2))
    return replace(params, G=params.G * scale, f_lo=f_lo)


def envelope(params, i, q, fs=None, rng=None):
    """Output envelope for baseband records i and q; noise is added when fs and rng are given."""
    i = np.asarray(i, dtype=float)
    q = np.asarray(q, dtype=float)
    if i.shape != q.shape:
        raise ModelError(f"i and q differ in shape ({i.shape} and {q.shape})")
    u = i + 1j * q
    p = params

    y = p.G * ((1 + p.e) * i + 1j * cmath.exp(-1j * p.phi) * q) * (1 - p.c3 * np.abs(u) ** 2)
    y = y + p.G * (p.dI + 1j * p.dQ)

    if rng is not None:
        if not fs or fs <= 0:
            raise ModelError("noise needs the record's sample rate")
        # a one-sided density S over the record's bandwidth fs gives E|n|^2 = 2 S fs
        sigma = p.noise * math.sqrt(fs)
        y = y + sigma * (rng.standard_normal(u.shape) + 1j * rng.standard_normal(u.shape))
    return y


def tone(params, amplitude=TONE_AMPLITUDE):
    """Wanted (lower) sideband, image (upper) sideband and carrier amplitudes for u = A exp(j w t)."""
    p = params
    compression = 1 - p.c3 * amplitude**2
    rotation = cmath.exp(-1j * p.phi)
    wanted = abs(p.G) * amplitude / 2 * abs((1 + p.e) + rotation) * abs(compression)
    image = abs(p.G) * amplitude / 2 * abs((1 + p.e) - rotation) * abs(compression)
    carrier = abs(p.G * (p.dI + 1j * p.dQ))
    return wanted, image, carrier


def ssb_gain_db(params, amplitude=TONE_AMPLITUDE):
    wanted, _, _ = tone(params, amplitude)
    return 20 * math.log10(wanted / amplitude)


def sideband_db(params, amplitude=TONE_AMPLITUDE):
    wanted, image, _ = tone(params, amplitude)
    return math.inf if image == 0 else 20 * math.log10(wanted / image)


def carrier_db(params, amplitude=TONE_AMPLITUDE):
    wanted, _, carrier = tone(params, amplitude)
    return math.inf if carrier == 0 else 20 * math.log10(wanted / carrier)


def describe(params):
    """Parameters and tone figures as printable name and value pairs.

    offset_i_mv and offset_q_mv are dI and dQ, the carrier referred to the input.
    """
    p = params
    return {
        "gain_db": 20 * math.log10(abs(p.G)),
        "gain_error_pct": 100 * p.e,
        "phase_error_deg": math.degrees(p.phi),
        "c3_per_v2": p.c3,
        "offset_i_mv": 1e3 * p.dI,
        "offset_q_mv": 1e3 * p.dQ,
        "noise_nv_rthz": 1e9 * p.noise,
        "pole_ghz": p.pole / 1e9 if math.isfinite(p.pole) else math.inf,
        "ssb_gain_db": ssb_gain_db(p),
        "sideband_db": sideband_db(p),
        "carrier_db": carrier_db(p),
    }
