"""Records too long for CI, on the model: compression and 16-QAM EVM against input level, and gain against lo amplitude."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .characterise import CharacteriseError, tx_figures
from .model import ModelError, Parameters
from .qam import peak_to_average_db, play, qam16_record

AMPLITUDES = np.round(np.arange(0.01, 0.401, 0.01), 3)
QAM_PEAKS = (0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3)
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_lo_amp_(?P<amp>[0-9.]+)$")


class RecordError(ValueError):
    """A record that cannot be made from what the runs left."""


def load_params(path):
    path = Path(path)
    try:
        return Parameters.from_json(json.loads(path.read_text()))
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (json.JSONDecodeError, ModelError) as err:
        raise RecordError(f"{path}: {err}") from None


def compression(params, amplitudes=AMPLITUDES):
    """SSB gain against the tone's peak differential amplitude, and the input 1 dB compression point.

    kI and kQ are fitted up to model.FIT_AMPLITUDE, so gains above it and a point above it are extrapolations.
    """
    small = model.ssb_gain_db(params, float(amplitudes[0]))
    gains = [model.ssb_gain_db(params, float(amplitude)) for amplitude in amplitudes]
    point = compression_point(params)
    return {
        "amplitude_v": [float(a) for a in amplitudes], "gain_db": gains, "small_signal_db": small, "p1db_v": point,
        "fit_v": model.FIT_AMPLITUDE, "p1db_within_fit": within_fit(point),
    }


def compression_point(params, drop_db=1.0):
    """Smallest tone amplitude at which the model's gain has fallen by drop_db, or inf where it never does."""
    # |1 - c x| = r with c = (3/4) k and x = A^2, the smaller root of |c|^2 x^2 - 2 Re(c) x + 1 - r^2 = 0
    c = 0.75 * model.tone_k(params)
    r = 10 ** (-drop_db / 20)
    discriminant = c.real**2 - abs(c) ** 2 * (1 - r**2)
    if c.real <= 0 or discriminant < 0:
        return math.inf
    return math.sqrt((c.real - math.sqrt(discriminant)) / abs(c) ** 2)


def within_fit(amplitude):
    return amplitude <= model.FIT_AMPLITUDE * (1 + 1e-9)


def compression_lines(record):
    """The compression record as printed, with every level beyond the fit marked."""
    fit = record["fit_v"] * 1e3
    lines = []
    for amplitude, gain in zip(record["amplitude_v"], record["gain_db"]):
        mark = "" if within_fit(amplitude) else "  beyond the fit"
        lines.append(f"{amplitude * 1e3:5.0f} mV  {gain:8.3f} dB{mark}")
    point = record["p1db_v"]
    if not math.isfinite(point):
        lines.append("the model does not compress by 1 dB at any level, so it gives no 1 dB compression point")
    elif record["p1db_within_fit"]:
        lines.append(f"input 1 dB compression point = {point * 1e3:.1f} mV peak differential, within the fit to {fit:.0f} mV")
    else:
        lines.append(f"input 1 dB compression point = {point * 1e3:.1f} mV peak differential, beyond the fit to "
                     f"{fit:.0f} mV, so an extrapolation of the model and not a figure of the transistors")
    return lines


def evm_drive(params, peaks=QAM_PEAKS):
    """16-QAM EVM through the model against the record's peak |u|, each level with the same noise draw."""
    if not all(within_fit(peak) for peak in peaks):
        raise RecordError(f"peaks beyond the fit to {model.FIT_AMPLITUDE * 1e3:.0f} mV are not played")
    points = []
    for peak in peaks:
        record = qam16_record(peak=peak)
        rng = np.random.default_rng(model.QAM_SEED)
        result = play(lambda i, q: model.envelope(params, i, q, fs=record.sample_rate, rng=rng), record)
        points.append({"peak_v": float(peak), "evm_pct": result.evm_pct})
    return {"papr_db": peak_to_average_db(qam16_record()), "fit_v": model.FIT_AMPLITUDE, "points": points}


def evm_lines(record):
    lines = [f"16-QAM record, peak over average power {record['papr_db']:.2f} dB"]
    for point in record["points"]:
        lines.append(f"peak {point['peak_v'] * 1e3:5.0f} mV  evm {point['evm_pct']:7.3f} %")
    return lines


def lo_drive(folder):
    """Model and transistor figures of each lo amplitude run under folder/spec/model."""
    runs = Path(folder) / "spec" / "model"
    if not runs.is_dir():
        raise RecordError(f"{runs}: no such folder; run make lo-drive")
    points, corners = [], set()
    for run in sorted(runs.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise RecordError(f"{run}: not a run of one lo amplitude")
        corners.add(match["corner"])
        params = load_params(run / "params.json")
        amplitude = float(match["amp"])
        try:
            tx = tx_figures(run / "command.log")
        except (CharacteriseError, FileNotFoundError) as err:
            raise RecordError(str(err)) from None
        points.append({
            "lo_amp_v": amplitude,
            "gain_model_db": model.ssb_gain_db(params),
            "gain_tx_db": tx["gain_db"],
            "sideband_model_db": model.sideband_db(params),
            "sideband_tx_db": tx["sideband_db"],
        })
    if len(points) < 2 or len(corners) != 1:
        raise RecordError(f"{runs}: needs runs at two or more lo amplitudes of one corner, found {len(points)} at {sorted(corners)}")
    points.sort(key=lambda point: point["lo_amp_v"])
    return {"corner": corners.pop(), "points": points}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawiqmodulator.records", description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    squeeze = commands.add_parser("compression", help="model ssb gain against input level")
    squeeze.add_argument("params", help="params.json of a model run")
    qam = commands.add_parser("evm-drive", help="model 16-QAM EVM against the record's peak level")
    qam.add_argument("params", help="params.json of a model run")
    qam.add_argument("--run", required=True, help="the command that made the parameters")
    drive = commands.add_parser("lo-drive", help="collect the model runs at several lo amplitudes")
    drive.add_argument("folder", help="the --out folder of signoff sim model --at lo_amp=...")
    drive.add_argument("--run", required=True, help="the command that made the runs")
    for command in (squeeze, qam, drive):
        command.add_argument("--out", required=True, help="json record to write")
    args = parser.parse_args(argv)

    try:
        if args.record == "compression":
            record = compression(load_params(args.params))
            record["params"] = args.params
            for line in compression_lines(record):
                print(line)
        elif args.record == "evm-drive":
            record = evm_drive(load_params(args.params))
            record["params"] = args.params
            record["run"] = args.run
            for line in evm_lines(record):
                print(line)
        else:
            record = lo_drive(args.folder)
            record["run"] = args.run
            for point in record["points"]:
                print(f"lo {point['lo_amp_v'] * 1e3:5.1f} mV per side  model {point['gain_model_db']:7.3f} dB  "
                      f"transistors {point['gain_tx_db']:7.3f} dB")
    except RecordError as err:
        print(f"{parser.prog}: {err}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
