"""Model parameters of the whole modulator from one ngspice session, and the benches built on them."""

import argparse
import cmath
import json
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .qam import peak_to_average_db, play, qam16_record
from .rawfile import RawFileError, read_raw, report
from .schematic import SchematicError, run_deck, signoff_files, simulate
from .spectrum import SpectrumError, figures, tones

F_LO = 2.4e9
F_BB = model.TONE_FREQUENCY
POLE_LOS = model.FIT_LOS
CHECK_LO = 2.0e9

# differential dc on each cell alone for its gain and compression, V; the pole runs take the lowest
LEVELS = (0.1, 0.2, model.FIT_AMPLITUDE)
POLE_LEVEL = LEVELS[0]

# each trim dac's gain is read at half scale, near the codes that the worst samples need
TRIM_PROBE = 32

# each dc run settles for 3 ns and is measured over its last four lo periods
SETTLE = 3e-9
PERIODS = 4
STEP = 2e-12
# tone runs take a coarser step, as the tx and sweep benches do: it moves their gain by 0.004 dB
TONE_STEP = 5e-12
SAVE_FROM = 2.5e-9
TX_STOP = 75e-9
NOISE_STATES = ((1, 1), (1, -1), (-1, 1), (-1, -1))
HOLD_TEST = 1e-3

# each cell's baseband path, switches held in both states of each cell, from a low frequency to the tone's;
# ngspice's linear sweep of two points runs only one, so three are run and the middle one goes unused
AC_STATES = ((1, 1), (-1, -1))
AC_LOW = 1e6
AC_POINTS = 3
AC_NODES = {
    "i": {"out": ("out_p", "out_n"), "pin": ("bbi_p", "bbi_n"), "drain": ("xdut.drain_ip", "xdut.drain_in")},
    "q": {"out": ("out_p", "out_n")},
}

CONFIG = "signoff/rawiqmodulator.toml"
QAM_SEED = model.QAM_SEED


class CharacteriseError(ValueError):
    """A session that cannot give the model's parameters."""


@dataclass(frozen=True)
class DcRun:
    name: str
    bi_dc: float
    bq_dc: float
    f_lo: float = F_LO
    code_i: int = 0
    code_q: int = 0


@dataclass(frozen=True)
class ToneRun:
    f_lo: float
    amplitude: float  # peak differential, V

    @property
    def name(self):
        return f"tx_{round(self.f_lo / 1e6)}_{round(self.amplitude * 1e3):03d}"


def level_tag(level):
    return f"{round(level * 1e3):03d}"


def dc_runs():
    runs = []
    for cell in ("i", "q"):
        for level in LEVELS:
            i_dc, q_dc = (level, 0) if cell == "i" else (0, level)
            runs += [DcRun(f"{cell}_p{level_tag(level)}", i_dc, q_dc), DcRun(f"{cell}_n{level_tag(level)}", -i_dc, -q_dc)]
    runs += [DcRun("zero", 0, 0), DcRun("trim_i", 0, 0, code_i=TRIM_PROBE), DcRun("trim_q", 0, 0, code_q=TRIM_PROBE)]
    for f_lo in POLE_LOS:
        mhz = round(f_lo / 1e6)
        runs += [DcRun(f"i_p_{mhz}", POLE_LEVEL, 0, f_lo), DcRun(f"i_n_{mhz}", -POLE_LEVEL, 0, f_lo)]
    return runs


def stop_time(f_lo):
    return SETTLE + PERIODS / f_lo


