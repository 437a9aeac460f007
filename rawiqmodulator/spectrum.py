"""Coherent FFT measurement of the modulator output."""

import argparse
import math
import sys

import numpy as np

from .rawfile import read_raw, report, resolve_path

REFERENCE_LO = 2.4e9
SETTLING_PERIODS = 2
MIN_POINTS = 8192
POINTS_PER_TONE_PERIOD = 64
STEPS_PER_TONE_PERIOD = 20


class SpectrumError(ValueError):
    """A record that cannot give a figure."""


def harmonic(flo, fbb):
    """LO frequency as a whole multiple of the baseband tone."""
    if not (fbb > 0 and flo > 0):
        raise SpectrumError(f"frequencies must be positive (flo {flo:g}, fbb {fbb:g})")
    ratio = flo / fbb
    m = round(ratio)
    if m < 2 or abs(ratio - m) > 1e-6 * ratio:
        raise SpectrumError(f"flo {flo:g} Hz is not a whole multiple (2 or more) of fbb {fbb:g} Hz")
    return m


def window_points(m):
    """Power of two that keeps fLO+fbb far below Nyquist."""
    return max(MIN_POINTS, 2 ** math.ceil(math.log2(POINTS_PER_TONE_PERIOD * (m + 1))))


def tone_amplitudes(samples, bins):
    """Peak amplitude of the given bins of one whole period of samples."""
    spectrum = np.fft.rfft(samples)
    return np.abs(spectrum[np.asarray(bins)]) * 2 / len(samples)


def tones(plot, flo, fbb):
    """Input and output tone amplitudes over the last baseband period."""
    try:
        m = harmonic(flo, fbb)
    except SpectrumError as err:
        raise SpectrumError(f"{plot.path}: {err}") from None
    time = plot.time
    period = 1 / fbb

    # record checks
    span = time[-1] - time[0]
    needed = (SETTLING_PERIODS + 1) * period
    if span < needed * (1 - 1e-6):
        raise SpectrumError(
            f"{plot.path}: record is {span * 1e9:.3f} ns, needs {needed * 1e9:.3f} ns "
            f"({SETTLING_PERIODS} baseband periods of settling plus one measured)"
        )
    start = time[-1] - period
    first = max(int(np.argmax(time >= start)) - 1, 0)
    steps = np.diff(time[first:])
    longest = 1 / (STEPS_PER_TONE_PERIOD * (flo + fbb))
    if steps.max() > longest * (1 + 1e-6):
        raise SpectrumError(
            f"{plot.path}: time step {steps.max() * 1e12:.2f} ps in the measured period is longer than "
            f"{longest * 1e12:.2f} ps (1/{STEPS_PER_TONE_PERIOD} of the fLO+fbb period)"
        )

    # uniform resampling
    points = window_points(m)
    grid = start + period * np.arange(points) / points
    out_p, out_n, bbi_p, bbi_n = (np.interp(grid, time, plot[name]) for name in ("v(out_p)", "v(out_n)", "v(bbi_p)", "v(bbi_n)"))

    # the counter-intermodulation of the lower sideband lies at fLO + 3 fbb
    lower, carrier, upper, cim3 = tone_amplitudes(out_p - out_n, [m - 1, m, m + 1, m + 3])
    (wanted_input,) = tone_amplitudes(bbi_p - bbi_n, [1])
    result = {
        "in_v": wanted_input,
        "lower_v": lower,
        "carrier_v": carrier,
        "upper_v": upper,
        "cim3_v": cim3,
        "out_cm_v": float(np.mean((out_p + out_n) / 2)),
    }
    for name in ("in_v", "lower_v", "carrier_v", "upper_v", "cim3_v"):
        if not result[name] > 0:
            raise SpectrumError(f"{plot.path}: tone {name[:-2]} has zero amplitude, no ratio can be taken")
    return result


def figures(amplitudes):
    """Figures in dB from tone amplitudes."""
    lower = amplitudes["lower_v"]
    return {
        "gain_db": 20 * math.log10(lower / amplitudes["in_v"]),
        "sideband_db": 20 * math.log10(lower / amplitudes["upper_v"]),
        "carrier_db": 20 * math.log10(lower / amplitudes["carrier_v"]),
        "cim3_db": 20 * math.log10(lower / amplitudes["cim3_v"]),
        "out_cm_v": amplitudes["out_cm_v"],
    }


def measure(path, flo, fbb):
    """Gain, sideband, carrier and counter-intermodulation suppression, output common mode of one raw file."""
    return figures(tones(read_raw(path), flo, fbb))


def mhz_label(flo):
    mhz = flo / 1e6
    if abs(mhz - round(mhz)) < 1e-6:
        return f"{round(mhz)}"
    return f"{mhz:g}".replace(".", "p")


def reference_lo(flos, reference=REFERENCE_LO):
    matches = [flo for flo in flos if abs(flo - reference) < 1]
    if not matches:
        raise SpectrumError(f"reference LO {reference / 1e9:g} GHz is not among the swept LOs")
    if len(matches) == len(flos):
        raise SpectrumError("sweep has no LO besides the reference")
    return matches[0]


def flatness_db(gains, reference=REFERENCE_LO):
    """Largest absolute gain change from its value at the reference LO."""
    reference = reference_lo(list(gains), reference)
    return max(abs(gain - gains[reference]) for flo, gain in gains.items() if flo != reference)


def sweep(paths, fbb, reference=REFERENCE_LO):
    """Gain at each LO of {flo: path} and the flatness."""
    reference_lo(list(paths), reference)
    gains = {flo: measure(path, flo, fbb)["gain_db"] for flo, path in paths.items()}
    result = {f"gain_{mhz_label(flo)}_db": gain for flo, gain in sorted(gains.items())}
    result["flatness_db"] = flatness_db(gains, reference)
    return result


def sweep_paths(flos, pattern):
    if "{mhz}" not in pattern:
        raise SpectrumError(f"raw pattern '{pattern}' has no {{mhz}} field")
    labels = [mhz_label(flo) for flo in flos]
    if len(set(labels)) != len(labels):
        raise SpectrumError(f"LO list {' '.join(f'{flo:g}' for flo in flos)} repeats a frequency")
    return {flo: resolve_path(pattern.format(mhz=label)) for flo, label in zip(flos, labels)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawiqmodulator.spectrum", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    tx = commands.add_parser("tx", help="one LO: gain, sideband, carrier, counter-intermodulation, output common mode")
    tx.add_argument("--fbb", type=float, required=True, help="baseband tone, Hz")
    tx.add_argument("--flo", type=float, required=True, help="LO, Hz")
    tx.add_argument("--raw", default="tx.raw", help="raw file, relative to SIGNOFF_DIR if set")

    sweeping = commands.add_parser("sweep", help="gain at several LOs and its flatness")
    sweeping.add_argument("--fbb", type=float, required=True, help="baseband tone, Hz")
    sweeping.add_argument("--flo", type=float, nargs="+", required=True, help="LOs, Hz; 2.4e9 among them")
    sweeping.add_argument("--raw-pattern", default="sweep_{mhz}.raw", help="raw file per LO, {mhz} is the LO in MHz")

    args = parser.parse_args(argv)
    if args.command == "tx":
        return report(parser.prog, lambda: measure(resolve_path(args.raw), args.flo, args.fbb), (SpectrumError,))
    return report(parser.prog, lambda: sweep(sweep_paths(args.flo, args.raw_pattern), args.fbb), (SpectrumError,))


if __name__ == "__main__":
    sys.exit(main())
