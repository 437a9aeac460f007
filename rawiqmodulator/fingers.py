"""Merge the gate fingers of a flat extracted netlist back into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged."""


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2)] if match.group(2) else value


def parse_mos(line, where):
    """Terminals, model and parameters of one transistor line."""
    fields = line.split()
    if len(fields) < 7 or not MOS_MODEL.fullmatch(fields[5]):
        raise NetlistError(f"{where}: not a four-terminal sky130 transistor: {line.strip()}")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: parameter without a value: {field}")
        key, value = field.split("=", 1)
        params[key.lower()] = number(value)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{where}: transistor without {key}: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return drain, gate, source, bulk, fields[5], params


def instance(line, where):
    """Name, nodes, subcircuit and parameters of one x line of a schematic."""
    fields = line.split()
    names = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1 + len(names):]:
        if "=" not in field:
            raise NetlistError(f"{where}: node after a parameter: {line.strip()}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    if not names:
        raise NetlistError(f"{where}: instance without a subcircuit: {line.strip()}")
    return fields[0].lower(), [name.lower() for name in names[:-1]], names[-1].lower(), params


def logical_lines(path):
    """Each line of a SPICE file with its continuation lines joined on, and the number of its first line."""
    joined = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise NetlistError(f"{path}:{line_number}: a continuation line with no line to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {stripped[1:].strip()}")
        else:
            joined.append((line_number, stripped))
    return joined


def subcircuits(paths):
    """Every .subckt of the files, by name: its ports and its x lines with their places."""
    found = {}
    for path in paths:
        current = None
        for line_number, stripped in logical_lines(path):
            where = f"{path}:{line_number}"
            words = stripped.lower().split()
            if not words or stripped.startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                found[current][1].append((stripped, where))
    return found


def schematic_devices(paths, cell):
    """The schematic's transistors, flattened as the extraction names them (x1/n becomes x1_n).

    Returns a map from (model, gate, bulk, the two other nets, length) to a list of the devices
    on those nets, each as its flat name, drain, source, number of fingers, number of copies (m)
    and the mult given for its mismatch (None where the line has none). Parallel devices of one
    key are separate instances, each with a mismatch draw of its own.
    """
    cells = subcircuits(paths)
    if cell.lower() not in cells:
        raise NetlistError(f"no subcircuit {cell} in {', '.join(str(path) for path in paths)}")
    devices = {}

    def walk(name, nets, prefix):
        ports, lines = cells[name]
        for line, where in lines:
            label, nodes, model, params = instance(line, where)
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in cells:
                if "m" in params or "mult" in params:
                    raise NetlistError(f"{where}: copies of a subcircuit are not flattened: {line}")
                inner = cells[model][0]
                if len(inner) != len(mapped):
                    raise NetlistError(f"{where}: {len(mapped)} nodes for the {len(inner)} ports of {model}")
                walk(model, dict(zip(inner, mapped)), f"{prefix}{label}_")
            elif MOS_MODEL.fullmatch(model):
                if len(mapped) != 4 or "l" not in params:
                    raise NetlistError(f"{where}: not a four-terminal transistor with a length: {line}")
                drain, gate, source, bulk = mapped
                key = (model, gate, bulk, frozenset((drain, source)), round(number(params["l"]), 6))
                fingers = number(params.get("nf", "1"))
                if fingers < 1 or fingers != int(fingers):
                    raise NetlistError(f"{where}: nf is not a whole number of fingers: {line}")
                copies = number(params.get("m", "1"))
                if copies < 1 or copies != int(copies):
                    raise NetlistError(f"{where}: m is not a whole number of copies: {line}")
                mult = params.get("mult")
                if mult is not None:
                    number(mult)
                devices.setdefault(key, []).append((prefix + label, drain, source, int(fingers), int(copies), mult))

    walk(cell.lower(), {port: port for port in cells[cell.lower()][0]}, "")
    return devices


def merge(lines, source_name="netlist", schematic=None):
    """Return the netlist with parallel fingers of equal length as one device of nf fingers.

    Fingers are parallel when they share gate, bulk, model, length and width and connect the
    same two nets, so dummies of unequal fingers on one net stay apart. The net that is also
    the bulk becomes the source, and each finger's areas and perimeters follow its own drain
    and source.

    With the schematic's devices (schematic_devices), each merged device takes the name and
    the drain and source order of the schematic device on the same nets, so that probes of
    the schematic reach it; the dummies, which the schematic lacks, keep a number. Where the
    schematic draws several parallel instances on the same nets, the fingers are dealt out
    to them in extraction order, as many to each as its nf times its m, so that each keeps a
    device and a mismatch draw of its own. A schematic device of m copies stays one line of m
    copies of its nf fingers, with each copy's mean areas and perimeters and the schematic's
    mult, and must have exactly nf times m fingers. Without the schematic, where neither net is the bulk, the
    drain is the first of the two by name. The order
    cannot change a simulated figure or the LVS match: the kit's MOS models are symmetric in
    drain and source (ngspice takes the source from the sign of vds), the junction areas
    and perimeters travel with their own net, a device's mismatch draw does not depend on
    which terminal is called the drain, and netgen permutes the two terminals of a MOS.
    """
    groups = {}
    body = []
    subckt = False
    for line_number, line in enumerate(lines, 1):
        where = f"{source_name}:{line_number}"
        stripped = line.strip()
        if stripped.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not handled")
        if stripped.lower().startswith(".subckt"):
            subckt = True
        head = stripped[:1].lower()
        if subckt and head == "x" and MOS_MODEL.search(stripped):
            drain, gate, source, bulk, model, params = parse_mos(stripped, where)
            first, second = sorted((drain, source), key=lambda net: (net == bulk, net))
            key = (model, gate, bulk, first, second, params["l"], round(params["w"], 6))
            if key not in groups:
                groups[key] = []
                body.append(key)
            flipped = drain != first
            groups[key].append((params, flipped))
        else:
            body.append(line.rstrip("\n"))

    if not groups:
        raise NetlistError(f"{source_name}: no sky130 transistor found")

    merged = []
    count = 0
    named = set()
    for item in body:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk, drain, source, length, _ = item
        fingers = groups[item]
        matches = None
        if schematic is not None:
            matches = schematic.get((model.lower(), gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())), round(length, 6)))
        if not matches:
            label = f"XM{count}"
            count += 1
            merged.append(device_line(label, drain, gate, source, bulk, model, length, fingers))
            continue
        drawn = sum(match[3] * match[4] for match in matches)
        copied = any(match[4] > 1 for match in matches)
        if (len(matches) > 1 or copied) and drawn != len(fingers):
            names = ", ".join(match[0] for match in matches)
            raise NetlistError(f"{source_name}: {len(fingers)} fingers on the nets of {names}, which have {drawn}")
        start = 0
        for label, schematic_drain, _, nf, copies, mult in matches:
            if label in named:
                raise NetlistError(f"{source_name}: two merged devices match {label}")
            named.add(label)
            share = fingers if len(matches) == 1 else fingers[start:start + nf * copies]
            start += nf * copies
            if schematic_drain != drain.lower():
                share = [(params, not flipped) for params, flipped in share]
                merged.append(device_line(label, source, gate, drain, bulk, model, length, share, copies, mult))
            else:
                merged.append(device_line(label, drain, gate, source, bulk, model, length, share, copies, mult))
    expected = sum(len(matches) for matches in schematic.values()) if schematic is not None else 0
    if schematic is not None and len(named) != expected:
        missing = sorted(match[0] for matches in schematic.values() for match in matches if match[0] not in named)
        raise NetlistError(f"{source_name}: no extracted device for {', '.join(missing)}")
    return merged