def control(tone_runs=()):
    """The session's control block: dc runs, held-switch noise runs and the tone runs on the transistors."""
    lines = [
        ".control",
        "set num_threads=1",
        "save v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.lbi_p) v(xdut.lbi_n) v(xdut.lbq_p) v(xdut.lbq_n) "
        "v(xdut.drain_ip) v(xdut.drain_in)",
        "alterparam bb_amp=0",
    ]

    # dc baseband runs
    for run in dc_runs():
        lines += [
            f"alterparam bi_dc={run.bi_dc:g}",
            f"alterparam bq_dc={run.bq_dc:g}",
            f"alterparam fmhz={run.f_lo / 1e6:g}",
            f"alterparam code_i={run.code_i}",
            f"alterparam code_q={run.code_q}",
            "reset",
            f"tran {STEP:g} {stop_time(run.f_lo):.6e} {SAVE_FROM:g} {STEP:g}",
            f"write {run.name}.raw v(out_p) v(out_n) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)",
        ]
        if run.name == "zero":
            # the lo peak at the switch gates, which the noise runs hold
            lines += [
                "let lo_i = v(xdut.lbi_p) - v(xdut.lbi_n)",
                "let lo_q = v(xdut.lbq_p) - v(xdut.lbq_n)",
                "let lo_peak_i = (vecmax(lo_i) - vecmin(lo_i)) / 2",
                "let lo_peak_q = (vecmax(lo_q) - vecmin(lo_q)) / 2",
                "print lo_peak_i lo_peak_q",
                "set lo_peak_i = $&lo_peak_i",
                "set lo_peak_q = $&lo_peak_q",
            ]

    # held switches: a test current pair gives each buffer's output resistance, then each of the
    # four gate states is held at the lo peak for one .noise point at the wanted sideband
    lines += [
        f"alterparam fmhz={F_LO / 1e6:g}",
        "alterparam bi_dc=0",
        "alterparam bq_dc=0",
        f"alterparam hold_i={HOLD_TEST:g}",
        f"alterparam hold_q={HOLD_TEST:g}",
        "reset",
        "op",
        "let unit_i = v(xdut.lbi_n) - v(xdut.lbi_p)",
        "let unit_q = v(xdut.lbq_n) - v(xdut.lbq_p)",
        "print unit_i unit_q",
        f"let hold_i = {HOLD_TEST:g} * $lo_peak_i / unit_i",
        f"let hold_q = {HOLD_TEST:g} * $lo_peak_q / unit_q",
        "set hold_i = $&hold_i",
        "set hold_q = $&hold_q",
    ]
    f_noise = F_LO - F_BB
    for sign_i, sign_q in NOISE_STATES:
        lines += [
            f"alterparam hold_i={'' if sign_i > 0 else '-'}$hold_i",
            f"alterparam hold_q={'' if sign_q > 0 else '-'}$hold_q",
            "reset",
            f"noise v(out_p,out_n) vbi_p lin 1 {f_noise:g} {f_noise:g}",
            "let noise_held = onoise_spectrum",
            "print noise_held",
        ]

    # ac runs from each cell's own source with the switches held
    for sign_i, sign_q in AC_STATES:
        for cell in AC_NODES:
            lines += [
                f"alterparam hold_i={'' if sign_i > 0 else '-'}$hold_i",
                f"alterparam hold_q={'' if sign_q > 0 else '-'}$hold_q",
                f"alterparam ac_i={1 if cell == 'i' else 0}",
                f"alterparam ac_q={1 if cell == 'q' else 0}",
                "reset",
                f"ac lin {AC_POINTS} {AC_LOW:g} {F_BB:g}",
            ]
            for node, (plus, minus) in AC_NODES[cell].items():
                lines.append(f"let ac_{node} = v({plus}) - v({minus})")
                for point, index in (("low", 0), ("tone", AC_POINTS - 1)):
                    name = ac_name(cell, (sign_i, sign_q), node, point)
                    lines += [f"let {name}_re = real(ac_{node}[{index}])", f"let {name}_im = imag(ac_{node}[{index}])"]
                    lines.append(f"print {name}_re {name}_im")

    # tone runs on the transistors, as the tx and sweep benches make them
    lines += ["alterparam hold_i=0", "alterparam hold_q=0", "alterparam ac_i=0", "alterparam ac_q=0"]
    for run in tone_runs:
        lines += [
            f"alterparam bb_amp={run.amplitude / 2:g}",
            f"alterparam fmhz={run.f_lo / 1e6:g}",
            "reset",
            f"tran {TONE_STEP:g} {TX_STOP:g} 0 {TONE_STEP:g}",
            f"write {run.name}.raw v(out_p) v(out_n) v(bbi_p) v(bbi_n)",
        ]
    lines += [".endc"]
    return lines


