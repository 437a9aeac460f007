"""Reader for ngspice raw files, binary and ascii, real data only."""

import os
import re
import sys
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read, or lacks what was asked of it."""


def resolve_path(name):
    """Path of a raw file, relative to SIGNOFF_DIR when it is set."""
    base = os.environ.get("SIGNOFF_DIR") or "."
    return Path(base) / name


def canonical_name(name):
    key = name.strip().lower()
    branch = re.fullmatch(r"(.+)#branch", key)
    if branch:
        return f"i({branch.group(1)})"
    if "(" not in key:
        return f"v({key})"
    return key


class RawPlot:
    """One plot of a raw file: its vectors by name."""

    def __init__(self, path, plotname, names, columns):
        self.path = str(path)
        self.plotname = plotname
        self.names = list(names)
        self.scale_name = self.names[0].lower()
        self.vectors = {self.scale_name: np.asarray(columns[0], dtype=float)}
        for name, column in zip(self.names[1:], columns[1:]):
            key = canonical_name(name)
            if key in self.vectors:
                raise RawFileError(f"{self.path}: vector {name} appears twice")
            self.vectors[key] = np.asarray(column, dtype=float)

        for name, column in zip(self.names, columns):
            bad = ~np.isfinite(column)
            if bad.any():
                first = int(np.flatnonzero(bad)[0])
                raise RawFileError(f"{self.path}: vector {name} holds NaN or inf, first at point {first}")

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(
                f"{self.path}: no vector {name} in plot '{self.plotname}' (it has {', '.join(self.names)})"
            )
        return self.vectors[key]

    def _key(self, name):
        key = name.strip().lower()
        if key in self.vectors:
            return key
        key = canonical_name(key)
        if key in self.vectors:
            return key
        return None

    @property
    def time(self):
        if self.scale_name != "time":
            raise RawFileError(f"{self.path}: plot '{self.plotname}' is not a transient (scale is {self.names[0]})")
        time = self.vectors["time"]
        if time.size < 2:
            raise RawFileError(f"{self.path}: time vector has {time.size} point(s)")
        steps = np.diff(time)
        if not (steps > 0).all():
            first = int(np.flatnonzero(steps <= 0)[0])
            raise RawFileError(f"{self.path}: time is not increasing at point {first + 1} (t = {time[first + 1]:.6g} s)")
        return time


def read_raw(path):
    """Last plot of an ngspice raw file."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as err:
        raise RawFileError(f"{path}: cannot read ({err.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: file is empty")

    position = 0
    plot = None
    while position < len(blob) and blob[position:].strip():
        header, position = _read_header(blob, position, path)
        if header["binary"]:
            columns, position = _read_binary(blob, position, header, path)
        else:
            columns, position = _read_ascii(blob, position, header, path)
        plot = (header, columns)

    header, columns = plot
    return RawPlot(path, header["plotname"], header["names"], columns)


HEADER_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")


def _next_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        return blob[position:].decode("latin-1"), len(blob)
    return blob[position:end].decode("latin-1"), end + 1


def _read_header(blob, position, path):
    fields = {}
    names = []
    in_variables = False
    start = position
    while True:
        if position >= len(blob):
            raise RawFileError(f"{path}: header ends before its data (no 'Binary:' or 'Values:' line)")
        line, position = _next_line(blob, position)
        text = line.rstrip("\r")

        # data marker
        marker = text.strip().lower()
        if marker in ("binary:", "values:"):
            break

        # variable list
        if in_variables and text[:1] in ("\t", " ") and text.strip():
            parts = text.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawFileError(f"{path}: garbled variable line '{text.strip()}'")
            names.append(parts[1])
            continue

        # key and value
        match = re.fullmatch(r"([A-Za-z][A-Za-z. ]*):\s*(.*)", text)
        if not match:
            raise RawFileError(f"{path}: garbled header line '{text[:60]}'")
        key, value = match.group(1).strip().lower(), match.group(2).strip()
        if not fields and key != "title":
            raise RawFileError(f"{path}: header does not start with 'Title:' at byte {start}")
        if key == "variables":
            in_variables = True
        else:
            in_variables = False
            fields[key] = value

    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: plot '{fields['plotname']}' is complex; only real data are read")
    if "real" not in flags:
        raise RawFileError(f"{path}: unknown flags '{fields['flags']}'")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count < 1 or count != len(names):
        raise RawFileError(f"{path}: header says {count} variables but lists {len(names)}")
    if points < 1:
        raise RawFileError(f"{path}: header says {points} points")

    header = {
        "plotname": fields["plotname"],
        "names": names,
        "points": points,
        "binary": marker == "binary:",
    }
    return header, position


def _read_binary(blob, position, header, path):
    count = len(header["names"])
    points = header["points"]
    size = count * points * 8
    chunk = blob[position:position + size]
    if len(chunk) < size:
        held = len(chunk) / (count * 8)
        raise RawFileError(f"{path}: truncated: No. Points is {points} but the file holds {held:.2f} points")
    values = np.frombuffer(chunk, dtype="<f8").reshape(points, count)
    return values.T.copy(), position + size


def _read_ascii(blob, position, header, path):
    count = len(header["names"])
    points = header["points"]

    # values run to the next header or the end
    next_header = re.compile(rb"^[A-Za-z]", re.MULTILINE).search(blob, position)
    end = next_header.start() if next_header else len(blob)
    tokens = blob[position:end].split()
    if any(b"," in token for token in tokens[:count + 1]):
        raise RawFileError(f"{path}: values are complex; only real data are read")

    width = count + 1
    if len(tokens) != points * width:
        held = len(tokens) / width
        raise RawFileError(f"{path}: No. Points is {points} but the file holds {held:.2f} points")
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in the data") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: point indices are not 0 to {points - 1} in order")
    return table[:, 1:].T.copy(), end


def report(prog, measure, errors=()):
    """Print the figures of measure() as name = value lines, or one error line and status 1."""
    try:
        result = measure()
    except (RawFileError, OSError, *errors) as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0
