"""16-QAM test record and its EVM with the carrier removed."""

from dataclasses import dataclass

import numpy as np

SYMBOL_RATE = 40e6
SYMBOLS = 4096
SEED = 2400
ROLL_OFF = 0.35
SAMPLES_PER_SYMBOL = 8
PEAK = 0.15
MIN_USED = 64

# The truncation residue swings with the span as the tails' phase at the cut moves.
# At a roll-off of 0.35 a span of 40 symbols lands near a null (0.013 % against 0.11 % at 32).
SPAN = 40

# gray code of a two-bit pair to its level
LEVELS = np.array([-3.0, -1.0, 3.0, 1.0])


@dataclass(frozen=True, eq=False)
class QamRecord:
    u: np.ndarray
    symbols: np.ndarray
    sample_rate: float
    samples_per_symbol: int
    roll_off: float
    span: int
    delay: int
    scale: float


@dataclass(frozen=True, eq=False)
class EvmResult:
    evm_pct: float
    symbols: np.ndarray
    gain: complex
    carrier: complex
    count: int


def check_pulse(roll_off, span, samples_per_symbol):
    if not 0 < roll_off <= 1:
        raise ValueError(f"roll-off {roll_off:g} is outside (0, 1]")
    if int(span) != span or span < 1:
        raise ValueError(f"span {span} is not a positive whole number of symbols")
    if int(samples_per_symbol) != samples_per_symbol or samples_per_symbol < 2:
        raise ValueError(f"samples per symbol {samples_per_symbol} is not a whole number of 2 or more")
    if span * samples_per_symbol % 2:
        raise ValueError(f"span {span} times {samples_per_symbol} samples per symbol is odd, the pulse has no centre tap")


def rrc_pulse(t, roll_off):
    """Root-raised-cosine pulse at t symbol periods, 1 - beta + 4 beta / pi at t = 0."""
    beta = roll_off
    t = np.atleast_1d(np.asarray(t, dtype=float))
    pulse = np.empty_like(t)

    # removable singularities
    centre = t == 0
    corner = np.abs(np.abs(4 * beta * t) - 1) < 1e-9
    pulse[centre] = 1 - beta + 4 * beta / np.pi
    pulse[corner] = beta / np.sqrt(2) * (
        (1 + 2 / np.pi) * np.sin(np.pi / (4 * beta)) + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta))
    )

    rest = ~(centre | corner)
    x = t[rest]
    pulse[rest] = (np.sin(np.pi * x * (1 - beta)) + 4 * beta * x * np.cos(np.pi * x * (1 + beta))) / (
        np.pi * x * (1 - (4 * beta * x) ** 2)
    )
    return pulse


def rrc_taps(roll_off=ROLL_OFF, span=SPAN, samples_per_symbol=SAMPLES_PER_SYMBOL):
    """Unit-energy RRC taps over span symbols, span * samples_per_symbol + 1 long."""
    check_pulse(roll_off, span, samples_per_symbol)
    half = span * samples_per_symbol // 2
    taps = rrc_pulse(np.arange(-half, half + 1) / samples_per_symbol, roll_off)
    return taps / np.sqrt(np.sum(taps**2))


def qam16_record(
    symbols=SYMBOLS,
    seed=SEED,
    roll_off=ROLL_OFF,
    samples_per_symbol=SAMPLES_PER_SYMBOL,
    peak=PEAK,
    span=SPAN,
):
    """Gray-mapped 16-QAM at 40 MBd, RRC shaped, scaled to the given peak |u| in volts."""
    taps = rrc_taps(roll_off, span, samples_per_symbol)
    if int(symbols) != symbols:
        raise ValueError(f"symbol count {symbols} is not a whole number")
    if symbols - 2 * span < MIN_USED:
        raise ValueError(
            f"{symbols} symbols leave fewer than {MIN_USED} once {span} are dropped at each end"
        )
    if not (np.isfinite(peak) and peak > 0):
        raise ValueError(f"peak {peak:g} V is not a positive finite voltage")
    symbols = int(symbols)

    # symbols
    bits = np.random.default_rng(seed).integers(0, 2, size=(symbols, 4))
    ideal = LEVELS[2 * bits[:, 0] + bits[:, 1]] + 1j * LEVELS[2 * bits[:, 2] + bits[:, 3]]

    # shaping
    impulses = np.zeros(symbols * samples_per_symbol, dtype=complex)
    impulses[::samples_per_symbol] = ideal
    shaped = np.convolve(impulses, taps)
    scale = peak / np.max(np.abs(shaped))

    return QamRecord(
        u=shaped * scale,
        symbols=ideal,
        sample_rate=SYMBOL_RATE * samples_per_symbol,
        samples_per_symbol=samples_per_symbol,
        roll_off=roll_off,
        span=span,
        delay=span * samples_per_symbol // 2,
        scale=float(scale),
    )


def peak_to_average_db(record):
    """Peak over mean power of the record's envelope from its first to its last symbol instant."""
    used = record.u[record.delay : record.delay + len(record.symbols) * record.samples_per_symbol]
    power = np.abs(used) ** 2
    return float(10 * np.log10(np.max(power) / np.mean(power)))


def evm(record, y):
    """EVM in percent of the complex envelope y after gain, phase and carrier are fitted out."""
    y = np.asarray(y)
    if y.ndim != 1 or len(y) != len(record.u):
        raise ValueError(f"envelope has shape {y.shape}, the record has {len(record.u)} samples")
    if not np.all(np.isfinite(y)):
        bad = int(np.argmax(~np.isfinite(y)))
        raise ValueError(f"envelope sample {bad} is not finite ({y[bad]})")

    # matched filter and symbol instants
    taps = rrc_taps(record.roll_off, record.span, record.samples_per_symbol)
    filtered = np.convolve(y.astype(complex), taps)
    count = len(record.symbols)
    received = filtered[2 * record.delay :: record.samples_per_symbol][:count]
    received = received[record.span : count - record.span]
    ideal = record.symbols[record.span : count - record.span]

    # gain and carrier fit
    basis = np.column_stack([ideal, np.ones_like(ideal)])
    (gain, carrier), *_ = np.linalg.lstsq(basis, received, rcond=None)
    error = received - gain * ideal - carrier
    wanted = np.sqrt(np.mean(np.abs(gain * ideal) ** 2))
    if not wanted > 1e-9 * np.sqrt(np.mean(np.abs(received) ** 2)):
        raise ValueError("envelope carries no signal correlated with the record's symbols")

    return EvmResult(
        evm_pct=float(100 * np.sqrt(np.mean(np.abs(error) ** 2)) / wanted),
        symbols=(received - carrier) / gain,
        gain=complex(gain),
        carrier=complex(carrier),
        count=len(ideal),
    )


def play(modulator, record=None):
    """EVM of modulator(i, q) -> y driven by the record (the default record if none)."""
    if record is None:
        record = qam16_record()
    y = modulator(record.u.real.copy(), record.u.imag.copy())
    return evm(record, y)
