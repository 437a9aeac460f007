"""Carrier-trim search of the whole modulator in one ngspice session, and tone runs at the codes it finds."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import F_BB, F_LO, SAVE_FROM, TRIM_PROBE, CharacteriseError, phasor, stop_time
from .model import rounded_code, solve_codes
from .ngspice import Session
from .rawfile import RawFileError, read_raw, report
from .schematic import SchematicError, run_deck, signoff_files
from .spectrum import SpectrumError, figures, tones

# the tone's peak differential input, which the carrier figures are referred to
LEVEL = 0.15
RANGES = {"hi": 1, "lo": 0}
DRIFT_TEMPS = {"cold": -20, "hot": 85}
TONE_STOP = 75e-9
TONE_STEP = 5e-12
# the dc runs' phasors at 5 ps agree with those at 2 ps within 0.5 %, at less than half the time
DC_STEP = 5e-12
SAVED = "v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)"


class TrimError(ValueError):
    """A search that cannot give its codes or figures."""


def carrier_db(wanted, carrier):
    return math.inf if carrier == 0 else 20 * math.log10(wanted / abs(carrier))


@dataclass
class RangeResult:
    zero: complex = 0j
    step_i: complex = 0j
    step_q: complex = 0j
    codes: tuple = (0, 0)
    residual: complex = 0j
    wanted: float = 0.0
    tone: dict = field(default_factory=dict)
    wrong_range: complex = 0j
    drift: dict = field(default_factory=dict)


class TrimSession:
    """The modulator loaded once; every run alters its parameters and keeps its mismatch draw."""

    def __init__(self, session, folder):
        self.session = session
        self.folder = folder

    def run(self, name, stop, step, start=0.0, temperature=None, **parameters):
        for key, value in parameters.items():
            self.session.command(f"alterparam {key}={value:g}")
        self.session.command("reset")
        if temperature is not None:
            # after the reset, which would restore the netlist's own temperature
            self.session.command(f"option temp={temperature:g}")
        self.session.command(f"tran {step:g} {stop:.6e} {start:g} {step:g}")
        path = self.folder / f"{name}.raw"
        self.session.command(f"write {path.name} {SAVED}")
        if not path.is_file():
            raise TrimError(f"{path}: ngspice wrote no record")
        return path

    def carrier(self, name, code_i, code_q, bi_dc=0.0, temperature=None):
        """Output phasor at the lo with both basebands at their common mode, bi_dc on i."""
        path = self.run(name, stop_time(F_LO), DC_STEP, SAVE_FROM, temperature, code_i=code_i, code_q=code_q, bi_dc=bi_dc, bb_amp=0)
        return phasor(path, F_LO)[0]


def span(step_i, step_q):
    """How far apart in phase the two dacs move the carrier, as the sine of the angle between their steps,
    scaled by the smaller step over the larger: 1 for equal steps in quadrature, 0 where one dac moves
    nothing or both move it along one line."""
    largest = max(abs(step_i), abs(step_q))
    return 0.0 if largest == 0 else abs((step_i.conjugate() * step_q).imag) / largest**2


def search(trim, name):
    """Codes of one range from its carrier at code zero and each dac at both signs of a probe code, then one correction."""
    result = RangeResult()
    result.zero = trim.carrier(f"{name}_zero", 0, 0)
    # each dac's gain is read between the probe code of either sign, which spans the codes that the worst
    # samples need and cancels what the two signs share
    steps = []
    for dac, codes in (("i", ((TRIM_PROBE, 0), (-TRIM_PROBE, 0))), ("q", ((0, TRIM_PROBE), (0, -TRIM_PROBE)))):
        plus, minus = (trim.carrier(f"{name}_probe_{dac}{sign}", *code) for sign, code in zip("pn", codes))
        steps.append((plus - minus) / (2 * TRIM_PROBE))
    result.step_i, result.step_q = steps

    # the probes see the dacs' mismatch at half scale only, so the first codes are corrected once
    # from the carrier that they leave
    first = tuple(rounded_code(code) for code in solve_codes(result.zero, result.step_i, result.step_q))
    left = trim.carrier(f"{name}_first", *first)
    correction = solve_codes(left, result.step_i, result.step_q)
    second = tuple(rounded_code(code + delta) for code, delta in zip(first, correction))
    result.codes, result.residual = first, left
    if second != first:
        after = trim.carrier(f"{name}_second", *second)
        if abs(after) < abs(left):
            result.codes, result.residual = second, after
    return result


def tone(trim, name, result):
    """The tone run at the codes found, and its wanted sideband, to which every carrier of the range is referred."""
    codes = result.codes
    path = trim.run(f"{name}_tone", TONE_STOP, TONE_STEP, code_i=codes[0], code_q=codes[1], bi_dc=0, bb_amp=LEVEL / 2)
    amplitudes = tones(read_raw(path), F_LO, F_BB)
    result.tone = figures(amplitudes)
    result.wanted = amplitudes["lower_v"]


def session_figures(results):
    printed = {}
    for name, result in results.items():
        wanted = result.wanted
        printed[f"code_i_{name}"] = result.codes[0]
        printed[f"code_q_{name}"] = result.codes[1]
        printed[f"untrimmed_{name}_db"] = carrier_db(wanted, result.zero)
        printed[f"carrier_{name}_db"] = result.tone["carrier_db"]
        printed[f"sideband_{name}_db"] = result.tone["sideband_db"]
        printed[f"gain_{name}_db"] = result.tone["gain_db"]
        printed[f"wrong_range_{name}_db"] = carrier_db(wanted, result.wrong_range)
        for label in DRIFT_TEMPS:
            held, held_wanted = result.drift[label]
            printed[f"drift_{label}_{name}_db"] = carrier_db(held_wanted, held)
        printed[f"step_i_{name}_db"] = carrier_db(wanted, result.step_i)
        printed[f"step_q_{name}_db"] = carrier_db(wanted, result.step_q)
        printed[f"span_{name}"] = span(result.step_i, result.step_q)
    return printed


def trim_session(deck):
    """Both ranges searched and toned in one session, then the wrong-range and drift runs."""
    header, netlist, folder = signoff_files()
    path = folder / f"{Path(deck).stem}_session.sp"
    path.write_text(run_deck(Path(deck), header, netlist))
    session = Session(folder, folder / f"{Path(deck).stem}_session.log")
    session.load(path)
    session.command(f"save {SAVED}")
    trim = TrimSession(session, folder)

    results = {}
    for name, on in RANGES.items():
        session.command(f"alterparam range_on={on}")
        results[name] = search(trim, name)
        tone(trim, name, results[name])

    # each range with the other range's codes left in place
    for name, on in RANGES.items():
        other = next(key for key in RANGES if key != name)
        session.command(f"alterparam range_on={on}")
        results[name].wrong_range = trim.carrier(f"{name}_wrong", *results[other].codes)

    # the codes held at the ends of the temperature range, in the same draw
    for label, celsius in DRIFT_TEMPS.items():
        for name, on in RANGES.items():
            session.command(f"alterparam range_on={on}")
            codes = results[name].codes
            held = trim.carrier(f"{name}_{label}", *codes, temperature=celsius)
            wanted = trim.carrier(f"{name}_{label}_wanted", *codes, bi_dc=LEVEL, temperature=celsius)
            results[name].drift[label] = (held, abs(wanted - held))
    session.close()
    return session_figures(results)


# the make trim table: what each sample's session printed
TABLE = (("code_i", "code i"), ("code_q", "code q"), ("untrimmed", "untrimmed (dB)"), ("carrier", "trimmed (dB)"))
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def printed_figures(log):
    values = {}
    for number, line in enumerate(Path(log).read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            raise TrimError(f"{log}:{number}: '{line.strip()}' is not a figure line")
        values[match.group(1)] = float(match.group(2))
    return values


def table(folder):
    """Codes and carrier before and after the trim in each range, a row per sample of a trim run."""
    samples = sorted((int(SAMPLE.search(path.name).group(1)), path) for path in Path(folder).glob("spec/trim/*_sample_*") if SAMPLE.search(path.name))
    if not samples:
        raise TrimError(f"{folder}: no sample of the trim bench was run there")
    names = [f"{key}_{name}" if key.startswith("code") else f"{key}_{name}_db" for name in RANGES for key, _ in TABLE]
    heading = ["sample"] + [f"{title}, {name}" for name in RANGES for _, title in TABLE]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for number, path in samples:
        log = path / "command.log"
        if not log.is_file():
            raise TrimError(f"{log}: no such file; the sample's session did not finish")
        values = printed_figures(log)
        missing = [name for name in names if name not in values]
        if missing:
            raise TrimError(f"{log}: {', '.join(missing)} not printed")
        cells = [f"{values[name]:.0f}" if name.startswith("code") else f"{values[name]:.1f}" for name in names]
        lines.append(f"| {number} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawiqmodulator.trim", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    session = commands.add_parser("session", help="the trim bench: search, tones, wrong-range and drift runs")
    session.add_argument("deck", help="the trim session's deck (benches/trim.sp)")
    listing = commands.add_parser("table", help="codes and carrier of every sample of a trim run")
    listing.add_argument("folder", help="the run's folder, as given to signoff sim --out")
    args = parser.parse_args(argv)

    if args.command == "table":
        try:
            print(table(args.folder))
        except (TrimError, OSError) as err:
            print(f"{parser.prog}: error: {err}", file=sys.stderr)
            return 1
        return 0
    errors = (TrimError, CharacteriseError, SchematicError, SpectrumError, RawFileError)
    return report(parser.prog, lambda: trim_session(args.deck), errors)


if __name__ == "__main__":
    sys.exit(main())