def ac_name(cell, state, node, point):
    return f"ac_{cell}_{''.join('p' if sign > 0 else 'm' for sign in state)}_{node}_{point}"


def session_deck(deck, header, netlist, tone_runs=()):
    text = run_deck(Path(deck), header, netlist).rstrip("\n").splitlines()
    if not text or text[-1].strip().lower() != ".end":
        raise CharacteriseError(f"{deck}: the built deck does not end with .end")
    return "\n".join(text[:-1] + control(tone_runs) + [".end"]) + "\n"


def phasor(path, f_lo):
    """Output phasor at f_lo over the last whole lo periods, and the mean differential inputs."""
    plot = read_raw(path)
    time = plot.time
    span = PERIODS / f_lo
    if time[-1] - time[0] < span * (1 - 1e-6):
        raise CharacteriseError(f"{path}: record is {(time[-1] - time[0]) * 1e9:.3f} ns, needs {span * 1e9:.3f} ns")
    points = 256 * PERIODS
    grid = time[-1] - span + span * np.arange(points) / points
    out = np.interp(grid, time, plot["v(out_p)"] - plot["v(out_n)"])
    value = 2 * np.mean(out * np.exp(-2j * np.pi * f_lo * grid))
    bbi = float(np.mean(np.interp(grid, time, plot["v(bbi_p)"] - plot["v(bbi_n)"])))
    bbq = float(np.mean(np.interp(grid, time, plot["v(bbq_p)"] - plot["v(bbq_n)"])))
    return complex(value), bbi, bbq


def cell_response(folder, positive, negative, f_lo, column):
    """Half the difference of two dc runs, in the model's envelope convention, per volt of input."""
    plus, minus = (phasor(folder / f"{name}.raw", f_lo) for name in (positive, negative))
    level = (plus[column] - minus[column]) / 2
    if abs(level) < 1e-3:
        raise CharacteriseError(f"{folder}: runs {positive} and {negative} differ by {2 * level * 1e3:.3f} mV at the input")
    return (plus[0] - minus[0]).conjugate() / 2 / level, level


