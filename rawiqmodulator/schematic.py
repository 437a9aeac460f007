"""Run a testbench on the schematic with the corner's models from signoff, and print its figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .rawfile import report

# what ngspice prints, on either stream, when its results are worthless; a control-section error
# does not change its exit status, so every line is read
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b|warning from checkvalid)|simulation\(s\) aborted|timestep too small|"
    r"no such vector|unable to open|undefined parameter|could not find|too (few|many) parameters",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""", re.IGNORECASE)
LIBRARY = re.compile(r"^\.lib\b", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\b", re.IGNORECASE)
END = re.compile(r"^\.end$", re.IGNORECASE)


class SchematicError(ValueError):
    """A run that cannot give a figure."""


def signoff_files():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SchematicError(f"{', '.join(missing)} not set; run the bench through signoff (signoff sim CONFIG BENCH)")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SchematicError(f"{path}: no such file")
    if not folder.is_dir():
        raise SchematicError(f"{folder}: no such folder")
    return header, netlist, folder


def run_deck(deck, header, netlist):
    """The deck's title, the header and netlist, the rest of the deck with its includes made absolute, and the header's parameters again."""
    try:
        lines = deck.read_text().splitlines()
    except FileNotFoundError:
        raise SchematicError(f"{deck}: no such file") from None
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise SchematicError(f"{deck}: the first line must be the deck's title")
    try:
        parameters = [line.strip() for line in header.read_text().splitlines() if PARAMETER.match(line.strip())]
    except FileNotFoundError:
        raise SchematicError(f"{header}: no such file") from None
    ends = [number for number, line in enumerate(lines) if END.match(line.strip())]
    if ends:
        lines = lines[:ends[-1]]

    body = [lines[0], f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"']
    for number, line in enumerate(lines[1:], start=2):
        if LIBRARY.match(line.strip()):
            raise SchematicError(f"{deck}:{number}: '{line.strip()}': the header loads the models, so the deck has no .lib")
        include = INCLUDE.match(line.strip())
        if include:
            target = (deck.parent / include.group(1)).resolve()
            if not target.is_file():
                raise SchematicError(f"{deck}:{number}: included file {target} does not exist")
            line = f'.include "{target}"'
        body.append(line)

    # the last .param wins, so the corner's parameters follow the deck's defaults as signoff places them for a plain deck
    body += parameters + [".end"]
    return "\n".join(body) + "\n"


def simulate(path, timeout):
    """Run ngspice on path in its folder, write its log beside it, and return what it printed on stdout.

    The two streams are read apart because ngspice writes its notes unbuffered, and through a pipe they
    would land in the middle of the printed lines. The log holds stdout and then stderr.
    """
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SchematicError("ngspice is not on PATH")
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(
            [ngspice, "-b", path.name],
            cwd=path.parent,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SchematicError(f"{path}: ngspice ran longer than {timeout:g} s") from None
    log.write_text(done.stdout + done.stderr)

    lines = done.stdout.splitlines() + done.stderr.splitlines()
    failures = [line.strip() for line in lines if FAILURE.search(line)]
    if failures:
        raise SchematicError(f"{log}: ngspice: {failures[0]}")
    if done.returncode != 0:
        raise SchematicError(f"{log}: ngspice exited with status {done.returncode}")
    return done.stdout


def figures(text, names, source):
    """Each named figure, printed exactly once as a finite number."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))

    result = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise SchematicError(f"{source}: {name} is printed {len(values)} times, needs exactly one")
        try:
            value = float(values[0])
        except ValueError:
            raise SchematicError(f"{source}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise SchematicError(f"{source}: {name} is {value}")
        result[name] = value
    return result


def measure(deck, names, timeout):
    header, netlist, folder = signoff_files()
    path = folder / Path(deck).name
    path.write_text(run_deck(Path(deck), header, netlist))
    text = simulate(path, timeout)
    return figures(text, names, path.with_suffix(".log"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawiqmodulator.schematic", description=__doc__)
    parser.add_argument("deck", help="testbench, its title on the first line and its includes relative to its folder")
    parser.add_argument("--figures", nargs="+", required=True, help="names that the deck prints, each exactly once")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds")
    args = parser.parse_args(argv)
    names = [name.lower() for name in args.figures]

    return report(parser.prog, lambda: measure(args.deck, names, args.timeout), (SchematicError,))


if __name__ == "__main__":
    sys.exit(main())
