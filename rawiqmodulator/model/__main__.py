"""Characterise the modulator at one corner and print the model's parameters and SSB gain."""

import argparse
import sys

import numpy as np

from ..characterise import CharacteriseError, run_signoff
from ..qam import peak_to_average_db, play, qam16_record
from . import QAM_SEED, ModelError, describe, envelope

# process corner to the configuration's corner, as make sim takes them
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
MODES = ("hi", "lo")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rawiqmodulator.model",
        description="Characterise the modulator at one corner, print the model's parameters and SSB gain, "
        "and optionally play a 16-QAM record through the model.",
    )
    parser.add_argument("--corner", required=True, help="tt, ss or ff")
    parser.add_argument("--mode", default="hi", help="hi (full range) or lo (low-power range)")
    parser.add_argument("--qam16", action="store_true", help="play a 16-QAM record through the model and print its EVM")
    parser.add_argument("--symbols", type=int, default=4096, help="16-QAM record length")
    args = parser.parse_args(argv)

    if args.corner not in CORNERS:
        parser.error(f"--corner must be one of {', '.join(CORNERS)}, not '{args.corner}'")
    if args.mode not in MODES:
        parser.error(f"--mode must be hi or lo, not '{args.mode}'")

    try:
        params, tx = run_signoff(CORNERS[args.corner], args.mode)
    except (CharacteriseError, ModelError) as err:
        print(f"{parser.prog}: {err}", file=sys.stderr)
        return 1

    print(f"model of the {'full' if args.mode == 'hi' else 'low-power'} range at {CORNERS[args.corner]}, "
          "from the whole modulator with the extracted core (noise is an estimate from .noise with the switches held)")
    for name, value in describe(params).items():
        print(f"{name} = {value:.6g}")
    for name, value in tx.items():
        print(f"transistors_{name} = {value:.6g}")

    if args.qam16:
        record = qam16_record(symbols=args.symbols)
        rng = np.random.default_rng(QAM_SEED)
        result = play(lambda i, q: envelope(params, i, q, fs=record.sample_rate, rng=rng), record)
        print(f"qam16_symbols = {result.count}")
        print(f"qam16_papr_db = {peak_to_average_db(record):.4f}")
        print(f"evm_pct = {result.evm_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