def cell_fit(levels, responses):
    """Small-signal response r0 and complex k of one cell from its responses per volt, r = r0 (1 - k a^2)."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 2 or len(set(np.round(levels, 6))) != len(levels):
        raise CharacteriseError(f"a cell's fit needs two or more distinct dc levels, has {', '.join(f'{a:g}' for a in levels)} V")
    basis = np.column_stack([np.ones(len(levels)), np.square(levels)]).astype(complex)
    (r0, slope), *_ = np.linalg.lstsq(basis, np.asarray(responses, dtype=complex), rcond=None)
    return complex(r0), complex(-slope / r0)


def solve(cells, zero, pole_responses, noise_held, trims=(0j, 0j), baseband_poles=(math.inf, math.inf)):
    """Model parameters from each cell's responses per volt (envelope convention) and the noise points.

    cells maps "i" and "q" to the levels and responses of that cell alone, zero is the output phasor with both
    inputs at the common mode, pole_responses maps lo frequencies to the i cell's response at one level,
    noise_held holds the output noise density of each held state, trims the output phasors of the i and
    the q cell's trim dac at TRIM_PROBE, the other at zero, less zero, and baseband_poles the poles of the
    i and q cells' baseband paths.
    """
    r0_i, k_i = cell_fit(*cells["i"])
    r0_q, k_q = cell_fit(*cells["q"])

    # r0_i = G (1 + e) and r0_q = G j exp(-j phi), each the cell's own small-signal response
    balance = 1j * r0_i / r0_q
    e = abs(balance) - 1
    phi = cmath.phase(balance)
    gain = r0_i / (1 + e)

    # carrier referred to the input, offsets and lo feedthrough together: conj(zero) = G (dI + j dQ)
    offset = zero.conjugate() / gain
    trim_i, trim_q = (step.conjugate() / gain / TRIM_PROBE for step in trims)

    # empirical single pole of |G| against the lo frequency, 1 / |G|^2 linear in f^2 over the fitted span
    los = sorted(pole_responses)
    if len(los) < 2:
        raise CharacteriseError(f"the pole needs responses at two or more lo frequencies, has {len(los)}")
    beta, alpha = np.polyfit(np.square(los), [1 / abs(pole_responses[f_lo]) ** 2 for f_lo in los], 1)
    pole = math.sqrt(alpha / beta) if beta > 0 and alpha > 0 else math.inf

    # held states averaged in power
    if len(noise_held) != len(NOISE_STATES):
        raise CharacteriseError(f"{len(noise_held)} held-switch noise points printed, expected {len(NOISE_STATES)}")
    noise = math.sqrt(float(np.mean(np.square(noise_held))))

    return model.Parameters(
        G=gain, e=float(e), phi=float(phi), kI=k_i, kQ=k_q,
        dI=float(offset.real), dQ=float(offset.imag), noise=noise, f_lo=F_LO, pole=pole,
        trim_i=trim_i, trim_q=trim_q, pole_i=baseband_poles[0], pole_q=baseband_poles[1],
    )


def pole_from_phase(phase, low, high):
    """The real pole whose response at high, over its response at low, turns by phase (negative, a lag), Hz."""
    # tan(-phase) = (high - low) x / (1 + low high x^2) with x = 1 / pole, taking the root that is small at low = 0
    lag = math.tan(-phase)
    span = high - low
    discriminant = span**2 - 4 * lag**2 * low * high
    if not (0 < -phase < math.pi / 2) or discriminant < 0:
        raise CharacteriseError(
            f"a path that turns by {phase:+.4g} rad from {low / 1e6:g} to {high / 1e6:g} MHz fits no real pole"
        )
    return (span + math.sqrt(discriminant)) / (2 * lag)


def ac_responses(text):
    """Each cell's ac response at each node and point of each held state, from the session's printed figures."""
    responses = {}
    for state in AC_STATES:
        for cell, nodes in AC_NODES.items():
            for node in nodes:
                for point in ("low", "tone"):
                    name = ac_name(cell, state, node, point)
                    parts = [printed(text, f"{name}_{part}") for part in ("re", "im")]
                    if any(len(values) != 1 for values in parts):
                        counts = " and ".join(str(len(values)) for values in parts)
                        raise CharacteriseError(f"{name}: real and imaginary parts printed {counts} times, needs exactly once each")
                    value = complex(parts[0][0], parts[1][0])
                    if value == 0 or not cmath.isfinite(value):
                        raise CharacteriseError(f"{name} is {value}, so no path can be read from it")
                    responses[cell, state, node, point] = value
    return responses


def baseband_poles(responses, low=AC_LOW, high=F_BB):
    """Poles of the i and q cells' baseband paths, both referred to the i pins.

    The i path runs from the i pins to the i cell's drains, ahead of the switches, so the network that
    both cells share after them drops out. The q path is the i path times the ratio of the output's
    response to the q source over its response to the i source, which carries every difference between
    the two cells, their input networks included. Each is normalised to its value at low and averaged
    over the held states before its pole is fitted to its phase at high.
    """
    def normalised(cell, state, node, reference=None):
        ratio = {point: responses[cell, state, node, point] for point in ("low", "tone")}
        if reference:
            ratio = {point: ratio[point] / responses[(*reference, point)] for point in ratio}
        return ratio["tone"] / ratio["low"]

    path_i = np.mean([normalised("i", state, "drain", ("i", state, "pin")) for state in AC_STATES])
    ratio = np.mean([normalised("q", state, "out", ("i", state, "out")) for state in AC_STATES])
    return tuple(pole_from_phase(cmath.phase(path), low, high) for path in (path_i, path_i * ratio))


def parameters(folder, noise_held, poles):
    """Model parameters from the session's dc runs, held-switch noise points and baseband poles."""
    cells = {}
    for cell, column in (("i", 1), ("q", 2)):
        levels, responses = [], []
        for level in LEVELS:
            tag = level_tag(level)
            response, measured = cell_response(folder, f"{cell}_p{tag}", f"{cell}_n{tag}", F_LO, column)
            levels.append(measured)
            responses.append(response)
        cells[cell] = (levels, responses)
    zero, _, _ = phasor(folder / "zero.raw", F_LO)
    pole_responses = {F_LO: cells["i"][1][LEVELS.index(POLE_LEVEL)]}
    for f_lo in POLE_LOS:
        mhz = round(f_lo / 1e6)
        pole_responses[f_lo], _ = cell_response(folder, f"i_p_{mhz}", f"i_n_{mhz}", f_lo, 1)
    trims = tuple(phasor(folder / f"{name}.raw", F_LO)[0] - zero for name in ("trim_i", "trim_q"))
    return solve(cells, zero, pole_responses, noise_held, trims, poles)