def device_line(label, drain, gate, source, bulk, model, length, fingers, copies=1, mult=None):
    """One merged transistor from its fingers, each with its areas, perimeters and orientation.

    With copies above one the line is m copies of len(fingers) / copies fingers each, and every
    area and perimeter is one copy's share of the total.
    """
    total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for params, flipped in fingers:
        total["ad"] += params["as" if flipped else "ad"]
        total["as"] += params["ad" if flipped else "as"]
        total["pd"] += params["ps" if flipped else "pd"]
        total["ps"] += params["pd" if flipped else "ps"]
    each = len(fingers) // copies
    width = fingers[0][0]["w"] * each
    share = {key: value / copies for key, value in total.items()}
    multiplier = f" m={copies}" if copies > 1 else ""
    if mult is not None:
        multiplier += f" mult={mult}"
    return (
        f"{label} {drain} {gate} {source} {bulk} {model} l={length:g} w={width:g} nf={each}{multiplier} "
        f"ad={share['ad']:.6g} as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g}"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="flat netlist written by the extraction")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--schematic", type=Path, nargs="+", help="the cell's schematic files, whose device names and terminal order the merged devices take")
    parser.add_argument("--cell", help="the schematic's top subcircuit, with --schematic")
    args = parser.parse_args(argv)
    if bool(args.schematic) != bool(args.cell):
        parser.error("--schematic and --cell go together")
    try:
        devices = schematic_devices(args.schematic, args.cell) if args.schematic else None
        lines = args.extracted.read_text().splitlines()
        merged = merge(lines, str(args.extracted), devices)
    except (OSError, NetlistError) as err:
        print(f"fingers: {err}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if MOS_MODEL.search(line) and line.lstrip()[:1].lower() == "x")
    after = sum(1 for line in merged if line[:1] in "xX" and MOS_MODEL.search(line))
    header = f"* merged from {args.extracted.name} by rawiqmodulator.fingers: {before} fingers as {after} devices"
    args.merged.write_text("\n".join([header, *merged]) + "\n")
    print(f"{args.merged}: {before} fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