def printed(text, name):
    values = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                values.append(float(parts[1]))
            except ValueError:
                raise CharacteriseError(f"ngspice printed '{line.strip()}', which is not a number") from None
    return values


def tx_figures(log):
    """The transistors' tone figures that a model bench printed into its log, each exactly once."""
    text = Path(log).read_text()
    tx = {}
    for name in ("gain", "sideband", "carrier", "cim3"):
        values = printed(text, f"{name}_tx_db")
        if len(values) != 1:
            raise CharacteriseError(f"{log}: {name}_tx_db is printed {len(values)} times, needs exactly one")
        tx[f"{name}_db"] = values[0]
    return tx


def tone_figures(path, f_lo):
    amplitudes = tones(read_raw(path), f_lo, F_BB)
    return amplitudes["in_v"], figures(amplitudes)


def characterise(deck, tone_runs=(), timeout=3600):
    """One session: the model's parameters, and the transistors' figures of each tone run."""
    header, netlist, folder = signoff_files()
    path = folder / f"{Path(deck).stem}_session.sp"
    path.write_text(session_deck(deck, header, netlist, tone_runs))
    text = simulate(path, timeout)
    params = parameters(folder, printed(text, "noise_held"), baseband_poles(ac_responses(text)))
    (folder / "params.json").write_text(json.dumps(params.to_json(), indent=1) + "\n")

    tx = {}
    for run in tone_runs:
        tx[run] = tone_figures(folder / f"{run.name}.raw", run.f_lo)
    return params, tx


# benches

NOMINAL_TONE = ToneRun(F_LO, model.TONE_AMPLITUDE)
FULL_SCALE_TONE = ToneRun(F_LO, model.FIT_AMPLITUDE)


def tone_agreement(params, found):
    """Model against one tone run on the transistors, at the amplitude that the run measured at the pins."""
    amplitude, measured = found
    result = {}
    for name, figure in (("gain", model.ssb_gain_db), ("sideband", model.sideband_db), ("cim3", model.cim3_db)):
        predicted = figure(params, amplitude)
        result[f"{name}_model_db"] = predicted
        result[f"{name}_tx_db"] = measured[f"{name}_db"]
        result[f"{name}_error_db"] = abs(predicted - measured[f"{name}_db"])
    return result


def full_scale(params, found):
    """Gain and counter-intermodulation at the top of the compression fit, model against the transistors."""
    agreement = tone_agreement(params, found)
    return {
        "full_scale_gain_model_db": agreement["gain_model_db"],
        "full_scale_gain_tx_db": agreement["gain_tx_db"],
        "full_scale_error_db": agreement["gain_error_db"],
        "full_scale_cim3_model_db": agreement["cim3_model_db"],
        "full_scale_cim3_tx_db": agreement["cim3_tx_db"],
    }


def bench_model(deck, full_scale_tone=False):
    """Model against the transistors at 2.4 GHz in the same session, and at the fit's top if asked."""
    runs = [NOMINAL_TONE] + ([FULL_SCALE_TONE] if full_scale_tone else [])
    params, tx = characterise(deck, runs)
    amplitude, measured = tx[NOMINAL_TONE]
    result = tone_agreement(params, tx[NOMINAL_TONE])
    result["carrier_model_db"] = model.carrier_db(params, amplitude)
    result["carrier_tx_db"] = measured["carrier_db"]
    if full_scale_tone:
        result.update(full_scale(params, tx[FULL_SCALE_TONE]))
    result.update(model_figures(params))
    return result


def bench_sweep(deck, full_scale_tone=False):
    """Model moved along its pole to an lo between the fitted ones against a tone run there, and at the fit's top if asked."""
    check = ToneRun(CHECK_LO, model.TONE_AMPLITUDE)
    runs = [check] + ([FULL_SCALE_TONE] if full_scale_tone else [])
    params, tx = characterise(deck, runs)
    mhz = round(CHECK_LO / 1e6)
    amplitude, measured = tx[check]
    predicted = model.ssb_gain_db(model.at_lo(params, CHECK_LO), amplitude)
    result = {
        f"gain_model_{mhz}_db": predicted,
        f"gain_tx_{mhz}_db": measured["gain_db"],
        f"error_{mhz}_db": predicted - measured["gain_db"],
        "sweep_error_db": abs(predicted - measured["gain_db"]),
    }
    if full_scale_tone:
        result.update(full_scale(params, tx[FULL_SCALE_TONE]))
    result.update(model_figures(params))
    return result


def bench_qam16(deck, tone=False):
    """16-QAM record through the model with this sample's parameters, and the model against the sample's tone run if asked."""
    runs = [NOMINAL_TONE] if tone else []
    params, tx = characterise(deck, runs)
    record = qam16_record()
    rng = np.random.default_rng(QAM_SEED)
    result = play(lambda i, q: model.envelope(params, i, q, fs=record.sample_rate, rng=rng), record)
    printed_figures = {"evm_pct": result.evm_pct, "symbols": result.count, "papr_db": peak_to_average_db(record)}
    if tone:
        agreement = tone_agreement(params, tx[NOMINAL_TONE])
        printed_figures.update({name: value for name, value in agreement.items() if not name.startswith("cim3")})
    printed_figures.update(model_figures(params))
    return printed_figures


def model_figures(params):
    values = model.describe(params)
    return {f"param_{name}": value for name, value in values.items() if math.isfinite(value)}


BENCHES = {"model": bench_model, "sweep": bench_sweep, "qam16": bench_qam16}


def run_signoff(corner, mode, config=CONFIG):
    """The model bench of one range at one corner, run through signoff sim into a fresh folder."""
    bench = "model" if mode == "hi" else "model_lo"
    signoff, make = shutil.which("signoff"), shutil.which("make")
    if not (signoff and make):
        raise CharacteriseError("signoff and make must both be on PATH")
    if not Path(config).is_file():
        raise CharacteriseError(f"{config}: no such file; run from the project's root")
    # the drawn blocks are drawn and extracted first where missing or older than their sources
    done = subprocess.run([make, "--no-print-directory", "drawn"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    if done.returncode != 0:
        raise CharacteriseError(f"make drawn failed:\n{done.stdout[-2000:]}")

    out = Path("build") / "model" / f"{corner}_{mode}"
    command = [signoff, "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    if done.returncode != 0:
        raise CharacteriseError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}")
    found = sorted(out.glob(f"spec/{bench}/{corner}/params.json"))
    if len(found) != 1:
        raise CharacteriseError(f"{out}: the run left {len(found)} parameter files, expected one")
    params = model.Parameters.from_json(json.loads(found[0].read_text()))
    return params, tx_figures(found[0].parent / "command.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawiqmodulator.characterise", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("deck", help="the modulator deck of one range (benches/model_hi.sp or model_lo.sp)")
    parser.add_argument("--full-scale", action="store_true", help="model and sweep: also a tone at the top of the compression fit")
    parser.add_argument("--tone", action="store_true", help="qam16: also the nominal tone on the transistors, against the model")
    args = parser.parse_args(argv)
    if args.full_scale and args.bench == "qam16" or args.tone and args.bench != "qam16":
        parser.error(f"bench {args.bench} takes {'--tone' if args.bench == 'qam16' else '--full-scale'} only")
    options = {"tone": args.tone} if args.bench == "qam16" else {"full_scale_tone": args.full_scale}
    errors = (CharacteriseError, SchematicError, SpectrumError, RawFileError, model.ModelError)
    return report(parser.prog, lambda: BENCHES[args.bench](args.deck, **options), errors)


if __name__ == "__main__":
    sys.exit(main())
